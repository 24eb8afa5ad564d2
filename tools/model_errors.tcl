# ------------------------------------------------------------------------------
# model_errors.tcl : fitted and compact settling errors of one case
# ------------------------------------------------------------------------------
# Usage: tclsh tools/model_errors.tcl CASE_FILE
# The case file gives loads, gm, Io and windows; its levels are replaced by
# the fit grid of model/settle.tcl. The compact eps_off is taken at the mean
# next-stage level of the grid, which is where the fit puts it.

source [file join [file dirname [file dirname [file normalize [info script]]]] model cases.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/model_errors.tcl CASE_FILE"
    exit 2
}
if {[catch {
    set case [cases::load [lindex $argv 0]]
    set parameters [dict get $case parameters]
    set fitted [settle::errors $parameters]
    set levels [dict get $settle::default_grid vnext]
    set mean [expr {[tcl::mathop::+ {*}$levels] / double([llength $levels])}]
    dict set parameters Vn2 [lrepeat [llength [dict get $parameters Cn]] $mean]
    set compact [settle::compact $parameters]
} message]} {
    puts stderr "model-errors: $message"
    exit 1
}

puts "case          [dict get $case name]"
puts [format "gm, Io        %.3f mS, %.1f uA" [expr {1e3 * [dict get $parameters gm]}] [expr {1e6 * [dict get $parameters Io]}]]
puts [format "windows       %.1f ns, %.1f ns" [expr {1e9 * [dict get $parameters window_i]}] [expr {1e9 * [dict get $parameters window_s]}]]
puts [format "%-13s %12s %12s" "" "fit (18)" "compact (19)"]
puts [format "%-13s %12.5f %12.5f" "eps_o (%)" [expr {100 * [dict get $fitted eps_o]}] [expr {100 * [dict get $compact eps_o]}]]
puts [format "%-13s %12.5f %12.5f" "eps_g (%)" [expr {100 * [dict get $fitted eps_g]}] [expr {100 * [dict get $compact eps_g]}]]
puts [format "%-13s %12.4f %12.4f" "eps_off (mV)" [expr {1e3 * [dict get $fitted eps_off]}] [expr {1e3 * [dict get $compact eps_off]}]]
puts [format "residual      %.4f mV rms, %.4f mV largest, %d points" \
    [expr {1e3 * [dict get $fitted residual]}] [expr {1e3 * [dict get $fitted residual_max]}] [dict get $fitted samples]]
set counts {}
foreach {evolution count} [lsort -integer -stride 2 [dict get $fitted evolutions]] {
    lappend counts "$evolution ($count)"
}
puts "evolutions    [join $counts {, }]"
