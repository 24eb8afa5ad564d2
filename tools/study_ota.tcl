# ------------------------------------------------------------------------------
# study_ota.tcl : OTA candidates at the locked corners
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model settle.tcl]
source [file join $root model gmid.tcl]
source [file join $root tools study_runs.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/study_ota.tcl OUTPUT_FOLDER"
    exit 2
}
set output [file normalize [lindex $argv 0]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set combined [file join $pdk sky130A libs.tech combined sky130.lib.spice]
set spicelib [file join $pdk sky130A libs.tech ngspice sky130.lib.spice]
set decks [file join $root benches study ota]
set blocks [file join $root blocks fc_ota candidates]

# ==============================================================================
# Corners and candidates
# ==============================================================================

# name, fet section, vdd, temperature, resistor section of libs.tech/ngspice,
# resistor and capacitor files of libs.tech/ngspice/r+c, resistor and
# capacitor corner of the combined library
set corners {
    tt           tt  1.80   27  tt  res_typical__cap_typical  nom   nom
    ss_cold_low  ss  1.62  -40  hh  res_high__cap_high        high  high
    ff_hot_high  ff  1.98  125  ll  res_low__cap_low          low   low
    ff_hot_low   ff  1.62  125  hh  res_high__cap_high        high  high
}

# Run name, cell, pins after vss, bias and gm of the whole OTA over gm of
# Xin1. Bias cgm loads the libs.tech/ngspice files of each corner, and
# cgm_combined the combined library that signoff loads, whose res_xhigh_po
# keeps its 27 C value.
set candidates {
    fc_plain                  fc_plain          {vbp vbn vcn vcp}  standin       1
    fc_recycling              fc_recycling      {vbp vcn vcp}      standin       4
    fc_plain_cgm              fc_plain_cgm      {vbp vbn vcn vcp}  cgm           1
    fc_recycling_cgm          fc_recycling_cgm  {vbp vcn vcp}      cgm           4
    fc_sre_cgm                fc_sre_cgm        {vbp vcn vcp}      cgm           4
    fc_sre_cgm_combined       fc_sre_cgm        {vbp vcn vcp}      cgm_combined  4
    fc_sre_cgm_halved         fc_sre_cgm        {vbp vcn vcp}      cgm           4
}

# The halved run takes the chosen candidate with every input device at half
# width, from a copy written into the output folder.
set chosen fc_sre_cgm
set halved ${chosen}_halved

set iref_tt   10e-6
set kelvin_tt 300.15
set static_figures {i_ota i_bias i_total i_offset tail_vsd tail_vdsat tail_margin gm_in1 id_in1
                    v_fold1 v_diode gm io_source io_sink gain_db gain_low_db gain_high_db
                    margin_vicm vicm_top cin cout}
set loop_figures   {out_integ out_sample ugf_i ugf_s pm_i pm_s}

# integrator loads
set integrator {C 0.5e-12 V1 0.9 V2 0.4 Cp 0.2e-12 Cl 0.2e-12 Co 2e-12 Cn 1e-12 Vn2 0.4
                window_i 22e-9 window_s 22e-9}

# ==============================================================================
# Runs
# ==============================================================================

proc prepare {folder title lines} {
    study::folder $folder
    study::write_text [file join $folder top.sp] "$title\n[join $lines \n]\n.end\n"
}

proc spicelib_header {process temp rescap} {
    global pdk
    return [study::spicelib_header $pdk $process $temp $rescap]
}

proc run_all {folders} {
    study::run_all $folders top.sp 3
}

# Input device of the chosen candidate: {w l}, from its Xin1 line
proc input_device {file} {
    set text [study::read_text $file]
    if {![regexp -line {^Xin1\s.*\sw=(\S+)\s+l=(\S+)\s*$} $text -> width length]
        || ![string is double -strict $width] || ![string is double -strict $length]} {
        error "$file: no Xin1 line with w and l"
    }
    return [list $width $length]
}

# Copy of a candidate with every input device at half width
proc write_halved {source target} {
    set lines {}
    set count 0
    foreach line [split [study::read_text $source] \n] {
        if {[regexp {^Xin} $line]} {
            if {![regexp {^(.*\sw=)(\S+)(\s.*)$} $line -> head width tail]
                || ![string is double -strict $width]} {
                error "$source: input device without a width: $line"
            }
            set line "$head[expr {$width / 2.0}]$tail"
            incr count
        }
        lappend lines $line
    }
    if {$count != 4} {
        error "$source: $count input devices, 4 expected"
    }
    study::write_text $target "* Written by tools/study_ota.tcl: $source with the input pair at half width\n[join $lines \n]"
}

# ==============================================================================
# Stand-in bias current
# ==============================================================================

set folders {}
foreach {corner process vdd temp section rescap res cap} $corners {
    set folder [file join $output resistor $corner]
    prepare $folder "res_xhigh_po for the bias stand-in, $corner" [list \
        ".lib $spicelib $section" ".temp $temp" ".include [file join $decks standin_resistor.cir]"]
    lappend folders $folder
}
run_all $folders

set failed 0
foreach {corner process vdd temp section rescap res cap} $corners {
    if {[catch {study::read_figures [file join $output resistor $corner] r_xhigh} values]} {
        puts stderr $values
        set failed 1
        continue
    }
    dict set resistor $corner [dict get $values r_xhigh]
}
if {$failed} {
    exit 1
}

# Current of a constant-gm reference: proportional to T/R.
foreach {corner process vdd temp section rescap res cap} $corners {
    dict set iref $corner [expr {$iref_tt * ($temp + 273.15) / $kelvin_tt
                                 * [dict get $resistor tt] / [dict get $resistor $corner]}]
}

# ==============================================================================
# Candidates
# ==============================================================================

file mkdir $output
set halved_file [file join $output $halved.spice]
write_halved [file join $blocks $chosen.spice] $halved_file

set folders {}
foreach {name cell pins bias gm_ratio} $candidates {
    set file [file join $blocks $cell.spice]
    if {$name eq $halved} {
        set file $halved_file
    }
    foreach {corner process vdd temp section rescap res cap} $corners {
        set current [dict get $iref $corner]
        if {$bias eq "standin"} {
            set vbn_current [expr {"vbn" in $pins ? $current : 0}]
            set header [list ".lib $combined $process" ".temp $temp" \
                ".include [file join $blocks bias_standin.spice]" \
                "Xbias vddb vss vbp vbn vcn vcp bias_standin iref=$current ibn=$vbn_current"]
        } elseif {$bias eq "cgm_combined"} {
            set header [concat [study::combined_header $pdk $process $temp $res $cap] [list \
                ".include [file join $root blocks cgm_bias cgm_bias.spice]" \
                "Xbias vddb vss vbp vbn vcn vcp cgm_bias"]]
        } else {
            set header [concat [spicelib_header $process $temp $rescap] [list \
                ".include [file join $root blocks cgm_bias cgm_bias.spice]" \
                "Xbias vddb vss vbp vbn vcn vcp cgm_bias"]]
        }

        set folder [file join $output $name $corner static]
        prepare $folder "ota study, $name at $corner, static" [concat \
            [list ".param vdd=$vdd" ".include $file" "Xdut inp inn out vdda vss $pins $cell"] \
            $header [list ".include [file join $decks ota_static.cir]"]]
        lappend folders $folder

        set folder [file join $output $name $corner loop]
        prepare $folder "ota study, $name at $corner, loop gain" [concat \
            [list ".param vdd=$vdd" ".include $file" \
                 "Xinteg ini nni outi vddi vss $pins $cell" \
                 "Xsample ins nns outs vdds vss $pins $cell"] \
            $header [list ".include [file join $decks ota_loop.cir]"]]
        lappend folders $folder
    }
}
run_all $folders

foreach {name cell pins bias gm_ratio} $candidates {
    foreach {corner process vdd temp section rescap res cap} $corners {
        if {[catch {study::ota_figures [file join $output $name $corner] \
                        $static_figures $loop_figures} values]} {
            puts stderr $values
            set failed 1
            continue
        }
        set io [expr {min([dict get $values io_source], [dict get $values io_sink])}]
        set errors [settle::errors [dict merge $integrator [list gm [dict get $values gm] Io $io]]]
        dict set values eps_g [dict get $errors eps_g]
        dict set values eps_o [dict get $errors eps_o]

        # with the candidate's own input and output capacitance added
        set own [dict merge $integrator [list gm [dict get $values gm] Io $io \
            Cp [expr {[dict get $integrator Cp] + [dict get $values cin]}] \
            Cl [expr {[dict get $integrator Cl] + [dict get $values cout]}]]]
        set errors [settle::errors $own]
        dict set values eps_g_own [dict get $errors eps_g]
        dict set values eps_o_own [dict get $errors eps_o]
        dict set values gm_hand [expr {$gm_ratio * [dict get $values gm_in1]}]
        dict set results $name $corner $values
    }
}
if {$failed} {
    exit 1
}

# ==============================================================================
# Halved pair, predicted from the gm/Id tables
# ==============================================================================

# The tail current and the recycling path set Io, so only gm is scaled, by
# gm/Id of Xin1 at twice its current density over gm/Id at its own.
lassign [input_device [file join $blocks $chosen.spice]] pair_width pair_length
foreach {corner process vdd temp section rescap res cap} $corners {
    set v [dict get $results $chosen $corner]
    set density [expr {[dict get $v id_in1] / $pair_width}]
    set gmid_full [gmid::lookup pfet_01v8 $corner $pair_length id_w $density gm_id]
    set gmid_half [gmid::lookup pfet_01v8 $corner $pair_length id_w [expr {2.0 * $density}] gm_id]
    set gm_half [expr {[dict get $v gm] * $gmid_half / $gmid_full}]
    set io [expr {min([dict get $v io_source], [dict get $v io_sink])}]
    set errors [settle::errors [dict merge $integrator [list gm $gm_half Io $io]]]
    dict set prediction $corner [dict create gmid_op [expr {[dict get $v gm_in1] / [dict get $v id_in1]}] \
        gmid_full $gmid_full gmid_half $gmid_half gm $gm_half eps_g [dict get $errors eps_g] \
        eps_o [dict get $errors eps_o]]
}

# ==============================================================================
# Report
# ==============================================================================

set report [open [file join $output figures.txt] w]
foreach channel [list stdout $report] {
    puts $channel "stand-in bias, res_xhigh_po w=1.41 l=10 (libs.tech/ngspice) and iref per branch"
    foreach {corner process vdd temp section rescap res cap} $corners {
        puts $channel [format "  %-12s %-3s %8.0f Ohm %7.2f uA" $corner $section \
            [dict get $resistor $corner] [expr {1e6 * [dict get $iref $corner]}]]
    }
    puts $channel ""
    puts $channel [format "%-23s %-12s %7s %7s %7s %7s %7s %7s %7s %8s %8s %7s %7s %7s %7s %6s %6s" \
        candidate corner i_total i_ota i_bias gm gm_hand io_src io_sink eps_g eps_o \
        tail_m vicm_top gain A_0.55 A_1.25 fold1]
    puts $channel [format "%-23s %-12s %7s %7s %7s %7s %7s %7s %7s %8s %8s %7s %7s %7s %7s %6s %6s" \
        "" "" uA uA uA mS mS uA uA % % mV V dB dB dB V]
    foreach {name cell pins bias gm_ratio} $candidates {
        foreach {corner process vdd temp section rescap res cap} $corners {
            set v [dict get $results $name $corner]
            puts $channel [format "%-23s %-12s %7.1f %7.1f %7.1f %7.3f %7.3f %7.1f %7.1f %8.4f %8.4f %7.0f %7.3f %7.1f %7.1f %6.1f %6.3f" \
                $name $corner \
                [expr {1e6 * [dict get $v i_total]}] [expr {1e6 * [dict get $v i_ota]}] \
                [expr {1e6 * [dict get $v i_bias]}] \
                [expr {1e3 * [dict get $v gm]}] [expr {1e3 * [dict get $v gm_hand]}] \
                [expr {1e6 * [dict get $v io_source]}] [expr {1e6 * [dict get $v io_sink]}] \
                [expr {100 * [dict get $v eps_g]}] [expr {100 * [dict get $v eps_o]}] \
                [expr {1e3 * [dict get $v tail_margin]}] [dict get $v vicm_top] \
                [dict get $v gain_db] [dict get $v gain_low_db] [dict get $v gain_high_db] \
                [dict get $v v_fold1]]
        }
    }
    puts $channel ""
    puts $channel [format "%-23s %-12s %9s %7s %9s %7s %6s %6s %9s %9s" candidate corner \
        ugf_integ pm_integ ugf_samp pm_samp cin cout eps_g_own eps_o_own]
    puts $channel [format "%-23s %-12s %9s %7s %9s %7s %6s %6s %9s %9s" "" "" MHz deg MHz deg fF fF % %]
    foreach {name cell pins bias gm_ratio} $candidates {
        foreach {corner process vdd temp section rescap res cap} $corners {
            set v [dict get $results $name $corner]
            puts $channel [format "%-23s %-12s %9.1f %7.1f %9.1f %7.1f %6.1f %6.1f %9.4f %9.4f" $name $corner \
                [expr {1e-6 * [dict get $v ugf_i]}] [dict get $v pm_i] \
                [expr {1e-6 * [dict get $v ugf_s]}] [dict get $v pm_s] \
                [expr {1e15 * [dict get $v cin]}] [expr {1e15 * [dict get $v cout]}] \
                [expr {100 * [dict get $v eps_g_own]}] [expr {100 * [dict get $v eps_o_own]}]]
        }
    }
    puts $channel ""
    puts $channel "halved pair of $chosen (Xin1 w $pair_width l $pair_length), predicted from the gm/Id tables"
    puts $channel [format "%-12s %8s %8s %8s %8s %8s %9s %9s %9s" corner gmid_op gmid_full gmid_half \
        gm_pred gm_sim eps_pred eps_sim eps_full]
    puts $channel [format "%-12s %8s %8s %8s %8s %8s %9s %9s %9s" "" 1/V 1/V 1/V mS mS % % %]
    foreach {corner process vdd temp section rescap res cap} $corners {
        set p [dict get $prediction $corner]
        set simulated [dict get $results $halved $corner]
        puts $channel [format "%-12s %8.2f %8.2f %8.2f %8.3f %8.3f %9.4f %9.4f %9.4f" $corner \
            [dict get $p gmid_op] [dict get $p gmid_full] [dict get $p gmid_half] \
            [expr {1e3 * [dict get $p gm]}] [expr {1e3 * [dict get $simulated gm]}] \
            [expr {100 * [dict get $p eps_g]}] [expr {100 * [dict get $simulated eps_g]}] \
            [expr {100 * [dict get $results $chosen $corner eps_g]}]]
    }
}
close $report
