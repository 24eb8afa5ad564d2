# ------------------------------------------------------------------------------
# test_size.tcl : fc_sre_cgm sizing
# ------------------------------------------------------------------------------
source [file join $harness::root model size.tcl]

proc use_size_tables {folder} {
    set gmid::folder $folder
    size::forget
}

# test_gmid.tcl points the lookup at its scratch tables
set size_tables [file join $harness::root model gmid]
use_size_tables $size_tables

# ==============================================================================
# Reference current
# ==============================================================================

harness::test "the reference current solves the loop equation at every corner" {
    set good 1
    foreach corner $size::corners {
        set current [dict get [size::reference $corner] current]
        set resistance [dict get $size::resistor $corner]
        set narrow [gmid::lookup pfet_01v8 $corner 1 id_w [expr {$current / 4}] vgs]
        set wide [gmid::lookup pfet_01v8 $corner 1 id_w [expr {$current / 16}] vgs]
        if {abs($narrow - $wide - $current * $resistance) > 1e-6} {
            set good 0
        }
    }
    set good
}

# Branch current of cgm_bias simulated by make study-bias on libs.tech/ngspice
harness::test "the table reference current is within 20 % of the bias study at every corner" {
    set good 1
    foreach {corner simulated} {tt 9.074e-6 ss_cold_low 4.756e-6 ff_hot_high 19.159e-6 ff_hot_low 10.844e-6} {
        set ratio [expr {[dict get [size::reference $corner] current] / $simulated}]
        if {$ratio < 0.8 || $ratio > 1.2} {
            set good 0
        }
    }
    set good
}

harness::test "a larger resistor gives a smaller reference current" {
    expr {[dict get [size::reference tt 20000] current] < [dict get [size::reference tt 14808] current]}
}

# ==============================================================================
# Prediction at the drawn size
# ==============================================================================

# gm 0.909 mS at tt and 346.4 uA at ff_hot_high in make study-ota. Neither
# gm at tt nor the bias part of the total is a calibration.
harness::test "predicted gm at tt is within 20 % of the study" {
    set gm [dict get [size::predict tt 8 40 {}] gm]
    expr {abs($gm / 0.909e-3 - 1) < 0.2}
}
harness::test "predicted total at ff_hot_high is within 10 % of the study" {
    set total [dict get [size::predict ff_hot_high 8 40 {}] total]
    expr {abs($total / 346.4e-6 - 1) < 0.1}
}
harness::test "at its calibration corner the drawn size gives the study's eps_g" {
    set figures [size::predict ss_cold_low 8 40 plain]
    expr {abs([dict get $figures eps_g_plain] - (-0.0300e-2)) < 0.001e-2}
}
harness::test "twice the tail doubles Io and the OTA current" {
    set one [size::predict tt 8 40 {}]
    set two [size::predict tt 16 40 {}]
    expr {abs([dict get $two io] / [dict get $one io] - 2) < 1e-9
          && abs([dict get $two ota] / [dict get $one ota] - 2) < 1e-9}
}

# ==============================================================================
# Worst over corners
# ==============================================================================

foreach {label values expected} {
    "larger positive last"   {tt -0.0004 ss_cold_low 0.0007}  {ss_cold_low 0.0007}
    "larger positive first"  {ss_cold_low 0.0007 tt -0.0004}  {ss_cold_low 0.0007}
    "larger negative last"   {tt 0.0004 ss_cold_low -0.0007}  {ss_cold_low -0.0007}
    "larger negative first"  {ss_cold_low -0.0007 tt 0.0004}  {ss_cold_low -0.0007}
} {
    harness::test "worst of unequal errors, $label" {
        expr {[size::worst $values] eq $expected}
    }
}
harness::test "worst of equal magnitudes is the first listed" {
    expr {[size::worst {tt 0.0005 ss_cold_low -0.0005}] eq {tt 0.0005}}
}
harness::test_error "worst of a garbled error fails" "*error at ss_cold_low is not a number ('x')*" {
    size::worst {tt 0.0005 ss_cold_low x}
}

# ==============================================================================
# Choice near the target
# ==============================================================================

# With a tail of 8, input devices of 110 um miss 0.09 % at ss_cold_low by
# about 0.002 % and 105 um meet it by about 0.002 %.
set past [size::choose 8 110]
set inside [size::choose 8 105]

harness::test "a size just past the target is not chosen and is given as the best" {
    set worst [expr {abs([dict get $past best worst_own value])}]
    expr {![dict get $past met] && [dict get $past best width] == 110
          && $worst > 0.09e-2 && $worst < 0.095e-2}
}
harness::test "a size just inside the target is chosen" {
    set worst [expr {abs([dict get $inside chosen worst_own value])}]
    expr {[dict get $inside met] && [dict get $inside chosen width] == 105
          && $worst <= 0.09e-2 && $worst > 0.085e-2}
}
harness::test "the worst error of the size just past is eps_g at ss_cold_low" {
    expr {[dict get $past best worst_own corner] eq "ss_cold_low"
          && [dict get $past best worst_own error] eq "eps_g"}
}
harness::test "the least current that meets the target is chosen, in either tail order" {
    set rising [size::choose {7 8 9} 35]
    set falling [size::choose {9 8 7} 35]
    expr {[dict get $rising met] && [dict get $rising chosen tail] == 8
          && [dict get $falling chosen tail] == 8}
}

# Two-point grids. Tails 6 and 7 at 30 um both miss the target (0.31 % and
# 0.12 %), and 7 draws more, so the smallest error and the least current
# disagree. Tail 10 at 35 um is over the budget.
foreach tails {{6 7} {7 6}} {
    harness::test "with no size meeting the target, the best is the smallest error, tails $tails" {
        set result [size::choose $tails 30]
        expr {![dict get $result met] && ![llength [dict get $result chosen]]
              && [dict get $result best tail] == 7 && [dict get $result best width] == 30}
    }
}
foreach tails {{9 10} {10 9}} {
    harness::test "with no size meeting a tighter target, the best stays within the budget, tails $tails" {
        set result [size::choose $tails 35 1e-6]
        expr {![dict get $result met] && [dict get $result best tail] == 9}
    }
}
foreach tails {{7 8} {8 7}} {
    harness::test "of two sizes the one that meets the target is chosen, tails $tails" {
        set result [size::choose $tails 30]
        expr {[dict get $result met] && [dict get $result chosen tail] == 8
              && [dict get $result best tail] == 8}
    }
}
foreach widths {{30 110} {110 30}} {
    harness::test "of two widths at one current the one that meets is chosen, widths $widths" {
        set result [size::choose 8 $widths]
        expr {[dict get $result met] && [dict get $result chosen width] == 30}
    }
}
harness::test "a size over the current budget is never chosen" {
    set result [size::choose 11 40]
    expr {![dict get $result met] && ![llength [dict get $result best]]
          && [dict get [lindex [dict get $result points] 0] meets]}
}

# ==============================================================================
# Settling need
# ==============================================================================

set need_reference [dict get [size::reference ss_cold_low] current]
set need [size::need ss_cold_low 30]

# The two-point grids above have 7 x 4/1 at 30 um missing the target and
# 8 x 4/1 meeting it, so the least tail current lies between them.
harness::test "the need at 30 um lies between tails of 7 and 8 reference currents" {
    set tail [dict get $need tail_current]
    expr {$tail > 7 * $need_reference && $tail < 8 * $need_reference
          && $tail > 36e-6 && $tail < 42e-6}
}
harness::test "predict at the need as a fractional tail gives its gm and meets the target just" {
    set figures [size::predict ss_cold_low [expr {[dict get $need tail_current] / $need_reference}] 30 own]
    set worst [expr {max(abs([dict get $figures eps_g_own]), abs([dict get $figures eps_o_own]))}]
    expr {abs([dict get $figures gm] / [dict get $need gm] - 1) < 1e-9
          && $worst <= $size::target && $worst > 0.999 * $size::target}
}
harness::test "a tail 0.1 % below the need misses the target and the need meets it" {
    set below [size::at_tail ss_cold_low [expr {0.999 * [dict get $need tail_current]}] 30]
    expr {[dict get $below worst] > $size::target && [dict get $need worst] <= $size::target
          && [dict get $below gm] < [dict get $need gm]}
}
harness::test "the tail model gives predict's figures at 8 x 4/1" {
    set figures [size::predict ss_cold_low 8 30 own]
    set tail [size::at_tail ss_cold_low [dict get $figures tail_current] 30]
    set good 1
    foreach {name other} {gm gm io io eps_g eps_g_own eps_o eps_o_own} {
        if {abs([dict get $tail $name] / [dict get $figures $other] - 1) > 1e-12} {
            set good 0
        }
    }
    set good
}
# Past about 300 uA the errors reach the floor of the fit, 1e-16.
harness::test "the worst error at 30 um never rises with the tail current from 1 uA to 400 uA" {
    set previous Inf
    set falling 1
    for {set step 0} {$step <= 24} {incr step} {
        set worst [dict get [size::at_tail ss_cold_low [expr {1e-6 * pow(400, $step / 24.0)}] 30] worst]
        if {$worst > $previous} {
            set falling 0
        }
        set previous $worst
    }
    set falling
}
harness::test "the need defaults to the chosen width" {
    set chosen [size::need]
    expr {[dict get $chosen width] == [dict get [size::choose] chosen width] && [dict get $chosen width] == 30
          && [dict get $chosen corner] eq "ss_cold_low" && [dict get $chosen target] == $size::target
          && [dict get $chosen tail_current] == [dict get $need tail_current]}
}

# Settling errors planted as a function of gm alone, with eps_g and eps_o
# unequal in both orders: the need must follow the larger.
proc planted_need {scale_g scale_o} {
    rename size::errors size::errors_kept
    proc size::errors {gm io {cin 0} {cout 0}} [format {
        return [dict create eps_g [expr {%s * 1e-7 / $gm}] eps_o [expr {%s * 1e-7 / $gm}]]
    } $scale_g $scale_o]
    size::forget
    try {
        return [dict get [size::need ss_cold_low 30 1e-3] tail_current]
    } finally {
        rename size::errors {}
        rename size::errors_kept size::errors
        size::forget
    }
}
harness::test "the need follows eps_o when it is the larger, and eps_g when it is" {
    set equal [planted_need 1.0 1.0]
    set by_o [planted_need 1.0 -2.0]
    set by_g [planted_need -2.0 1.0]
    set doubled [planted_need 2.0 2.0]
    expr {$by_o > 1.5 * $equal && abs($by_o / $doubled - 1) < 1e-9 && abs($by_g / $doubled - 1) < 1e-9}
}
harness::test_error "a target out of reach within the budget fails" "*miss the target of 1e-17 at ss_cold_low up to a tail of 400 uA*" {
    size::need ss_cold_low 30 1e-17
}
harness::test_error "a target met at the least tail fails" "*meet the target of 2.0 at ss_cold_low already at a tail of 1 uA*" {
    size::need ss_cold_low 30 2.0
}
harness::test_error "a garbled width fails" "*width is not a number ('3O')*" {
    size::need ss_cold_low 3O
}
harness::test_error "an unknown corner fails" "*no corner sf_hot_high*" {
    size::need sf_hot_high 30
}
harness::test_error "a tail current of zero fails" "*tail current must be positive (0)*" {
    size::at_tail ss_cold_low 0 30
}

# ==============================================================================
# Halved input pair
# ==============================================================================

harness::test "the halved pair has less gm and a larger eps_g at ss_cold_low" {
    set full [size::predict ss_cold_low 8 40 plain]
    set half [size::halved ss_cold_low 8 40]
    set ratio [expr {[dict get $half gm_id_half] / [dict get $half gm_id]}]
    expr {abs([dict get $half gm] / [dict get $full gm] - $ratio) < 1e-12 && $ratio < 1
          && abs([dict get $half eps_g_plain]) > abs([dict get $full eps_g_plain])}
}

# ==============================================================================
# Bad inputs
# ==============================================================================

set empty_tables [file join [harness::scratch] size_empty]
file mkdir $empty_tables
use_size_tables $empty_tables
harness::test_error "a missing gm/Id table fails" "*missing table *pfet_01v8_tt.tbl" {
    size::reference tt
}
harness::test_error "a missing gm/Id table stops the choice" "*missing table *pfet_01v8_*.tbl" {
    size::choose 9 40
}
use_size_tables $size_tables

harness::test_error "a resistor value x fails" "*resistor at tt is not a number ('x')*" {
    size::reference tt x
}
harness::test_error "a resistor value NaN fails" "*resistor at ss_cold_low is not a number ('NaN')*" {
    size::reference ss_cold_low NaN
}
harness::test_error "a garbled resistor in the corner list stops the choice" "*resistor at ff_hot_low is not a number ('15k')*" {
    set saved $size::resistor
    dict set size::resistor ff_hot_low 15k
    try {
        size::choose 9 40
    } finally {
        set size::resistor $saved
        size::forget
    }
}
harness::test_error "a garbled study figure stops the calibration" "*study gm at ss_cold_low is not a number ('NaN')*" {
    set saved $size::study
    dict set size::study ss_cold_low gm NaN
    size::forget
    try {
        size::predict tt 9 40 {}
    } finally {
        set size::study $saved
        size::forget
    }
}
harness::test_error "a tail of zero fails" "*tail must be positive (0)*" {
    size::predict tt 0 40 {}
}
harness::test_error "a resistor with no loop solution fails" "*no reference current*" {
    size::reference tt 1e9
}

# ==============================================================================
# Report
# ==============================================================================

# The committed report must be what make ota-sizing writes.
harness::test "doc/ota_sizing.md is what model/size.tcl writes" {
    set channel [open [file join $harness::root doc ota_sizing.md]]
    set committed [read $channel]
    close $channel
    set written "[size::report {tclsh model/size.tcl doc/ota_sizing.md}]\n"
    expr {$committed eq $written
          && [string match "*generated by `model/size.tcl` with `make ota-sizing`*" $committed]}
}
