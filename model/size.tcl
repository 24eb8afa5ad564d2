# ------------------------------------------------------------------------------
# size.tcl : tail and input pair sizing of fc_sre_cgm
# ------------------------------------------------------------------------------

namespace eval size {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $size::root model settle.tcl]
source [file join $size::root model gmid.tcl]

namespace eval size {
    variable candidate fc_sre_cgm
    variable corners   {tt ss_cold_low ff_hot_high ff_hot_low}

    # res_xhigh_po w 1.41 l 10 of libs.tech/ngspice, printed by make study-ota
    variable resistor {
        tt           14808
        ss_cold_low  18892
        ff_hot_high  11094
        ff_hot_low   15009
    }

    # cgm_bias: XP1 against four repeats of it above R, four branches
    variable beta_ratio       4
    variable reference_width  4
    variable reference_length 1
    variable bias_branches    4

    # fc_sre_cgm: tail of n reference devices, four input devices, 1:3 recycling
    variable recycling   3
    variable pair_length 0.25
    variable drawn       {tail 8 width 40}

    # integrator loads of the OTA study
    variable integrator {
        C 0.5e-12  V1 0.9  V2 0.4  Cp 0.2e-12  Cl 0.2e-12  Co 2e-12  Cn 1e-12  Vn2 0.4
        window_i 22e-9  window_s 22e-9
    }

    variable target        0.0009
    variable fault_limit   0.0025
    variable budget        400e-6
    variable budget_corner ff_hot_high
    variable tails         {4 5 6 7 8 9 10 11 12 13 14}
    variable widths        {10 15 20 25 30 35 40 45 50 55 60 65 70 75 80}

    # fc_sre_cgm as drawn (tail 8 x 4/1, input devices 40/0.25) in make
    # study-ota on libs.tech/ngspice: build/study/ota/fc_sre_cgm/CORNER/static/
    # run.out, and eps_g of build/study/ota/figures.txt
    variable study {
        tt           {total 156.512e-6  ota 119.869e-6  gm 0.908792e-3  io_source 306.193e-6  io_sink 283.583e-6
                      id_in1  19.6621e-6  gm_in1 0.295339e-3  cin 60.7237e-15  cout 23.1317e-15
                      eps_g -0.0002e-2  eps_g_own -0.0004e-2}
        ss_cold_low  {total  78.1213e-6 ota  58.8123e-6 gm 0.560131e-3  io_source 159.001e-6  io_sink 155.217e-6
                      id_in1  10.2582e-6  gm_in1 0.187458e-3  cin 64.9868e-15  cout 25.2930e-15
                      eps_g -0.0300e-2  eps_g_own -0.0502e-2}
        ff_hot_high  {total 346.374e-6  ota 269.962e-6  gm 1.47225e-3   io_source 476.136e-6  io_sink 441.301e-6
                      id_in1  41.0694e-6  gm_in1 0.467436e-3  cin 58.6762e-15  cout 22.3764e-15
                      eps_g  0.0000e-2  eps_g_own  0.0000e-2}
        ff_hot_low   {total 189.488e-6  ota 146.221e-6  gm 0.841316e-3  io_source 263.674e-6  io_sink 252.010e-6
                      id_in1  23.4196e-6  gm_in1 0.277946e-3  cin 55.2471e-15  cout 24.1936e-15
                      eps_g -0.0005e-2  eps_g_own -0.0010e-2}
    }

    # cgm_bias branch and supply current in make study-bias, libs.tech/ngspice,
    # 100 us ramp
    variable bias_study {
        tt           {branch  9.074e-6 supply 36.64e-6}
        ss_cold_low  {branch  4.756e-6 supply 19.31e-6}
        ff_hot_high  {branch 19.159e-6 supply 76.41e-6}
        ff_hot_low   {branch 10.844e-6 supply 43.27e-6}
    }

    # Sizes run by make ota-sizing-check (tools/check_sizing.tcl), from
    # build/sizing/check_TAIL_WIDTH/figures.txt: per corner gm (mS), the
    # smaller Io and the total (uA), Cin (fF), eps_g and eps_o with own C (%),
    # tail margin (mV) and phase margin in integration (deg)
    variable checks {
        {8 30} {
            tt           {0.8943 285.2 157.1 46.4 -0.0004 -0.0004 356 63.6}
            ss_cold_low  {0.5550 155.3  78.4 49.7 -0.0487 -0.0481 112 64.4}
            ff_hot_high  {1.4283 448.1 347.5 44.8 -0.0000 -0.0000 571 62.3}
            ff_hot_low   {0.8291 257.4 190.1 42.3 -0.0010 -0.0010 349 66.5}
        }
        {7 30} {
            tt           {0.7962 255.0 142.4 45.9 -0.0016 -0.0016 364 64.4}
            ss_cold_low  {0.4908 136.6  71.1 49.1 -0.1170 -0.1148 119 65.2}
            ff_hot_high  {1.2882 410.6 315.3 44.2 -0.0000 -0.0000 583 63.2}
            ff_hot_low   {0.7418 235.5 172.6 41.7 -0.0032 -0.0032 360 67.2}
        }
    }

    # Corner of the study run that each calibration is read from. Settling is
    # limited at ss_cold_low and the current budget at ff_hot_high, so each
    # factor is taken where it decides the choice.
    variable calibration_corners {gm ss_cold_low io ss_cold_low ota ff_hot_high}

    # Cin and Cout of the ss_cold_low run, the largest of the four corners,
    # are used at every corner.
    variable capacitance_corner ss_cold_low

    variable cache [dict create]
}

# ==============================================================================
# Input checks
# ==============================================================================

proc size::number {name value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "size: $name is not a number ('$value')"
    }
    return $value
}

proc size::positive {name value} {
    number $name $value
    if {$value <= 0} {
        error "size: $name must be positive ($value)"
    }
    return $value
}

proc size::corner {name} {
    variable corners
    if {$name ni $corners} {
        error "size: no corner $name (known: $corners)"
    }
    return $name
}

proc size::forget {} {
    variable cache
    set cache [dict create]
    gmid::forget
}

# ==============================================================================
# Reference current of cgm_bias
# ==============================================================================

# Loop equation of the beta multiplier, Vgs(I/W) - Vgs(I/(K W)) - I R, with
# Vgs from the pfet table at the reference length.
proc size::loop {corner current resistance} {
    variable beta_ratio
    variable reference_width
    variable reference_length
    set narrow [gmid::lookup pfet_01v8 $corner $reference_length id_w \
        [expr {$current / $reference_width}] vgs]
    set wide [gmid::lookup pfet_01v8 $corner $reference_length id_w \
        [expr {$current / ($beta_ratio * $reference_width)}] vgs]
    return [expr {$narrow - $wide - $current * $resistance}]
}

# Branch current by bisection in log current between 0.5 uA and 60 uA,
# with Vgs and gm/Id of XP1 there
proc size::reference {corner {resistance ""}} {
    variable resistor
    variable cache
    variable reference_width
    variable reference_length
    corner $corner
    if {$resistance eq ""} {
        set resistance [dict get $resistor $corner]
    }
    positive "resistor at $corner" $resistance
    set key [list reference $corner $resistance]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }

    set low 0.5e-6
    set high 60e-6
    if {[loop $corner $low $resistance] <= 0 || [loop $corner $high $resistance] >= 0} {
        error "size: no reference current between $low and $high A at $corner with R $resistance Ohm"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[loop $corner $middle $resistance] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set current [expr {sqrt($low * $high)}]
    set density [expr {$current / $reference_width}]
    set result [dict create current $current \
        vgs [gmid::lookup pfet_01v8 $corner $reference_length id_w $density vgs] \
        gm_id [gmid::lookup pfet_01v8 $corner $reference_length id_w $density gm_id]]
    dict set cache $key $result
    return $result
}

# ==============================================================================
# OTA from the tables
# ==============================================================================

# Table figures before calibration: tail current, input-half current and
# density, and (1 + K) gm of one input half.
proc size::table {corner tail width} {
    positive tail $tail
    set reference [dict get [reference $corner] current]
    return [dict merge [dict create reference $reference] \
        [pair $corner [expr {$tail * $reference}] $width]]
}

# Table figures of the input devices at a tail current in A
proc size::pair {corner tail_current width} {
    variable recycling
    variable pair_length
    positive width $width
    set half [expr {$tail_current / 4.0}]
    set density [expr {$half / $width}]
    set gm_id [gmid::lookup pfet_01v8 $corner $pair_length id_w $density gm_id]
    return [dict create tail_current $tail_current half $half \
        density $density gm_id $gm_id gm_table [expr {(1 + $recycling) * $gm_id * $half}]]
}

# Factors that carry the table figures to the circuit, each from the study's
# run of the drawn candidate at its own corner.
#   gm   simulated gm over (1 + K) gm of a table input half
#   io   smaller boosted output current over the tail current
#   ota  supply current of the OTA over the tail current
proc size::calibration {} {
    variable cache
    variable calibration_corners
    variable drawn
    variable study
    if {[dict exists $cache calibration]} {
        return [dict get $cache calibration]
    }
    set result [dict create]
    dict for {factor corner} $calibration_corners {
        set figures [dict get $study $corner]
        dict for {name value} $figures {
            number "study $name at $corner" $value
        }
        set table [table $corner [dict get $drawn tail] [dict get $drawn width]]
        set tail_current [dict get $table tail_current]
        switch -- $factor {
            gm  {set value [expr {[dict get $figures gm] / [dict get $table gm_table]}]}
            io  {set value [expr {min([dict get $figures io_source], [dict get $figures io_sink]) / $tail_current}]}
            ota {set value [expr {[dict get $figures ota] / $tail_current}]}
            default {error "size: unknown calibration $factor"}
        }
        dict set result $factor [positive "calibration $factor" $value]
    }
    dict set cache calibration $result
    return $result
}

# Cin at the inverting input with input devices of width W, and Cout
proc size::capacitance {width} {
    variable study
    variable capacitance_corner
    variable drawn
    set figures [dict get $study $capacitance_corner]
    return [list [expr {[dict get $figures cin] * $width / [dict get $drawn width]}] \
        [dict get $figures cout]]
}

# ==============================================================================
# Settling
# ==============================================================================

# Settling errors at gm and Io; with own, the OTA's Cin is added to Cp and
# its Cout to Cl.
proc size::errors {gm io {cin 0} {cout 0}} {
    variable integrator
    set parameters [dict merge $integrator [list gm $gm Io $io]]
    dict set parameters Cp [expr {[dict get $integrator Cp] + $cin}]
    dict set parameters Cl [expr {[dict get $integrator Cl] + $cout}]
    set fitted [settle::errors $parameters]
    return [dict create eps_g [dict get $fitted eps_g] eps_o [dict get $fitted eps_o]]
}

# Worst of a dictionary of signed errors by magnitude; returns {key value}.
# The first key listed wins a tie.
proc size::worst {values} {
    if {![dict size $values]} {
        error "size: worst of nothing"
    }
    set best {}
    dict for {key value} $values {
        number "error at $key" $value
        if {![llength $best] || abs($value) > abs([lindex $best 1])} {
            set best [list $key $value]
        }
    }
    return $best
}

# ==============================================================================
# Prediction
# ==============================================================================

# Figures at one corner. Loads is a list of plain (Cp, Cl of the integrator)
# and own (with Cin and Cout).
proc size::predict {corner tail width {loads {plain own}}} {
    variable bias_branches
    set table [table $corner $tail $width]
    set factors [calibration]
    set tail_current [dict get $table tail_current]
    set gm [expr {[dict get $factors gm] * [dict get $table gm_table]}]
    set io [expr {[dict get $factors io] * $tail_current}]
    set ota [expr {[dict get $factors ota] * $tail_current}]
    set bias [expr {$bias_branches * [dict get $table reference]}]
    lassign [capacitance $width] cin cout
    set result [dict merge $table [dict create gm $gm io $io ota $ota bias $bias \
        total [expr {$ota + $bias}] cin $cin cout $cout]]
    foreach load $loads {
        switch -- $load {
            plain {set errors [errors $gm $io]}
            own   {set errors [errors $gm $io $cin $cout]}
            default {error "size: unknown load $load"}
        }
        dict set result eps_g_$load [dict get $errors eps_g]
        dict set result eps_o_$load [dict get $errors eps_o]
    }
    return $result
}

# Every corner of one size, with the worst error of each load over the
# corners and the current at the budget corner.
proc size::evaluate {tail width {loads {plain own}}} {
    variable corners
    variable budget_corner
    set result [dict create tail $tail width $width]
    foreach corner $corners {
        dict set result corners $corner [predict $corner $tail $width $loads]
    }
    foreach load $loads {
        set errors [dict create]
        foreach corner $corners {
            set figures [dict get $result corners $corner]
            dict set errors "$corner eps_g" [dict get $figures eps_g_$load]
            dict set errors "$corner eps_o" [dict get $figures eps_o_$load]
        }
        lassign [worst $errors] where value
        dict set result worst_$load [dict create corner [lindex $where 0] \
            error [lindex $where 1] value $value]
    }
    dict set result current [dict get $result corners $budget_corner total]
    return $result
}

# Predicted eps_g with every input device at half width: gm scaled by
# gm/Id at twice the density over gm/Id at the density, Io unchanged.
proc size::halved {corner tail width} {
    variable pair_length
    set full [predict $corner $tail $width {}]
    set density [dict get $full density]
    set gm_id_half [gmid::lookup pfet_01v8 $corner $pair_length id_w [expr {2.0 * $density}] gm_id]
    set gm [expr {[dict get $full gm] * $gm_id_half / [dict get $full gm_id]}]
    set plain [errors $gm [dict get $full io]]
    set own [errors $gm [dict get $full io] [expr {[dict get $full cin] / 2.0}] [dict get $full cout]]
    return [dict create gm_id [dict get $full gm_id] gm_id_half $gm_id_half gm $gm \
        eps_g_plain [dict get $plain eps_g] eps_g_own [dict get $own eps_g]]
}

# ==============================================================================
# Choice
# ==============================================================================

# Every size of the grid is evaluated. Within the current budget, the choice
# is the least current whose worst error with the OTA's own capacitance
# meets the target, and among equal currents the smallest error. The best
# is the smallest error, whether it meets the target or not.
proc size::choose {{tails ""} {widths ""} {target ""}} {
    variable budget
    if {$tails eq ""} {
        set tails $size::tails
    }
    if {$widths eq ""} {
        set widths $size::widths
    }
    if {$target eq ""} {
        set target $size::target
    }
    positive target $target
    if {![llength $tails] || ![llength $widths]} {
        error "size: empty grid"
    }

    set points {}
    foreach tail $tails {
        foreach width $widths {
            set point [evaluate $tail $width own]
            dict set point meets [expr {abs([dict get $point worst_own value]) <= $target}]
            dict set point within [expr {[dict get $point current] <= $budget}]
            lappend points $point
        }
    }

    set chosen {}
    set best {}
    foreach point $points {
        if {![dict get $point within]} {
            continue
        }
        set error [expr {abs([dict get $point worst_own value])}]
        if {![llength $best] || $error < abs([dict get $best worst_own value])} {
            set best $point
        }
        if {![dict get $point meets]} {
            continue
        }
        if {![llength $chosen] || [dict get $point current] < [dict get $chosen current]
            || ([dict get $point current] == [dict get $chosen current]
                && $error < abs([dict get $chosen worst_own value]))} {
            set chosen $point
        }
    }
    return [dict create met [expr {[llength $chosen] > 0}] chosen $chosen best $best \
        points $points target $target]
}

# ==============================================================================
# Settling need
# ==============================================================================

# Figures at a tail current in A, with input devices of width W and the
# OTA's own capacitance: the model of predict with the tail current free of
# the reference device count.
proc size::at_tail {corner tail_current width} {
    corner $corner
    positive "tail current" $tail_current
    set factors [calibration]
    set table [pair $corner $tail_current $width]
    set gm [expr {[dict get $factors gm] * [dict get $table gm_table]}]
    set io [expr {[dict get $factors io] * $tail_current}]
    lassign [capacitance $width] cin cout
    set errors [errors $gm $io $cin $cout]
    set eps_g [dict get $errors eps_g]
    set eps_o [dict get $errors eps_o]
    return [dict merge [dict remove $table gm_table] [dict create gm $gm io $io cin $cin cout $cout \
        eps_g $eps_g eps_o $eps_o worst [expr {max(abs($eps_g), abs($eps_o))}]]]
}

# Least tail current at a corner for which input devices of width W meet the
# settling target with their own capacitance, both eps_g and eps_o, and the
# gm there. Width defaults to the chosen size's, target to size::target.
# The bisection runs in log current between 1 uA and the current budget and
# returns the end that meets the target. It takes the worst error to fall
# as the tail current rises, as it does over the grid.
proc size::need {{corner ss_cold_low} {width ""} {target ""}} {
    variable budget
    variable cache
    corner $corner
    if {$width eq ""} {
        set choice [choose]
        if {![dict get $choice met]} {
            error "size: no size of the grid meets the target, so the sizing has no input width"
        }
        set width [dict get $choice chosen width]
    }
    if {$target eq ""} {
        set target $size::target
    }
    positive width $width
    positive target $target
    set key [list need $corner $width $target]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }

    set low 1e-6
    set high $budget
    if {[dict get [at_tail $corner $low $width] worst] <= $target} {
        error "size: input devices of $width um meet the target of $target at $corner already at a tail of [format %g [expr {1e6 * $low}]] uA"
    }
    if {[dict get [at_tail $corner $high $width] worst] > $target} {
        error "size: input devices of $width um miss the target of $target at $corner up to a tail of [format %g [expr {1e6 * $high}]] uA"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[dict get [at_tail $corner $middle $width] worst] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set result [dict merge [at_tail $corner $high $width] \
        [dict create corner $corner width $width target $target]]
    dict set cache $key $result
    return $result
}

# ==============================================================================
# Report
# ==============================================================================

proc size::table_row {cells} {
    return "| [join $cells { | }] |"
}

proc size::table_head {cells} {
    return "[table_row $cells]\n[table_row [lrepeat [llength $cells] ---]]"
}

proc size::percent {value} {
    if {abs($value) < 0.5e-6} {
        return 0.0000
    }
    return [format %+.4f [expr {100 * $value}]]
}

proc size::micro {value {digits 1}} {
    return [format %.${digits}f [expr {1e6 * $value}]]
}

proc size::milli {value} {
    return [format %.3f [expr {1e3 * $value}]]
}

proc size::report {command} {
    variable candidate
    variable corners
    variable drawn
    variable study
    variable bias_study
    variable resistor
    variable calibration_corners
    variable capacitance_corner
    variable integrator
    variable target
    variable budget
    variable budget_corner
    variable tails
    variable widths
    variable pair_length
    variable recycling
    variable beta_ratio
    variable checks
    variable fault_limit

    set choice [choose]
    set met [dict get $choice met]
    set pick [dict get $choice [expr {$met ? "chosen" : "best"}]]
    if {![llength $pick]} {
        error "size: no size of the grid is within the $budget A budget"
    }
    set tail [dict get $pick tail]
    set width [dict get $pick width]
    set point [evaluate $tail $width]
    set worst [dict get $point worst_own]
    set worst_corner [dict get $worst corner]
    set plain [dict get $point worst_plain]
    set drawn_point [evaluate [dict get $drawn tail] [dict get $drawn width]]
    set factors [calibration]
    set halved [halved $worst_corner $tail $width]
    set drawn_tail [dict get $drawn tail]
    set drawn_width [dict get $drawn width]

    set text {}
    lappend text "<!-- ---------------------------------------------------------------------------"
    lappend text "     ota_sizing.md : $candidate sizing, generated by model/size.tcl"
    lappend text "---------------------------------------------------------------------------- -->"
    lappend text ""
    lappend text "# OTA sizing (`$candidate`)"
    lappend text ""
    lappend text "This report is generated by `model/size.tcl` with `make ota-sizing`, which runs `$command`. Changes belong in the script, and the file is rewritten by that command."
    lappend text ""
    set summary "The sizing sets the tail of `$candidate` to a number of repeats of the 4/1 pfet reference device of `cgm_bias` and the four input devices (`Xin1`, `Xin1x`, `Xin2`, `Xin2x`) to one width at l = $pair_length um. Every other device stays as drawn in `blocks/fc_ota/candidates/$candidate.spice`. "
    if {$met} {
        append summary "The least current that meets the settling target of [format %.2f [expr {100 * $target}]] % at the worst corner is given by a tail of $tail x 4/1 and input devices of $width/$pair_length. "
    } else {
        append summary "No size of the grid meets the settling target of [format %.2f [expr {100 * $target}]] % at the worst corner. The best within the current budget is a tail of $tail x 4/1 with input devices of $width/$pair_length. "
    }
    append summary "With the OTA's own input and output capacitance, its worst predicted error is [percent [dict get $worst value]] % ([dict get $worst error] at `$worst_corner`), and [percent [dict get $plain value]] % without them. It draws [micro [dict get $point current]] uA with its bias at `$budget_corner` against [micro $budget 0] uA. The study drew a tail of $drawn_tail x 4/1 and input devices of $drawn_width/$pair_length."
    lappend text $summary
    lappend text ""
    lappend text "The sizing and its calibration were made with the former `cgm_bias`, whose reference device was one 4/1 pfet drawn as four 1/1 fingers in moderate inversion. The bias cell now has a reference of four 10/1 fingers near weak inversion (`doc/bias_study.md`), and `blocks/fc_ota/candidates/$candidate.spice` draws its tail as 52 such fingers, which carry about the tail current of 8 x 4/1 on the former cell at `ss_cold_low`. The reference current of Section 3.1 and the tail counts of Sections 1, 2 and 4 to 6 belong to the former cell. The least tail current that meets the target (`size::need`) is given in amperes and does not depend on the bias cell, and `make check-bias-temperature` holds the new cell to it."
    lappend text ""

    # sizes
    lappend text "## 1 Sizes"
    lappend text ""
    lappend text "The free sizes are listed below (W/L in um)."
    lappend text ""
    lappend text [table_head {device function "drawn in the study" chosen}]
    lappend text [table_row [list `Xtail` "tail source, gate `vbp`" "$drawn_tail x 4/1" "$tail x 4/1"]]
    lappend text [table_row [list "`Xin1`, `Xin1x`, `Xin2`, `Xin2x`" "input devices" "$drawn_width/$pair_length" "$width/$pair_length"]]
    lappend text ""

    # chosen size at the corners
    lappend text "## 2 Predicted figures"
    lappend text ""
    lappend text "The predicted figures of the chosen size at the locked corners are listed below. I ref is the branch current of `cgm_bias` (Section 3.1), and the total includes the bias cell. The columns marked \"own C\" add the OTA's input capacitance to Cp and its output capacitance to Cl."
    lappend text ""
    lappend text [table_head {corner "I ref (uA)" "tail (uA)" "Id/W (uA/um)" "gm/Id (1/V)" "gm (mS)" "Io (uA)" "total (uA)" "eps_g (%)" "eps_o (%)" "eps_g, own C (%)" "eps_o, own C (%)"}]
    foreach corner $corners {
        set f [dict get $point corners $corner]
        lappend text [table_row [list `$corner` [micro [dict get $f reference] 3] [micro [dict get $f tail_current]] \
            [format %.3f [expr {1e6 * [dict get $f density]}]] [format %.2f [dict get $f gm_id]] \
            [milli [dict get $f gm]] [micro [dict get $f io]] [micro [dict get $f total]] \
            [percent [dict get $f eps_g_plain]] [percent [dict get $f eps_o_plain]] \
            [percent [dict get $f eps_g_own]] [percent [dict get $f eps_o_own]]]]
    }
    lappend text ""

    # model
    lappend text "## 3 Model"
    lappend text ""
    lappend text "### 3.1 Reference current"
    lappend text ""
    lappend text "The branch current I of `cgm_bias` solves the loop equation of the beta multiplier with K = $beta_ratio,"
    lappend text ""
    lappend text "    Vgs(I / 4 um) - Vgs(I / 16 um) = I R,"
    lappend text ""
    lappend text "where Vgs at a current density is read from the `pfet_01v8` table at l = 1 um (`gmid::lookup pfet_01v8 CORNER 1 id_w DENSITY vgs`). The wide side sits in its own well, so no body effect enters. R is the `res_xhigh_po` of the `libs.tech/ngspice` library printed by `make study-ota` for each corner. The table solution is compared below with the branch current that `make study-bias` simulated on the same library (100 us ramp)."
    lappend text ""
    lappend text [table_head {corner "R (Ohm)" "I, table (uA)" "I, bias study (uA)" "table / study" "bias supply, 4 I (uA)" "bias supply, study (uA)"}]
    foreach corner $corners {
        set reference [dict get [reference $corner] current]
        set simulated [dict get $bias_study $corner branch]
        lappend text [table_row [list `$corner` [dict get $resistor $corner] [micro $reference 3] [micro $simulated 3] \
            [format %.3f [expr {$reference / $simulated}]] [micro [expr {4 * $reference}]] \
            [micro [dict get $bias_study $corner supply]]]]
    }
    lappend text ""
    lappend text "The table is swept at a Vds of 0.9 V, while the diode `XP1` sits at its Vgs of about 1.2 V, which is a likely cause of the table solution lying above the simulated current. The difference is not calibrated out. The bias current is taken as four branches of I, which overstates the bias supply by the same ratio."
    lappend text ""

    lappend text "### 3.2 OTA figures and calibration"
    lappend text ""
    lappend text "For a tail of n reference devices and input devices of width W, the model takes"
    lappend text ""
    lappend text "    I_tail = n I,  I_half = I_tail / 4,  Id/W = I_half / W,"
    lappend text "    gm     = k_gm (1 + K) (gm/Id) I_half,  K = $recycling,"
    lappend text "    Io     = k_io I_tail,  I_OTA = k_ota I_tail,  I_total = I_OTA + 4 I,"
    lappend text ""
    lappend text "with gm/Id from the `pfet_01v8` table at l = $pair_length um and Id/W. The factors k hold what the tables cannot. In the recycling path `Xin1x` carries 21 % to 24 % less current than `Xin1` and the 1:3 mirror gives 2.70 to 2.85 (`doc/ota_study.md`, Section 8). The tail sits at a lower Vds than `XP1`. The boosted output current and the quiescent currents of the folding and output branches are circuit figures. Each factor is the ratio of the study's simulated figure of the drawn candidate to the table figure at the drawn size, at one corner. Settling is limited at `ss_cold_low` and the current at `$budget_corner`, so k_gm and k_io are taken at the first and k_ota at the second. The factors are listed below."
    lappend text ""
    lappend text [table_head {factor value "study run" corner "simulated figure"}]
    foreach {factor figure} {gm "gm" io "smaller of Io source and Io sink" ota "OTA supply current"} {
        set corner [dict get $calibration_corners $factor]
        lappend text [table_row [list k_$factor [format %.4f [dict get $factors $factor]] \
            "`make study-ota`, `build/study/ota/$candidate/$corner/static`" `$corner` $figure]]
    }
    lappend text ""
    lappend text "The factors are held fixed over the grid. They were not adjusted to make any size or corner pass."
    lappend text ""

    lappend text "### 3.3 Settling"
    lappend text ""
    lappend text "eps_g and eps_o are the fitted errors of `settle::errors` over its default grid, with the predicted gm and Io and the loads of the OTA study: C1 = [format %g [expr {1e12 * [dict get $integrator C]}]] pF, Co = [format %g [expr {1e12 * [dict get $integrator Co]}]] pF, Cn = [format %g [expr {1e12 * [dict get $integrator Cn]}]] pF, Cp = Cl = [format %g [expr {1e12 * [dict get $integrator Cp]}]] pF and windows of [format %g [expr {1e9 * [dict get $integrator window_i]}]] ns. For the \"own C\" figures, Cin is taken as [format %.1f [expr {1e15 * [dict get $study $capacitance_corner cin]}]] fF, measured at `$capacitance_corner` for $drawn_width/$pair_length, scaled with W, and Cout as [format %.1f [expr {1e15 * [dict get $study $capacitance_corner cout]}]] fF. Both are the largest of the four corners and are used at every corner. The size is chosen by the own-C figures, because Cin grows with W while the current does not. The worst error is the largest of |eps_g| and |eps_o| over the four corners."
    lappend text ""

    # drawn size against the study
    lappend text "## 4 Drawn size against the study"
    lappend text ""
    lappend text "The model at the drawn size ($drawn_tail x 4/1, $drawn_width/$pair_length) is compared below with the figures that `make study-ota` simulated for `$candidate` (`doc/ota_study.md`, Sections 4 and 8). A figure taken as a calibration matches at its own corner only, and the other corners show the error of the model."
    lappend text ""
    lappend text [table_head {corner "I_half (uA)" "Id of Xin1, study (uA)" "gm/Id, table (1/V)" "gm/Id of Xin1, study (1/V)" "gm (mS)" "gm, study (mS)" "Io (uA)" "Io, study (uA)" "total (uA)" "total, study (uA)" "eps_g (%)" "eps_g, study (%)" "eps_g, own C (%)" "eps_g, own C, study (%)"}]
    foreach corner $corners {
        set f [dict get $drawn_point corners $corner]
        set s [dict get $study $corner]
        lappend text [table_row [list `$corner` [micro [dict get $f half]] [micro [dict get $s id_in1]] \
            [format %.2f [dict get $f gm_id]] [format %.2f [expr {[dict get $s gm_in1] / [dict get $s id_in1]}]] \
            [milli [dict get $f gm]] [milli [dict get $s gm]] \
            [micro [dict get $f io]] [micro [expr {min([dict get $s io_source], [dict get $s io_sink])}]] \
            [micro [dict get $f total]] [micro [dict get $s total]] \
            [percent [dict get $f eps_g_plain]] [percent [dict get $s eps_g]] \
            [percent [dict get $f eps_g_own]] [percent [dict get $s eps_g_own]]]]
    }
    lappend text ""

    # simulated sizes
    lappend text "## 5 Check by simulation"
    lappend text ""
    set checked [lsort -index 0 -integer -decreasing [dict keys $checks]]
    if {[list $tail $width] ni $checked} {
        lappend text "The chosen size has not been simulated. `make ota-sizing-check TAIL=$tail WIDTH=$width` runs it."
        lappend text ""
    }
    foreach size $checked {
        lassign $size check_tail check_width
        set predicted [evaluate $check_tail $check_width own]
        set simulated_errors [dict create]
        foreach corner $corners {
            foreach value [dict get $checks $size $corner] {
                number "check $size at $corner" $value
            }
            lassign [dict get $checks $size $corner] gm io total cin eps_g eps_o
            dict set simulated_errors "$corner eps_g" [expr {$eps_g / 100.0}]
            dict set simulated_errors "$corner eps_o" [expr {$eps_o / 100.0}]
        }
        lassign [worst $simulated_errors] where value
        set verdict [expr {abs($value) <= $target ? "meets" : "misses"}]
        set role [expr {[list $check_tail $check_width] eq [list $tail $width] ? "the chosen size" : "a size that the sizing did not choose"}]
        lappend text "The size of $check_tail x 4/1 with input devices of $check_width/$pair_length, $role, was run with `make ota-sizing-check TAIL=$check_tail WIDTH=$check_width` (`tools/check_sizing.tcl`, the decks of `make study-ota` with the tail drawn as $check_tail repeats of 4/1). The simulated gm, Io, Cin and Cout were put into `settle::errors` with the loads of Section 3.3. Its worst simulated error is [percent $value] % ([lindex $where 1] at `[lindex $where 0]`), which $verdict the target. The figures are listed below beside the prediction."
        lappend text ""
        lappend text [table_head {corner "gm (mS)" "gm, sim (mS)" "Io (uA)" "Io, sim (uA)" "total (uA)" "total, sim (uA)" "Cin (fF)" "Cin, sim (fF)" "eps_g, own C (%)" "eps_g, own C, sim (%)" "eps_o, own C, sim (%)" "tail margin, sim (mV)" "PM integration, sim (deg)"}]
        foreach corner $corners {
            set f [dict get $predicted corners $corner]
            lassign [dict get $checks $size $corner] gm io total cin eps_g eps_o margin phase
            lappend text [table_row [list `$corner` [milli [dict get $f gm]] [format %.3f $gm] \
                [micro [dict get $f io]] $io [micro [dict get $f total]] $total \
                [format %.1f [expr {1e15 * [dict get $f cin]}]] $cin \
                [percent [dict get $f eps_g_own]] [percent [expr {$eps_g / 100.0}]] [percent [expr {$eps_o / 100.0}]] \
                $margin $phase]]
        }
        lappend text ""
    }

    # grid
    lappend text "## 6 Grid"
    lappend text ""
    lappend text "The grid holds tails of [lindex $tails 0] to [lindex $tails end] reference devices and input widths of [lindex $widths 0] um to [lindex $widths end] um in [expr {[lindex $widths 1] - [lindex $widths 0]}] um steps. The current depends on the tail only. For each tail the table below gives the width with the smallest worst error, with its own capacitance."
    lappend text ""
    lappend text [table_head [list tail "total at `$budget_corner` (uA)" "best W (um)" "worst error, own C (%)" "worst at" "within [micro $budget 0] uA" "meets [format %.2f [expr {100 * $target}]] %"]]
    foreach row_tail $tails {
        set best {}
        foreach candidate_point [dict get $choice points] {
            if {[dict get $candidate_point tail] != $row_tail} {
                continue
            }
            if {![llength $best] || abs([dict get $candidate_point worst_own value]) < abs([dict get $best worst_own value])} {
                set best $candidate_point
            }
        }
        lappend text [table_row [list $row_tail [micro [dict get $best current]] [dict get $best width] \
            [percent [dict get $best worst_own value]] "`[dict get $best worst_own corner]` [dict get $best worst_own error]" \
            [expr {[dict get $best within] ? "yes" : "no"}] [expr {[dict get $best meets] ? "yes" : "no"}]]]
    }
    lappend text ""

    # halved pair
    lappend text "## 7 Halved input pair"
    lappend text ""
    lappend text "With every input device at half width, gm is scaled by gm/Id at twice the current density over gm/Id at the density, and Io is unchanged. The prediction at the worst corner, `$worst_corner`, is listed below."
    lappend text ""
    set full [dict get $point corners $worst_corner]
    lappend text [table_head {"input devices" "gm/Id (1/V)" "gm (mS)" "eps_g (%)" "eps_g, own C (%)"}]
    lappend text [table_row [list "$width/$pair_length" [format %.2f [dict get $halved gm_id]] [milli [dict get $full gm]] \
        [percent [dict get $full eps_g_plain]] [percent [dict get $full eps_g_own]]]]
    lappend text [table_row [list "[expr {$width / 2.0}]/$pair_length" [format %.2f [dict get $halved gm_id_half]] \
        [milli [dict get $halved gm]] [percent [dict get $halved eps_g_plain]] [percent [dict get $halved eps_g_own]]]]
    lappend text ""
    set moved [expr {abs([dict get $halved eps_g_plain]) > $fault_limit ? "passes" : "stays within"}]
    lappend text "The own-C figure of the halved pair takes half of Cin. Without it, eps_g moves from [percent [dict get $full eps_g_plain]] % to [percent [dict get $halved eps_g_plain]] %, which $moved the [format %.2f [expr {100 * $fault_limit}]] % limit of the eps_g row that the halved-pair fault must pass."
    lappend text ""

    # limits
    lappend text "## 8 Limits of the model"
    lappend text ""
    lappend text "The items below are not covered by the sizing."
    lappend text ""
    lappend text [table_head {item state}]
    lappend text [table_row [list "phase margin, DC gain, tail margin and output range" "not modelled, so a size must be simulated before it is drawn (Section 5 for the sizes run)"]]
    lappend text [table_row [list "calibration away from the drawn size" "the factors are held constant over n and W and were checked by simulation at the sizes of Section 5 only"]]
    lappend text [table_row [list "reference current" "table solution above the simulated current at every corner (Section 3.1)"]]
    lappend text [table_row [list "Io at the fast corners" "the model scales Io with the tail, while the study found the boost smaller there (Section 4)"]]
    lappend text ""
    return [join $text \n]
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh model/size.tcl ?REPORT_FILE?"
        exit 2
    }
    if {[catch {size::report [string trim "tclsh model/size.tcl [join $argv]"]} text]} {
        puts stderr $text
        exit 1
    }
    if {[llength $argv]} {
        set channel [open [lindex $argv 0] w]
        puts $channel $text
        close $channel
        puts "wrote [lindex $argv 0]"
    } else {
        puts $text
    }
}
