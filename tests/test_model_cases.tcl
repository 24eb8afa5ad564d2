# ------------------------------------------------------------------------------
# test_model_cases.tcl : model cases against ngspice, and their runner
# ------------------------------------------------------------------------------
source [file join $harness::root model cases.tcl]

set case_folder [file join $harness::root tests cases]
set case_files [lsort -dictionary [glob -directory $case_folder evolution_*.tcl]]
set run_folder [file join [harness::scratch] model_cases]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ==============================================================================
# Nine evolutions
# ==============================================================================

harness::test "nine case files, evolution_1 to evolution_9" {
    expr {[lmap file $case_files {file rootname [file tail $file]}]
          eq {evolution_1 evolution_2 evolution_3 evolution_4 evolution_5 evolution_6 evolution_7 evolution_8 evolution_9}}
}

set listed [cases::listed [file join $harness::root signoff pending]]
set results [cases::run $case_files $run_folder]
foreach result $results {
    set name [dict get $result name]
    harness::test "$name forces evolution [dict get $result forced] in the model" {
        expr {[dict get $result model_evolution] == [dict get $result forced]}
    }
    harness::test "$name agrees with ngspice within 5 % and in evolution, or is a listed miss" {
        if {![dict get $result agrees] && $name in $listed} {
            puts "listed miss $name: [format %.3f [dict get $result percent]] %"
        }
        expr {[dict get $result agrees] || $name in $listed}
    }
}
harness::test "each agreement is the model's distance from the simulated error" {
    set ok 1
    foreach result $results {
        dict with result {}
        set expected [expr {abs($model_error - $simulated_error) / abs($simulated_error) * 100}]
        if {abs($percent - $expected) > 1e-9} {
            set ok 0
        }
    }
    set ok
}
harness::test "no case is listed in signoff/pending while it agrees" {
    lassign [cases::compare $results $listed] unlisted stale
    expr {$stale eq ""}
}

# ==============================================================================
# Judgement
# ==============================================================================

harness::test "agreement of 4.99 % passes and 5.01 % fails" {
    lassign [cases::judge 1.0499 1.0 5 5] below pass_below
    lassign [cases::judge 1.0501 1.0 5 5] above pass_above
    expr {$pass_below && !$pass_above && abs($below - 4.99) < 1e-9 && abs($above - 5.01) < 1e-9}
}
harness::test "agreement of exactly 5 % passes" {
    lassign [cases::judge 10.5 10.0 5 5] percent pass
    expr {$pass && $percent == 5.0}
}
harness::test "integer figures are divided as real numbers" {
    lassign [cases::judge 105 100 5 5] percent pass
    expr {$percent == 5.0}
}
harness::test "agreement is taken on both sides of the simulated error" {
    lassign [cases::judge -0.9501 -1.0 2 2] low pass_low
    lassign [cases::judge -1.0501 -1.0 2 2] high pass_high
    expr {$pass_low && !$pass_high}
}
harness::test "equal errors with unequal evolutions fail" {
    lassign [cases::judge 1.0 1.0 5 8] percent pass
    expr {!$pass && $percent == 0}
}
harness::test_error "a zero simulated error stops" "*simulated error is zero*" {
    cases::judge 1e-3 0 1 1
}
harness::test_error "a garbled simulated error stops" "*simulated_error is not a number*" {
    cases::judge 1e-3 1e-3x 1 1
}
harness::test "worst agreement is found in either order" {
    set low [dict create name a percent 0.1]
    set high [dict create name b percent 3.2]
    expr {[cases::worst [list $low $high]] eq {b 3.2} && [cases::worst [list $high $low]] eq {b 3.2}}
}

# ==============================================================================
# Simulated evolution
# ==============================================================================

# Io/gm = 0.1 V, exactly in double precision
foreach {expected jump_i end_i jump_s end_s} {
    1 0.1    0.001  -0.05  -0.001
    2 0.5    0.1    -0.05  -0.001
    1 0.099  0.001  -0.099 -0.001
    2 0.5    0.02   -0.09  -0.001
    3 -0.5   -0.3   0.05   0.001
    4 0.05   0.001  -0.5   -0.01
    7 0.05   0.001  -0.5   -0.2
    9 0.5    0.101  -0.5   -0.101
} {
    harness::test "simulated jumps $jump_i and $jump_s give evolution $expected" {
        set figures [dict create va_jump_i $jump_i va_i $end_i va_jump_s $jump_s va_end $end_s]
        expr {[cases::evolution $figures 1e-3 100e-6] == $expected}
    }
}

# ==============================================================================
# Listing and output of ngspice
# ==============================================================================

harness::test "only rows that name a case list it as a miss" {
    set pending [write_file [file join [harness::scratch] pending] \
        "model:case:*                  any\nmodel:case:evolution_3        7.2 %\nmodel:case:evolution_30\n"]
    expr {[cases::listed $pending] eq {evolution_3 evolution_30}}
}
harness::test_error "a garbled model:case row stops" "*unreadable pending row 'model:case:evolution-3 *" {
    cases::listed [write_file [file join [harness::scratch] garbled_pending] \
        "model:case:evolution_1        7.2 %\nmodel:case:evolution-3        garbled\n"]
}
harness::test "a listed miss is kept, an unlisted miss and a stale row are reported" {
    set results [list \
        [dict create name evolution_1 agrees 0] [dict create name evolution_2 agrees 0] \
        [dict create name evolution_3 agrees 1]]
    expr {[cases::compare $results {evolution_1 evolution_3}] eq {evolution_2 evolution_3}}
}
harness::test_error "a missing pending list stops" "*no pending list*" {
    cases::listed [file join [harness::scratch] no_such_pending]
}
harness::test_error "an ngspice error line stops" "*ngspice: Error: measure*" {
    cases::parse "va_start = 0.0\nError: measure  vo_end  find(AT) : out of interval\n" {va_start}
}
harness::test_error "a missing figure stops and names it" "*printed no vo_end*" {
    cases::parse "va_start            =  0.000000e+00\n" {va_start vo_end}
}
harness::test_error "a garbled figure stops" "*printed vo_end = 'nan'*" {
    cases::parse "vo_end              =  nan\n" {vo_end}
}
harness::test "figures are read with the position of a measure" {
    set found [cases::parse "va_jump_i           =  -5.666113e-01 at=  1.004120e-09\n" {va_jump_i}]
    expr {[dict get $found va_jump_i] == -0.5666113}
}

harness::test "a start 0.9 uV off the state passes and 1.1 uV off stops" {
    set case [dict create name start state {va 0.002 vo 1.0}]
    set near [catch {cases::check_start $case {va_start 0.0020009 vo_start 1.0}}]
    set far [catch {cases::check_start $case {va_start 0.002 vo_start 0.9999989}} message]
    expr {!$near && $far && [string match "*starts at vo_start*" $message]}
}

# ==============================================================================
# Bad case files and a missing simulator
# ==============================================================================

harness::test_error "a missing case file stops" "*no case file*" {
    cases::load [file join $case_folder evolution_10.tcl]
}
harness::test_error "a case file with a garbled number stops and names it" "*Io is not a number*" {
    set text [string map {"Io        1e-3" "Io        1e-3A"} [read_file [lindex $case_files 0]]]
    cases::load [write_file [file join [harness::scratch] garbled.tcl] $text]
}
harness::test_error "a case file without a state stops" "*sets no state*" {
    cases::load [write_file [file join [harness::scratch] stateless.tcl] "set evolution 1\nset parameters {}\n"]
}
harness::test_error "a case file that runs a command stops" "*invalid command name \"exec\"*" {
    cases::load [write_file [file join [harness::scratch] command.tcl] "exec true\n"]
}
harness::test_error "an evolution outside Table 1 stops" "*evolution '10' is not 1 to 9*" {
    set text [string map {"set evolution 1" "set evolution 10"} [read_file [lindex $case_files 0]]]
    cases::load [write_file [file join [harness::scratch] ten.tcl] $text]
}
harness::test_error "two next-stage branches do not fit the testbench" "*exactly one Cn branch*" {
    set case [cases::load [lindex $case_files 0]]
    dict set case parameters Cn {1e-12 1e-12}
    dict set case parameters Vn2 {0.4 1.4}
    cases::deck_parameters [dict get $case parameters] [dict get $case state]
}
harness::test_error "a testbench whose preset misses the state stops" "*starts at vo_start*" {
    set shifted [file join [harness::scratch] shifted.sp]
    write_file $shifted [string map {"Voset  oset    0 {vo0}" "Voset  oset    0 {vo0 + 1m}"} [read_file $cases::deck]]
    set saved $cases::deck
    set cases::deck $shifted
    set code [catch {cases::simulate [cases::load [lindex $case_files 0]] [file join [harness::scratch] shifted]} message]
    set cases::deck $saved
    if {$code} {
        error $message
    }
}
harness::test_error "a case without ngspice on PATH stops" "*ngspice failed on evolution_1*" {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set code [catch {cases::simulate [cases::load [lindex $case_files 0]] [file join [harness::scratch] nopath]} message]
    set ::env(PATH) $saved
    if {$code} {
        error $message
    }
}

# ==============================================================================
# Commands
# ==============================================================================

harness::test "model-errors prints the fitted eps_g of the sizing point" {
    lassign [harness::run tclsh [file join $harness::root tools model_errors.tcl] \
        [file join $case_folder evolution_5.tcl]] code output
    set fitted [settle::errors [dict get [cases::load [file join $case_folder evolution_5.tcl]] parameters]]
    expr {$code == 0 && [regexp {eps_g \(%\)\s+(\S+)} $output -> printed]
          && abs($printed - 100 * [dict get $fitted eps_g]) < 1e-5}
}
harness::test "model-errors on a missing case file fails" {
    lassign [harness::run tclsh [file join $harness::root tools model_errors.tcl] \
        [file join $case_folder evolution_0.tcl]] code output
    expr {$code == 1 && [string match "*no case file*" $output]}
}
harness::test "the case command refuses a set of other than nine cases" {
    lassign [harness::run tclsh [file join $harness::root tools model_cases.tcl] \
        [file join [harness::scratch] eight] {*}[lrange $case_files 0 7]] code output
    expr {$code == 1 && [string match "*8 case files*" $output]}
}
harness::test "the case command without a run folder fails" {
    lassign [harness::run tclsh [file join $harness::root tools model_cases.tcl]] code output
    expr {$code == 2 && [string match "usage:*" $output]}
}
harness::test "the model benchmark without a run folder fails" {
    lassign [harness::run tclsh [file join $harness::root tools bench_model.tcl]] code output
    expr {$code == 2 && [string match "usage:*" $output]}
}
