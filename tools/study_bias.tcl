# ------------------------------------------------------------------------------
# study_bias.tcl : cgm_bias start-up and spread over the corner grid
# ------------------------------------------------------------------------------
# Usage: tclsh tools/study_bias.tcl RUN_FOLDER ?PARALLEL?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools study_runs.tcl]

namespace eval biasstudy {
    variable root $::root
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable cell  [file join $root blocks cgm_bias cgm_bias.spice]
    variable bench [file join $root benches bias.sp]

    # runs at a time, one ngspice thread each
    variable parallel 3

    # Library "loaded" is libs.tech/ngspice with the chosen OTA on the bias
    # outputs, its inputs at the common mode and 2 pF on its output.
    variable libraries {combined ngspice loaded}
    variable ramps     {100n 100u}
    variable ota       fc_sre_cgm

    # grid axes
    variable processes    {tt ss ff sf fs}
    variable supplies     {1.62 low 1.98 high}
    variable temperatures {-40 cold 27 room 125 hot}
    variable resistors    {high low}

    # gates
    variable start_floor     1e-6
    variable settle_band     0.01
    variable startup_share   0.01
    variable control_ceiling 1e-9
    variable hand_band       {0.67 1.5}

    # figures the bench must print
    variable figures {i_branch i_branch_early gm_ref i_start i_supply v_tail v_fold v_ncasc v_pcasc v_start v_res}
    variable hand_figures {gmid_max gmid_ref gmid_wide r_ohm}

    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
}

# ==============================================================================
# Points
# ==============================================================================

# A point takes the name of a locked corner where it has that corner's
# resistor: high with the low supply, low with the high supply. The point
# with the other resistor corner carries it as a suffix.
proc biasstudy::point_name {process vdd temp res} {
    variable supplies
    variable temperatures
    if {$process eq "tt" && $vdd eq "1.80" && $temp eq "27" && $res eq "nom"} {
        return tt
    }
    if {![dict exists $supplies $vdd] || ![dict exists $temperatures $temp] || $res ni {high low}} {
        error "study-bias: no point at $process $vdd V $temp C res $res"
    }
    set supply [dict get $supplies $vdd]
    set name ${process}_[dict get $temperatures $temp]_$supply
    if {$res ne [dict get {low high high low} $supply]} {
        append name _res_$res
    }
    return $name
}

# Every point as {name process vdd temp res cap}, the cap corner set with
# the resistor corner as the r+c and rescap files pair them
proc biasstudy::points {} {
    variable processes
    variable supplies
    variable temperatures
    variable resistors
    set points [list tt tt 1.80 27 nom nom]
    foreach process $processes {
        foreach {temp -} $temperatures {
            foreach {vdd -} $supplies {
                foreach res $resistors {
                    lappend points [point_name $process $vdd $temp $res] $process $vdd $temp $res $res
                }
            }
        }
    }
    return $points
}

# ==============================================================================
# Decks
# ==============================================================================

# Model header of one library at a fet and a resistor-capacitor corner
proc biasstudy::header {library process temp res cap} {
    variable pdk
    variable root
    variable ota
    if {$library eq "combined"} {
        return [join [study::combined_header $pdk $process $temp $res $cap] \n]
    }
    set rescap "res_[expr {$res eq "nom" ? "typical" : $res}]__cap_[expr {$cap eq "nom" ? "typical" : $cap}]"
    set lines [study::spicelib_header $pdk $process $temp $rescap]
    if {$library eq "loaded"} {
        lappend lines ".include [file join $root blocks fc_ota candidates $ota.spice]"
    }
    return [join $lines \n]
}

# Deck body without its title line. Every string to replace must be in the
# deck, so that a changed bench stops the study instead of measuring the
# wrong device.
proc biasstudy::body {deck replacements} {
    set text [join [lrange [split [study::read_text $deck] \n] 1 end] \n]
    foreach {from to} $replacements {
        if {[string first $from $text] < 0} {
            error "study-bias: [file tail $deck] holds no '$from'"
        }
    }
    return [string map $replacements $text]
}

# Bench body with the end marker that study::read_figures requires
proc biasstudy::marked {text} {
    if {[regsub -all -line {^\.endc\s*$} $text "echo \"end of figures\"\n.endc" text] != 1} {
        error "study-bias: deck has no single .endc"
    }
    return $text
}

# Instance names of a netlist that begin with PREFIX and a finger number
proc biasstudy::fingers {text prefix} {
    return [lmap {- name} [regexp -all -inline -line -nocase "^(${prefix}_\\d+)\\s" $text] {set name}]
}

# Tail fingers of the OTA, by instance name: the devices from vdda to its
# tail node
proc biasstudy::tail_fingers {text} {
    return [lmap {- name} [regexp -all -inline -line {^(Xtail\S*)\s+tail\s+\S+\s+vdda\s} $text] {set name}]
}

proc biasstudy::prepare {run title header body} {
    study::folder $run
    study::write_text [file join $run run.sp] "$title\n$header\n$body"
}

# ==============================================================================
# Judging
# ==============================================================================

# Figures of one run, or an error that names the folder and what is wrong
proc biasstudy::read {folder names} {
    set values [study::read_figures $folder $names meas]
    set seconds ""
    if {[file readable [file join $folder seconds]]} {
        set seconds [string trim [study::read_text [file join $folder seconds]]]
    }
    dict set values seconds $seconds
    return $values
}

# Why a run fails, or "": the loop has not started, has not settled, or the
# start-up device still conducts a hundredth of the branch current.
proc biasstudy::judge {values} {
    variable start_floor
    variable settle_band
    variable startup_share
    set branch [dict get $values i_branch]
    set early [dict get $values i_branch_early]
    if {$branch < $start_floor} {
        return "branch current [format %.3g $branch] A, not started"
    }
    if {abs($branch / $early - 1) > $settle_band} {
        return "branch current still moving 5 us before the end"
    }
    if {abs([dict get $values i_start]) > $startup_share * $branch} {
        return "start-up device still on"
    }
    return ""
}

# Why a control run without its start-up device fails, or ""
proc biasstudy::judge_control {values} {
    variable control_ceiling
    if {[dict get $values i_branch] > $control_ceiling} {
        return "started without its start-up device"
    }
    return ""
}

# Least and greatest of {name value} rows: {low_name low high_name high}.
# The first row is kept where two are equal.
proc biasstudy::extremes {rows} {
    if {![llength $rows]} {
        error "study-bias: no rows for a spread"
    }
    lassign [lindex $rows 0] low_name low
    set high_name $low_name
    set high $low
    foreach row [lrange $rows 1 end] {
        lassign $row name value
        if {$value < $low} {
            set low $value
            set low_name $name
        }
        if {$value > $high} {
            set high $value
            set high_name $name
        }
    }
    return [list $low_name $low $high_name $high]
}

proc biasstudy::kelvin {temp} {
    return [expr {$temp + 273.15}]
}

# Ratio of a current proportional to T/R at the high point to that at the
# low point
proc biasstudy::ratio_t_over_r {temp_low r_low temp_high r_high} {
    foreach value [list $r_low $r_high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "study-bias: resistance '$value' is no positive number"
        }
    }
    return [expr {([kelvin $temp_high] / $r_high) / ([kelvin $temp_low] / $r_low)}]
}

# Weak-inversion loop of the pair. The pair sits where the lone finger's
# drain current is close to exponential in Vsg, so the loop gives
#   I R = n UT ln K,   gm = I / (n UT)
# with n from gm/Id of the lone finger at the current of a reference finger
# (n_ref) and of a wide-side finger (n_wide), averaged over the pair.
proc biasstudy::hand {gmid_ref gmid_wide resistance ratio temp} {
    variable boltzmann
    variable charge
    foreach {name value} [list gm/Id $gmid_ref "wide gm/Id" $gmid_wide R $resistance K $ratio] {
        if {![string is double -strict $value] || $value <= 0} {
            error "study-bias: hand check $name '$value' is no positive number"
        }
    }
    set thermal [expr {$boltzmann * [kelvin $temp] / $charge}]
    set n_ref [expr {1.0 / ($thermal * $gmid_ref)}]
    set n_wide [expr {1.0 / ($thermal * $gmid_wide)}]
    set n [expr {($n_ref + $n_wide) / 2.0}]
    set current [expr {$n * $thermal * log($ratio) / $resistance}]
    return [dict create ut $thermal n_ref $n_ref n_wide $n_wide n $n \
        current $current gm [expr {$current / ($n_ref * $thermal)}]]
}

# Misses of simulated against hand figures, {name simulated hand} each
proc biasstudy::hand_misses {rows} {
    variable hand_band
    lassign $hand_band least most
    set misses {}
    foreach row $rows {
        lassign $row name simulated hand
        set ratio [expr {double($simulated) / $hand}]
        if {$ratio < $least || $ratio > $most} {
            lappend misses "$name off the hand value by [format %.3f $ratio]"
        }
    }
    return $misses
}

# ==============================================================================
# Study
# ==============================================================================

proc biasstudy::main {folder} {
    variable root
    variable cell
    variable bench
    variable parallel
    variable libraries
    variable ramps
    variable ota
    variable figures
    variable hand_figures
    set started [clock milliseconds]
    set grid [points]
    set points [dict create]
    foreach {name process vdd temp res cap} $grid {
        dict set points $name [list $process $vdd $temp $res $cap]
    }
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set cell_text [study::read_text $cell]

    # The schematic names its fingers, so the study reads XP1_1 and XS3 in
    # place of the bench's replicas.
    set reference [fingers $cell_text XP1]
    set wide [fingers $cell_text XP2]
    if {![llength $reference] || ![llength $wide] || [llength $wide] % [llength $reference]} {
        error "study-bias: $cell has [llength $reference] XP1 and [llength $wide] XP2 fingers"
    }
    set ratio [expr {[llength $wide] / [llength $reference]}]
    set schematic_reference [list \
        "@m.xref.msky130_fd_pr__pfet_01v8"   "@m.xdut.[string tolower [lindex $reference 0]].msky130_fd_pr__pfet_01v8" \
        "@m.xstart.msky130_fd_pr__nfet_01v8" "@m.xdut.xs3.msky130_fd_pr__nfet_01v8" \
        ".param ref_fingers=4"               ".param ref_fingers=[llength $reference]"]

    # OTA tail current as the sum of its fingers
    set ota_file [file join $root blocks fc_ota candidates $ota.spice]
    set tail [tail_fingers [study::read_text $ota_file]]
    if {![llength $tail]} {
        error "study-bias: no tail fingers in $ota_file"
    }
    set tail_vectors [lmap name $tail {string cat "@m.xota.[string tolower $name].msky130_fd_pr__pfet_01v8\[id\]"}]
    set load [list \
        "Xdut vdda vss vbp_tail vbn_fold vbn_casc vbp_casc cgm_bias" [join [list \
            "Xdut vdda vss vbp_tail vbn_fold vbn_casc vbp_casc cgm_bias" \
            "Vcm  cm   0 0.3" \
            "Xota cm cm out vdda vss vbp_tail vbn_casc vbp_casc $ota" \
            "Cout out  0 2p"] \n] \
        "save all" "save all\n[join [lmap vector $tail_vectors {string cat "save $vector"}] \n]" \
        "let i_supply_ua" "let ota_tail = [join $tail_vectors { + }]\nmeas tran i_tail find ota_tail at=\$&t_end\nlet i_supply_ua"]

    # bias runs
    set runs {}
    foreach library $libraries {
        foreach {name process vdd temp res cap} $grid {
            foreach ramp $ramps {
                set run [file join $folder ${library}_${name}_$ramp]
                set replacements [list ".param vdd=1.8\n" ".param vdd=$vdd\n" ".param ramp=100n" ".param ramp=$ramp" \
                    {*}$schematic_reference]
                if {$library eq "loaded"} {
                    lappend replacements {*}$load
                }
                prepare $run "cgm_bias start-up, $library $name, $ramp ramp" \
                    "[header $library $process $temp $res $cap]\n.include $cell" \
                    [marked [body $bench $replacements]]
                lappend runs $run
            }
        }
    }

    # Control runs with the start-up device's gate tied low, which must not start
    set dead [file join $folder cgm_bias_no_start.spice]
    set text $cell_text
    if {![regsub -line {^(XS3\s+\S+\s+)nstart } $text {\1vss } text]} {
        error "study-bias: no XS3 gate on nstart in $cell"
    }
    study::write_text $dead $text
    set controls {}
    foreach library {combined ngspice} {
        foreach ramp $ramps {
            set run [file join $folder no_start_${library}_tt_$ramp]
            prepare $run "cgm_bias without start-up, $library tt, $ramp ramp" \
                "[header $library tt 27 nom nom]\n.include $dead" \
                [marked [body $bench [list ".param ramp=100n" ".param ramp=$ramp" {*}$schematic_reference]]]
            lappend controls $run
        }
    }

    # One resistor at three temperatures, per library
    set temperature_runs {}
    foreach library {combined ngspice} {
        set run [file join $folder resistor_$library]
        prepare $run "res_xhigh_po against temperature, $library tt" [header $library tt 27 nom nom] \
            [body [file join $root benches study res_xhigh.sp] {}]
        lappend temperature_runs $run
    }

    study::run_all [concat $runs $controls $temperature_runs] run.sp $parallel
    set count [llength [concat $runs $controls $temperature_runs]]

    # ==========================================================================
    # Checks
    # ==========================================================================

    set failures 0
    set results [dict create]
    set table {}
    lappend table [format "%-8s %-24s %-4s %8s %7s %9s %9s %8s %6s %6s %6s %6s %6s %6s %6s" \
        library point ramp i_uA gm_uS supply_uA tail_uA start_nA v_tail v_fold v_ncasc v_pcasc v_start v_res sec]
    foreach run $runs {
        regexp {^(combined|ngspice|loaded)_(.+)_(100n|100u)$} [file tail $run] - library name ramp
        set names $figures
        if {$library eq "loaded"} {
            lappend names i_tail
        }
        if {[catch {read $run $names} values]} {
            puts "study-bias: $values"
            incr failures
            continue
        }
        set reason [judge $values]
        if {$reason ne ""} {
            puts "study-bias: [file tail $run]: $reason"
            incr failures
        }
        dict set results $library $name $ramp $values
        set tail_current [expr {$library eq "loaded" ? [format %8.2f [expr {[dict get $values i_tail] * 1e6}]] : "-"}]
        lappend table [format "%-8s %-24s %-4s %8.3f %7.2f %9.2f %9s %8.4f %6.3f %6.3f %6.3f %6.3f %6.4f %6.4f %6s" \
            $library $name $ramp [expr {[dict get $values i_branch] * 1e6}] [expr {[dict get $values gm_ref] * 1e6}] \
            [expr {-[dict get $values i_supply] * 1e6}] $tail_current [expr {[dict get $values i_start] * 1e9}] \
            [dict get $values v_tail] [dict get $values v_fold] [dict get $values v_ncasc] \
            [dict get $values v_pcasc] [dict get $values v_start] [dict get $values v_res] [dict get $values seconds]]
    }

    foreach run $controls {
        if {[catch {read $run $figures} values]} {
            puts "study-bias: $values"
            incr failures
            continue
        }
        set reason [judge_control $values]
        if {$reason ne ""} {
            puts "study-bias: [file tail $run]: $reason"
            incr failures
        }
        lappend table [format "control %-28s no start-up, branch %.3g A, v_tail %.3f V" [file tail $run] \
            [dict get $values i_branch] [dict get $values v_tail]]
    }

    foreach run $temperature_runs {
        if {[catch {read $run {r_cold_ohm r_room_ohm r_hot_ohm}} values]} {
            puts "study-bias: $values"
            incr failures
            continue
        }
        lappend table [format "%-20s w 1.41 l 10 at 0.1 V: %.0f, %.0f, %.0f Ohm at -40, 27, 125 C" [file tail $run] \
            [dict get $values r_cold_ohm] [dict get $values r_room_ohm] [dict get $values r_hot_ohm]]
    }

    if {$failures} {
        return [finish $folder $table $failures $count $started]
    }

    # ==========================================================================
    # Summary
    # ==========================================================================

    # crossing table, 100 us ramp
    lappend table "" [format "%-24s %9s %9s %8s %8s %9s %9s %10s" point I_comb I_ngspice gm_comb gm_ngsp I_loaded tail_uA total_uA]
    foreach name [dict keys $points] {
        set loaded [dict get $results loaded $name 100u]
        lappend table [format "%-24s %9.3f %9.3f %8.2f %8.2f %9.3f %9.2f %10.2f" $name \
            [expr {[dict get $results combined $name 100u i_branch] * 1e6}] \
            [expr {[dict get $results ngspice $name 100u i_branch] * 1e6}] \
            [expr {[dict get $results combined $name 100u gm_ref] * 1e6}] \
            [expr {[dict get $results ngspice $name 100u gm_ref] * 1e6}] \
            [expr {[dict get $loaded i_branch] * 1e6}] [expr {[dict get $loaded i_tail] * 1e6}] \
            [expr {-[dict get $loaded i_supply] * 1e6}]]
    }

    # start-up on both ramps
    lappend table ""
    foreach library $libraries {
        set step 0
        set leak 0
        set nstart 0
        foreach name [dict keys $points] {
            set slow [dict get $results $library $name 100u]
            set fast [dict get $results $library $name 100n]
            set step [expr {max($step, abs([dict get $fast i_branch] / [dict get $slow i_branch] - 1))}]
            foreach values [list $slow $fast] {
                set leak [expr {max($leak, abs([dict get $values i_start]))}]
                set nstart [expr {max($nstart, [dict get $values v_start])}]
            }
        }
        lappend table [format "start-up %-8s ramps agree within %.2g, XS3 at most %.3g nA, nstart at most %.1f mV" \
            $library $step [expr {$leak * 1e9}] [expr {$nstart * 1e3}]]
    }
    foreach library {combined ngspice} {
        set supplies {}
        foreach name [dict keys $points] {
            lappend supplies [list $name [expr {-[dict get $results $library $name 100u i_supply]}]]
        }
        lassign [extremes $supplies] low_name low high_name high
        lappend table [format "supply   %-8s cell alone %.2f uA (%s) to %.2f uA (%s)" \
            $library [expr {$low * 1e6}] $low_name [expr {$high * 1e6}] $high_name]
    }

    # highest OTA-plus-bias current
    set totals {}
    foreach name [dict keys $points] {
        foreach ramp $ramps {
            lappend totals [list "$name $ramp" [expr {-[dict get $results loaded $name $ramp i_supply]}]]
        }
    }
    lassign [extremes $totals] - - total_name total
    lappend table [format "loaded   highest OTA and bias supply current %.2f uA at %s, against 400 uA" \
        [expr {$total * 1e6}] $total_name]

    # Spread of branch current and gm over every point, 100 us ramp, with the
    # resistor of the lowest and highest point on its own
    set spreads {}
    set resistor_runs {}
    foreach library $libraries {
        set currents {}
        set gms {}
        foreach name [dict keys $points] {
            lappend currents [list $name [dict get $results $library $name 100u i_branch]]
            lappend gms [list $name [dict get $results $library $name 100u gm_ref]]
        }
        set spread [extremes $currents]
        dict set spreads $library current $spread
        dict set spreads $library gm [extremes $gms]
        foreach point [list [lindex $spread 0] [lindex $spread 2]] {
            lassign [dict get $points $point] process vdd temp res cap
            set run [file join $folder resistor_${library}_$point]
            set models [expr {$library eq "combined" ? "combined" : "ngspice"}]
            prepare $run "res_xhigh_po at $point, $models" [header $models $process $temp $res $cap] \
                [body [file join $root benches study res_xhigh_point.sp] [list \
                    ".param vdd=1.8" ".param vdd=$vdd" \
                    ".param vres=0.1" ".param vres=[dict get $results $library $point 100u v_res]"]]
            dict set resistor_runs $library $point [list $run $temp]
        }
    }

    # hand check at tt, combined library
    set tt [dict get $results combined tt 100u]
    set branch [dict get $tt i_branch]
    set hand_run [file join $folder hand_tt]
    prepare $hand_run "cgm_bias hand check, combined tt" [header combined tt 27 nom nom] \
        [body [file join $root benches study bias_hand.sp] [list \
            ".param vres=0.1" ".param vres=[dict get $tt v_res]" \
            ".param vsd=1.0" ".param vsd=[expr {1.8 - [dict get $tt v_tail]}]" \
            "let iref = 1u" "let iref = [expr {$branch / [llength $reference]}]" \
            "let iwide = 0.25u" "let iwide = [expr {$branch / [llength $wide]}]"]]

    set late [list $hand_run]
    dict for {library found} $resistor_runs {
        dict for {point entry} $found {
            lappend late [lindex $entry 0]
        }
    }
    set late [lsort -unique $late]
    study::run_all $late run.sp $parallel
    incr count [llength $late]

    lappend table ""
    foreach library $libraries {
        lassign [dict get $spreads $library current] low_name low high_name high
        lassign [dict get $spreads $library gm] gm_low_name gm_low gm_high_name gm_high
        set resistances {}
        foreach point [list $low_name $high_name] {
            lassign [dict get $resistor_runs $library $point] run temp
            if {[catch {read $run r_ohm} values]} {
                puts "study-bias: $values"
                incr failures
                continue
            }
            lappend resistances $temp [dict get $values r_ohm]
        }
        lappend table [format "spread %-8s %.3f uA (%s) to %.3f uA (%s), ratio %.3f; gm %.2f uS (%s) to %.2f uS (%s), ratio %.3f" \
            $library [expr {$low * 1e6}] $low_name [expr {$high * 1e6}] $high_name [expr {$high / $low}] \
            [expr {$gm_low * 1e6}] $gm_low_name [expr {$gm_high * 1e6}] $gm_high_name [expr {$gm_high / $gm_low}]]
        if {[llength $resistances] == 4} {
            lassign $resistances temp_low r_low temp_high r_high
            lappend table [format "       %-8s T/R hand: R %.0f Ohm at %.2f K, %.0f Ohm at %.2f K, ratio %.3f" \
                $library $r_low [kelvin $temp_low] $r_high [kelvin $temp_high] \
                [ratio_t_over_r $temp_low $r_low $temp_high $r_high]]
        }
    }

    # hand check
    if {[catch {read $hand_run $hand_figures} hand_values]} {
        puts "study-bias: $hand_values"
        incr failures
    } else {
        set hand [hand [dict get $hand_values gmid_ref] [dict get $hand_values gmid_wide] \
            [dict get $hand_values r_ohm] $ratio 27]
        set gm [dict get $tt gm_ref]
        set deep [expr {1.0 / ([dict get $hand ut] * [dict get $hand_values gmid_max])}]
        lappend table [format "hand tt: gm/Id of the lone finger %.2f (reference) %.2f (wide) %.2f 1/V (deepest), n %.3f %.3f %.3f, R %.1f Ohm" \
            [dict get $hand_values gmid_ref] [dict get $hand_values gmid_wide] [dict get $hand_values gmid_max] \
            [dict get $hand n_ref] [dict get $hand n_wide] $deep [dict get $hand_values r_ohm]]
        lappend table [format "hand tt: I = n UT ln K / R %.3f uA hand, %.3f uA sim (ratio %.3f); gm = I / (n_ref UT) %.2f uS hand, %.2f uS sim (ratio %.3f); deepest n gives %.3f uA" \
            [expr {[dict get $hand current] * 1e6}] [expr {$branch * 1e6}] [expr {$branch / [dict get $hand current]}] \
            [expr {[dict get $hand gm] * 1e6}] [expr {$gm * 1e6}] [expr {$gm / [dict get $hand gm]}] \
            [expr {$deep * [dict get $hand ut] * log($ratio) / [dict get $hand_values r_ohm] * 1e6}]]
        foreach miss [hand_misses [list [list current $branch [dict get $hand current]] [list gm $gm [dict get $hand gm]]]] {
            puts "study-bias: hand check $miss"
            incr failures
        }
    }

    return [finish $folder $table $failures $count $started]
}

# Writes the summary; returns the number of failures.
proc biasstudy::finish {folder table failures count started} {
    variable parallel
    lappend table "" [format "study-bias: %d runs, %d at a time, wall time %.0f s" \
        $count $parallel [expr {([clock milliseconds] - $started) / 1000.0}]]
    study::write_text [file join $folder summary.txt] "[join $table \n]\n"
    puts [join $table \n]
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv folder parallel
    if {$folder eq "" || [llength $argv] > 2 || ($parallel ne "" && (![string is integer -strict $parallel] || $parallel < 1))} {
        puts stderr "usage: tclsh tools/study_bias.tcl RUN_FOLDER ?PARALLEL?"
        exit 2
    }
    if {$parallel ne ""} {
        set biasstudy::parallel $parallel
    }
    if {[catch {biasstudy::main $folder} failures]} {
        puts stderr $failures
        exit 1
    }
    if {$failures} {
        puts "study-bias: $failures failed"
        exit 1
    }
}
