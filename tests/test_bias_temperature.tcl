# ------------------------------------------------------------------------------
# test_bias_temperature.tcl : extracted cgm_bias check on libs.tech
# ------------------------------------------------------------------------------
source [file join $harness::root tools check_bias_temperature.tcl]

set bias_scratch [file join [harness::scratch] bias_temperature]
file mkdir $bias_scratch

# ==============================================================================
# Band
# ==============================================================================

harness::test "a figure just inside the band passes, both signs" {
    expr {[lindex [biastemp::judge i 11.99 10.0] 1] && [lindex [biastemp::judge i 8.01 10.0] 1]}
}
harness::test "a figure just past the band fails, both signs" {
    expr {![lindex [biastemp::judge i 12.01 10.0] 1] && ![lindex [biastemp::judge i 7.99 10.0] 1]}
}
harness::test "the deviation keeps its sign" {
    expr {abs([lindex [biastemp::judge i 9.0 10.0] 0] + 0.1) < 1e-12
          && abs([lindex [biastemp::judge i 11.0 10.0] 0] - 0.1) < 1e-12}
}
harness::test_error "a garbled measured figure fails" "*is not a number ('NaN')*" {
    biastemp::judge i NaN 10.0
}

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
set plain [file join $bias_scratch plain.spice]
study::write_text $plain ".subckt cell a b\nX1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
harness::test_error "a netlist without the resistor fails" "*holds no res_xhigh_po*" {
    biastemp::mapped $plain
}
harness::test_error "a missing netlist fails" "*no extracted netlist*" {
    biastemp::mapped [file join $bias_scratch none.spice]
}

# ==============================================================================
# Verdict
# ==============================================================================

# Listings are read by study::read_figures, tested with the studies' own
# cases in test_study_runs.tcl. Rows below are on a sizing of 10 uA and
# 100 uS at every corner.
set bias_corners {ss_cold_low ff_hot_high ff_hot_low}

proc bias_rows {args} {
    set rows {}
    foreach corner $::bias_corners {
        set current 10.0
        set gm 100.0
        if {[dict exists $args $corner]} {
            lassign [dict get $args $corner] current gm
        }
        lappend rows [list $corner $current 10.0 $gm 100.0]
    }
    return $rows
}

# Corners named in the misses of a verdict, in order
proc bias_missed {verdict} {
    lmap miss [dict get $verdict misses] {lindex [split $miss :] 0}
}

harness::test "the check runs ss_cold_low and both fast corners" {
    expr {[lmap {corner process vdd temp rescap} $biastemp::corners {set corner}] eq $bias_corners}
}
harness::test "rows on the sizing pass and every corner is named in order" {
    set verdict [biastemp::verdict [bias_rows]]
    set named [lmap line [lrange [dict get $verdict lines] 1 end] {lindex $line 0}]
    expr {[dict get $verdict pass] && $named eq $bias_corners
          && [llength [dict get $verdict lines]] == 4 && ![llength [dict get $verdict misses]]}
}
harness::test "rows just inside the band pass, both signs" {
    set verdict [biastemp::verdict [bias_rows ss_cold_low {11.99 80.01} ff_hot_low {8.01 119.99}]]
    dict get $verdict pass
}
harness::test "a current just above the band fails alone" {
    set verdict [biastemp::verdict [bias_rows ss_cold_low {12.01 100.0}]]
    expr {![dict get $verdict pass] && [bias_missed $verdict] eq "ss_cold_low"
          && [string match "*branch current off the sizing by +20.1 %" [lindex [dict get $verdict misses] 0]]}
}
harness::test "a current just below the band fails alone" {
    set verdict [biastemp::verdict [bias_rows ff_hot_low {7.99 100.0}]]
    expr {![dict get $verdict pass] && [bias_missed $verdict] eq "ff_hot_low"
          && [string match "*branch current off the sizing by -20.1 %" [lindex [dict get $verdict misses] 0]]}
}
harness::test "a gm just above the band fails alone" {
    set verdict [biastemp::verdict [bias_rows ff_hot_high {10.0 120.1}]]
    expr {![dict get $verdict pass] && [bias_missed $verdict] eq "ff_hot_high"
          && [string match "*gm of XP1 off the sizing by +20.1 %" [lindex [dict get $verdict misses] 0]]}
}
harness::test "a gm just below the band fails alone" {
    set verdict [biastemp::verdict [bias_rows ss_cold_low {10.0 79.9}]]
    expr {![dict get $verdict pass] && [bias_missed $verdict] eq "ss_cold_low"
          && [string match "*gm of XP1 off the sizing by -20.1 %" [lindex [dict get $verdict misses] 0]]}
}
harness::test "misses at two corners are both named" {
    set verdict [biastemp::verdict [bias_rows ss_cold_low {7.0 100.0} ff_hot_low {10.0 130.0}]]
    expr {![dict get $verdict pass] && [bias_missed $verdict] eq {ss_cold_low ff_hot_low}}
}
harness::test_error "a missing corner fails" "*0 rows for ff_hot_high" {
    biastemp::verdict [lsearch -all -inline -not -index 0 [bias_rows] ff_hot_high]
}
harness::test_error "a repeated corner fails" "*2 rows for ss_cold_low" {
    biastemp::verdict [linsert [bias_rows] 0 {ss_cold_low 10.0 10.0 100.0 100.0}]
}
harness::test_error "a corner outside the check fails" "*tt is not a corner of the check" {
    biastemp::verdict [linsert [bias_rows] 0 {tt 10.0 10.0 100.0 100.0}]
}
harness::test_error "a garbled current fails" "*ff_hot_high i_branch_ua is not a number ('1O.0')" {
    biastemp::verdict [bias_rows ff_hot_high {1O.0 100.0}]
}
harness::test_error "a garbled gm fails" "*ss_cold_low gm_ref_us is not a number ('nan')" {
    biastemp::verdict [bias_rows ss_cold_low {10.0 nan}]
}
harness::test_error "a short row fails" "*does not hold 5 values" {
    biastemp::verdict [lreplace [bias_rows] 0 0 {ss_cold_low 10.0 10.0 100.0}]
}

# ==============================================================================
# Whole check on a stand-in ngspice
# ==============================================================================

# tests/cases/bias_temperature/ngspice stands in for ngspice on PATH and
# prints the listing written for its run folder's corner, here the sizing's
# current and gm scaled by the factors given.
set fake_bin [file join $bias_scratch bin]
set fake_listings [file join $bias_scratch listings]
file mkdir $fake_bin $fake_listings
file copy -force [file join $harness::root tests cases bias_temperature ngspice] $fake_bin
file attributes [file join $fake_bin ngspice] -permissions 0755

proc fake_check {name factors} {
    foreach corner $::bias_corners {
        set reference [size::reference $corner]
        set current [expr {1e6 * [dict get $reference current]}]
        set gm [expr {$current * [dict get $reference gm_id]}]
        lassign [dict get $factors $corner] current_factor gm_factor
        study::write_text [file join $::fake_listings $corner.out] [format \
            "i_branch_ua = %e\ngm_ref_us = %e\ni_supply_ua = %e\nend of figures\n" \
            [expr {$current * $current_factor}] [expr {$gm * $gm_factor}] [expr {4 * $current}]]
    }
    set saved_path $::env(PATH)
    set ::env(PATH) "$::fake_bin:$saved_path"
    set ::env(BIAS_LISTINGS) $::fake_listings
    set result [harness::run tclsh [file join $harness::root tools check_bias_temperature.tcl] \
        $::netlist [file join $::bias_scratch $name]]
    set ::env(PATH) $saved_path
    unset ::env(BIAS_LISTINGS)
    return $result
}

harness::test "the check passes a stand-in on the sizing and names every corner" {
    lassign [fake_check on_sizing {ss_cold_low {1 1} ff_hot_high {1 1} ff_hot_low {1 1}}] code output
    set named [lmap line [lrange [split $output \n] 1 3] {lindex $line 0}]
    expr {$code == 0 && $named eq $bias_corners && [string match "*check-bias-temperature: pass*" $output]}
}
harness::test "the check fails a current 81 % low with gm on the sizing" {
    lassign [fake_check current_low {ss_cold_low {0.19 1} ff_hot_high {0.19 1} ff_hot_low {0.19 1}}] code output
    expr {$code == 1 && ![string match "*pass*" $output]
          && [regexp -all {branch current off the sizing by -81.0 %} $output] == 3
          && ![string match "*gm of XP1*" $output]}
}
harness::test "the check fails a gm 25 % high at ff_hot_low alone" {
    lassign [fake_check gm_high {ss_cold_low {1 1} ff_hot_high {1 1} ff_hot_low {1 1.25}}] code output
    expr {$code == 1 && ![string match "*pass*" $output]
          && [string match "check-bias-temperature: ff_hot_low: gm of XP1 off the sizing by +25.0 % *" $output]
          && ![string match "*branch current*" $output]}
}

# ==============================================================================
# Extracted cell
# ==============================================================================

# The make target extracts the drawn cell with signoff and runs it at
# ss_cold_low and both fast corners.
harness::test "make check-bias-temperature holds the extracted cell to the sizing" {
    lassign [harness::run make -C $harness::root --no-print-directory check-bias-temperature] code output
    puts [join [lrange [split $output \n] end-5 end] \n]
    expr {$code == 0 && [string match "*check-bias-temperature: pass*" $output]}
}
