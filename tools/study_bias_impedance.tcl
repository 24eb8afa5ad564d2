# ------------------------------------------------------------------------------
# study_bias_impedance.tcl : bias line impedance with and without decoupling
# ------------------------------------------------------------------------------
# Usage: tclsh tools/study_bias_impedance.tcl RUN_FOLDER [CELL]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools study_runs.tcl]

namespace eval impedance {
    variable root $::root
    variable bench [file join $root benches study bias_impedance.sp]
    variable cell  [file join $root blocks cgm_bias cgm_bias.spice]
    variable lines {tail ncasc pcasc}
}

# The cell without its XC decoupling devices, renamed cgm_bias_bare
proc impedance::bare {text} {
    set kept {}
    set removed 0
    set renamed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^XC\S*\s} $line]} {
            incr removed
            continue
        }
        if {[regsub -nocase {^\.subckt\s+cgm_bias\s} $line ".subckt cgm_bias_bare " line]} {
            incr renamed
        }
        lappend kept $line
    }
    if {$renamed != 1} {
        error "study-bias-impedance: $renamed .subckt cgm_bias lines in the cell, expected 1"
    }
    if {!$removed} {
        error "study-bias-impedance: the cell holds no XC decoupling device"
    }
    return [join $kept \n]
}

# Figure names of one line, with and without decoupling
proc impedance::names {} {
    variable lines
    set impedances {}
    set capacitances {}
    foreach line $lines {
        lappend impedances z_$line z_${line}_bare
        lappend capacitances c_${line}_pf c_${line}_bare_pf
    }
    return [list $impedances $capacitances]
}

# Report lines of a run's figures, or an error where a line's decoupling
# adds no capacitance at 20 MHz
proc impedance::verdict {values} {
    variable lines
    set report [list [format "%-8s %12s %12s %10s %10s %8s" line z_kohm z_bare_kohm c_pf c_bare_pf ratio]]
    set misses {}
    foreach line $lines {
        foreach name [list z_$line z_${line}_bare c_${line}_pf c_${line}_bare_pf] {
            if {![dict exists $values $name]} {
                error "study-bias-impedance: no figure $name"
            }
            set value [dict get $values $name]
            if {![string is double -strict $value] || $value <= 0} {
                error "study-bias-impedance: figure $name is not a positive number ('$value')"
            }
        }
        set with [dict get $values c_${line}_pf]
        set without [dict get $values c_${line}_bare_pf]
        lappend report [format "%-8s %12.3f %12.3f %10.3f %10.3f %8.2f" $line \
            [expr {[dict get $values z_$line] / 1e3}] [expr {[dict get $values z_${line}_bare] / 1e3}] \
            $with $without [expr {$with / $without}]]
        if {$with <= $without} {
            lappend misses "$line: [format %.3f $with] pF with decoupling, [format %.3f $without] pF without"
        }
    }
    if {[llength $misses]} {
        error "study-bias-impedance: the decoupling adds nothing on [join $misses {; }]"
    }
    return $report
}

proc impedance::run {folder {cell ""}} {
    variable bench
    if {$cell eq ""} {
        set cell $impedance::cell
    }
    if {![file readable $cell]} {
        error "study-bias-impedance: no cell $cell"
    }
    set text [study::read_text $cell]
    study::folder $folder
    study::write_text [file join $folder cgm_bias.spice] $text
    study::write_text [file join $folder cgm_bias_bare.spice] [bare $text]
    file copy -force $bench [file join $folder run.sp]
    study::run_all [list $folder] run.sp 1

    lassign [names] impedances capacitances
    if {[catch {
        set values [dict merge [study::read_figures $folder $impedances meas] \
            [study::read_figures $folder $capacitances echo]]
    } message]} {
        error "study-bias-impedance: $message"
    }
    return [verdict $values]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh tools/study_bias_impedance.tcl RUN_FOLDER [CELL]"
        exit 2
    }
    if {[catch {impedance::run [file normalize [lindex $argv 0]] [lindex $argv 1]} result]} {
        puts stderr $result
        exit 1
    }
    puts [join $result \n]
}
