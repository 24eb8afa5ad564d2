# ------------------------------------------------------------------------------
# study_ota.tcl : OTA candidates at the locked corners
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model settle.tcl]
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
# resistor and capacitor files of libs.tech/ngspice/r+c
set corners {
    tt           tt  1.80   27  tt  res_typical__cap_typical
    ss_cold_low  ss  1.62  -40  hh  res_high__cap_high
    ff_hot_high  ff  1.98  125  ll  res_low__cap_low
    ff_hot_low   ff  1.62  125  hh  res_high__cap_high
}

# name, pins after vss, bias, gm of the whole OTA over gm of Xin1
set candidates {
    fc_plain          {vbp vbn vcn vcp}  standin  1
    fc_recycling      {vbp vcn vcp}      standin  4
    fc_recycling_cgm  {vbp vcn vcp}      cgm      4
    fc_sre_cgm        {vbp vcn vcp}      cgm      4
}

set iref_tt   10e-6
set kelvin_tt 300.15
set figures {i_ota i_bias i_total i_offset tail_vsd tail_vdsat tail_margin gm_in1 id_in1
             v_fold1 v_diode gm io_source io_sink gain_db gain_low_db gain_high_db
             margin_vicm vicm_top ugf_i ugf_s pm_i pm_s}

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

proc read_figures {folder names} {
    set status [string trim [study::read_text [file join $folder status]]]
    set text [study::read_text [file join $folder run.out]]
    if {$status ne "0" || [regexp -nocase -line {^\s*error} $text]
        || ![regexp -line {^end of figures$} $text]} {
        error "$folder: ngspice failed (status $status)"
    }
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]
            || ![string is double -strict $value]
            || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "$folder: figure $name missing or not a number"
        }
        dict set values $name $value
    }
    return $values
}

# ==============================================================================
# Stand-in bias current
# ==============================================================================

set folders {}
foreach {corner process vdd temp section rescap} $corners {
    set folder [file join $output resistor $corner]
    prepare $folder "res_xhigh_po for the bias stand-in, $corner" [list \
        ".lib $spicelib $section" ".temp $temp" ".include [file join $decks standin_resistor.cir]"]
    lappend folders $folder
}
run_all $folders

set failed 0
foreach {corner process vdd temp section rescap} $corners {
    if {[catch {read_figures [file join $output resistor $corner] r_xhigh} values]} {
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
foreach {corner process vdd temp section rescap} $corners {
    dict set iref $corner [expr {$iref_tt * ($temp + 273.15) / $kelvin_tt
                                 * [dict get $resistor tt] / [dict get $resistor $corner]}]
}

# ==============================================================================
# Candidates
# ==============================================================================

set folders {}
foreach {name pins bias gm_ratio} $candidates {
    foreach {corner process vdd temp section rescap} $corners {
        set current [dict get $iref $corner]
        set folder [file join $output $name $corner]
        set lines [list ".param vdd=$vdd" ".include [file join $blocks $name.spice]" \
                       "Xdut inp inn out vdda vss $pins $name" \
                       "Xinteg ini nni outi vddi vss $pins $name" \
                       "Xsample ins nns outs vdds vss $pins $name"]
        if {$bias eq "standin"} {
            set vbn_current [expr {"vbn" in $pins ? $current : 0}]
            lappend lines ".lib $combined $process" ".temp $temp" \
                ".include [file join $blocks bias_standin.spice]" \
                "Xbias vddb vss vbp vbn vcn vcp bias_standin iref=$current ibn=$vbn_current"
        } else {
            lappend lines {*}[spicelib_header $process $temp $rescap] \
                ".include [file join $root blocks cgm_bias cgm_bias.spice]" \
                "Xbias vddb vss vbp vbn vcn vcp cgm_bias"
        }
        lappend lines ".include [file join $decks ota_static.cir]"

        # The loop-gain copies can settle in a false operating point, with the
        # servo driving the positive input to kilovolts, so the servo is started
        # at vicm. Seen for fc_recycling_cgm at ff_hot_high and fc_sre_cgm at
        # ss_cold_low.
        lappend lines ".nodeset v(ini)=0.3 v(ins)=0.3 v(srvi)=0 v(srvs)=0"
        prepare $folder "ota study, $name at $corner" $lines
        lappend folders $folder
    }
}
run_all $folders

foreach {name pins bias gm_ratio} $candidates {
    foreach {corner process vdd temp section rescap} $corners {
        if {[catch {read_figures [file join $output $name $corner] $figures} values]} {
            puts stderr $values
            set failed 1
            continue
        }
        set io [expr {min([dict get $values io_source], [dict get $values io_sink])}]
        set errors [settle::errors [dict merge $integrator [list gm [dict get $values gm] Io $io]]]
        dict set values eps_g [dict get $errors eps_g]
        dict set values eps_o [dict get $errors eps_o]
        dict set values gm_hand [expr {$gm_ratio * [dict get $values gm_in1]}]
        dict set results $name $corner $values
    }
}
if {$failed} {
    exit 1
}

# ==============================================================================
# Report
# ==============================================================================

set report [open [file join $output figures.txt] w]
foreach channel [list stdout $report] {
    puts $channel "stand-in bias, res_xhigh_po w=1.41 l=10 (libs.tech/ngspice) and iref per branch"
    foreach {corner process vdd temp section rescap} $corners {
        puts $channel [format "  %-12s %-3s %8.0f Ohm %7.2f uA" $corner $section \
            [dict get $resistor $corner] [expr {1e6 * [dict get $iref $corner]}]]
    }
    puts $channel ""
    puts $channel [format "%-17s %-12s %7s %7s %7s %7s %7s %7s %7s %8s %8s %7s %7s %7s %7s %6s %6s" \
        candidate corner i_total i_ota i_bias gm gm_hand io_src io_sink eps_g eps_o \
        tail_m vicm_top gain A_0.55 A_1.25 fold1]
    puts $channel [format "%-17s %-12s %7s %7s %7s %7s %7s %7s %7s %8s %8s %7s %7s %7s %7s %6s %6s" \
        "" "" uA uA uA mS mS uA uA % % mV V dB dB dB V]
    foreach {name pins bias gm_ratio} $candidates {
        foreach {corner process vdd temp section rescap} $corners {
            set v [dict get $results $name $corner]
            puts $channel [format "%-17s %-12s %7.1f %7.1f %7.1f %7.3f %7.3f %7.1f %7.1f %8.4f %8.4f %7.0f %7.3f %7.1f %7.1f %6.1f %6.3f" \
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
    puts $channel [format "%-17s %-12s %9s %7s %9s %7s" candidate corner ugf_integ pm_integ ugf_samp pm_samp]
    puts $channel [format "%-17s %-12s %9s %7s %9s %7s" "" "" MHz deg MHz deg]
    foreach {name pins bias gm_ratio} $candidates {
        foreach {corner process vdd temp section rescap} $corners {
            set v [dict get $results $name $corner]
            puts $channel [format "%-17s %-12s %9.1f %7.1f %9.1f %7.1f" $name $corner \
                [expr {1e-6 * [dict get $v ugf_i]}] [dict get $v pm_i] \
                [expr {1e-6 * [dict get $v ugf_s]}] [dict get $v pm_s]]
        }
    }
}
close $report
