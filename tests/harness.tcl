# ------------------------------------------------------------------------------
# harness.tcl : test procedures and tally for tests/all.tcl
# ------------------------------------------------------------------------------

namespace eval harness {
    variable passed 0
    variable failed 0
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Body must return true. An error is a failure.
proc harness::test {name body} {
    variable passed
    variable failed
    set code [catch {uplevel 1 $body} result]
    if {$code == 0 && [string is true -strict $result]} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: [string range $result 0 400]"
    }
}

# Body must fail with a message matching the glob pattern.
proc harness::test_error {name pattern body} {
    variable passed
    variable failed
    set code [catch {uplevel 1 $body} result]
    if {$code == 1 && [string match $pattern $result]} {
        incr passed
        puts "PASS $name"
    } elseif {$code == 1} {
        incr failed
        puts "FAIL $name: error '$result' does not match '$pattern'"
    } else {
        incr failed
        puts "FAIL $name: no error (returned '$result')"
    }
}

# Runs a command line; returns {exit_code output}.
proc harness::run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list -1 $output]
}

proc harness::magic {script args} {
    variable root
    return [run [file join $root tools magic-batch] $script {*}$args]
}

# CASE lines of a bad-input script, by name: {code empty message}
proc harness::case_lines {output} {
    set lines [dict create]
    foreach line [split $output \n] {
        if {[regexp {^CASE (\S+) code=(\d) empty=(\d) message=(.*)$} $line -> name code empty message]} {
            dict set lines $name [list $code $empty $message]
        }
    }
    return $lines
}

# Each named case must stop with a matching message and leave the cell empty.
proc harness::expect_stops {lines cases} {
    foreach {name pattern} $cases {
        test "bad input $name stops, names it and draws nothing" {
            if {![dict exists $lines $name]} {
                error "no result line"
            }
            lassign [dict get $lines $name] code empty message
            if {![string match $pattern $message]} {
                error "message '$message'"
            }
            expr {$code == 1 && $empty == 1}
        }
    }
}

proc harness::summary {} {
    variable passed
    variable failed
    puts "$passed passed, $failed failed"
    return $failed
}

# A scratch folder for this run, removed at exit.
proc harness::scratch {} {
    variable scratch
    if {![info exists scratch]} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set scratch [file join $base wigsettle-tests-[pid]]
        file mkdir $scratch
    }
    return $scratch
}
