# ------------------------------------------------------------------------------
# bench_model.tcl : time of settle::cycle against one ngspice run
# ------------------------------------------------------------------------------
# Usage: tclsh tools/bench_model.tcl RUN_FOLDER

source [file join [file dirname [file dirname [file normalize [info script]]]] model cases.tcl]

set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: tclsh tools/bench_model.tcl RUN_FOLDER"
    exit 2
}
set cycles   20000
set runs     10
set file     [file join $cases::root tests cases evolution_5.tcl]

if {[catch {
    set case [cases::load $file]
    set parameters [dict get $case parameters]
    set state [dict get $case state]

    # warm-up, so byte compilation and the first ngspice start are not counted
    settle::cycle $parameters $state
    cases::simulate $case [file join $folder warmup]

    set model_us [lindex [time {settle::cycle $parameters $state} $cycles] 0]
    set start [clock microseconds]
    for {set run 0} {$run < $runs} {incr run} {
        cases::simulate $case [file join $folder run_$run]
    }
    set ngspice_us [expr {double([clock microseconds] - $start) / $runs}]
} message]} {
    puts stderr "bench-model: $message"
    exit 1
}

puts "case                 [dict get $case name] (evolution [dict get $case evolution])"
puts [format "settle::cycle        %10.1f us   mean of %d calls" $model_us $cycles]
puts [format "ngspice run          %10.1f us   mean of %d runs, start and deck included" $ngspice_us $runs]
puts [format "ratio                %10.0f" [expr {$ngspice_us / $model_us}]]
