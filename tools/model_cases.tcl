# ------------------------------------------------------------------------------
# model_cases.tcl : settling model against ngspice on every evolution
# ------------------------------------------------------------------------------
# Usage: tclsh tools/model_cases.tcl RUN_FOLDER [CASE_FILE ...]

source [file join [file dirname [file dirname [file normalize [info script]]]] model cases.tcl]

set folder [lindex $argv 0]
set files [lrange $argv 1 end]
if {$folder eq ""} {
    puts stderr "usage: tclsh tools/model_cases.tcl RUN_FOLDER \[CASE_FILE ...\]"
    exit 2
}
if {![llength $files]} {
    set files [lsort -dictionary [glob -nocomplain -directory [file join $cases::root tests cases] evolution_*.tcl]]
}
if {[llength $files] != 9} {
    puts stderr "model cases: [llength $files] case files, expected evolution_1 to evolution_9"
    exit 1
}

if {[catch {
    set results [cases::run $files $folder]
    set listed [cases::listed [file join $cases::root signoff pending]]
} message]} {
    puts stderr "model cases: $message"
    exit 1
}
lassign [cases::compare $results $listed] unlisted stale
lassign [cases::worst $results] worst_name worst_percent

set agreeing 0
foreach result $results {
    incr agreeing [dict get $result agrees]
}
puts [format "model cases: %d agree, %d miss; worst agreement %.3f %% (%s), limit %.0f %%" \
    $agreeing [expr {[llength $results] - $agreeing}] $worst_percent $worst_name $cases::agreement]
foreach result $results {
    if {![dict get $result agrees] && [dict get $result name] ni $unlisted} {
        puts "listed miss [dict get $result name]: model:case:[dict get $result name] in signoff/pending"
    }
}
foreach name $unlisted {
    puts "FAIL $name misses and is not listed in signoff/pending"
}
foreach name $stale {
    puts "FAIL model:case:$name is listed in signoff/pending, but the case agrees; remove the row"
}
exit [expr {[llength $unlisted] || [llength $stale] ? 1 : 0}]
