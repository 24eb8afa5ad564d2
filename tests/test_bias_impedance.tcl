# ------------------------------------------------------------------------------
# test_bias_impedance.tcl : bias line impedance study, reading and judging
# ------------------------------------------------------------------------------
source [file join $harness::root tools study_bias_impedance.tcl]

set impedance_cases [file join $harness::root tests cases bias_impedance]
set impedance_scratch [file join [harness::scratch] bias_impedance]
file mkdir $impedance_scratch

# The listing under listings/good was printed by ngspice 45 in make
# study-bias-impedance. The others are edited copies of it:
#   no_figure  the c_ncasc_bare_pf line removed
#   garbled    z_pcasc printed as 8.76x
#   status_1   good with exit status 1

# ==============================================================================
# Cell without decoupling
# ==============================================================================

set cell_text [study::read_text $impedance::cell]

harness::test "the bare cell drops every XC device and nothing else" {
    set bare [split [impedance::bare $cell_text] \n]
    set original [split $cell_text \n]
    set xc [llength [lsearch -all -regexp $original {^XC}]]
    expr {$xc == 56 && ![llength [lsearch -all -regexp $bare {^XC}]]
          && [llength $bare] == [llength $original] - $xc
          && [llength [lsearch -all -regexp $bare {^\.subckt cgm_bias_bare vdda vss }]] == 1}
}
harness::test_error "a cell without XC devices fails" "*holds no XC decoupling device" {
    impedance::bare [regsub -all -line {^XC.*\n} $cell_text {}]
}
harness::test_error "a text without the cgm_bias subcircuit fails" "*0 .subckt cgm_bias lines*" {
    impedance::bare [string map {".subckt cgm_bias " ".subckt other "} $cell_text]
}

# ==============================================================================
# Verdict
# ==============================================================================

proc impedance_values {args} {
    set values [dict create]
    foreach line {tail ncasc pcasc} {
        dict set values z_$line 3000
        dict set values z_${line}_bare 8000
        dict set values c_${line}_pf 2.0
        dict set values c_${line}_bare_pf 1.0
    }
    return [dict merge $values [dict create {*}$args]]
}

harness::test "decoupling that adds capacitance on every line passes" {
    expr {[llength [impedance::verdict [impedance_values]]] == 4}
}
harness::test "a line just above its bare capacitance passes" {
    expr {[llength [impedance::verdict [impedance_values c_pcasc_pf 1.001]]] == 4}
}
foreach {line with} {tail 0.999 ncasc 1.0 pcasc 0.5} {
    harness::test_error "the $line line at $with pF against 1 pF bare fails" "*adds nothing on $line: *" {
        impedance::verdict [impedance_values c_${line}_pf $with]
    }
}
harness::test_error "a bare line above its decoupled one fails, the other way round" "*adds nothing on tail: 1.000 pF with decoupling, 2.000 pF without" {
    impedance::verdict [impedance_values c_tail_pf 1.0 c_tail_bare_pf 2.0]
}
harness::test_error "both failing lines are named" "*on tail: *; ncasc: *" {
    impedance::verdict [impedance_values c_tail_pf 0.5 c_ncasc_pf 0.5]
}
harness::test_error "a missing figure fails" "*no figure z_ncasc_bare" {
    impedance::verdict [dict remove [impedance_values] z_ncasc_bare]
}
foreach value {abc 0 -1 {}} {
    harness::test_error "a figure of '$value' fails" "*figure c_pcasc_bare_pf is not a positive number*" {
        impedance::verdict [impedance_values c_pcasc_bare_pf $value]
    }
}

# ==============================================================================
# Whole run on a stand-in ngspice
# ==============================================================================

# tests/cases/bias_impedance/ngspice stands in for ngspice on PATH and prints
# one planted listing.
proc impedance_run {listing {cell ""}} {
    global impedance_cases impedance_scratch
    set saved $::env(PATH)
    set ::env(PATH) "$impedance_cases:$saved"
    set ::env(BIAS_IMPEDANCE_LISTING) [file join $impedance_cases listings $listing run.out]
    try {
        set folder [file join $impedance_scratch $listing]
        return [impedance::run $folder $cell]
    } finally {
        set ::env(PATH) $saved
    }
}

harness::test "the planted good listing gives three lines with their ratios" {
    set report [impedance_run good]
    expr {[llength $report] == 4 && [string match "tail *2.47" [lindex $report 1]]
          && [string match "ncasc *9.06" [lindex $report 2]] && [string match "pcasc *4.99" [lindex $report 3]]}
}
harness::test_error "a listing without a figure fails" "*no figure c_ncasc_bare_pf" {
    impedance_run no_figure
}
harness::test_error "a garbled figure fails" "*figure z_pcasc is not a number ('8.76x')" {
    impedance_run garbled
}
harness::test_error "an ngspice exit status of 1 fails" "*ngspice exit status 1" {
    impedance_run status_1
}
harness::test_error "a missing cell fails" "*no cell *none.spice" {
    impedance_run good [file join $impedance_scratch none.spice]
}
