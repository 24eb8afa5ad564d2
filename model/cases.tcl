# ------------------------------------------------------------------------------
# cases.tcl : settling model cases against the ideal ngspice testbench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval cases {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable deck      [file join $root benches model ideal_integrator.sp]
    variable agreement 5.0
    variable vicm      0.3
    variable seconds   300
    variable figures   {va_start vo_start va_jump_i va_i vo_i va_jump_s va_end vo_end error_end}
}

# ==============================================================================
# Case files
# ==============================================================================

# A case file sets parameters, state and the evolution it forces. It is read
# in a safe interpreter, so it can hold nothing but data.
proc cases::load {file} {
    if {![file readable $file]} {
        error "cases: no case file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    set code [catch {
        interp eval $reader $text
        foreach name {parameters state evolution} {
            if {![interp eval $reader [list info exists $name]]} {
                error "cases: $file sets no $name"
            }
            set $name [interp eval $reader [list set $name]]
        }
    } message]
    interp delete $reader
    if {$code} {
        error "cases: [file tail $file]: $message"
    }
    settle::check $parameters
    settle::check_state $state
    if {$evolution ni {1 2 3 4 5 6 7 8 9}} {
        error "cases: [file tail $file]: evolution '$evolution' is not 1 to 9"
    }
    return [dict create name [file rootname [file tail $file]] \
        parameters $parameters state $state evolution $evolution]
}

# .param line of the testbench, which holds one input and one next-stage branch
proc cases::deck_parameters {parameters state} {
    variable vicm
    foreach key {C Cn} {
        if {[llength [dict get $parameters $key]] != 1} {
            error "cases: the testbench takes exactly one $key branch"
        }
    }
    set values [list \
        c1 C  v1 V1  v2 V2  cp Cp  cl Cl  co Co  cn Cn  vn2 Vn2 \
        gm gm  io Io  window_i window_i  window_s window_s]
    set line ".param vicm=$vicm va0=[dict get $state va] vo0=[dict get $state vo]"
    foreach {name key} $values {
        append line " $name=[dict get $parameters $key]"
    }
    return $line
}

# ==============================================================================
# Simulation
# ==============================================================================

# Figures "name = value" of an ngspice listing; every one of names must be there.
proc cases::parse {listing names} {
    foreach line [split $listing \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [string match -nocase "*fatal*" $line]} {
            error "cases: ngspice: [string trim $line]"
        }
    }
    set found [dict create]
    foreach line [split $listing \n] {
        if {[regexp {^([a-z_]+)\s+=\s+(\S+)} $line -> name value] && $name in $names} {
            if {[catch {settle::number $name $value}]} {
                error "cases: ngspice printed $name = '$value'"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "cases: ngspice printed no $name"
        }
    }
    return $found
}

# Runs the testbench on one case in its own folder; returns the figures.
proc cases::simulate {case folder} {
    variable deck
    variable figures
    variable seconds
    file mkdir $folder
    set channel [open [file join $folder case.param] w]
    puts $channel "* case [dict get $case name], written by model/cases.tcl"
    puts $channel [deck_parameters [dict get $case parameters] [dict get $case state]]
    close $channel

    set here [pwd]
    cd $folder
    set code [catch {exec timeout $seconds ngspice -b $deck 2>@1} listing]
    cd $here
    set channel [open [file join $folder run.out] w]
    puts $channel $listing
    close $channel
    if {$code} {
        error "cases: ngspice failed on [dict get $case name]: [lindex [split $listing \n] end]"
    }
    set result [parse $listing $figures]
    check_start $case $result
    return $result
}

# The preset must leave the state of the case, within 1 uV.
proc cases::check_start {case figures} {
    foreach {figure key} {va_start va vo_start vo} {
        if {abs([dict get $figures $figure] - [dict get $case state $key]) > 1e-6} {
            error "cases: [dict get $case name] starts at $figure = [dict get $figures $figure]"
        }
    }
}

# Evolution of Table 1 from the simulated summing node: a phase is linear when
# its jump stays within Io/gm, and still slewing when its end lies beyond. The
# jump is read 10 ps after the switch closes, past its 1 Ohm transient.
proc cases::evolution {figures gm io} {
    set knee [expr {$io / $gm}]
    set number 1
    foreach phase {i s} weight {1 3} end {va_i va_end} {
        set jump [dict get $figures va_jump_$phase]
        set end [dict get $figures $end]
        if {abs($jump) <= $knee} {
            set kind 0
        } elseif {abs($end) > $knee} {
            set kind 2
        } else {
            set kind 1
        }
        incr number [expr {$weight * $kind}]
    }
    return $number
}

# ==============================================================================
# Judgement
# ==============================================================================

# Agreement in percent of the simulated error, and whether the case passes.
proc cases::judge {model_error simulated_error model_evolution simulated_evolution} {
    variable agreement
    foreach name {model_error simulated_error model_evolution simulated_evolution} {
        settle::number $name [set $name]
    }
    if {$simulated_error == 0} {
        error "cases: the simulated error is zero, so agreement is undefined"
    }
    set percent [expr {abs(double($model_error) - $simulated_error) / abs(double($simulated_error)) * 100.0}]
    set agrees [expr {$percent <= $agreement && $model_evolution == $simulated_evolution}]
    return [list $percent $agrees]
}

# Cases listed as misses: rows that name a case exactly. A wildcard row lists
# no case, so that a new miss can never hide behind it.
proc cases::listed {pending} {
    if {![file readable $pending]} {
        error "cases: no pending list $pending"
    }
    set channel [open $pending]
    set rows [split [read $channel] \n]
    close $channel
    set names {}
    foreach row $rows {
        if {![string match "model:case:*" $row] || [regexp {^model:case:\*\s} "$row "]} {
            continue
        }
        if {![regexp {^model:case:([A-Za-z0-9_]+)\s} "$row " -> name]} {
            error "cases: unreadable pending row '$row'"
        }
        lappend names $name
    }
    return $names
}

# Case with the largest agreement figure: {name percent}
proc cases::worst {results} {
    set worst {}
    foreach result $results {
        if {$worst eq "" || [dict get $result percent] > [lindex $worst 1]} {
            set worst [list [dict get $result name] [dict get $result percent]]
        }
    }
    return $worst
}

# Runs every case file; prints one line a case and returns the results.
proc cases::run {files folder} {
    set results {}
    puts [format "%-13s %5s %5s %14s %14s %10s" case model sim "model (mV)" "ngspice (mV)" "agreement"]
    foreach file $files {
        set case [load $file]
        set name [dict get $case name]
        set parameters [dict get $case parameters]
        set model [settle::cycle $parameters [dict get $case state]]
        set simulated [simulate $case [file join $folder $name]]
        set simulated_evolution [evolution $simulated [dict get $parameters gm] [dict get $parameters Io]]
        lassign [judge [dict get $model error] [dict get $simulated error_end] \
            [dict get $model evolution] $simulated_evolution] percent agrees
        if {[dict get $model evolution] != [dict get $case evolution]} {
            set agrees 0
        }
        puts [format "%-13s %5d %5d %14.5f %14.5f %8.3f %% %s" $name \
            [dict get $model evolution] $simulated_evolution \
            [expr {1e3 * [dict get $model error]}] [expr {1e3 * [dict get $simulated error_end]}] \
            $percent [expr {$agrees ? "agrees" : "MISS"}]]
        lappend results [dict create name $name forced [dict get $case evolution] \
            model_evolution [dict get $model evolution] simulated_evolution $simulated_evolution \
            model_error [dict get $model error] simulated_error [dict get $simulated error_end] \
            percent $percent agrees $agrees]
    }
    return $results
}

# Misses against the pending list: {unlisted stale}
proc cases::compare {results listed} {
    set unlisted {}
    set stale {}
    foreach result $results {
        set name [dict get $result name]
        if {![dict get $result agrees] && $name ni $listed} {
            lappend unlisted $name
        }
        if {[dict get $result agrees] && $name in $listed} {
            lappend stale $name
        }
    }
    return [list $unlisted $stale]
}
