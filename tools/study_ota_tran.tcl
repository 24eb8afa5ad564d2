# ------------------------------------------------------------------------------
# study_ota_tran.tcl : OTA candidate in the integrator transient
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model settle.tcl]
source [file join $root tools study_runs.tcl]

if {[llength $argv] < 2 || [llength $argv] > 4} {
    puts stderr "usage: tclsh tools/study_ota_tran.tcl STATIC_FOLDER OUTPUT_FOLDER ?CANDIDATE? ?CORNER?"
    exit 2
}
lassign $argv static_folder output candidate corner
set static_folder [file normalize $static_folder]
set output [file normalize $output]
if {$candidate eq ""} {
    set candidate fc_sre_cgm
}
if {$corner eq ""} {
    set corner ss_cold_low
}
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set deck [file join $root benches study ota ota_integrator.cir]
set candidate_file [file join $root blocks fc_ota candidates $candidate.spice]
set bias_file [file join $root blocks cgm_bias cgm_bias.spice]

# ==============================================================================
# Corner, integrator and fit grid
# ==============================================================================

# fet section, vdd, temperature, resistor and capacitor files of
# libs.tech/ngspice/r+c, as make study-ota runs them
set corners {
    tt           {tt  1.80   27  res_typical__cap_typical}
    ss_cold_low  {ss  1.62  -40  res_high__cap_high}
    ff_hot_high  {ff  1.98  125  res_low__cap_low}
    ff_hot_low   {ff  1.62  125  res_high__cap_high}
}
if {![dict exists $corners $corner]} {
    puts stderr "study-ota-tran: no corner $corner (known: [dict keys $corners])"
    exit 1
}
lassign [dict get $corners $corner] process vdd temp rescap
set vicm 0.3

set integrator {C 0.5e-12 V1 0.9 V2 0.4 Cp 0.2e-12 Cl 0.2e-12 Co 2e-12 Cn 1e-12 Vn2 0.4
                window_i 22e-9 window_s 22e-9}
set grid $settle::default_grid
set parallel 3

# The testbench's B-source, exactly as the settling model's testbench has it
# but never gated, because the hold interval needs the OTA running.
set bsource_line {Bota 0 o I = max(-io, min(io, gm * (v(vicm) - v(a))))}

# Pipeline check: the B-source fit must meet the model within this fraction.
set bsource_agreement 0.01

# The deck prints va at the jump and every 2 ns after it, 12 samples a window.
set samples_per_window 12
set figures {i_ota i_bias va_force va_start do_start va_jump_i va_i vo_i va_max_i va_min_i
             va_jump_s va_end va_max_s va_min_s error_end rise_i fall_i rise_s fall_s}
for {set step 0} {$step < $samples_per_window} {incr step} {
    lappend figures va_i_$step va_s_$step
}

# ==============================================================================
# Listings
# ==============================================================================

proc fail {message} {
    puts stderr "study-ota-tran: $message"
    exit 1
}

# ==============================================================================
# Static figures of the candidate
# ==============================================================================

# gm, Io and gain come from make study-ota at the same corner, on cgm_bias.
# The transient places the candidate with the pins of that run.
set static_run [file join $static_folder $candidate $corner static]
if {![file isdirectory $static_run]} {
    fail "no static run $static_run; run make study-ota first"
}
if {[catch {study::read_figures $static_run {gm io_source io_sink gain_db i_ota i_bias}} static]} {
    fail $static
}
foreach name {gm io_source io_sink} {
    if {[dict get $static $name] <= 0} {
        fail "$static_run: $name is not positive ([dict get $static $name])"
    }
}
if {![file readable $candidate_file]} {
    fail "no candidate $candidate_file"
}
foreach file [list $candidate_file $bias_file] {
    if {[file mtime $file] > [file mtime [file join $static_run run.out]]} {
        fail "$file is newer than $static_run; run make study-ota again"
    }
}
set static_deck [study::read_text [file join $static_run top.sp]]
if {![regexp -line "^Xdut inp inn out vdda vss (.*) $candidate\$" $static_deck -> pins]} {
    fail "$static_run/top.sp places no Xdut of $candidate"
}
if {[string first $bias_file $static_deck] < 0} {
    fail "$static_run was not biased by cgm_bias; only cgm_bias candidates are placed here"
}
foreach pin $pins {
    if {$pin ni {vbp vbn vcn vcp}} {
        fail "$candidate has bias pin $pin, which cgm_bias does not drive"
    }
}

set gm [dict get $static gm]
set io [expr {min([dict get $static io_source], [dict get $static io_sink])}]
set gain [expr {pow(10.0, [dict get $static gain_db] / 20.0)}]
set parameters [dict merge $integrator [list gm $gm Io $io]]

# ==============================================================================
# Grid points
# ==============================================================================

# The points of settle::errors, so that both fits see the same points in the
# same order.
set points [settle::points $parameters $grid]
if {[llength $points] < 4} {
    fail "the grid leaves [llength $points] points"
}

# Model cycle of every point
set indices {}
set cycles {}
foreach point $points {
    set point_parameters $parameters
    dict set point_parameters V1 [list [dict get $point vin]]
    dict set point_parameters V2 [list [dict get $point vref]]
    dict set point_parameters Vn2 [list [dict get $point vnext]]
    lappend cycles [settle::cycle $point_parameters [dict create va 0.0 vo [dict get $point vo]]]
    lappend indices [llength $indices]
}

# Representative point: the largest error in the model among the points
# that move the summing node in both phases
set largest -1
foreach point $points cycle $cycles index $indices {
    if {[dict get $point x] != 0 && abs([dict get $cycle error]) > $largest} {
        set largest [expr {abs([dict get $cycle error])}]
        set shown $index
        set shown_cycle $cycle
    }
}
if {$largest < 0} {
    fail "the grid holds no point with charge in the integration phase"
}

# ==============================================================================
# Runs
# ==============================================================================

proc point_deck {ota index point} {
    global candidate corner vdd vicm parameters pdk process temp rescap pins
    global candidate_file bias_file deck bsource_line gm io
    set values [list vdd $vdd vicm $vicm va0 0 vo0 [dict get $point vo] \
        c1 [lindex [dict get $parameters C] 0] v1 [dict get $point vin] v2 [dict get $point vref] \
        cp [dict get $parameters Cp] cl [dict get $parameters Cl] co [dict get $parameters Co] \
        cn [lindex [dict get $parameters Cn] 0] vn2 [dict get $point vnext] \
        window_i [dict get $parameters window_i] window_s [dict get $parameters window_s]]
    if {$ota eq "bsource"} {
        lappend values gm $gm io $io
        set lines [list $bsource_line]
    } else {
        set lines [list ".include $candidate_file" "Xota vicm a o vdda vss $pins $candidate" \
            {*}[study::spicelib_header $pdk $process $temp $rescap] \
            ".include $bias_file" "Xbias vddb vss vbp vbn vcn vcp cgm_bias"]
    }
    set parameter_line ".param"
    foreach {name value} $values {
        append parameter_line " $name=$value"
    }
    return [join [list "ota integrator transient, $ota at $corner, point $index" \
        $parameter_line {*}$lines ".include $deck" ".end"] \n]\n
}

set otas [list bsource $candidate]
set start [clock seconds]
set folders {}
foreach ota $otas {
    set index 0
    foreach point $points {
        set folder [file join $output $ota [format point_%03d $index]]
        study::folder $folder
        study::write_text [file join $folder top.sp] [point_deck $ota $index $point]
        lappend folders $folder
        incr index
    }
}
study::run_all $folders top.sp $parallel
set minutes [expr {([clock seconds] - $start) / 60.0}]

# The previous output of eq. (18) is the one read at the end of the hold
# window, which the OTA's own offset and gain move off the grid level.
set failed 0
foreach ota $otas {
    set samples {}
    set index 0
    foreach point $points {
        set folder [file join $output $ota [format point_%03d $index]]
        if {[catch {study::read_figures $folder $figures meas} values]} {
            puts stderr $values
            set failed 1
        } else {
            dict set runs $ota $index $values
            set vo_prev [expr {[dict get $point vo] + [dict get $values do_start]}]
            set vo_next [expr {[dict get $point vo] + [dict get $point x] + [dict get $values error_end]}]
            lappend samples [list $vo_prev [dict get $point x] $vo_next]
        }
        incr index
    }
    if {!$failed} {
        dict set fits $ota [settle::fit $samples]
    }
}
if {$failed} {
    fail "[llength $folders] runs, at least one failed"
}

# ==============================================================================
# Figures
# ==============================================================================

set model [settle::errors $parameters $grid]

# Finite DC gain adds about -(1 + (C1 + Cp)/Co)/A0 to eps_g and -(C1/Co)/A0
# to eps_o when the summing node starts from the OTA's own static level.
dict with integrator {
    set eps_g_gain [expr {-(1.0 + ($C + $Cp) / $Co) / $gain}]
    set eps_o_gain [expr {-($C / $Co) / $gain}]
    set ceq_i [expr {$Cp + $C + $Cl * (1.0 + ($Cp + $C) / $Co)}]
    set ceq_s [expr {$Cp + ($Cl + $Cn) * (1.0 + $Cp / $Co)}]
}

foreach key {eps_g eps_o eps_off} {
    set difference [expr {abs([dict get $fits bsource $key] - [dict get $model $key])}]
    set allowed [expr {$bsource_agreement * abs([dict get $model $key]) + 1e-7}]
    if {$difference > $allowed} {
        puts stderr [format "study-ota-tran: B-source %s %.6g misses the model's %.6g" \
            $key [dict get $fits bsource $key] [dict get $model $key]]
        set failed 1
    }
}

# Decay time constant from three samples 2 ns apart after slewing, which
# removes the OTA's static summing-node level. A window in which va crosses
# zero by more than 1 % of its jump is reported as ringing instead.
proc time_constant {values phase first} {
    set jump [dict get $values va_jump_$phase]
    set overshoot [expr {$jump < 0 ? [dict get $values va_max_$phase] : -[dict get $values va_min_$phase]}]
    if {$overshoot > 0.01 * abs($jump)} {
        return "rings"
    }
    set y1 [dict get $values va_${phase}_$first]
    set y2 [dict get $values va_${phase}_[expr {$first + 1}]]
    set y3 [dict get $values va_${phase}_[expr {$first + 2}]]
    if {$y1 == $y2 || ($y2 - $y3) / ($y1 - $y2) <= 0 || ($y2 - $y3) / ($y1 - $y2) >= 1} {
        return "not exponential"
    }
    return [format "%.3f" [expr {-2.0 / log(($y2 - $y3) / ($y1 - $y2))}]]
}

# Load seen at the summing node, from the size of each jump, and the largest
# current that moves it back toward zero. The OTA's own input and output
# capacitance show in the first.
proc slewing {values point} {
    global integrator
    dict with integrator {}
    set charge [expr {$C * ([dict get $point vref] - [dict get $point vin])}]
    set load_i [expr {(1.0 + $Cl / $Co) * $charge / [dict get $values va_jump_i]}]
    set pull [expr {$Cn * ([dict get $values vo_i] - [dict get $point vnext])}]
    set load_s [expr {-$pull / ([dict get $values va_jump_s] - [dict get $values va_i])}]
    set slope_i [expr {[dict get $values va_jump_i] < 0 ? [dict get $values rise_i] : -[dict get $values fall_i]}]
    set slope_s [expr {[dict get $values va_jump_s] < [dict get $values va_i]
                       ? [dict get $values rise_s] : -[dict get $values fall_s]}]
    return [list $load_i [expr {$load_i * $slope_i}] $load_s [expr {$load_s * $slope_s}]]
}

# First 2 ns sample at least 2 ns past the model's slewing
proc first_sample {t_slew last} {
    set first [expr {int(ceil(($t_slew * 1e9 + 2.0) / 2.0))}]
    return [expr {min($first, $last - 2)}]
}

set point [lindex $points $shown]
set first_i [first_sample [dict get $shown_cycle t_slew_i] [expr {$samples_per_window - 1}]]
set first_s [first_sample [dict get $shown_cycle t_slew_s] [expr {$samples_per_window - 1}]]

set report [open [file join $output figures.txt] w]
foreach channel [list stdout $report] {
    puts $channel "candidate $candidate at $corner, static figures from $static_run"
    puts $channel [format "  gm %.4f mS, Io %.2f uA (source %.2f, sink %.2f), DC gain %.1f dB" \
        [expr {1e3 * $gm}] [expr {1e6 * $io}] [expr {1e6 * [dict get $static io_source]}] \
        [expr {1e6 * [dict get $static io_sink]}] [dict get $static gain_db]]
    puts $channel [format "  %d points, %d runs, %.1f min with %d in parallel" \
        [llength $points] [llength $folders] $minutes $parallel]
    puts $channel ""

    puts $channel [format "%-30s %10s %10s %12s %12s %12s" fit eps_g eps_o eps_off "rms resid" "max resid"]
    puts $channel [format "%-30s %10s %10s %12s %12s %12s" "" % % mV uV uV]
    foreach {label fit} [list "model, settle::errors" $model \
                              "ngspice, B-source" [dict get $fits bsource] \
                              "ngspice, $candidate" [dict get $fits $candidate]] {
        puts $channel [format "%-30s %10.5f %10.5f %12.5f %12.3f %12.3f" $label \
            [expr {100 * [dict get $fit eps_g]}] [expr {100 * [dict get $fit eps_o]}] \
            [expr {1e3 * [dict get $fit eps_off]}] [expr {1e6 * [dict get $fit residual]}] \
            [expr {1e6 * [dict get $fit residual_max]}]]
    }
    puts $channel [format "%-30s %10.5f %10.5f" "model plus finite DC gain" \
        [expr {100 * ([dict get $model eps_g] + $eps_g_gain)}] \
        [expr {100 * ([dict get $model eps_o] + $eps_o_gain)}]]
    puts $channel ""

    set bias_static [dict get $static i_bias]
    set bias_worst 0.0
    set start_worst 0.0
    foreach index [dict keys [dict get $runs $candidate]] {
        set values [dict get $runs $candidate $index]
        set bias_worst [expr {max($bias_worst, abs([dict get $values i_bias] / $bias_static - 1.0))}]
        set start_worst [expr {max($start_worst, abs([dict get $values va_start]))}]
    }
    puts $channel [format "bias current against make study-ota: %.3f %% at most" [expr {100 * $bias_worst}]]
    puts $channel [format "summing node at the cycle start, candidate: %.1f uV at most" [expr {1e6 * $start_worst}]]
    puts $channel ""

    puts $channel [format "%-34s %6s %14s %14s" "largest |va| at the window ends" points "integration" "sampling"]
    puts $channel [format "%-34s %6s %14s %14s" "" "" mV mV]
    foreach ota $otas {
        foreach subset {all linear} {
            set count 0
            set end_i 0.0
            set end_s 0.0
            foreach cycle $cycles index $indices {
                if {$subset eq "linear" && [dict get $cycle evolution] != 1} {
                    continue
                }
                incr count
                set end_i [expr {max($end_i, abs([dict get $runs $ota $index va_i]))}]
                set end_s [expr {max($end_s, abs([dict get $runs $ota $index va_end]))}]
            }
            set label [expr {$subset eq "all" ? "$ota, all points" : "$ota, evolution 1"}]
            puts $channel [format "%-34s %6d %14.5f %14.5f" $label $count [expr {1e3 * $end_i}] [expr {1e3 * $end_s}]]
        }
    }
    puts $channel ""

    puts $channel [format "point %d: vin %.3f V, vref %.3f V, vnext %.3f V, vo %.3f V, model error %.2f uV" \
        $shown [dict get $point vin] [dict get $point vref] [dict get $point vnext] \
        [dict get $point vo] [expr {1e6 * [dict get $shown_cycle error]}]]
    puts $channel [format "%8s %12s %12s %12s   %12s %12s %12s" \
        "t" "va_i model" "B-source" $candidate "va_s model" "B-source" $candidate]
    puts $channel [format "%8s %12s %12s %12s   %12s %12s %12s" ns mV mV mV mV mV mV]
    for {set step 0} {$step < $samples_per_window} {incr step} {
        set t [expr {$step == 0 ? 10e-12 : 2e-9 * $step}]
        set model_i [settle::decay [dict get $shown_cycle va_jump_i] [dict get $shown_cycle Ceq_i] $gm $io $t]
        set model_s [settle::decay [dict get $shown_cycle va_jump_s] [dict get $shown_cycle Ceq_s] $gm $io $t]
        puts $channel [format "%8.2f %12.5f %12.5f %12.5f   %12.5f %12.5f %12.5f" [expr {1e9 * $t}] \
            [expr {1e3 * $model_i}] \
            [expr {1e3 * [dict get $runs bsource $shown va_i_$step]}] \
            [expr {1e3 * [dict get $runs $candidate $shown va_i_$step]}] \
            [expr {1e3 * $model_s}] \
            [expr {1e3 * [dict get $runs bsource $shown va_s_$step]}] \
            [expr {1e3 * [dict get $runs $candidate $shown va_s_$step]}]]
    }
    puts $channel ""

    puts $channel [format "%-26s %14s %14s %14s %14s" "window extremes of va" \
        "min integ" "max integ" "min samp" "max samp"]
    puts $channel [format "%-26s %14s %14s %14s %14s" "" mV mV mV mV]
    foreach ota $otas {
        set values [dict get $runs $ota $shown]
        puts $channel [format "%-26s %14.5f %14.5f %14.5f %14.5f" $ota \
            [expr {1e3 * [dict get $values va_min_i]}] [expr {1e3 * [dict get $values va_max_i]}] \
            [expr {1e3 * [dict get $values va_min_s]}] [expr {1e3 * [dict get $values va_max_s]}]]
    }
    puts $channel ""

    puts $channel "load and slewing at point $shown, from the jump and from the fastest return of va"
    puts $channel [format "  %-22s %12s %12s %12s %12s" "" "Ceq_i (pF)" "slew_i (uA)" "Ceq_s (pF)" "slew_s (uA)"]
    puts $channel [format "  %-22s %12.3f %12.1f %12.3f %12.1f" "model" \
        [expr {1e12 * $ceq_i}] [expr {1e6 * $io}] [expr {1e12 * $ceq_s}] [expr {1e6 * $io}]]
    foreach ota $otas {
        lassign [slewing [dict get $runs $ota $shown] $point] load_i slew_i load_s slew_s
        dict set loads $ota [list $load_i $load_s]
        puts $channel [format "  %-22s %12.3f %12.1f %12.3f %12.1f" $ota \
            [expr {1e12 * $load_i}] [expr {1e6 * $slew_i}] [expr {1e12 * $load_s}] [expr {1e6 * $slew_s}]]
    }
    lassign [dict get $loads bsource] bsource_i bsource_s
    lassign [dict get $loads $candidate] candidate_i candidate_s
    dict with integrator {
        set added_i [expr {($candidate_i - $bsource_i) / (1.0 + $Cl / $Co)}]
        set added_s [expr {($candidate_s - $bsource_s) / (1.0 + ($Cl + $Cn) / $Co)}]
    }
    puts $channel [format "  summing-node capacitance added by %s: %.3f pF (integration), %.3f pF (sampling)" \
        $candidate [expr {1e12 * $added_i}] [expr {1e12 * $added_s}]]
    set widened [settle::errors [dict merge $parameters [list Cp [expr {[dict get $parameters Cp] + $added_i}]]] $grid]
    puts $channel [format "  model with Cp + %.3f pF: eps_g %.5f %%, eps_o %.5f %%" [expr {1e12 * $added_i}] \
        [expr {100 * [dict get $widened eps_g]}] [expr {100 * [dict get $widened eps_o]}]]
    puts $channel ""

    puts $channel "decay time constant at point $shown (ns), from va at 2 ns steps after slewing"
    puts $channel [format "  %-22s %10s %10s" "" integration sampling]
    puts $channel [format "  %-22s %10.3f %10.3f" "Ceq/gm by hand" [expr {1e9 * $ceq_i / $gm}] [expr {1e9 * $ceq_s / $gm}]]
    foreach ota $otas {
        set values [dict get $runs $ota $shown]
        puts $channel [format "  %-22s %10s %10s" $ota \
            [time_constant $values i $first_i] [time_constant $values s $first_s]]
    }
    puts $channel [format "  samples from %d ns and %d ns after the switch" [expr {2 * $first_i}] [expr {2 * $first_s}]]
}
close $report

if {$failed} {
    fail "the B-source fit misses the model by more than [expr {100 * $bsource_agreement}] %"
}
