# ------------------------------------------------------------------------------
# bench_generators.tcl : time and peak memory to draw the samples
# ------------------------------------------------------------------------------
package require wigsettle
source [file join $::wigsettle_root samples samples.tcl]

proc status_kb {field} {
    set file [open /proc/self/status]
    set text [read $file]
    close $file
    if {![regexp -line "^$field:\\s+(\\d+) kB" $text -> value]} {
        error "bench_generators: no $field in /proc/self/status"
    }
    return $value
}

# Magic prints every box it sets, so the table goes to a file of its own.
set names [lassign $::argv report]
if {![llength $names]} {
    set names [dict keys $samples::cells]
}

drc off
set table [open $report w]
set base [status_kb VmRSS]
set total 0
foreach name $names {
    load bench_$name -silent
    set start [::tcl::clock::microseconds]
    samples::draw $name
    set seconds [expr {([::tcl::clock::microseconds] - $start) / 1e6}]
    set total [expr {$total + $seconds}]
    puts $table [format "%-14s %8.3f s" $name $seconds]
}
puts $table [format "%-14s %8.3f s for %d cells" total $total [llength $names]]

# larger arrays, timed apart from the samples
set arrays {
    pair_4x4 {diffpair type sky130_fd_pr__pfet_01v8 w 2.5 l 0.5 fingers 16 rows 4}
    caps_8x8 {caparray w 5.0 l 5.0 counts {4 16 16} tops {t1 t2 t3} bottoms {b1 b2 b3}}
}
foreach {name call} $arrays {
    load bench_$name -silent
    set start [::tcl::clock::microseconds]
    wigsettle::[lindex $call 0] {*}[lrange $call 1 end]
    set seconds [expr {([::tcl::clock::microseconds] - $start) / 1e6}]
    puts $table [format "%-14s %8.3f s" $name $seconds]
}
puts $table [format "peak memory    %8.1f MB (Magic alone %.1f MB)" \
    [expr {[status_kb VmHWM] / 1024.0}] [expr {$base / 1024.0}]]
close $table
