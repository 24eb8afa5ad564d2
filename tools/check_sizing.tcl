# ------------------------------------------------------------------------------
# check_sizing.tcl : one fc_sre_cgm size simulated against the sizing
# ------------------------------------------------------------------------------

namespace eval sizecheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $sizecheck::root model size.tcl]
source [file join $sizecheck::root tools study_runs.tcl]

namespace eval sizecheck {
    variable decks  [file join $root benches study ota]
    variable source [file join $root blocks fc_ota candidates $size::candidate.spice]

    # name, fet section, vdd, temperature, resistor and capacitor files of
    # libs.tech/ngspice/r+c, as in tools/study_ota.tcl
    variable corners {
        tt           tt  1.80   27  res_typical__cap_typical
        ss_cold_low  ss  1.62  -40  res_high__cap_high
        ff_hot_high  ff  1.98  125  res_low__cap_low
        ff_hot_low   ff  1.62  125  res_high__cap_high
    }
    variable static_figures {i_ota i_bias i_total gm_in1 id_in1 gm io_source io_sink tail_margin cin cout}
    variable loop_figures   {out_integ out_sample ugf_i pm_i ugf_s pm_s}
}

# ==============================================================================
# Cell copy
# ==============================================================================

# A tail finger must be the sizing's reference unit. The candidate's tail
# now repeats the 10/1 finger of the redrawn bias cell, which the sizing does
# not model yet, so the check refuses it rather than label it 4/1.
proc sizecheck::unit {source name rest} {
    if {![regexp {\sw=(\S+)\s+l=(\S+)\s*$} " $rest" -> w l]
        || ![string is double -strict $w] || ![string is double -strict $l]} {
        error "$source: tail finger $name has no plain w and l: $rest"
    }
    if {$w != $size::reference_width || $l != $size::reference_length} {
        error "$source: tail finger $name is $w/$l, not the sizing's $size::reference_width/$size::reference_length unit"
    }
}

# The tail is TAIL repeats of the 4/1 unit, as the study draws it.
proc sizecheck::resize {source target tail width} {
    set lines {}
    set inputs 0
    set tails 0
    foreach line [split [study::read_text $source] \n] {
        if {[regexp {^Xin} $line]} {
            if {![regsub {\sw=\S+} $line " w=$width" line]} {
                error "$source: input device without a width: $line"
            }
            incr inputs
        } elseif {[regexp {^(Xtail\S*)\s+(.*)$} $line -> name rest]} {
            unit $source $name $rest
            if {[incr tails] == 1} {
                for {set unit 1} {$unit <= $tail} {incr unit} {
                    lappend lines [format "%-7s %s" [expr {$unit == 1 ? "Xtail" : [format "Xtail%02d" $unit]}] $rest]
                }
            }
            continue
        }
        lappend lines $line
    }
    if {$inputs != 4 || $tails < 1} {
        error "$source: $inputs input devices and $tails tail devices, expected 4 and at least 1"
    }
    study::write_text $target "* Written by tools/check_sizing.tcl: $source, tail $tail x 4/1 and input devices $width um wide\n[join $lines \n]"
}

# ==============================================================================
# Figures
# ==============================================================================

# Predicted against simulated figures of one corner, in report units. The
# settling errors of the simulation take its smaller boosted output current.
proc sizecheck::row {corner tail width simulated} {
    set io [expr {min([dict get $simulated io_source], [dict get $simulated io_sink])}]
    set own [size::errors [dict get $simulated gm] $io [dict get $simulated cin] [dict get $simulated cout]]
    set predicted [size::predict $corner $tail $width own]
    return [list $corner \
        [expr {1e3 * [dict get $predicted gm]}] [expr {1e3 * [dict get $simulated gm]}] \
        [expr {1e6 * [dict get $predicted io]}] [expr {1e6 * $io}] \
        [expr {1e6 * [dict get $predicted total]}] [expr {1e6 * [dict get $simulated i_total]}] \
        [expr {1e15 * [dict get $predicted cin]}] [expr {1e15 * [dict get $simulated cin]}] \
        [expr {100 * [dict get $predicted eps_g_own]}] [expr {100 * [dict get $own eps_g]}] \
        [expr {100 * [dict get $predicted eps_o_own]}] [expr {100 * [dict get $own eps_o]}] \
        [expr {1e3 * [dict get $simulated tail_margin]}] [dict get $simulated pm_i] [dict get $simulated pm_s]]
}

# ==============================================================================
# Runs
# ==============================================================================

# Returns the exit status of the command.
proc sizecheck::main {arguments} {
    variable root
    variable decks
    variable source
    variable corners
    variable static_figures
    variable loop_figures

    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh tools/check_sizing.tcl OUTPUT_FOLDER TAIL WIDTH"
        return 2
    }
    lassign $arguments output tail width
    set output [file normalize $output]
    foreach {name value} [list tail $tail width $width] {
        if {[catch {size::positive $name $value} message]} {
            puts stderr $message
            return 2
        }
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    file mkdir $output
    set cell [file join $output $size::candidate.spice]
    if {[catch {resize $source $cell $tail $width} message]} {
        puts stderr $message
        return 1
    }

    set folders {}
    foreach {corner process vdd temp rescap} $corners {
        set header [concat [study::spicelib_header $pdk $process $temp $rescap] [list \
            ".include [file join $root blocks cgm_bias cgm_bias.spice]" \
            "Xbias vddb vss vbp vbn vcn vcp cgm_bias"]]
        set folder [file join $output $corner static]
        study::folder $folder
        study::write_text [file join $folder top.sp] [join [concat \
            [list "sizing check, $corner, static" ".param vdd=$vdd" ".include $cell" \
                 "Xdut inp inn out vdda vss vbp vcn vcp $size::candidate"] \
            $header [list ".include [file join $decks ota_static.cir]" ".end" ""]] \n]
        lappend folders $folder

        set folder [file join $output $corner loop]
        study::folder $folder
        study::write_text [file join $folder top.sp] [join [concat \
            [list "sizing check, $corner, loop gain" ".param vdd=$vdd" ".include $cell" \
                 "Xinteg ini nni outi vddi vss vbp vcn vcp $size::candidate" \
                 "Xsample ins nns outs vdds vss vbp vcn vcp $size::candidate"] \
            $header [list ".include [file join $decks ota_loop.cir]" ".end" ""]] \n]
        lappend folders $folder
    }
    study::run_all $folders top.sp 3

    set failed 0
    set rows {}
    foreach {corner process vdd temp rescap} $corners {
        if {[catch {study::ota_figures [file join $output $corner] \
                        $static_figures $loop_figures} simulated]} {
            puts stderr $simulated
            set failed 1
            continue
        }
        lappend rows [row $corner $tail $width $simulated]
    }
    if {$failed} {
        return 1
    }

    set report [open [file join $output figures.txt] w]
    foreach channel [list stdout $report] {
        puts $channel "$size::candidate, tail $tail x 4/1, input devices $width/$size::pair_length: sizing (pred) against ngspice (sim)"
        puts $channel [format "%-12s %8s %8s %7s %7s %7s %7s %6s %6s %9s %9s %9s %9s %6s %6s %6s" corner \
            gm_pred gm_sim io_pred io_sim i_pred i_sim cin_p cin_s eps_g_p eps_g_s eps_o_p eps_o_s tail_m pm_i pm_s]
        puts $channel [format "%-12s %8s %8s %7s %7s %7s %7s %6s %6s %9s %9s %9s %9s %6s %6s %6s" "" \
            mS mS uA uA uA uA fF fF % % % % mV deg deg]
        foreach row $rows {
            puts $channel [format "%-12s %8.4f %8.4f %7.1f %7.1f %7.1f %7.1f %6.1f %6.1f %9.4f %9.4f %9.4f %9.4f %6.0f %6.1f %6.1f" {*}$row]
        }
    }
    close $report
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [sizecheck::main $argv]
}
