# ------------------------------------------------------------------------------
# test_bias_mismatch.tcl : cgm_bias mismatch samples and hand check
# ------------------------------------------------------------------------------
source [file join $harness::root tools bias_mismatch_hand.tcl]

set mc_cases [file join $harness::root tests cases bias_mismatch]
set mc_scratch [file join [harness::scratch] bias_mismatch]
file mkdir $mc_scratch
set mc_schematic [file join $harness::root blocks cgm_bias cgm_bias.spice]
set mc_extracted [file join $mc_cases extracted_form.spice]

# Scratch copy of a netlist with every match of PATTERN replaced
proc mc_variant {name source pattern replacement} {
    set text [study::read_text $source]
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "variant $name: '$pattern' matches nothing"
    }
    set path [file join $::mc_scratch $name.spice]
    study::write_text $path $text
    return $path
}

# ==============================================================================
# Fingers of XP1
# ==============================================================================

harness::test "the schematic gives the four XP1 fingers, not its decoupling fingers or XP3" {
    expr {[biasmc::reference_fingers $mc_schematic] eq {xp1_1 xp1_2 xp1_3 xp1_4}}
}
harness::test "the extracted form gives the renumbered fingers, three with swapped diffusions" {
    expr {[biasmc::reference_fingers $mc_extracted] eq {x4 x20 x22 x57}}
}
harness::test "fingers on the split nets of an rc extraction are found" {
    expr {[biasmc::reference_fingers [file join $mc_cases rc_pieces.spice]] eq {x0 x1 x3 x5}}
}
harness::test "ports are read in the netlist's own order" {
    set path [mc_variant port_order $mc_schematic {^\.subckt cgm_bias .*$} \
        ".subckt cgm_bias vbp_casc vbn_casc vbn_fold vbp_tail vss vdda"]
    expr {[dict get [biasmc::cell $path] ports] eq {vbp_casc vbn_casc vbn_fold vbp_tail vss vdda}}
}
harness::test_error "a netlist without XP1 fails" "*: 0 fingers of XP1 *, not 4" {
    biasmc::reference_fingers [mc_variant no_reference $mc_schematic {^XP1_\d.*$} ""]
}
harness::test_error "a netlist with three XP1 fingers fails and names them" "*: 3 fingers of XP1 *, not 4: xp1_1, xp1_2, xp1_3" {
    biasmc::reference_fingers [mc_variant three_fingers $mc_schematic {^XP1_4 .*$} ""]
}
harness::test_error "a decoupling finger with its drain on vbp_tail makes five and fails" "*: 5 fingers of XP1 *" {
    biasmc::reference_fingers [mc_variant five_fingers $mc_schematic {^(XC1_7\s+)vdda } {\1vbp_tail }]
}
harness::test_error "an XP1 finger with its source off vdda is not counted" "*: 3 fingers of XP1 *" {
    biasmc::reference_fingers [mc_variant source_off $mc_extracted {^(X22 vdda vbp_tail) vbp_tail } {\1 vbn_fold }]
}
harness::test_error "a subcircuit instance inside the cell fails" "*x200 is an instance of core, not a kit device" {
    biasmc::reference_fingers [mc_variant hierarchy $mc_extracted {^\.ends cgm_bias$} "X200 vdda vbp_tail core\n.ends cgm_bias"]
}
harness::test_error "a netlist without .subckt cgm_bias fails" "*holds no .subckt cgm_bias" {
    biasmc::reference_fingers [mc_variant renamed $mc_schematic {^\.subckt cgm_bias } ".subckt cgm_bias_old "]
}
harness::test_error "a cell without the port vbp_tail fails" "*has no port vbp_tail" {
    biasmc::reference_fingers [mc_variant no_port $mc_schematic {^\.subckt cgm_bias .*$} \
        ".subckt cgm_bias vdda vss vbn_fold vbn_casc vbp_casc"]
}
harness::test_error "a cell without .ends fails" "*has no .ends" {
    biasmc::reference_fingers [mc_variant no_ends $mc_schematic {^\.ends$} ""]
}
harness::test_error "a garbled parameter fails" "*parameter 'w=l=1' of xp1_2 cannot be read" {
    biasmc::reference_fingers [mc_variant bad_parameter $mc_schematic {^(XP1_2 .*) w=10 } {\1 w= }]
}
harness::test_error "a missing netlist fails" "no netlist *" {
    biasmc::reference_fingers [file join $mc_scratch none.spice]
}

# ==============================================================================
# Deck
# ==============================================================================

set mc_deck [biasmc::deck $mc_extracted [biasmc::reference_fingers $mc_extracted] 7]
set mc_deck_lines [split $mc_deck \n]

harness::test "the deck carries signoff's mismatch header and the sample's seed" {
    set pdk [biasmc::pdk]
    set base [file join $pdk sky130A libs.tech combined]
    set includes [lmap line $mc_deck_lines {
        if {![string match ".include $pdk/*" $line]} continue
        string range $line [string length ".include $base/"] end
    }]
    expr {[lsearch -exact $mc_deck_lines ".param MC_MM_SWITCH=1"] > 0
          && [lsearch -exact $mc_deck_lines ".param MC_MM_SWITCH=0"] < 0
          && [lsearch -exact $mc_deck_lines ".param mismatch_factor=1"] > 0
          && [llength [lsearch -all -glob $mc_deck_lines ".option seed=*"]] == 1
          && [lsearch -exact $mc_deck_lines ".option seed=7"] > 0
          && [lsearch -exact $mc_deck_lines ".temp 27"] > 0
          && $includes eq [join {continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
              continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice
              continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice
              continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice
              rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice}]}
}
harness::test_error "a deck without PDK_ROOT fails" "*PDK_ROOT is not set" {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set code [catch {biasmc::header 1} result]
    set ::env(PDK_ROOT) $saved
    if {$code} {
        error $result
    }
    set result
}
harness::test "the deck ramps the supply with no .nodeset or .ic and holds no device beside the cell" {
    set elements [lmap line [lrange $mc_deck_lines 1 end] {
        if {![regexp -nocase {^[a-z]} $line] || [string match "set *" $line] || [string match "save *" $line]
            || [string match "let *" $line] || [string match "meas *" $line] || [string match "print *" $line]
            || [string match "echo *" $line] || $line eq "run"} continue
        lindex [regexp -inline {^\S+} $line] 0
    }]
    expr {$elements eq {Vdd Vss Xdut}
          && [lsearch -exact $mc_deck_lines "Vdd  vdda 0 pwl(0 0 {ramp} {vdd})"] > 0
          && ![regexp -nocase -line {^\.(nodeset|ic)\M} $mc_deck]}
}
harness::test "the deck sums the id of the found fingers in the cell" {
    set probes [lmap finger {x4 x20 x22 x57} {format "@m.xdut.%s.msky130_fd_pr__pfet_01v8\[id\]" $finger}]
    expr {[lsearch -exact $mc_deck_lines "let i_xp1 = [join $probes { + }]"] > 0
          && [lsearch -exact $mc_deck_lines "Xdut vdda vss vbp_tail vbn_fold vbn_casc vbp_casc cgm_bias"] > 0}
}

# ==============================================================================
# Statistics
# ==============================================================================

proc mc_close {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

harness::test "two unequal samples give the same statistics in both orders" {
    set ok 1
    foreach values {{5.0 7.0} {7.0 5.0}} {
        set stats [biasmc::statistics $values]
        set ok [expr {$ok && [mc_close [dict get $stats mean] 6.0] && [mc_close [dict get $stats sigma] [expr {sqrt(2)}]]
            && [dict get $stats least] == 5.0 && [dict get $stats greatest] == 7.0
            && [mc_close [dict get $stats low] [expr {6.0 - 3 * sqrt(2)}]]
            && [mc_close [dict get $stats high] [expr {6.0 + 3 * sqrt(2)}]]}]
    }
    set ok
}
harness::test "three unequal samples give the same statistics in every order" {
    set ok 1
    foreach values {{1.0 2.0 4.0} {4.0 1.0 2.0} {2.0 4.0 1.0}} {
        set stats [biasmc::statistics $values]
        set ok [expr {$ok && [mc_close [dict get $stats mean] [expr {7.0 / 3}]]
            && [mc_close [dict get $stats sigma] [expr {sqrt(42.0 / 18)}]]
            && [dict get $stats least] == 1.0 && [dict get $stats greatest] == 4.0}]
    }
    set ok
}
harness::test "chi-square quantiles match the table at 1, 2, 10 and 39 degrees" {
    set ok 1
    foreach {k low high} {1 0.000982 5.0239 2 0.05064 7.3778 10 3.2470 20.4832 39 23.654 58.120} {
        set ok [expr {$ok && [mc_close [biasmc::chi_square $k 0.025] $low 1e-3]
                      && [mc_close [biasmc::chi_square $k 0.975] $high 1e-3]}]
    }
    set ok
}
harness::test "the 95 % interval of sigma for 40 samples follows chi-square with 39 degrees" {
    set values {}
    for {set index 0} {$index < 40} {incr index} {
        lappend values [expr {$index % 2 ? 1.0 : -1.0}]
    }
    set stats [biasmc::statistics $values]
    set sigma [dict get $stats sigma]
    expr {[mc_close [dict get $stats sigma_low] [expr {$sigma * sqrt(39 / 58.120)}] 1e-4]
          && [mc_close [dict get $stats sigma_high] [expr {$sigma * sqrt(39 / 23.654)}] 1e-4]}
}
harness::test "two samples give a finite interval of sigma" {
    set stats [biasmc::statistics {5.0 7.0}]
    set sigma [dict get $stats sigma]
    expr {[mc_close [dict get $stats sigma_low] [expr {$sigma * sqrt(1 / 5.0239)}] 1e-4]
          && [mc_close [dict get $stats sigma_high] [expr {$sigma * sqrt(1 / 0.000982)}] 1e-3]}
}
harness::test_error "a single sample fails" "*1 samples, at least 2 are needed" {
    biasmc::statistics {5.4}
}
harness::test_error "a garbled sample fails" "*sample '5.4x' is not a number" {
    biasmc::statistics {5.4 5.4x 5.5}
}
harness::test_error "a sample of nan fails" "*sample 'nan' is not a number" {
    biasmc::statistics {5.4 nan}
}
harness::test "the report gives sigma and the 3-sigma spread in uA and in % of the mean" {
    set lines [biasmc::report {1 2} {5.0 7.0}]
    expr {[lindex $lines 1] eq [format "%-6d %12.5f" 1 5.0]
          && [lsearch -exact $lines [format "%-22s %12.5f uA %9.3f %%" sigma [expr {sqrt(2)}] [expr {100 * sqrt(2) / 6}]]] > 0
          && [lsearch -exact $lines [format "%-22s %12.5f uA %+9.3f %%" "mean + 3 sigma" [expr {6 + 3 * sqrt(2)}] [expr {50 * sqrt(2)}]]] > 0
          && [lsearch -exact $lines [format "%-22s %12.5f uA %+9.3f %%" "mean - 3 sigma" [expr {6 - 3 * sqrt(2)}] [expr {-50 * sqrt(2)}]]] > 0}
}

# ==============================================================================
# One sample's listing
# ==============================================================================

# Listing of a sample, with the figures given in place of the planted ones
proc mc_listing {args} {
    set values [dict merge {i_branch_ua 5.4 i_early_ua 5.4 finger_1_ua 1.3 finger_2_ua 1.4
                            finger_3_ua 1.35 finger_4_ua 1.35} $args]
    set text ""
    dict for {name value} $values {
        if {$value ne "-"} {
            append text "$name = $value\n"
        }
    }
    return "m_branch            =  5.4e-06\n${text}end of figures\n"
}

proc mc_sample {name listing {status 0}} {
    set folder [file join $::mc_scratch samples $name]
    file mkdir $folder
    study::write_text [file join $folder run.out] $listing
    study::write_text [file join $folder status] "$status\n"
    biasmc::sample $folder 4
}

harness::test "a complete listing gives its branch current" {
    expr {[mc_sample good [mc_listing]] == 5.4}
}
harness::test "a current just above 1 uA passes" {
    expr {[mc_sample started [mc_listing i_branch_ua 1.001 i_early_ua 1.001]] == 1.001}
}
harness::test_error "a current just below 1 uA fails" "*branch current 0.999 uA, under 1.0 uA*" {
    mc_sample not_started [mc_listing i_branch_ua 0.999 i_early_ua 0.999]
}
harness::test "a current just inside 1 % of its value 5 us earlier passes, both signs" {
    expr {[mc_sample rising [mc_listing i_branch_ua 5.0 i_early_ua 4.951]] == 5.0
          && [mc_sample falling [mc_listing i_branch_ua 5.0 i_early_ua 5.0505]] == 5.0}
}
harness::test_error "a current still rising by just over 1 % fails" "*moved from 4.95 uA*" {
    mc_sample still_rising [mc_listing i_branch_ua 5.0 i_early_ua 4.95]
}
harness::test_error "a current still falling by just over 1 % fails" "*moved from 5.051 uA*" {
    mc_sample still_falling [mc_listing i_branch_ua 5.0 i_early_ua 5.051]
}
harness::test_error "a finger without current fails" "*finger 3 of XP1 carries 0.0 uA" {
    mc_sample dead_finger [mc_listing finger_3_ua 0.0]
}
harness::test_error "a missing finger figure fails" "*no figure finger_4_ua" {
    mc_sample no_finger [mc_listing finger_4_ua -]
}
harness::test_error "a garbled branch current fails" "*figure i_branch_ua is not a number ('5.4x')" {
    mc_sample garbled [mc_listing i_branch_ua 5.4x]
}
harness::test_error "a listing cut before its end fails" "*stops before 'end of figures'" {
    mc_sample cut [string map {"end of figures\n" ""} [mc_listing]]
}
harness::test_error "an empty listing fails" "*empty listing" {
    mc_sample empty ""
}
harness::test_error "a failed run fails" "*ngspice exit status 1" {
    mc_sample exit_1 [mc_listing] 1
}

# ==============================================================================
# Whole tool on a stand-in ngspice
# ==============================================================================

# tests/cases/bias_mismatch/ngspice prints the listing planted for its run
# folder and exits with a planted status.
set mc_bin [file join $mc_scratch bin]
set mc_listings [file join $mc_scratch listings]
file mkdir $mc_bin
file copy -force [file join $mc_cases ngspice] $mc_bin
file attributes [file join $mc_bin ngspice] -permissions 0755

# Runs a tool on planted listings, {folder listing ?status?} each; returns
# {exit_code output}.
proc mc_tool {name script arguments plants} {
    file delete -force $::mc_listings
    file mkdir $::mc_listings
    foreach plant $plants {
        lassign $plant folder listing status
        if {$listing ne "none"} {
            study::write_text [file join $::mc_listings $folder.out] $listing
        }
        if {$status ne ""} {
            study::write_text [file join $::mc_listings $folder.status] $status
        }
    }
    set saved $::env(PATH)
    set ::env(PATH) "$::mc_bin:$saved"
    set ::env(BIAS_MC_LISTINGS) $::mc_listings
    set result [harness::run tclsh [file join $harness::root tools $script] {*}$arguments \
        [file join $::mc_scratch runs $name]]
    set ::env(PATH) $saved
    unset ::env(BIAS_MC_LISTINGS)
    return $result
}

proc mc_samples {currents args} {
    set plants {}
    set seed 0
    foreach current $currents {
        incr seed
        lappend plants [list seed_$seed [mc_listing i_branch_ua $current i_early_ua $current]]
    }
    foreach {seed plant} $args {
        lset plants [expr {$seed - 1}] [list seed_$seed {*}$plant]
    }
    return $plants
}

proc mc_run {name plants {netlist ""}} {
    if {$netlist eq ""} {
        set netlist $::mc_extracted
    }
    mc_tool $name bias_mismatch.tcl [list -runs [llength $plants] -parallel 2 $netlist] $plants
}

harness::test "three samples give each current by seed and the statistics" {
    lassign [mc_run three [mc_samples {5.0 7.0 6.0}]] code output
    set lines [split $output \n]
    expr {$code == 0
          && [lsearch -exact $lines [format "%-6d %12.5f" 2 7.0]] > 0
          && [lsearch -exact $lines [format "%-22s %12.5f uA" mean 6.0]] > 0
          && [lsearch -exact $lines [format "%-22s %12.5f uA %9.3f %%" sigma 1.0 [expr {100 / 6.0}]]] > 0
          && [lsearch -exact $lines [format "%-22s %12.5f uA %+9.3f %%" least 5.0 [expr {-100 / 6.0}]]] > 0
          && [lsearch -exact $lines [format "%-22s %12.5f uA %+9.3f %%" greatest 7.0 [expr {100 / 6.0}]]] > 0
          && [string match "*XP1 fingers x4, x20, x22, x57, seeds 1 to 3*" $output]}
}
harness::test "every sample has its own folder and seed" {
    set ok 1
    foreach seed {1 2 3} {
        set deck [study::read_text [file join $mc_scratch runs three seed_$seed run.sp]]
        set ok [expr {$ok && [regexp -all -line {^\.option seed=\d+$} $deck] == 1
                      && [regexp -line "^\\.option seed=$seed\$" $deck]}]
    }
    set ok
}
harness::test "a garbled sample fails the tool and names its seed" {
    lassign [mc_run garbled [mc_samples {5.0 7.0 6.0} 2 [list [string map {"i_branch_ua = 7.0" "i_branch_ua = 7.O"} [mc_listing i_branch_ua 7.0 i_early_ua 7.0]]]]] code output
    expr {$code == 1 && [string match "*1 of 3 runs failed*seed_2: figure i_branch_ua is not a number*" $output]
          && ![string match "*mean*" $output]}
}
harness::test "a sample without its branch current fails the tool" {
    lassign [mc_run no_figure [mc_samples {5.0 7.0 6.0} 3 [list [mc_listing i_branch_ua -]]]] code output
    expr {$code == 1 && [string match "*seed_3: no figure i_branch_ua*" $output]}
}
harness::test "a run that prints nothing fails the tool" {
    lassign [mc_run silent [mc_samples {5.0 7.0 6.0} 1 {none}]] code output
    expr {$code == 1 && [string match "*seed_1: empty listing*" $output]}
}
harness::test "a failed run fails the tool" {
    lassign [mc_run failed [mc_samples {5.0 7.0 6.0} 2 [list [mc_listing] 1]]] code output
    expr {$code == 1 && [string match "*seed_2: ngspice exit status 1*" $output]}
}
harness::test "a netlist with three XP1 fingers fails the tool before it runs" {
    set path [mc_variant three_extracted $mc_extracted {^X57 .*$} ""]
    lassign [mc_run three_fingers [mc_samples {5.0 7.0 6.0}] $path] code output
    expr {$code == 1 && [string match "*3 fingers of XP1*" $output]
          && ![file exists [file join $mc_scratch runs three_fingers seed_1]]}
}
harness::test "a run count under 2 fails the tool" {
    lassign [mc_tool one_run bias_mismatch.tcl [list -runs 1 $mc_extracted] {}] code output
    expr {$code == 1 && [string match "*1 run, at least 2 are needed*" $output]}
}
harness::test "a parallel setting that is no count fails the tool" {
    lassign [mc_tool parallel bias_mismatch.tcl [list -runs 2 -parallel two $mc_extracted] {}] code output
    expr {$code == 1 && [string match "*parallel 'two' is not a positive count*" $output]}
}

# ==============================================================================
# Hand check
# ==============================================================================

set mc_kit [biashand::kit]

harness::test "the kit's constants are read from its files" {
    expr {[dict get $mc_kit pfet] == 5.856e-3 && [dict get $mc_kit nfet] == 3.356e-3
          && [dict get $mc_kit body] == 4.64e-2 && [dict get $mc_kit head] == 6.3e-2
          && [dict get $mc_kit sheet] == 2000.0}
}
harness::test "a 10/1 pfet finger has a vth sigma of 5.856 mV / sqrt(10)" {
    mc_close [biashand::finger_sigma $mc_kit sky130_fd_pr__pfet_01v8 10 1] [expr {5.856 / sqrt(10)}]
}
harness::test "a 1/4 nfet finger has 3.356 mV / 2 times the kit's geometry factor" {
    mc_close [biashand::finger_sigma $mc_kit sky130_fd_pr__nfet_01v8 1 4] \
        [expr {3.356 / 2 * (0.016 + 0.992) * (0.245 + 0.965) * (0.014 + 0.999)}]
}
harness::test "XR1 of 1.41/10 has a relative sigma of 1.2253 %" {
    # body 14683.6 Ohm at 4.64 % / sqrt(14.1), two heads of 68.09 Ohm at 6.3 % / sqrt(1.41)
    mc_close [biashand::resistor_sigma $mc_kit 1.41 10] 0.012253 1e-3
}

# Scratch kit with the combined library's files, one of them changed
proc mc_kit_copy {name file from to} {
    set base [file join $::mc_scratch kits $name]
    set folder [file join $base sky130A libs.tech combined continuous]
    file mkdir $folder
    foreach kit_file {models_global.spice models_fet.spice models_resistors.spice parameters_res_nom.spice} {
        set text [study::read_text [file join [biasmc::pdk] sky130A libs.tech combined continuous $kit_file]]
        if {$kit_file eq $file} {
            if {[string first $from $text] < 0} {
                error "kit copy $name: '$from' not in $file"
            }
            set text [string map [list $from $to] $text]
        }
        study::write_text [file join $folder $kit_file] $text
    }
    return $base
}

proc mc_with_kit {base body} {
    set saved [biasmc::pdk]
    set ::env(PDK_ROOT) $base
    set code [catch {uplevel 1 $body} result]
    set ::env(PDK_ROOT) $saved
    return -code $code $result
}

harness::test_error "a kit whose nfet geometry factor changed fails" "*the kit's nfet_01v8 no longer holds*0.008*8/l*" {
    mc_with_kit [mc_kit_copy geometry models_fet.spice {(0.008*8/l+0.992)} {(0.009*8/l+0.992)}] {biashand::kit}
}
harness::test_error "a kit whose resistor head takes another draw fails" "*the kit's res_xhigh_po no longer holds*rhead =*" {
    mc_with_kit [mc_kit_copy head models_resistors.spice {rhead0*sw_poly_head_res*(1+} {rhead0*(1+}] {biashand::kit}
}
harness::test_error "a kit without the pfet constant fails" "*sets no sw_mm_vth0_sky130_fd_pr__pfet_01v8" {
    mc_with_kit [mc_kit_copy pfet models_global.spice {sw_mm_vth0_sky130_fd_pr__pfet_01v8 = } {sw_mm_vth0_pfet = }] {biashand::kit}
}
harness::test_error "a kit without its files fails" "*no kit file *models_global.spice" {
    mc_with_kit [file join $mc_scratch kits none] {biashand::kit}
}

harness::test "equal gm on both sides leaves the loop at R" {
    set loop [biashand::loop 5e-6 1e-4 1e-4 10.0 1.5e4]
    expr {[mc_close [dict get $loop rd] 1.5e4] && [mc_close [dict get $loop xp1] [expr {1 / (5e-6 * 1.5e4)}]]
          && [mc_close [dict get $loop xp2] [expr {-1 / (5e-6 * 1.5e4)}]]
          && [mc_close [dict get $loop xr1] -1.0]
          && [mc_close [dict get $loop xn1] [expr {10.0 * (1.5e4 + 1e4) / 1.5e4}]]
          && [mc_close [dict get $loop xn2] [expr {-10.0 * (1.5e4 + 1e4) / 1.5e4}]]}
}
harness::test "unequal gm moves Rd by 1/gm2 - 1/gm1, in both orders" {
    set weaker [biashand::loop 5e-6 0.8e-4 1e-4 10.0 1.5e4]
    set stronger [biashand::loop 5e-6 1e-4 0.8e-4 10.0 1.5e4]
    expr {[mc_close [dict get $weaker rd] [expr {1.5e4 + 1e4 - 1.25e4}]]
          && [mc_close [dict get $stronger rd] [expr {1.5e4 + 1.25e4 - 1e4}]]
          && [mc_close [dict get $weaker xr1] [expr {-1.5e4 / 1.25e4}]]
          && [mc_close [dict get $stronger xr1] [expr {-1.5e4 / 1.75e4}]]}
}

harness::test "the loop groups of the schematic and of the extracted form agree" {
    set ok 1
    foreach netlist [list $mc_schematic $mc_extracted] {
        set groups [biashand::groups $netlist]
        foreach {group count w l} {xp1 4 10 1 xp2 16 10 1 xn1 4 1 4 xn2 4 1 4} {
            lassign [dict get $groups $group] fingers gw gl
            set ok [expr {$ok && [llength $fingers] == $count && $gw == $w && $gl == $l}]
        }
        lassign [dict get $groups xr1] name w l
        set ok [expr {$ok && $w == 1.41 && $l == 10}]
    }
    set ok
}
harness::test_error "a loop group with fingers of two sizes fails" "*fingers of xp2 differ in size*" {
    biashand::groups [mc_variant xp2_size $mc_schematic {^(XP2_5 .*) w=10 } {\1 w=5 }]
}
harness::test_error "a cell without the resistor fails" "*0 res_xhigh_po between vdda and nres, not 1" {
    biashand::groups [mc_variant no_resistor $mc_schematic {^XR1 .*$} ""]
}

harness::test "a gate change raises exactly the group's gates through one source" {
    set text [biashand::changed $mc_schematic [list gate {xp1_1 xp1_2 xp1_3 xp1_4} vbp_tail 1m]]
    expr {[regexp -all -line {^xp1_\d vbp_tail shift_gate vdda vdda } $text] == 4
          && [regexp -all -line {shift_gate} $text] == 5
          && [regexp -line {^vshift shift_gate vbp_tail 1m\n\.ends$} $text]}
}
harness::test "a resistor change puts the step between XR1 and nres" {
    set text [biashand::changed $mc_extracted [list resistor x49 148.0]]
    set line [lindex [regexp -inline -line {^x49 .*$} $text] 0]
    expr {[lsort [lrange $line 1 2]] eq {shift_res vdda}
          && [regexp -line {^rshift shift_res nres 148.0\n\.ends cgm_bias$} $text]}
}
harness::test_error "a change of a device that is not there fails" "*3 of 4 devices changed*" {
    biashand::changed $mc_schematic [list gate {xp1_1 xp1_2 xp1_3 xp1_9} vbp_tail 1m]
}

# Planted hand-check runs: 5 uA at the nominal point, and changes that move
# the current by +1.3 %, -1.3 %, +1.5 %, -1.5 % and -1.0 %.
proc mc_hand_plants {args} {
    set nominal "i_early_ua = 5.0\ndrop_mv = 80.0\ni_xp1_ua = 5.0\ngm_xp1_us = 90.0\ni_xp2_ua = 5.0\ngm_xp2_us = 95.0\ni_xn1_ua = 5.0\ngm_xn1_us = 43.5\ni_xn2_ua = 5.0\ngm_xn2_us = 43.5\nend of figures\n"
    set plants [list [list nominal $nominal]]
    foreach {name current} {xp1 5.065 xp2 4.935 xn1 5.075 xn2 4.925 xr1 4.95} {
        lappend plants [list $name "i_branch_ua = $current\ni_early_ua = $current\nend of figures\n"]
    }
    foreach {name plant} $args {
        set index [lsearch -index 0 $plants $name]
        lset plants $index [list $name {*}$plant]
    }
    return $plants
}

harness::test "the hand check gives each simulated sensitivity beside its hand value" {
    lassign [mc_tool hand bias_mismatch_hand.tcl [list $mc_schematic] [mc_hand_plants]] code output
    set lines [split $output \n]
    expr {$code == 0
          && [llength [lsearch -all -regexp $lines {^  xp1\s+\+\S+\s+\+1\.3000\s}]] == 1
          && [llength [lsearch -all -regexp $lines {^  xp2\s+-\S+\s+-1\.3000\s}]] == 1
          && [llength [lsearch -all -regexp $lines {^  xn1\s+\+\S+\s+\+1\.5000\s}]] == 1
          && [llength [lsearch -all -regexp $lines {^  xr1\s+-\S+\s+-1\.0000\s}]] == 1
          && [lsearch -exact $lines [format "  %-34s %12.1f Ohm" "R = drop / I2" 16000.0]] > 0}
}
harness::test "a hand-check run that moved in its last 5 us fails" {
    lassign [mc_tool hand_moving bias_mismatch_hand.tcl [list $mc_schematic] \
        [mc_hand_plants xn1 [list "i_branch_ua = 5.075\ni_early_ua = 5.074\nend of figures\n"]]] code output
    expr {$code == 1 && [string match "*xn1: branch current 5.075 uA moved from 5.074 uA*" $output]}
}
harness::test "a failed hand-check run fails" {
    lassign [mc_tool hand_failed bias_mismatch_hand.tcl [list $mc_schematic] \
        [mc_hand_plants xr1 [list "i_branch_ua = 4.95\ni_early_ua = 4.95\nend of figures\n" 1]]] code output
    expr {$code == 1 && [string match "*xr1: ngspice exit status 1*" $output]}
}

# ==============================================================================
# Two samples on ngspice
# ==============================================================================

harness::test "two samples of the schematic on ngspice differ and lie near the nominal 5.47 uA" {
    set folder [file join $mc_scratch runs ngspice]
    lassign [harness::run tclsh [file join $harness::root tools bias_mismatch.tcl] -runs 2 $mc_schematic $folder] code output
    set currents [lmap seed {1 2} {biasmc::sample [file join $folder seed_$seed] 4}]
    lassign $currents first second
    expr {$code == 0 && $first != $second
          && abs($first / 5.47 - 1) < 0.2 && abs($second / 5.47 - 1) < 0.2}
}
