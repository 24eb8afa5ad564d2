# ------------------------------------------------------------------------------
# all.tcl : runs every tests/test_*.tcl and prints the tally
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] harness.tcl]

set selected [lsort [glob -nocomplain -directory [file join $harness::root tests] test_*.tcl]]
if {[llength $argv]} {
    set selected [lmap name $argv {file join $harness::root tests $name}]
}
foreach file $selected {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        incr harness::failed
        puts "FAIL [file tail $file]: $message"
    }
}
set failures [harness::summary]
if {[info exists harness::scratch]} {
    file delete -force $harness::scratch
}
exit [expr {$failures ? 1 : 0}]
