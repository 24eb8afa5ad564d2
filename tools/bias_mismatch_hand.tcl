# ------------------------------------------------------------------------------
# bias_mismatch_hand.tcl : expected spread of the cgm_bias branch current
# ------------------------------------------------------------------------------
# Usage: tclsh tools/bias_mismatch_hand.tcl NETLIST RUN_FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools bias_mismatch.tcl]

namespace eval biashand {
    # loop devices: model, gate, the nets of both diffusions
    variable groups {
        xp1 sky130_fd_pr__pfet_01v8 vbp_tail {vbp_tail vdda}
        xp2 sky130_fd_pr__pfet_01v8 vbp_tail {vbn_fold nres}
        xn1 sky130_fd_pr__nfet_01v8 vbn_fold {vbp_tail vss}
        xn2 sky130_fd_pr__nfet_01v8 vbn_fold {vbn_fold vss}
    }

    # steps of the sensitivity runs: gate source in mV, resistor in %
    variable gate_step     1.0
    variable resistor_step 1.0

    # A sensitivity run must be settled to 1e-4, a hundredth of its step.
    variable settle_band   1e-4
}

# ==============================================================================
# Kit constants
# ==============================================================================

# Text of a kit file of the combined library
proc biashand::kit_text {name} {
    set path [file join [biasmc::pdk] sky130A libs.tech combined continuous $name]
    if {![file readable $path]} {
        error "bias-mismatch-hand: no kit file $path"
    }
    return [study::read_text $path]
}

# Text of one subcircuit of a kit file, from its .subckt line to its .ends
proc biashand::subcircuit {text name} {
    if {![regexp -indices -line "^\\.subckt\\s+$name\\s" $text start]} {
        error "bias-mismatch-hand: the kit has no subcircuit $name"
    }
    set from [lindex $start 0]
    set to [string first "\n.ends" $text $from]
    if {$to < 0} {
        error "bias-mismatch-hand: subcircuit $name of the kit has no .ends"
    }
    return [string range $text $from $to]
}

# Mismatch constants and the resistor's sheet resistance. The expressions
# that use them are checked word for word, because the formulas below copy
# them: a pfet's vth shift of A/sqrt(w l), an nfet's times a geometry factor,
# and a res_xhigh_po body and head varied by their own draws.
proc biashand::kit {} {
    set global [kit_text models_global.spice]
    set fets [kit_text models_fet.spice]
    set resistors [kit_text models_resistors.spice]
    set parameters [kit_text parameters_res_nom.spice]

    set constants [dict create]
    foreach {key name} {
        pfet   sw_mm_vth0_sky130_fd_pr__pfet_01v8
        nfet   sw_mm_vth0_sky130_fd_pr__nfet_01v8
        body   sw_mm_sky130_fd_pr__res_xhigh_po
        head   sw_mm_sky130_fd_pr__res_generic_po_head
    } {
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $global -> value]
            || ![string is double -strict $value]} {
            error "bias-mismatch-hand: models_global.spice sets no $name"
        }
        dict set constants $key $value
    }
    if {![regexp -line {^\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{([0-9.]+)\+} $parameters -> sheet]} {
        error "bias-mismatch-hand: parameters_res_nom.spice sets no res_xhigh_po sheet resistance"
    }
    dict set constants sheet $sheet

    set nfet [subcircuit $fets sky130_fd_pr__nfet_01v8]
    set pfet [subcircuit $fets sky130_fd_pr__pfet_01v8]
    set resistor [subcircuit $resistors sky130_fd_pr__res_xhigh_po]
    foreach {text device expression} [list \
        $nfet nfet_01v8 {+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}} \
        $nfet nfet_01v8 {+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}} \
        $pfet pfet_01v8 {*(0.0005*56/(w*l)+0.9995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)} \
        $resistor res_xhigh_po {+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}} \
        $resistor res_xhigh_po {+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}} \
        $resistor res_xhigh_po {+ rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}} \
        $resistor res_xhigh_po {+ rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}}] {
        if {[string first $expression $text] < 0} {
            error "bias-mismatch-hand: the kit's $device no longer holds '$expression'"
        }
    }
    return $constants
}

# Sigma of the vth of one finger, in mV (lengths in um)
proc biashand::finger_sigma {constants model w l} {
    set base [expr {1000.0 * [dict get $constants [expr {$model eq "sky130_fd_pr__pfet_01v8" ? "pfet" : "nfet"}]] / sqrt($w * $l)}]
    if {$model eq "sky130_fd_pr__pfet_01v8"} {
        return $base
    }
    return [expr {$base * (0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
}

# Relative sigma of a res_xhigh_po of W and L. Both heads take the same draw,
# so their sigmas add before the body's is added in quadrature.
proc biashand::resistor_sigma {constants w l} {
    set weff [expr {$w - 0.056}]
    set narrow [expr {0.0672 * max(0.69 - $w, 0)}]
    set head [expr {188.2 / ($weff - $narrow + 1.41)}]
    set body [expr {[dict get $constants sheet] * ($l - 0.0592) / ($weff - $narrow)}]
    set head_sigma [expr {2 * $head * [dict get $constants head] / sqrt($w)}]
    set body_sigma [expr {$body * [dict get $constants body] / sqrt($w * $l)}]
    return [expr {hypot($head_sigma, $body_sigma) / ($body + 2 * $head)}]
}

# ==============================================================================
# Netlist
# ==============================================================================

# Fingers of each group with their common w and l: a dict of {fingers w l}
proc biashand::groups {netlist} {
    variable groups
    set cell [biasmc::cell $netlist]
    set result [dict create]
    foreach {group model gate diffusions} $groups {
        set fingers [biasmc::group $netlist $model $gate $diffusions]
        if {![llength $fingers]} {
            error "bias-mismatch-hand: $netlist has no finger of $group"
        }
        set sizes {}
        foreach device [dict get $cell devices] {
            lassign $device name - - params
            if {$name in $fingers} {
                foreach key {w l} {
                    if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
                        error "bias-mismatch-hand: $name has no plain $key"
                    }
                }
                lappend sizes [list [dict get $params w] [dict get $params l]]
            }
        }
        if {[llength [lsort -unique $sizes]] != 1} {
            error "bias-mismatch-hand: fingers of $group differ in size: [lsort -unique $sizes]"
        }
        lassign [lindex $sizes 0] w l
        dict set result $group [list $fingers $w $l $model]
    }
    if {[llength [lindex [dict get $result xp1] 0]] != $biasmc::fingers} {
        error "bias-mismatch-hand: [llength [lindex [dict get $result xp1] 0]] fingers of XP1, not $biasmc::fingers"
    }

    set resistors {}
    foreach device [dict get $cell devices] {
        lassign $device name model nodes params
        if {[lsort [lrange $nodes 0 1]] eq {nres vdda}} {
            if {$model eq "sky130_fd_pr__res_xhigh_po"} {
                lappend resistors [list $name [dict get $params w] [dict get $params l]]
            } elseif {[regexp {^sky130_fd_pr__res_xhigh_po_(\d)p(\d+)$} $model -> whole fraction]} {
                lappend resistors [list $name $whole.$fraction [dict get $params l]]
            }
        }
    }
    if {[llength $resistors] != 1} {
        error "bias-mismatch-hand: [llength $resistors] res_xhigh_po between vdda and nres, not 1"
    }
    dict set result xr1 [lindex $resistors 0]
    return $result
}

# Copy of the cell with one change, in the netlist's own words (lower case).
# Change "gate GROUP_FINGERS NET VOLTS" puts a source in series with those
# gates, which raises them by VOLTS above NET. Change "resistor NAME OHMS"
# puts an ideal resistor between XR1 and nres.
proc biashand::changed {netlist change} {
    set kind [lindex $change 0]
    set out {}
    set inside 0
    set done 0
    foreach entry [biasmc::lines $netlist] {
        lassign $entry number line
        regsub -all {\s*=\s*} $line {=} line
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $biasmc::cell} {
            set inside 1
        } elseif {$keyword eq ".ends" && $inside} {
            if {$kind eq "gate"} {
                lassign $change - fingers net volts
                lappend out "vshift shift_gate $net $volts"
            } else {
                lassign $change - name ohms
                lappend out "rshift shift_res nres $ohms"
            }
            set inside 0
        } elseif {$inside && $kind eq "gate" && $keyword in [lindex $change 1]} {
            lset words 2 shift_gate
            incr done
        } elseif {$inside && $kind eq "resistor" && $keyword eq [lindex $change 1]} {
            set index [lsearch -exact [lrange $words 1 2] nres]
            lset words [expr {$index + 1}] shift_res
            incr done
        }
        lappend out [join $words]
    }
    set wanted [expr {$kind eq "gate" ? [llength [lindex $change 1]] : 1}]
    if {$done != $wanted} {
        error "bias-mismatch-hand: $done of $wanted devices changed for '$change'"
    }
    return "* $change\n[join $out \n]\n"
}

# ==============================================================================
# Decks
# ==============================================================================

# Nominal run: current and gm of every group, the drop on XR1
proc biashand::nominal_deck {netlist groups} {
    set lines [biasmc::bench "cgm_bias operating point for the mismatch hand check" [biasmc::header] $netlist]
    lappend lines ".control" "set num_threads=1" "save all"
    set saves {}
    foreach group {xp1 xp2 xn1 xn2} {
        lassign [dict get $groups $group] fingers - - model
        foreach figure {id gm} {
            set probes [lmap finger $fingers {biasmc::probe $finger $model $figure}]
            lappend saves {*}$probes
            lappend sums "let ${figure}_$group = [join $probes { + }]"
        }
    }
    lappend lines "save [join $saves]" "run" {*}$sums \
        "let drop = v(vdda) - v(xdut.nres)" \
        "let t_end = time\[length(time) - 1\] - 10n" \
        "let t_check = t_end - 5u" \
        "meas tran m_early find id_xp1 at=\$&t_check" \
        "meas tran m_drop find drop at=\$&t_end"
    set names {i_early_ua drop_mv}
    foreach group {xp1 xp2 xn1 xn2} {
        lappend lines "meas tran m_id_$group find id_$group at=\$&t_end" \
            "meas tran m_gm_$group find gm_$group at=\$&t_end" \
            "let i_${group}_ua = m_id_$group * 1e6" "let gm_${group}_us = m_gm_$group * 1e6"
        lappend names i_${group}_ua gm_${group}_us
    }
    lappend lines "let i_early_ua = m_early * 1e6" "let drop_mv = m_drop * 1e3" \
        "print [join $names]" "echo \"end of figures\"" ".endc" ".end" ""
    return [list [join $lines \n] $names]
}

# Changed run: the branch current alone
proc biashand::branch_deck {netlist fingers title} {
    set probes [lmap finger $fingers {biasmc::probe $finger sky130_fd_pr__pfet_01v8 id}]
    set lines [biasmc::bench $title [biasmc::header] $netlist]
    lappend lines ".control" "set num_threads=1" "save all" "save [join $probes]" "run" \
        "let i_xp1 = [join $probes { + }]" \
        "let t_end = time\[length(time) - 1\] - 10n" \
        "let t_check = t_end - 5u" \
        "meas tran m_branch find i_xp1 at=\$&t_end" \
        "meas tran m_early find i_xp1 at=\$&t_check" \
        "let i_branch_ua = m_branch * 1e6" "let i_early_ua = m_early * 1e6" \
        "print i_branch_ua i_early_ua" "echo \"end of figures\"" ".endc" ".end" ""
    return [join $lines \n]
}

proc biashand::settled {folder current early} {
    variable settle_band
    if {abs($current / $early - 1.0) > $settle_band} {
        error "bias-mismatch-hand: $folder: branch current $current uA moved from $early uA in the last 5 us"
    }
}

# ==============================================================================
# Loop
# ==============================================================================

# Relative change of the XP1 current for a threshold shift of 1 V in each
# group (the sign of a raised gate) and for a relative change of R. Units:
# A, S, Ohm, 1/V.
#   Vsg1(I1) + d1 = Vsg2(I2) + d2 + I2 R (1 + r),  I1 = I2 (1 + e)
#   dI1 / I = (d1 - d2) / (I Rd) - r R / Rd + e (R + 1/gm2) / Rd
#   Rd = R + 1/gm2 - 1/gm1
proc biashand::loop {current gm1 gm2 gm_id_n resistance} {
    set rd [expr {$resistance + 1.0 / $gm2 - 1.0 / $gm1}]
    set mirror [expr {$gm_id_n * ($resistance + 1.0 / $gm2) / $rd}]
    return [dict create rd $rd \
        xp1 [expr {1.0 / ($current * $rd)}] xp2 [expr {-1.0 / ($current * $rd)}] \
        xn1 $mirror xn2 [expr {-$mirror}] xr1 [expr {-$resistance / $rd}]]
}

# ==============================================================================
# Run
# ==============================================================================

proc biashand::run {netlist folder} {
    variable gate_step
    variable resistor_step
    set constants [kit]
    set groups [groups $netlist]
    set fingers [lindex [dict get $groups xp1] 0]
    file mkdir $folder

    # nominal operating point
    set run [file join $folder nominal]
    biasmc::folder $run
    lassign [nominal_deck $netlist $groups] deck names
    study::write_text [file join $run run.sp] $deck
    study::run_all [list $run] run.sp 1
    set op [study::read_figures $run $names]
    settled $run [dict get $op i_xp1_ua] [dict get $op i_early_ua]
    set current [expr {1e-6 * [dict get $op i_xp1_ua]}]
    set gm1 [expr {1e-6 * [dict get $op gm_xp1_us]}]
    set gm2 [expr {1e-6 * [dict get $op gm_xp2_us]}]
    set gm_id_n [expr {[dict get $op gm_xn1_us] / [dict get $op i_xn1_ua]}]
    set resistance [expr {1e-3 * [dict get $op drop_mv] / (1e-6 * [dict get $op i_xp2_ua])}]
    set loop [loop $current $gm1 $gm2 $gm_id_n $resistance]

    # one change per run
    set changes [list \
        xp1 [list gate [lindex [dict get $groups xp1] 0] vbp_tail ${gate_step}m] \
        xp2 [list gate [lindex [dict get $groups xp2] 0] vbp_tail ${gate_step}m] \
        xn1 [list gate [lindex [dict get $groups xn1] 0] vbn_fold ${gate_step}m] \
        xn2 [list gate [lindex [dict get $groups xn2] 0] vbn_fold ${gate_step}m] \
        xr1 [list resistor [lindex [dict get $groups xr1] 0] [expr {$resistor_step / 100.0 * $resistance}]]]
    set runs {}
    foreach {name change} $changes {
        set run [file join $folder $name]
        biasmc::folder $run
        study::write_text [file join $run cgm_bias.spice] [changed $netlist $change]
        study::write_text [file join $run run.sp] \
            [branch_deck [file join $run cgm_bias.spice] $fingers "cgm_bias with a step on $name"]
        lappend runs $run
    }
    study::run_all $runs run.sp $biasmc::parallel

    set simulated [dict create]
    foreach {name change} $changes {
        set run [file join $folder $name]
        set values [study::read_figures $run {i_branch_ua i_early_ua}]
        settled $run [dict get $values i_branch_ua] [dict get $values i_early_ua]
        dict set simulated $name [expr {[dict get $values i_branch_ua] / [dict get $op i_xp1_ua] - 1.0}]
    }

    # sigma of each source: mV of vth for a group, relative for XR1
    set sigmas [dict create]
    foreach group {xp1 xp2 xn1 xn2} {
        lassign [dict get $groups $group] list w l model
        dict set sigmas $group [expr {[finger_sigma $constants $model $w $l] / sqrt([llength $list])}]
    }
    lassign [dict get $groups xr1] - w l
    dict set sigmas xr1 [resistor_sigma $constants $w $l]

    # report
    set lines {}
    lappend lines "operating point at tt, 1.8 V, 27 C (mismatch off)"
    lappend lines [format "  %-34s %12.4f uA" "XP1 current I1" [dict get $op i_xp1_ua]]
    lappend lines [format "  %-34s %12.4f uA" "XP2 current I2" [dict get $op i_xp2_ua]]
    lappend lines [format "  %-34s %12.4f mV" "drop on XR1" [dict get $op drop_mv]]
    lappend lines [format "  %-34s %12.1f Ohm" "R = drop / I2" $resistance]
    lappend lines [format "  %-34s %12.3f uS  %7.2f /V" "gm1, gm1/I1" [dict get $op gm_xp1_us] [expr {$gm1 / $current}]]
    lappend lines [format "  %-34s %12.3f uS  %7.2f /V" "gm2, gm2/I2" [dict get $op gm_xp2_us] [expr {$gm2 / (1e-6 * [dict get $op i_xp2_ua])}]]
    lappend lines [format "  %-34s %12.1f Ohm" "1/gm1" [expr {1.0 / $gm1}]]
    lappend lines [format "  %-34s %12.1f Ohm" "1/gm2" [expr {1.0 / $gm2}]]
    lappend lines [format "  %-34s %12.1f Ohm" "Rd = R + 1/gm2 - 1/gm1" [dict get $loop rd]]
    lappend lines [format "  %-34s %12.2f /V" "gm/Id of XN1" $gm_id_n]
    lappend lines [format "  %-34s %12.2f /V" "gm/Id of XN2" [expr {[dict get $op gm_xn2_us] / [dict get $op i_xn2_ua]}]]
    lappend lines ""
    lappend lines "sensitivities, % of I1 per $gate_step mV on the gates or $resistor_step % of R"
    lappend lines [format "  %-6s %10s %10s %8s" source hand simulated ratio]
    foreach name {xp1 xp2 xn1 xn2 xr1} {
        set step [expr {$name eq "xr1" ? $resistor_step / 100.0 : $gate_step / 1000.0}]
        set hand [expr {100.0 * [dict get $loop $name] * $step}]
        set sim [expr {100.0 * [dict get $simulated $name]}]
        lappend lines [format "  %-6s %+10.4f %+10.4f %8.4f" $name $hand $sim [expr {$sim / $hand}]]
    }
    lappend lines ""
    lappend lines "sigma of the branch current"
    lappend lines [format "  %-6s %6s %8s %8s %-7s %10s %12s" source fingers w/l sigma unit hand_% simulated_%]
    set hand_sum 0.0
    set sim_sum 0.0
    foreach name {xp1 xp2 xn1 xn2 xr1} {
        set sigma [dict get $sigmas $name]
        if {$name eq "xr1"} {
            set step [expr {$resistor_step / 100.0}]
            set unit "% of R"
            set shown [expr {100.0 * $sigma}]
            set count 1
            set size "$w/$l"
        } else {
            set step [expr {$gate_step / 1000.0}]
            set unit mV
            set shown $sigma
            lassign [dict get $groups $name] list gw gl
            set count [llength $list]
            set size "$gw/$gl"
            set sigma [expr {$sigma / 1000.0}]
        }
        set hand [expr {100.0 * abs([dict get $loop $name]) * $sigma}]
        set sim [expr {100.0 * abs([dict get $simulated $name]) / $step * $sigma}]
        set hand_sum [expr {$hand_sum + $hand ** 2}]
        set sim_sum [expr {$sim_sum + $sim ** 2}]
        lappend lines [format "  %-6s %6d %8s %8.4f %-7s %10.4f %12.4f" $name $count $size $shown $unit $hand $sim]
    }
    set hand_total [expr {sqrt($hand_sum)}]
    set sim_total [expr {sqrt($sim_sum)}]
    lappend lines [format "  %-6s %6s %8s %8s %-7s %10.4f %12.4f" total "" "" "" "" $hand_total $sim_total]
    lappend lines [format "  %-34s %10.5f uA %10.5f uA" "sigma of I1, hand and simulated" \
        [expr {$hand_total / 100.0 * [dict get $op i_xp1_ua]}] [expr {$sim_total / 100.0 * [dict get $op i_xp1_ua]}]]
    study::write_text [file join $folder summary.txt] "[join $lines \n]\n"
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/bias_mismatch_hand.tcl NETLIST RUN_FOLDER"
        exit 2
    }
    lassign $argv netlist folder
    if {[catch {biashand::run $netlist [file normalize $folder]} result]} {
        puts stderr $result
        exit 1
    }
    puts [join $result \n]
}
