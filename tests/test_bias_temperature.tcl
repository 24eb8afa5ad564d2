# ------------------------------------------------------------------------------
# test_bias_temperature.tcl : extracted cgm_bias check on libs.tech
# ------------------------------------------------------------------------------
source [file join $harness::root tools check_bias_temperature.tcl]

set bias_scratch [file join [harness::scratch] bias_temperature]
file mkdir $bias_scratch

set schematic [file join $harness::root blocks cgm_bias cgm_bias.spice]
set ota [file join $harness::root blocks fc_ota candidates fc_sre_cgm.spice]

# ==============================================================================
# Netlist mapping
# ==============================================================================

set netlist [file join $bias_scratch cell.spice]
study::write_text $netlist ".subckt cell a b s\nX1 a b s sky130_fd_pr__res_xhigh_po_1p41 l=10\nX2 b s s sky130_fd_pr__res_xhigh_po_0p35 l=2\n.ends\n"
harness::test "every fixed-width res_xhigh_po becomes the generic device with its width" {
    set text [biastemp::mapped $netlist]
    expr {[string match "*X1 a b s sky130_fd_pr__res_xhigh_po w=1.41 l=10*" $text]
          && [string match "*X2 b s s sky130_fd_pr__res_xhigh_po w=0.35 l=2*" $text]
          && ![string match "*_1p41*" $text]}
}
harness::test "a netlist with the generic res_xhigh_po passes unchanged" {
    expr {[biastemp::mapped $schematic] eq [study::read_text $schematic]}
}
set plain [file join $bias_scratch plain.spice]
study::write_text $plain ".subckt cell a b\nX1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
harness::test_error "a netlist without the resistor fails" "*holds no res_xhigh_po*" {
    biastemp::mapped $plain
}
set odd [file join $bias_scratch odd.spice]
study::write_text $odd ".subckt cell a b s\nX1 a b s sky130_fd_pr__res_xhigh_po_1p41 l=10\nX2 b s s sky130_fd_pr__res_xhigh_po_1p41_b l=2\n.ends\n"
harness::test_error "a res_xhigh_po form the mapping does not know fails" "*holds sky130_fd_pr__res_xhigh_po_1p41_b, which the check does not map" {
    biastemp::mapped $odd
}
harness::test_error "a missing netlist fails" "*no extracted netlist*" {
    biastemp::mapped [file join $bias_scratch none.spice]
}

# ==============================================================================
# Fingers
# ==============================================================================

# Copy of a committed netlist or bench with one regsub -line applied, which
# must change it.
proc bias_variant {name source pattern replacement} {
    set text [study::read_text $source]
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "variant $name changes nothing"
    }
    set path [file join $::bias_scratch $name]
    study::write_text $path $text
    return $path
}

harness::test "the committed netlists give 52 Xtail over 4 XP1 fingers of 10/1, a ratio of 13" {
    set fingers [biastemp::ratio $schematic $ota $biastemp::bench]
    expr {[dict get $fingers tail] == 52 && [dict get $fingers reference] == 4
          && [dict get $fingers ratio] == 13.0 && [dict get $fingers width] == 10.0
          && [dict get $fingers length] == 1.0}
}
harness::test "one more tail finger moves the ratio to 13.25" {
    set more [bias_variant more_tail.spice $ota {^(Xtail52 .*)$} "\\1\nXtail53 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1"]
    expr {[dict get [biastemp::ratio $schematic $more $biastemp::bench] ratio] == 13.25}
}

foreach {label name source pattern replacement message} {
    "a narrow XP1 finger after the first"   narrow_late.spice   schematic {^(XP1_3 .*) w=10 l=1$}  {\1 w=5 l=1}
        "*XP1_3 (sky130_fd_pr__pfet_01v8 5.0/1.0, gate vbp_tail, *) differs from the first finger (sky130_fd_pr__pfet_01v8 10.0/1.0, *"
    "a narrow first XP1 finger"             narrow_first.spice  schematic {^(XP1_1 .*) w=10 l=1$}  {\1 w=5 l=1}
        "*XP1_2 (sky130_fd_pr__pfet_01v8 10.0/1.0, gate vbp_tail, *) differs from the first finger (sky130_fd_pr__pfet_01v8 5.0/1.0, *"
    "a long tail finger"                    long_tail.spice     ota       {^(Xtail27 .*)l=1$}      {\1l=2}
        "*Xtail27 (sky130_fd_pr__pfet_01v8 10.0/2.0, *) differs from the first finger*"
    "an XP1 finger on another gate"         other_gate.spice    schematic {^XP1_4    vbp_tail vbp_tail} {XP1_4    vbp_tail vbn_fold}
        "*XP1_4 (*gate vbn_fold*) differs from the first finger (*gate vbp_tail*"
    "an XP1 finger of another model"        other_model.spice   schematic {^(XP1_2 .*)sky130_fd_pr__pfet_01v8} {\1sky130_fd_pr__pfet_01v8_lvt}
        "*XP1_2 (sky130_fd_pr__pfet_01v8_lvt 10.0/1.0, *) differs from the first finger*"
    "every tail finger at 5/1"              tail_five.spice     ota       {^(Xtail\S* .*) w=10   l=1$} {\1 w=5   l=1}
        "*Xtail of *tail_five.spice is sky130_fd_pr__pfet_01v8 5.0/1.0, XP1 of *cgm_bias.spice sky130_fd_pr__pfet_01v8 10.0/1.0"
    "every XP1 finger at 5/1"               reference_five.spice schematic {^(XP1_\d .*) w=10 l=1$} {\1 w=5 l=1}
        "*Xtail of *fc_sre_cgm.spice is sky130_fd_pr__pfet_01v8 10.0/1.0, XP1 of *reference_five.spice sky130_fd_pr__pfet_01v8 5.0/1.0"
    "an XP1 line short of a node"           short_node.spice    schematic {^XP1_2    vbp_tail vbp_tail vdda vdda} {XP1_2    vbp_tail vbp_tail vdda}
        "*unread finger line 'XP1_2    vbp_tail vbp_tail vdda sky130_fd_pr__pfet_01v8 w=10 l=1'"
    "a garbled tail width"                  garbled_width.spice ota       {^(Xtail14 .*)w=10} {\1w=1O}
        "*unread finger line 'Xtail14 *w=1O   l=1'"
    "an XP1 finger with a multiplier"       multiplier.spice    schematic {^(XP1_3 .*l=1)$} {\1 m=2}
        "*unread finger line 'XP1_3 * l=1 m=2'"
    "an XP1 name outside the finger pattern" odd_name.spice     schematic {^XP1_4 } {XP1x4 }
        "*unread finger line 'XP1x4 *"
    "a tail finger continued on a second line" continued.spice  ota       {^(Xtail30 .*)$}     "\\1\n+ m=2"
        "*continues Xtail30 on another line, which the check does not read"
    "a repeated XP1 finger"                 repeated.spice      schematic {^XP1_4 } {XP1_2 }
        "*names XP1_2 twice"
    "no XP1 finger"                         no_reference.spice  schematic {^XP1_} {XQ1_}
        "*holds no XP1 finger in cgm_bias"
    "no fc_sre_cgm subcircuit"              no_subckt.spice     ota       {^\.subckt fc_sre_cgm } {.subckt fc_other }
        "*holds no subcircuit fc_sre_cgm"
    "no end of cgm_bias"                    no_ends.spice       schematic {^\.ends.*$} {}
        "*does not end cgm_bias"
} {
    harness::test_error "$label fails" $message {
        set path [bias_variant $name [set $source] $pattern $replacement]
        if {$source eq "schematic"} {
            biastemp::ratio $path $ota $biastemp::bench
        } else {
            biastemp::ratio $schematic $path $biastemp::bench
        }
    }
}

foreach {label name pattern replacement message} {
    "a bench counting 3 XP1 fingers"    bench_three.sp    {^\.param ref_fingers=4$} {.param ref_fingers=3}
        "*counts 3 fingers of XP1, *cgm_bias.spice holds 4"
    "a bench without ref_fingers"       bench_none.sp     {^\.param ref_fingers=4$} {}
        "*does not set ref_fingers once to a whole number"
    "a bench with a garbled ref_fingers" bench_garbled.sp {^\.param ref_fingers=4$} {.param ref_fingers=four}
        "*does not set ref_fingers once to a whole number"
    "a bench replica of 5/1"            bench_five.sp     {^(Xref .*) w=10 l=1$} {\1 w=5 l=1}
        "*Xref of *bench_five.sp is sky130_fd_pr__pfet_01v8 5.0/1.0, XP1 of *"
} {
    harness::test_error "$label fails" $message {
        biastemp::ratio $schematic $ota [bias_variant $name $biastemp::bench $pattern $replacement]
    }
}
harness::test_error "a missing bias schematic fails" "*no netlist *none.spice" {
    biastemp::ratio [file join $bias_scratch none.spice] $ota $biastemp::bench
}
harness::test_error "a missing OTA netlist fails" "*no netlist *none.spice" {
    biastemp::ratio $schematic [file join $bias_scratch none.spice] $biastemp::bench
}
harness::test_error "a missing bench fails" "*no bench *none.sp" {
    biastemp::ratio $schematic $ota [file join $bias_scratch none.sp]
}

# ==============================================================================
# Verdict
# ==============================================================================

# Plan of round numbers around the sizing's need at 30 um: ratio 13, k_ota
# 1.5, 400 uA. Rows {branch gm_XP1 supply} default to a branch 10 % above
# the need at ss_cold_low and to 10 uA of branch and 40 uA of cell at the
# hot corners, 235 uA in all.
set bias_corners {ss_cold_low ss_hot_high sf_hot_high ff_hot_high}
set bias_need [size::need ss_cold_low 30]
set bias_plan [dict create ratio 13 k_ota 1.5 budget 400e-6 width 30 need $bias_need]
set bias_branch_need [expr {1e6 * [dict get $bias_need tail_current] / 13}]

proc bias_rows {args} {
    set rows {}
    foreach corner $::bias_corners {
        if {$corner eq "ss_cold_low"} {
            set values [list [expr {1.1 * $::bias_branch_need}] 70.0 12.0]
        } else {
            set values {10.0 115.0 40.0}
        }
        if {[dict exists $args $corner]} {
            set values [dict get $args $corner]
        }
        lappend rows [concat $corner $values]
    }
    return $rows
}

# Corners named in the misses of a verdict, in order
proc bias_missed {verdict} {
    lmap miss [dict get $verdict misses] {lindex [split $miss :] 0}
}

# Corners named at the head of the report lines, in order
proc bias_named {verdict} {
    lmap line [dict get $verdict lines] {
        if {[lindex $line 0] ni $::bias_corners} continue
        lindex $line 0
    }
}

harness::test "the check runs ss_cold_low for the need and the three hot corners for the budget" {
    set roles [lmap {corner process vdd temp rescap role} $biastemp::corners {list $corner $process $vdd $temp $rescap $role}]
    expr {$roles eq [list {ss_cold_low ss 1.62 -40 res_high__cap_high need} \
                          {ss_hot_high ss 1.98 125 res_low__cap_low budget} \
                          {sf_hot_high sf 1.98 125 res_low__cap_low budget} \
                          {ff_hot_high ff 1.98 125 res_low__cap_low budget}]}
}
harness::test "the plan takes k_ota, the budget and the width from the sizing" {
    set plan [biastemp::plan 13.0]
    expr {[dict get $plan k_ota] == [dict get [size::calibration] ota] && [dict get $plan budget] == 400e-6
          && [dict get $plan width] == 30 && [dict get $plan ratio] == 13.0
          && [dict get $plan need tail_current] == [dict get $bias_need tail_current]}
}
harness::test "rows with margin pass and every corner is named in order" {
    set verdict [biastemp::verdict [bias_rows] $bias_plan]
    expr {[dict get $verdict pass] && [bias_named $verdict] eq $bias_corners
          && ![llength [dict get $verdict misses]]}
}
harness::test "rows in reverse order give the same verdict" {
    expr {[biastemp::verdict [lreverse [bias_rows]] $bias_plan] eq [biastemp::verdict [bias_rows] $bias_plan]}
}

# Need
harness::test "a branch current 0.1 % above the need passes" {
    dict get [biastemp::verdict [bias_rows ss_cold_low [list [expr {1.001 * $bias_branch_need}] 70.0 12.0]] $bias_plan] pass
}
harness::test "a branch current 0.1 % below the need fails alone, with tail and gm against the need" {
    set verdict [biastemp::verdict [bias_rows ss_cold_low [list [expr {0.999 * $bias_branch_need}] 70.0 12.0]] $bias_plan]
    set tail [expr {0.999e6 * [dict get $bias_need tail_current]}]
    set gm [expr {1e3 * [dict get [size::at_tail ss_cold_low [expr {1e-6 * $tail}] 30] gm]}]
    set expected [format "ss_cold_low: OTA gm %.4f mS at a tail of %.2f uA is below the need of %.4f mS (%.2f uA)" \
        $gm $tail [expr {1e3 * [dict get $bias_need gm]}] [expr {1e6 * [dict get $bias_need tail_current]}]]
    expr {![dict get $verdict pass] && [bias_missed $verdict] eq "ss_cold_low"
          && [lindex [dict get $verdict misses] 0] eq $expected && $gm < 1e3 * [dict get $bias_need gm]}
}
harness::test "the tail is the ratio times the branch current" {
    set verdict [biastemp::verdict [bias_rows ss_cold_low {3.0 70.0 12.0}] $bias_plan]
    set gm [expr {1e3 * [dict get [size::at_tail ss_cold_low 39e-6 30] gm]}]
    set line [lindex [dict get $verdict lines] 2]
    expr {[lindex $line 0] eq "ss_cold_low" && [lindex $line 3] eq "39.00"
          && [lindex $line 5] eq [format %.4f $gm]}
}

# Budget
foreach corner {ss_hot_high sf_hot_high ff_hot_high} {
    harness::test "a total 0.1 uA over the budget at $corner fails alone" {
        set verdict [biastemp::verdict [bias_rows $corner {10.0 115.0 205.1}] $bias_plan]
        expr {![dict get $verdict pass] && [bias_missed $verdict] eq $corner
              && [string match "$corner: OTA and bias draw 400.1 uA against 400.0 uA (branch current 10.000 uA above 9.998 uA)" \
                      [lindex [dict get $verdict misses] 0]]}
    }
    harness::test "a total 0.1 uA within the budget at $corner passes" {
        dict get [biastemp::verdict [bias_rows $corner {10.0 115.0 204.9}] $bias_plan] pass
    }
}
harness::test "the largest branch current scales the cell's supply with it" {
    # 10 uA, 195 uA of OTA and 40 uA of cell: 400 x 10 / 235 = 17.021 uA
    set line [lindex [dict get [biastemp::verdict [bias_rows] $bias_plan] lines] end]
    expr {[lindex $line 0] eq "ff_hot_high" && [lrange $line 1 end] eq {10.000 115.00 40.00 195.0 235.0 400.0 17.021}}
}
foreach {over under} {ss_hot_high ff_hot_high ff_hot_high ss_hot_high} {
    foreach order {forward reversed} {
        harness::test "of two unequal hot totals the one over is named, $over over $under, rows $order" {
            set rows [bias_rows $over {10.0 115.0 210.0} $under {10.0 115.0 200.0}]
            if {$order eq "reversed"} {
                set rows [lreverse $rows]
            }
            set verdict [biastemp::verdict $rows $bias_plan]
            expr {![dict get $verdict pass] && [bias_missed $verdict] eq $over}
        }
    }
}
harness::test "misses of the need and the budget are both named" {
    set verdict [biastemp::verdict [bias_rows ss_cold_low {2.0 60.0 8.0} sf_hot_high {12.0 120.0 300.0}] $bias_plan]
    expr {![dict get $verdict pass] && [bias_missed $verdict] eq {ss_cold_low sf_hot_high}}
}

# Bad rows
foreach corner $bias_corners {
    harness::test_error "a missing $corner fails" "*0 rows for $corner" {
        biastemp::verdict [lsearch -all -inline -not -index 0 [bias_rows] $corner] $bias_plan
    }
}
harness::test_error "a repeated corner fails" "*2 rows for sf_hot_high" {
    biastemp::verdict [linsert [bias_rows] 0 {sf_hot_high 10.0 115.0 40.0}] $bias_plan
}
harness::test_error "a corner outside the check fails" "*ff_hot_low is not a corner of the check" {
    biastemp::verdict [linsert [bias_rows] 0 {ff_hot_low 10.0 115.0 40.0}] $bias_plan
}
harness::test_error "a short row fails" "*does not hold 4 values" {
    biastemp::verdict [lreplace [bias_rows] 0 0 {ss_cold_low 3.0 12.0}] $bias_plan
}
harness::test_error "a garbled branch current fails" "*ss_hot_high i_branch_ua is not a number ('1O.0')" {
    biastemp::verdict [bias_rows ss_hot_high {1O.0 115.0 40.0}] $bias_plan
}
harness::test_error "a garbled supply current fails" "*ss_cold_low i_supply_ua is not a number ('nan')" {
    biastemp::verdict [bias_rows ss_cold_low {3.5 70.0 nan}] $bias_plan
}
harness::test_error "a garbled gm of XP1 fails" "*ff_hot_high gm_ref_us is not a number ('inf')" {
    biastemp::verdict [bias_rows ff_hot_high {10.0 inf 40.0}] $bias_plan
}
harness::test_error "a zero branch current fails" "*ff_hot_high i_branch_ua must be positive (0.0)" {
    biastemp::verdict [bias_rows ff_hot_high {0.0 115.0 40.0}] $bias_plan
}
harness::test_error "a negative supply current fails" "*sf_hot_high i_supply_ua must be positive (-40.0)" {
    biastemp::verdict [bias_rows sf_hot_high {10.0 115.0 -40.0}] $bias_plan
}

# ==============================================================================
# Whole check on a stand-in ngspice
# ==============================================================================

# tests/cases/bias_temperature/ngspice stands in for ngspice on PATH and
# prints the listing written for its run folder's corner. Without a listing
# it exits with status 1 as a failed ngspice would.
set fake_bin [file join $bias_scratch bin]
file mkdir $fake_bin
file copy -force [file join $harness::root tests cases bias_temperature ngspice] $fake_bin
file attributes [file join $fake_bin ngspice] -permissions 0755

# Listing of a run: branch and supply current in uA, gm of XP1 in uS
proc bias_listing {branch gm supply} {
    format "i_branch_ua = %e\ngm_ref_us = %e\ni_supply_ua = %e\nend of figures\n" $branch $gm $supply
}

# Runs the check on listings by corner, with the committed or other netlists
proc fake_check {name listings {bias ""} {tail ""}} {
    if {$bias eq ""} {
        set bias $::schematic
    }
    if {$tail eq ""} {
        set tail $::ota
    }
    set folder [file join $::bias_scratch $name]
    file mkdir [file join $folder listings]
    dict for {corner text} $listings {
        study::write_text [file join $folder listings $corner.out] $text
    }
    set saved_path $::env(PATH)
    set ::env(PATH) "$::fake_bin:$saved_path"
    set ::env(BIAS_LISTINGS) [file join $folder listings]
    try {
        return [harness::run tclsh [file join $harness::root tools check_bias_temperature.tcl] \
            $::netlist [file join $folder runs] $bias $tail]
    } finally {
        set ::env(PATH) $saved_path
        unset ::env(BIAS_LISTINGS)
    }
}

# Listings with margin: the branch 10 % above the need at ss_cold_low
proc good_listings {args} {
    set listings [dict create ss_cold_low [bias_listing [expr {1.1 * $::bias_branch_need}] 70.0 12.0]]
    foreach corner {ss_hot_high sf_hot_high ff_hot_high} {
        dict set listings $corner [bias_listing 10.0 115.0 40.0]
    }
    return [dict merge $listings $args]
}

harness::test "the check passes a stand-in with margin and names every corner" {
    lassign [fake_check on_margin [good_listings]] code output
    set named [lmap line [split $output \n] {
        if {[lindex $line 0] ni $bias_corners} continue
        lindex $line 0
    }]
    expr {$code == 0 && $named eq $bias_corners && [string match "*fingers of 10/1: Xtail 52, XP1 4*" $output]
          && [string match "*check-bias-temperature: pass*" $output]}
}
harness::test "the check fails a branch current 5 % short of the need at ss_cold_low" {
    lassign [fake_check need_short [good_listings ss_cold_low [bias_listing [expr {0.95 * $bias_branch_need}] 70.0 12.0]]] code output
    expr {$code == 1 && ![string match "*pass*" $output]
          && [string match "check-bias-temperature: ss_cold_low: OTA gm * is below the need of *" $output]
          && ![string match "*draw*" $output]}
}
harness::test "the check fails a cell supply that takes ff_hot_high over the budget" {
    # k_ota x 13 x 10 uA is 201.0 uA, so 200 uA of cell supply is over.
    lassign [fake_check budget_over [good_listings ff_hot_high [bias_listing 10.0 115.0 200.0]]] code output
    expr {$code == 1 && [string match "check-bias-temperature: ff_hot_high: OTA and bias draw 401.0 uA against 400.0 uA *" $output]}
}
harness::test "the check fails a listing without the supply figure" {
    lassign [fake_check no_figure [good_listings sf_hot_high "i_branch_ua = 1.0e+01\ngm_ref_us = 1.15e+02\nend of figures\n"]] code output
    expr {$code == 1 && [string match "*sf_hot_high: no figure i_supply_ua*" $output]}
}
harness::test "the check fails a garbled figure" {
    lassign [fake_check garbled_figure [good_listings ss_hot_high "i_branch_ua = 1O.0\ngm_ref_us = 1.15e+02\ni_supply_ua = 4.0e+01\nend of figures\n"]] code output
    expr {$code == 1 && [string match "*ss_hot_high: figure i_branch_ua is not a number ('1O.0')*" $output]}
}
harness::test "the check fails a run that printed an error" {
    lassign [fake_check run_error [good_listings ss_cold_low "Error: no such vector ref_id\n[bias_listing 3.5 70.0 12.0]"]] code output
    expr {$code == 1 && [string match "*ss_cold_low: ngspice printed 'Error: no such vector ref_id'*" $output]}
}
harness::test "the check fails a stand-in ngspice that exits with status 1" {
    lassign [fake_check failed_run [dict remove [good_listings] ff_hot_high]] code output
    expr {$code == 1 && [string match "*ff_hot_high: ngspice exit status 1*" $output]}
}
harness::test "the check fails unequal fingers before any run" {
    set path [bias_variant unequal_check.spice $ota {^(Xtail05 .*)w=10} {\1w=12}]
    lassign [fake_check unequal [good_listings] "" $path] code output
    expr {$code == 1 && [string match "*Xtail05 (sky130_fd_pr__pfet_01v8 12.0/1.0, *) differs from the first finger*" $output]
          && ![file exists [file join $bias_scratch unequal runs]]}
}
harness::test "the check fails a missing extracted netlist" {
    set saved $netlist
    set netlist [file join $bias_scratch none.spice]
    try {
        lassign [fake_check no_netlist [good_listings]] code output
    } finally {
        set netlist $saved
    }
    expr {$code == 1 && [string match "*no extracted netlist*none.spice*" $output]}
}
harness::test "the check stops on a wrong number of arguments" {
    lassign [harness::run tclsh [file join $harness::root tools check_bias_temperature.tcl] $netlist $bias_scratch] code output
    expr {$code == 2 && [string match "usage:*" $output]}
}

# ==============================================================================
# Schematic and extracted cell
# ==============================================================================

# The schematic stands in for the extracted netlist on the kit's ngspice, so
# the decks and the bench are run whatever the state of the layout.
harness::test "the schematic as the extracted netlist passes on libs.tech/ngspice" {
    lassign [harness::run tclsh [file join $harness::root tools check_bias_temperature.tcl] \
        $schematic [file join $bias_scratch schematic] $schematic $ota] code output
    puts [join [lrange [split $output \n] 0 end] \n]
    expr {$code == 0 && [string match "*check-bias-temperature: pass*" $output]}
}

# The make target extracts the drawn cell with signoff and runs it at the
# four corners.
harness::test "make check-bias-temperature holds the extracted cell to the need and the budget" {
    lassign [harness::run make -C $harness::root --no-print-directory check-bias-temperature] code output
    puts [join [lrange [split $output \n] end-8 end] \n]
    expr {$code == 0 && [string match "*check-bias-temperature: pass*" $output]}
}
