# ------------------------------------------------------------------------------
# test_rings.tcl : ring continuity check on drawn cases
# ------------------------------------------------------------------------------

set cases [file join $harness::root tests cases rings]
set check [file join $harness::root tools check_rings.tcl]
set folder [file join [harness::scratch] rings]

# Runs the check; returns {exit_code lines} with only its own lines kept.
proc check_rings {args} {
    lassign [harness::magic $::check {*}$args] code output
    set lines [lsearch -all -inline -regexp [split $output \n] {^(PASS|FAIL|check-rings)}]
    return [list $code $lines]
}

proc failures_of {lines cell} {
    return [lsearch -all -inline -glob $lines "FAIL cell=$cell *"]
}

# ==============================================================================
# Drawn cases
# ==============================================================================

set passing {p_ring n_ring both_kinds gap_at_limit contact_one_cut contact_split two_n_rings li_joined
             res_ring tie_by_metal inner_net}
set failing {side_gap metal_gap missing_side wrong_kind no_ring corner_touch two_devices no_well
             tap_cut metal_cut no_contacts no_tap_contacts no_vias bare_side gap_past_limit
             contact_small bare_top narrow_bare li_split island inner_ring_island
             tie_cut inner_net_on_ring inner_net_apart no_declaration two_declarations nfet_on_well}
set resistor_failing {res_no_ring res_ring_cut}
set resistor_untied {res_no_port res_other_port}
lassign [harness::magic [file join $cases draw.tcl] $folder {*}$passing {*}$failing {*}$resistor_failing \
    {*}$resistor_untied res_on_well no_device] code output
harness::test "ring cases drawn" {
    expr {$code == 0}
}

foreach name $passing {
    harness::test "ring check passes $name" {
        lassign [check_rings [file join $folder $name.mag]] code lines
        expr {$code == 0 && [llength [lsearch -all -glob $lines "PASS cell=$name devices=*"]] == 1
              && [llength [failures_of $lines $name]] == 0}
    }
}

foreach name $failing {
    harness::test "ring check fails $name naming cell, device and box" {
        lassign [check_rings [file join $folder $name.mag]] code lines
        set found [failures_of $lines $name]
        set named [lsearch -all -regexp $found {device=[np]fet\d+ box=\(-?[\d.]+ -?[\d.]+ -?[\d.]+ -?[\d.]+\) um: }]
        expr {$code != 0 && [llength $found] > 0 && [llength $named] == [llength $found]}
    }
}

foreach name $resistor_failing {
    harness::test "ring check fails $name naming cell, resistor and box" {
        lassign [check_rings [file join $folder $name.mag]] code lines
        set found [failures_of $lines $name]
        set named [lsearch -all -regexp $found {device=res_x?high_po\d+ box=\(-?[\d.]+ -?[\d.]+ -?[\d.]+ -?[\d.]+\) um: not enclosed by a closed p\+ tap ring}]
        expr {$code != 0 && [llength $found] > 0 && [llength $named] == [llength $found]}
    }
}

# The two segments and two dummies of the cut ring are each named.
harness::test "ring check names every resistor inside a cut ring" {
    lassign [check_rings [file join $folder res_ring_cut.mag]] code lines
    expr {[llength [failures_of $lines res_ring_cut]] == 4
          && [llength [lsearch -all -glob $lines "*device=res_high_po4 *"]] == 1}
}

harness::test "ring check box of a resistor is its drawn body" {
    lassign [check_rings [file join $folder res_no_ring.mag]] code lines
    expr {[llength [lsearch -all -glob [failures_of $lines res_no_ring] \
        "*device=res_xhigh_po1 box=(0.000 0.000 1.410 9.840) um: *"]] == 1}
}

harness::test "ring check names only the unringed one of two devices" {
    lassign [check_rings [file join $folder two_devices.mag]] code lines
    set found [failures_of $lines two_devices]
    expr {[llength $found] == 1 && [string match "*device=nfet2 box=(5.000 *" [lindex $found 0]]}
}

harness::test "ring check says why a pfet fails outside its well" {
    lassign [check_rings [file join $folder no_well.mag]] code lines
    expr {[llength [lsearch -all -glob [failures_of $lines no_well] "*not inside n-well*"]] > 0}
}

# reason printed for each case, as a glob on its failure lines
set reasons {
    tap_cut            "*: not enclosed by a closed p+ tap ring strapped in metal1"
    metal_cut          "*: not enclosed by a closed p+ tap ring strapped in metal1"
    no_contacts        "*: p+ ring around it runs more than 2.000 um without a tap contact or a via"
    bare_side          "*: p+ ring around it runs more than 2.000 um without a tap contact or a via"
    gap_past_limit     "*: p+ ring around it runs more than 2.000 um without a tap contact or a via"
    contact_small      "*: p+ ring around it runs more than 2.000 um without a tap contact or a via"
    bare_top           "*: p+ ring around it runs more than 2.000 um without a tap contact or a via"
    narrow_bare        "*: p+ ring around it runs more than 2.000 um without a tap contact or a via"
    no_tap_contacts    "*: p+ ring around it runs more than 2.000 um without a tap contact"
    no_vias            "*: p+ ring around it runs more than 2.000 um without a via"
    li_split           "*: p+ ring around it runs more than 2.000 um without a tap contact joined by li to a via"
    island             "*: n-well under it not tied to the n+ ring around it"
    inner_ring_island  "*: n-well under it not tied to the n+ ring around it"
    tie_cut            "*: p+ ring (*) um around it is declared on vss but reaches no port of vss"
    inner_net_on_ring  "*: n+ ring (*) um around it is declared on nw, which is no port, but reaches no label of nw off the ring"
    inner_net_apart    "*: n+ ring (*) um around it is declared on nw, which is no port, but reaches no label of nw off the ring"
    no_declaration     "*: p+ ring (*) um around it declares no net"
    two_declarations   "*: p+ ring (*) um around it declares more than one net (vdd, vss)"
    nfet_on_well       "*: sits on n-well, which the p+ ring around it does not tie"
}
foreach {name pattern} $reasons {
    harness::test "ring check says why $name fails" {
        lassign [check_rings [file join $folder $name.mag]] code lines
        set found [failures_of $lines $name]
        expr {[llength $found] > 0 && [llength [lsearch -all -glob $found $pattern]] == [llength $found]}
    }
}

# ==============================================================================
# Ring ties and wells
# ==============================================================================

# All four bodies of each case sit in one ring that reaches no port of vss.
foreach name $resistor_untied {
    harness::test "ring check fails $name naming each resistor and its untied ring" {
        lassign [check_rings [file join $folder $name.mag]] code lines
        set found [failures_of $lines $name]
        set named [lsearch -all -glob $found "*device=res_xhigh_po? box=(*) um: p+ ring (-0.840 -3.000 5.100 6.840) um\
            around it is declared on vss, which is no port, but reaches no label of vss off the ring"]
        expr {$code != 0 && [llength $found] == 4 && [llength $named] == 4}
    }
}

harness::test "ring check fails only the resistor body on n-well, naming the n-well" {
    lassign [check_rings [file join $folder res_on_well.mag]] code lines
    set found [failures_of $lines res_on_well]
    expr {$code != 0 && [llength $found] == 1
          && [string match "*device=res_xhigh_po2 box=(1.190 0.000 1.880 3.840) um: sits on n-well,*" [lindex $found 0]]}
}

# The ring of the one device that passes stays declared and tied.
harness::test "ring check passes the tied ring beside an untied one" {
    lassign [check_rings [file join $folder tie_by_metal.mag] [file join $folder tie_cut.mag]] code lines
    expr {$code != 0 && [lsearch -exact $lines "PASS cell=tie_by_metal devices=2 rings=p"] >= 0
          && [llength [failures_of $lines tie_cut]] == 2}
}

# A copy of the cgm_bias layout script, drawn with and without the patch that
# cuts 0.5 um from the metal3 trunk tying the resistor's ring to vss.
set block [file join [harness::scratch] cgm_bias_cut]
foreach variant {whole cut} {
    file mkdir [file join $block $variant]
    set script [file join $block $variant layout.tcl]
    file copy -force [file join $harness::root blocks cgm_bias layout.tcl] $script
    if {$variant eq "cut"} {
        set patched($variant) [lindex [harness::run patch --quiet --batch $script \
            [file join $harness::root tests faults cut_bias_ring_tie.patch]] 0]
    } else {
        set patched($variant) 0
    }
    set drawn($variant) [lindex [harness::magic $script [file join $block $variant]] 0]
}
harness::test "cgm_bias drawn from an unpatched copy passes the ring check" {
    lassign [check_rings [file join $block whole mag cgm_bias.mag]] code lines
    expr {$drawn(whole) == 0 && $code == 0 && [llength [lsearch -all -glob $lines "PASS cell=cgm_bias *"]] == 1}
}
harness::test "ring check fails cgm_bias with its resistor ring cut from vss, naming the resistor" {
    lassign [check_rings [file join $block cut mag cgm_bias.mag]] code lines
    set found [failures_of $lines cgm_bias]
    set named [lsearch -all -glob $found "*device=res_xhigh_po? box=(*) um: p+ ring (*) um around it\
        is declared on vss but reaches no port of vss"]
    expr {$patched(cut) == 0 && $drawn(cut) == 0 && $code != 0 && [llength $found] == 3 && [llength $named] == 3}
}

harness::test "ring check fails a cell with no device" {
    lassign [check_rings [file join $folder no_device.mag]] code lines
    expr {$code != 0 && [llength [lsearch -all -glob $lines "FAIL *no_device*no MOS device*"]] == 1}
}

harness::test "ring check passes a cell declared passive that has no device" {
    lassign [check_rings -passive no_device [file join $folder no_device.mag]] code lines
    expr {$code == 0 && [llength [lsearch -all -glob $lines "PASS cell=no_device devices=0 *passive*"]] == 1}
}
harness::test "ring check still checks the devices of a cell declared passive" {
    lassign [check_rings -passive no_ring [file join $folder no_ring.mag]] code lines
    expr {$code != 0 && [llength [failures_of $lines no_ring]] > 0}
}
harness::test "ring check refuses -passive with no cell name" {
    lassign [check_rings [file join $folder p_ring.mag]] code lines
    lassign [harness::magic $check [file join $folder p_ring.mag] -passive] code_bare output
    expr {$code == 0 && $code_bare != 0
          && [string match "*check-rings: -passive needs a cell name*" $output]}
}

# Finger l 0.15 um by w 1.0 um from the drawing parameters of case::row.
harness::test "ring check box matches the drawn gate" {
    lassign [check_rings [file join $folder side_gap.mag]] code lines
    set line [lindex [failures_of $lines side_gap] 0]
    regexp {box=\((\S+) (\S+) (\S+) (\S+)\)} $line -> x1 y1 x2 y2
    expr {abs(($x2 - $x1) - 0.15) < 1e-6 && abs(($y2 - $y1) - 1.0) < 1e-6 && $y1 == 0}
}

harness::test "ring check fails when one of several cells fails" {
    lassign [check_rings [file join $folder p_ring.mag] [file join $folder no_ring.mag]] code lines
    expr {$code != 0 && [lindex $lines end] eq "check-rings: 2 cells, 4 devices, 2 failures"}
}
harness::test "ring check fails in the other order too" {
    lassign [check_rings [file join $folder no_ring.mag] [file join $folder p_ring.mag]] code lines
    expr {$code != 0 && [lindex $lines end] eq "check-rings: 2 cells, 4 devices, 2 failures"}
}

# ==============================================================================
# Bad input
# ==============================================================================

harness::test "ring check fails a missing file" {
    lassign [check_rings [file join $folder nothing_here.mag]] code lines
    expr {$code != 0 && [llength [lsearch -all -glob $lines "FAIL *nothing_here.mag*"]] == 1}
}
harness::test "ring check fails a garbled file" {
    lassign [check_rings [file join $cases garbled.mag]] code lines
    expr {$code != 0 && [llength [lsearch -all -glob $lines "FAIL *garbled.mag*"]] == 1}
}
harness::test "ring check fails a file cut short" {
    lassign [check_rings [file join $cases cut_short.mag]] code lines
    expr {$code != 0 && [llength [lsearch -all -glob $lines "FAIL *cut_short*"]] == 1}
}
harness::test "ring check fails a bad label line" {
    lassign [check_rings [file join $cases bad_label.mag]] code lines
    expr {$code != 0 && [llength [lsearch -all -glob $lines "FAIL *bad_label.mag*bad label line*"]] == 1}
}
harness::test "ring check fails a port line with no label before it" {
    lassign [check_rings [file join $cases port_alone.mag]] code lines
    expr {$code != 0 && [llength [lsearch -all -glob $lines "FAIL *port_alone.mag*port line not after its label*"]] == 1}
}
harness::test "ring check fails with no file given" {
    lassign [check_rings] code lines
    expr {$code != 0}
}

# ==============================================================================
# Sample cells
# ==============================================================================

harness::test "make check-rings passes every sample cell" {
    set layouts [glob -nocomplain -directory [file join $harness::root build mag] *.mag]
    lassign [harness::run make --no-print-directory -C $harness::root check-rings] code output
    set lines [split $output \n]
    expr {$code == 0 && [llength $layouts] >= 13
          && [llength [lsearch -all -glob $lines "PASS cell=*"]] == [llength $layouts]}
}

# The ring check must see every resistor body of a polyres sample's
# schematic, dummies included. Their sizes are held by tests/test_resistors.tcl.
source [file join $harness::root samples samples.tcl]
source [file join $harness::root tools check_resistors.tcl]
dict for {name call} $samples::cells {
    if {[lindex $call 0] ne "polyres"} {
        continue
    }
    harness::test "ring check finds every resistor body of the $name schematic" {
        set bodies [llength [resistors::bodies [file join $harness::root samples $name.spice] $name]]
        lassign [check_rings [file join $harness::root build mag $name.mag]] code lines
        expr {$bodies > 0 && $code == 0 && [lsearch -exact $lines "PASS cell=$name devices=$bodies rings=p"] >= 0}
    }
}
