# ------------------------------------------------------------------------------
# study_bias.tcl : cgm_bias start-up over corners and both libraries
# ------------------------------------------------------------------------------
# Usage: tclsh tools/study_bias.tcl RUN_FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools study_runs.tcl]
set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: tclsh tools/study_bias.tcl RUN_FOLDER"
    exit 2
}
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# ==============================================================================
# Points
# ==============================================================================

# Locked corners of signoff/primitives.limits.toml
# name            process vdd   temp res  cap
set locked {
    tt              tt    1.80  27   nom  nom
    ss_cold_low     ss    1.62  -40  high high
    ff_hot_high     ff    1.98  125  low  low
    ff_hot_low      ff    1.62  125  high high
}

# Crossings, passives against transistors and cold skewed corners
set crossings {
    ss_cold_res_low ss    1.62  -40  low  low
    sf_cold         sf    1.62  -40  nom  nom
    fs_cold         fs    1.62  -40  nom  nom
}
set points [concat $locked $crossings]

# Library "loaded" is libs.tech/ngspice with the chosen OTA on the bias
# outputs, its inputs at the common mode and 2 pF on its output.
set ramps     {100n 100u}
set libraries {combined ngspice loaded}
set parallel  3
set ota       fc_sre_cgm
set load_lines [join [list \
    "Xdut vdda vss vbp_tail vbn_fold vbn_casc vbp_casc cgm_bias" \
    "Vcm  cm   0 0.3" \
    "Xota cm cm out vdda vss vbp_tail vbn_casc vbp_casc $ota" \
    "Cout out  0 2p"] \n]

# Figures the bench must print, in the order of the summary
set figures {i_branch i_branch_early gm_ref i_start i_supply v_tail v_fold v_ncasc v_pcasc v_start v_res}

# ==============================================================================
# Model headers
# ==============================================================================

# Model header of one library at a fet and a resistor-capacitor corner
proc header {library process temp res cap} {
    global pdk
    if {$library eq "combined"} {
        return [join [study::combined_header $pdk $process $temp $res $cap] \n]
    }
    set rescap "res_[expr {$res eq "nom" ? "typical" : $res}]__cap_[expr {$cap eq "nom" ? "typical" : $cap}]"
    set lines [study::spicelib_header $pdk $process $temp $rescap]
    if {$library eq "loaded"} {
        global root ota
        lappend lines ".include [file join $root blocks fc_ota candidates $ota.spice]"
    }
    return [join $lines \n]
}

# Deck body without its title line, with its parameters replaced
proc body {deck replacements} {
    set lines [lrange [split [study::read_text $deck] \n] 1 end]
    return [string map $replacements [join $lines \n]]
}

proc prepare {run title header body} {
    study::folder $run
    study::write_text [file join $run run.sp] "$title\n$header\n$body"
}

# ==============================================================================
# Runs, at most three at a time
# ==============================================================================

proc run_all {runs} {
    global parallel
    study::run_all $runs run.sp $parallel
}

# Figures of one run, or an error that names what is wrong
proc collect {run names} {
    set status [string trim [study::read_text [file join $run status]]]
    set output [study::read_text [file join $run run.out]]
    if {$status ne "0"} {
        error "ngspice exit status $status"
    }
    set line [study::failure_line $output]
    if {$line ne ""} {
        error $line
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*([a-z0-9_]+)\s*=\s*(\S+)} $output] {
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "no figure $name"
        }
    }
    dict set values seconds [string trim [study::read_text [file join $run seconds]]]
    return $values
}

set folder [file normalize $folder]
file delete -force $folder
file mkdir $folder
set bench [file join $root benches bias.sp]
# The schematic has XP1 and XS3 by name, so the study reads them directly in
# place of the bench's one-finger replicas.
set schematic_reference [list \
    "@m.xref.msky130_fd_pr__pfet_01v8"   "@m.xdut.xp1.msky130_fd_pr__pfet_01v8" \
    "@m.xstart.msky130_fd_pr__nfet_01v8" "@m.xdut.xs3.msky130_fd_pr__nfet_01v8" \
    ".param ref_fingers=4"               ".param ref_fingers=1"]
set cell [file join $root blocks cgm_bias cgm_bias.spice]

set runs {}
foreach library $libraries {
    foreach {name process vdd temp res cap} $points {
        foreach ramp $ramps {
            set run [file join $folder ${library}_${name}_$ramp]
            set replacements [list ".param vdd=1.8" ".param vdd=$vdd" ".param ramp=100n" ".param ramp=$ramp" \
                {*}$schematic_reference]
            if {$library eq "loaded"} {
                lappend replacements "Xdut vdda vss vbp_tail vbn_fold vbn_casc vbp_casc cgm_bias" $load_lines
            }
            set text [body $bench $replacements]
            prepare $run "cgm_bias start-up, $library $name, $ramp ramp" \
                "[header $library $process $temp $res $cap]\n.include $cell" $text
            lappend runs $run
        }
    }
}
# Control runs with the start-up device's gate tied low, which must not start
set dead [file join $folder cgm_bias_no_start.spice]
set text [study::read_text $cell]
if {![regsub -line {^(XS3\s+\S+\s+)nstart } $text {\1vss } text]} {
    puts stderr "study-bias: no XS3 gate on nstart in $cell"
    exit 1
}
study::write_text $dead $text
set controls {}
foreach ramp $ramps {
    set run [file join $folder no_start_tt_$ramp]
    set text [body $bench [list ".param ramp=100n" ".param ramp=$ramp" {*}$schematic_reference]]
    prepare $run "cgm_bias without start-up, combined tt, $ramp ramp" \
        "[header combined tt 27 nom nom]\n.include $dead" $text
    lappend controls $run
}
# One resistor at three temperatures, per library
set resistors {}
foreach library {combined ngspice} {
    set run [file join $folder resistor_$library]
    prepare $run "res_xhigh_po against temperature, $library tt" [header $library tt 27 nom nom] \
        [body [file join $root benches study res_xhigh.sp] {}]
    lappend resistors $run
}

run_all [concat $runs $controls $resistors]

# ==============================================================================
# Checks and summary
# ==============================================================================

# A run fails where the loop has not started, has not settled, or where the
# start-up device still conducts a hundredth of the branch current.
set failures 0
set results [dict create]
set table {}
lappend table [format "%-8s %-16s %-4s %9s %8s %9s %9s %7s %7s %7s %7s %7s %6s" \
    library point ramp i_uA gm_uS supply_uA start_nA v_tail v_fold v_ncasc v_pcasc v_start sec]
foreach run $runs {
    regexp {^(combined|ngspice|loaded)_(.+)_(100n|100u)$} [file tail $run] - library name ramp
    if {[catch {collect $run $figures} values]} {
        puts "study-bias: [file tail $run]: $values"
        incr failures
        continue
    }
    set branch [dict get $values i_branch]
    set early [dict get $values i_branch_early]
    if {$branch < 1e-6} {
        puts "study-bias: [file tail $run]: branch current [format %.3g $branch] A, not started"
        incr failures
    } elseif {abs($branch / $early - 1) > 0.01} {
        puts "study-bias: [file tail $run]: branch current still moving 5 us before the end"
        incr failures
    } elseif {abs([dict get $values i_start]) > 0.01 * $branch} {
        puts "study-bias: [file tail $run]: start-up device still on"
        incr failures
    }
    dict set results $library $name $ramp $values
    lappend table [format "%-8s %-16s %-4s %9.3f %8.2f %9.2f %9.4f %7.3f %7.3f %7.3f %7.3f %7.4f %6s" \
        $library $name $ramp [expr {$branch * 1e6}] [expr {[dict get $values gm_ref] * 1e6}] \
        [expr {-[dict get $values i_supply] * 1e6}] [expr {[dict get $values i_start] * 1e9}] \
        [dict get $values v_tail] [dict get $values v_fold] [dict get $values v_ncasc] \
        [dict get $values v_pcasc] [dict get $values v_start] [dict get $values seconds]]
}

foreach run $controls {
    if {[catch {collect $run $figures} values]} {
        puts "study-bias: [file tail $run]: $values"
        incr failures
    } elseif {[dict get $values i_branch] > 1e-9} {
        puts "study-bias: [file tail $run]: started without its start-up device"
        incr failures
    } else {
        lappend table [format "control %-16s %s branch %.3g A, v_tail %.3f V" [file tail $run] "no start-up," \
            [dict get $values i_branch] [dict get $values v_tail]]
    }
}

foreach run $resistors {
    if {[catch {collect $run {r_cold_ohm r_room_ohm r_hot_ohm}} values]} {
        puts "study-bias: [file tail $run]: $values"
        incr failures
    } else {
        lappend table [format "%-20s w 1.41 l 10 at 0.1 V: %.0f, %.0f, %.0f Ohm at -40, 27, 125 C" [file tail $run] \
            [dict get $values r_cold_ohm] [dict get $values r_room_ohm] [dict get $values r_hot_ohm]]
    }
}

# Spread of branch current and gm over every point, 100 us ramp
if {!$failures} {
    foreach library $libraries {
        set currents {}
        set gms {}
        foreach {name - - - - -} $points {
            lappend currents [list $name [dict get $results $library $name 100u i_branch]]
            lappend gms [dict get $results $library $name 100u gm_ref]
        }
        set currents [lsort -real -index 1 $currents]
        set gms [lsort -real $gms]
        lassign [lindex $currents 0] low_name low
        lassign [lindex $currents end] high_name high
        lappend table [format "spread %-8s %.3f uA (%s) to %.3f uA (%s), ratio %.3f; gm %.2f to %.2f uS, ratio %.3f" \
            $library [expr {$low * 1e6}] $low_name [expr {$high * 1e6}] $high_name [expr {$high / $low}] \
            [expr {[lindex $gms 0] * 1e6}] [expr {[lindex $gms end] * 1e6}] [expr {[lindex $gms end] / [lindex $gms 0]}]]
    }
}

# ==============================================================================
# Hand check at tt
# ==============================================================================

# Strong-inversion beta multiplier with K = 4, beta and R taken from the lone
# kit devices at the simulated current and resistor drop.
if {!$failures} {
    set tt [dict get $results combined tt 100u]
    set branch [dict get $tt i_branch]
    set run [file join $folder hand_tt]
    set text [body [file join $root benches study bias_hand.sp] \
        [list "let iref = 9u" "let iref = $branch" ".param vres=0.135" ".param vres=[dict get $tt v_res]"]]
    prepare $run "cgm_bias hand check, combined tt" "[header combined tt 27 nom nom]" $text
    run_all [list $run]
    if {[catch {collect $run {v_sg beta gm_alone r_ohm}} hand]} {
        puts "study-bias: hand_tt: $hand"
        incr failures
    } else {
        set beta [dict get $hand beta]
        set resistance [dict get $hand r_ohm]
        set root_k [expr {sqrt(4.0)}]
        set current_hand [expr {2.0 / ($beta * $resistance ** 2) * (1 - 1 / $root_k) ** 2}]
        set gm_hand [expr {2.0 / $resistance * (1 - 1 / $root_k)}]
        set gm [dict get $tt gm_ref]
        lappend table [format "hand tt: beta %.4g A/V2, R %.1f Ohm, gm/Id %.2f 1/V, I %.3f uA hand %.3f uA sim (ratio %.3f), gm %.2f uS hand %.2f uS sim (ratio %.3f)" \
            $beta $resistance [expr {$gm / $branch}] [expr {$current_hand * 1e6}] [expr {$branch * 1e6}] \
            [expr {$branch / $current_hand}] [expr {$gm_hand * 1e6}] [expr {$gm * 1e6}] [expr {$gm / $gm_hand}]]
        foreach ratio [list [expr {$branch / $current_hand}] [expr {$gm / $gm_hand}]] {
            if {$ratio < 0.67 || $ratio > 1.5} {
                puts "study-bias: hand check off by [format %.2f $ratio]"
                incr failures
            }
        }
    }
}

study::write_text [file join $folder summary.txt] "[join $table \n]\n"
puts [join $table \n]
if {$failures} {
    puts "study-bias: $failures failed"
    exit 1
}
