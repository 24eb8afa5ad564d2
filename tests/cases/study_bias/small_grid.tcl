# ------------------------------------------------------------------------------
# small_grid.tcl : make study-bias on three points for the stand-in
# ------------------------------------------------------------------------------
# Usage: tclsh small_grid.tcl RUN_FOLDER

set tests [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join [file dirname $tests] tools study_bias.tcl]

# tt, ss_cold_low and ss_cold_low_res_low
set biasstudy::processes    {ss}
set biasstudy::temperatures {-40 cold}
set biasstudy::supplies     {1.62 low}
set biasstudy::parallel     8

if {[catch {biasstudy::main [lindex $argv 0]} failures]} {
    puts stderr $failures
    exit 1
}
if {$failures} {
    puts "study-bias: $failures failed"
    exit 1
}
