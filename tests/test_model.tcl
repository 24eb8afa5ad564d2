# ------------------------------------------------------------------------------
# test_model.tcl : settling model, fit and compact expressions
# ------------------------------------------------------------------------------
source [file join $harness::root model settle.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# integrator of the plan, linear in both phases unless Io is changed
set model_base {
    C 0.5e-12  V1 1.4  V2 0.4  Cp 0.2e-12  Cl 0.2e-12  Co 2e-12  Cn 1e-12  Vn2 0.4
    gm 0.6e-3  Io 1.0  window_i 22e-9  window_s 22e-9
}

# ==============================================================================
# Charge conservation
# ==============================================================================

# Hand case with round values, both windows zero so the jumps are the end
# values. Cp = C1 = Cl = Cn = 1 pF, Co = 2 pF, V1 = 0, V2 = 1 V, Vn2 = 0.2 V,
# va = 10 mV, vo = 0.5 V:
#   Ceq,i = 1 + 1 + 1 (1 + 2/2) = 4 pF,  C' = 1 + 1 (1 + 1/2) = 2.5 pF
#   va,i  = 1.5/4 x 1 + 2.5/4 x 0.01 = 0.38125 V
#   vo,i  = 0.5 + 2/3 (0.38125 - 0.01) = 0.7475 V
#   Ceq,s = 1 + (1 + 1) (1 + 1/2) = 4 pF
#   va,s  = 0.38125 - 1/4 (0.7475 - 0.2) = 0.244375 V
#   vo,s  = 0.7475 + 1.5 (0.244375 - 0.38125) = 0.5421875 V
set hand {
    C 1e-12  V1 0.0  V2 1.0  Cp 1e-12  Cl 1e-12  Co 2e-12  Cn 1e-12  Vn2 0.2
    gm 1e-3  Io 1.0  window_i 0  window_s 0
}
set hand_result [settle::cycle $hand {va 0.01 vo 0.5}]

harness::test "integration jump of eq. (1) equals the hand value" {
    expr {[near [dict get $hand_result va_jump_i] 0.38125 1e-12]
          && [near [dict get $hand_result vo_jump_i] 0.7475 1e-12]
          && [near [dict get $hand_result Ceq_i] 4e-12 1e-24]}
}
harness::test "sampling jump of eq. (9) equals the hand value" {
    expr {[near [dict get $hand_result va_jump_s] 0.244375 1e-12]
          && [near [dict get $hand_result vo_jump_s] 0.5421875 1e-12]
          && [near [dict get $hand_result Ceq_s] 4e-12 1e-24]}
}
harness::test "both jumps of the hand case conserve the charge of each node" {
    dict with hand_result {}
    # integration: a holds Cp, Co and C1, whose left plate moves from V1 to V2
    set a_before [expr {1e-12 * 0.01 + 2e-12 * (0.01 - 0.5) + 1e-12 * (0 - 0.0)}]
    set a_after  [expr {1e-12 * $va_jump_i + 2e-12 * ($va_jump_i - $vo_jump_i) + 1e-12 * ($va_jump_i - 1.0)}]
    set o_before [expr {1e-12 * 0.5 + 2e-12 * (0.5 - 0.01)}]
    set o_after  [expr {1e-12 * $vo_jump_i + 2e-12 * ($vo_jump_i - $va_jump_i)}]
    # sampling: C1 has left a, Cn joins o from 0.2 V
    set a_held   [expr {1e-12 * $va_jump_i + 2e-12 * ($va_jump_i - $vo_jump_i)}]
    set a_final  [expr {1e-12 * $va_jump_s + 2e-12 * ($va_jump_s - $vo_jump_s)}]
    set o_held   [expr {1e-12 * $vo_jump_i + 2e-12 * ($vo_jump_i - $va_jump_i) + 1e-12 * 0.2}]
    set o_final  [expr {1e-12 * $vo_jump_s + 2e-12 * ($vo_jump_s - $va_jump_s) + 1e-12 * $vo_jump_s}]
    expr {[near $a_before $a_after 1e-24] && [near $o_before $o_after 1e-24]
          && [near $a_held $a_final 1e-24] && [near $o_held $o_final 1e-24]}
}
harness::test "zero windows leave the cycle at the sampling jump" {
    expr {[dict get $hand_result va] == [dict get $hand_result va_jump_s]
          && [dict get $hand_result vo] == [dict get $hand_result vo_jump_s]}
}
# The same with Cl = 2 pF, so that Cp and Cl cannot stand in for each other:
#   Ceq,i = 1 + 1 + 2 (1 + 2/2) = 6 pF,  C' = 1 + 2 (1 + 1/2) = 4 pF
#   va,i  = 2/6 x 1 + 4/6 x 0.01 = 0.34 V,  vo,i = 0.5 + 2/4 (0.34 - 0.01) = 0.665 V
#   Ceq,s = 1 + (2 + 1) (1 + 1/2) = 5.5 pF
#   va,s  = 0.34 - 1/5.5 (0.665 - 0.2) = 0.2554545 V,  vo,s = 0.665 + 1.5 (va,s - 0.34) = 0.5381818 V
set heavy [settle::cycle [dict replace $hand Cl 2e-12] {va 0.01 vo 0.5}]

harness::test "jumps with Cl unlike Cp equal the hand values" {
    expr {[near [dict get $heavy Ceq_i] 6e-12 1e-24] && [near [dict get $heavy Ceq_s] 5.5e-12 1e-24]
          && [near [dict get $heavy va_jump_i] 0.34 1e-12] && [near [dict get $heavy vo_jump_i] 0.665 1e-12]
          && [near [dict get $heavy va_jump_s] [expr {0.34 - 0.465 / 5.5}] 1e-12]
          && [near [dict get $heavy vo_jump_s] [expr {0.665 - 1.5 * 0.465 / 5.5}] 1e-12]}
}
harness::test "two input branches add their charge as one branch of the sum" {
    set two [dict replace $hand C {0.4e-12 0.6e-12} V1 {0.0 0.0} V2 {1.0 1.0}]
    set result [settle::cycle $two {va 0.01 vo 0.5}]
    expr {[near [dict get $result va_jump_s] 0.244375 1e-12] && [near [dict get $result vo] 0.5421875 1e-12]}
}

# ==============================================================================
# Slewing
# ==============================================================================

harness::test "va is continuous where slewing ends at |va| = Io/gm" {
    set knee [expr {80e-6 / 0.6e-3}]
    lassign [settle::kind -0.5 1e-12 0.6e-3 80e-6 22e-9] kind t_slew
    set before [settle::decay -0.5 1e-12 0.6e-3 80e-6 [expr {$t_slew - 1e-18}]]
    set after  [settle::decay -0.5 1e-12 0.6e-3 80e-6 [expr {$t_slew + 1e-18}]]
    expr {$kind eq "partial" && [near $before -$knee 1e-9] && [near $after -$knee 1e-9]}
}
harness::test "the slope of va is continuous where slewing ends" {
    lassign [settle::kind 0.5 1e-12 0.6e-3 80e-6 22e-9] kind t_slew
    set step 1e-13
    set slew [expr {([settle::decay 0.5 1e-12 0.6e-3 80e-6 $t_slew] - [settle::decay 0.5 1e-12 0.6e-3 80e-6 [expr {$t_slew - $step}]]) / $step}]
    set linear [expr {([settle::decay 0.5 1e-12 0.6e-3 80e-6 [expr {$t_slew + $step}]] - [settle::decay 0.5 1e-12 0.6e-3 80e-6 $t_slew]) / $step}]
    expr {[near $slew -80e6 1e3] && [near $linear -80e6 1e4]}
}
harness::test "a jump of exactly Io/gm is linear and one just above slews" {
    set knee [expr {80e-6 / 0.6e-3}]
    set at [lindex [settle::kind $knee 1e-12 0.6e-3 80e-6 22e-9] 0]
    set above [lindex [settle::kind [expr {$knee * 1.001}] 1e-12 0.6e-3 80e-6 22e-9] 0]
    expr {$at eq "linear" && $above eq "partial"}
}
harness::test "slewing that ends exactly at the window end is full slewing" {
    lassign [settle::kind 0.5 1e-12 0.6e-3 80e-6 1.0] kind t_slew
    set at [lindex [settle::kind 0.5 1e-12 0.6e-3 80e-6 $t_slew] 0]
    set past [lindex [settle::kind 0.5 1e-12 0.6e-3 80e-6 [expr {$t_slew * 1.001}]] 0]
    expr {$at eq "slew" && $past eq "partial"}
}
harness::test "sampling slews with its own load Ceq,s" {
    # jump -0.3376 V on 1.52 pF at 10 uA: t_slew = 51.31 - 15.20 = 36.11 ns, past 30 ns
    set parameters [dict replace $model_base gm 0.1e-3 Io 10e-6 V1 0.9 V2 0.85 window_i 20e-9 window_s 30e-9]
    set result [settle::cycle $parameters {va 0 vo 0.9}]
    expr {[dict get $result evolution] == 7 && [near [dict get $result t_slew_s] 36.11e-9 0.01e-9]}
}
harness::test "evolution numbers follow Table 1 for every pair of phase kinds" {
    # Io/gm = 0.1 V; slew rate 10 mV/ns on Ceq,i and 6.6 mV/ns on Ceq,s
    set grid {
        1 {V1 0.9 V2 0.85 Vn2 0.9 window_i 20e-9 window_s 20e-9 vo 0.9}
        2 {V1 1.4 V2 0.4  Vn2 1.15 window_i 60e-9 window_s 20e-9 vo 0.9}
        3 {V1 1.4 V2 0.4  Vn2 1.2  window_i 20e-9 window_s 20e-9 vo 0.9}
        4 {V1 0.9 V2 0.85 Vn2 0.4 window_i 20e-9 window_s 90e-9 vo 0.9}
        5 {V1 1.4 V2 0.4  Vn2 0.4 window_i 60e-9 window_s 90e-9 vo 0.9}
        6 {V1 1.4 V2 0.4  Vn2 1.4 window_i 20e-9 window_s 90e-9 vo 0.9}
        7 {V1 0.9 V2 0.85 Vn2 0.4 window_i 20e-9 window_s 20e-9 vo 0.9}
        8 {V1 1.4 V2 0.4  Vn2 0.4 window_i 60e-9 window_s 20e-9 vo 0.9}
        9 {V1 1.4 V2 0.4  Vn2 0.4 window_i 20e-9 window_s 20e-9 vo 0.9}
    }
    set found {}
    foreach {number values} $grid {
        set parameters [dict replace $model_base gm 0.1e-3 Io 10e-6]
        dict for {key value} $values {
            if {$key ne "vo"} {
                dict set parameters $key $value
            }
        }
        lappend found [dict get [settle::cycle $parameters [list va 0.0 vo [dict get $values vo]]] evolution]
    }
    if {$found ne {1 2 3 4 5 6 7 8 9}} {
        error "evolutions $found"
    }
    expr 1
}

# ==============================================================================
# Signs of the jumps
# ==============================================================================

harness::test "integration jump moves va and vo against the final step, both signs" {
    set ok 1
    foreach {low high} {0.4 1.4 1.4 0.4} {
        set result [settle::cycle [dict replace $model_base V1 $low V2 $high] {va 0 vo 0.9}]
        set final [expr {[dict get $result vo_ideal] - 0.9}]
        if {$final * ([dict get $result vo_jump_i] - 0.9) >= 0 || $final * [dict get $result va_jump_i] >= 0} {
            set ok 0
        }
    }
    set ok
}
harness::test "sampling jump pulls va and vo toward the next-stage level, both signs" {
    set ok 1
    foreach level {0.4 1.4} {
        set result [settle::cycle [dict replace $model_base Vn2 $level] {va 0 vo 0.9}]
        set pull [expr {$level - [dict get $result vo_i]}]
        if {$pull * ([dict get $result vo_jump_s] - [dict get $result vo_i]) <= 0
            || $pull * ([dict get $result va_jump_s] - [dict get $result va_i]) <= 0} {
            set ok 0
        }
    }
    set ok
}
harness::test "a charged summing node adds C'/Ceq,i of its voltage to the jump" {
    set relaxed [settle::cycle $model_base {va 0 vo 0.9}]
    set charged [settle::cycle $model_base {va 0.01 vo 0.9}]
    set c_prime [expr {0.2e-12 + 0.2e-12 * (1 + 0.2 / 2.0)}]
    near [expr {[dict get $charged va_jump_i] - [dict get $relaxed va_jump_i]}] \
        [expr {$c_prime / [dict get $relaxed Ceq_i] * 0.01}] 1e-12
}

# ==============================================================================
# Fit of eq. (18)
# ==============================================================================

# synthetic samples of eq. (18) with a known residual pattern of +/- noise
proc synthetic {eps_o eps_g eps_off noise} {
    set samples {}
    set sign 1
    foreach vo {0.55 0.725 0.9 1.075 1.25} {
        foreach x {-0.25 -0.125 0.0 0.125 0.25} {
            set sign [expr {-$sign}]
            lappend samples [list $vo $x [expr {$vo * (1 + $eps_o) + $x * (1 + $eps_g) + $eps_off + $sign * $noise}]]
        }
    }
    return $samples
}

harness::test "fit recovers known eps_o, eps_g and eps_off from exact samples" {
    set fitted [settle::fit [synthetic -1.2e-3 2.5e-3 4e-4 0]]
    expr {[near [dict get $fitted eps_o] -1.2e-3 1e-12] && [near [dict get $fitted eps_g] 2.5e-3 1e-12]
          && [near [dict get $fitted eps_off] 4e-4 1e-12] && [dict get $fitted residual] < 1e-12}
}
harness::test "fit reports the residual of samples off eq. (18)" {
    set fitted [settle::fit [synthetic -1.2e-3 2.5e-3 4e-4 1e-5]]
    expr {[near [dict get $fitted eps_g] 2.5e-3 1e-5] && [near [dict get $fitted residual] 1e-5 1e-6]
          && [near [dict get $fitted residual_max] 1e-5 2e-6] && [dict get $fitted samples] == 25}
}
harness::test "fit keeps the sign of each term when all three are swapped" {
    set fitted [settle::fit [synthetic 2.5e-3 -1.2e-3 -4e-4 0]]
    expr {[near [dict get $fitted eps_o] 2.5e-3 1e-12] && [near [dict get $fitted eps_g] -1.2e-3 1e-12]
          && [near [dict get $fitted eps_off] -4e-4 1e-12]}
}
harness::test_error "fit with three samples stops" "*at least 4 samples*" {
    settle::fit [lrange [synthetic 0 0 0 0] 0 2]
}
harness::test_error "fit with one previous output stops as singular" "*singular*" {
    settle::fit {{0.9 -0.25 0.65} {0.9 0.0 0.9} {0.9 0.25 1.15} {0.9 0.1 1.0}}
}
harness::test_error "fit with a garbled sample stops and names it" "*vo_n is not a number*" {
    settle::fit {{0.9 -0.25 0.65} {0.55 0.0 0.55} {1.25 0.25 1.5} {0.9 0.1 1.0x}}
}
harness::test_error "fit with a short sample stops" "*is not {vo_prev x vo_n}*" {
    settle::fit {{0.9 -0.25 0.65} {0.55 0.0 0.55} {1.25 0.25 1.5} {0.9 0.1}}
}

# ==============================================================================
# Grid and compact expressions
# ==============================================================================

set single_level {
    vin {0.4 0.65 0.9 1.15 1.4}  vref {0.4 1.4}  vnext {1.4}
    vo {0.55 0.725 0.9 1.075 1.25}  range {0.55 1.25}
}

harness::test "compact eq. (19) agrees with the fit where both phases are linear" {
    set parameters [dict replace $model_base gm 0.4e-3 Vn2 1.4]
    set fitted [settle::errors $parameters $single_level]
    set compact [settle::compact $parameters]
    if {[dict keys [dict get $fitted evolutions]] ne {1}} {
        error "evolutions [dict get $fitted evolutions]"
    }
    set ok 1
    foreach key {eps_o eps_g eps_off} {
        set relative [expr {abs([dict get $fitted $key] / [dict get $compact $key] - 1)}]
        if {$relative > 0.01} {
            error "$key fitted [dict get $fitted $key], compact [dict get $compact $key]"
        }
    }
    expr {[dict get $fitted residual] < 1e-9}
}
harness::test "compact eq. (19) matches a hand value of eps_o" {
    # Ceq,s = 0.2 + 1.2 x 1.1 = 1.52 pF, tau_s = 1.52 pF / 0.6 mS = 2.533 ns
    # eps_o = -1.1 x (1 / 1.52) x exp(-22 / 2.533) = -1.2247e-4
    near [dict get [settle::compact $model_base] eps_o] -1.2247e-4 1e-8
}
harness::test "compact eps_o takes Cl into Ceq,s but not into (1 + Cp/Co)" {
    # Cl = 0.4 pF: Ceq,s = 0.2 + 1.4 x 1.1 = 1.74 pF, tau_s = 2.9 ns
    # eps_o = -1.1 x (1 / 1.74) x exp(-22 / 2.9) = -3.2077e-4
    near [dict get [settle::compact [dict replace $model_base Cl 0.4e-12]] eps_o] -3.2077e-4 1e-8
}
harness::test "compact eps_g holds the integration term with (1 + Cl/Co)" {
    # 5 ns integration, 200 ns sampling: tau_i = 0.97 pF / 0.6 mS = 1.6167 ns
    # eps_g = -(0.5 / 0.97) x 1.1 x exp(-5 / 1.6167) = -2.5728e-2
    set parameters [dict replace $model_base window_i 5e-9 window_s 200e-9]
    near [dict get [settle::compact $parameters] eps_g] -2.5728e-2 1e-6
}
harness::test "compact eq. (20) is eq. (19) with every next-stage level at -Vr" {
    set worst [settle::compact $model_base 0.5]
    set direct [settle::compact [dict replace $model_base Vn2 -0.5]]
    expr {[dict get $worst eps_off] == [dict get $direct eps_off] && [dict get $worst eps_off] < 0}
}
harness::test "errors of the plan's sizing point stay near 0.07 % with slewing" {
    set fitted [settle::errors [dict replace $model_base Io 80e-6]]
    expr {[near [dict get $fitted eps_g] -7.2e-4 0.2e-4] && [near [dict get $fitted eps_o] -7.2e-4 0.2e-4]
          && [dict get $fitted samples] > 30}
}
harness::test "more gm lowers both errors of the grid" {
    set low [settle::errors [dict replace $model_base Io 80e-6]]
    set high [settle::errors [dict replace $model_base Io 80e-6 gm 0.8e-3]]
    expr {abs([dict get $high eps_g]) < abs([dict get $low eps_g])
          && abs([dict get $high eps_o]) < abs([dict get $low eps_o])}
}
harness::test "grid points keep an ideal output at the range end and drop one just past it" {
    # x = -(C1/Co)(vref - vin) = -0.25 V, so vo 0.8 ends at the 0.55 V end
    set points [settle::points $model_base {vin {0.4} vref {1.4} vnext {0.4} vo {0.8 0.7999} range {0.55 1.25}}]
    expr {[llength $points] == 1 && [dict get [lindex $points 0] vo] == 0.8
          && [near [dict get [lindex $points 0] x] -0.25 1e-12]}
}
harness::test "errors fit exactly the points of settle::points" {
    set fitted [settle::errors [dict replace $model_base Io 80e-6]]
    expr {[dict get $fitted samples] == [llength [settle::points $model_base]]}
}
harness::test_error "a grid with a garbled level stops" "*grid vo is not a number*" {
    settle::points $model_base {vin {0.4} vref {1.4} vnext {0.4} vo {0.8 x} range {0.55 1.25}}
}
harness::test_error "a grid without next-stage levels stops" "*grid has no vnext*" {
    settle::errors $model_base {vin {0.4 1.4} vref {0.4 1.4} vo {0.9} range {0 2}}
}

# ==============================================================================
# Bad input
# ==============================================================================

foreach {name pattern change} {
    "missing gm"                 "*missing parameter gm*"          {dict unset parameters gm}
    "missing Cn"                 "*missing parameter Cn*"          {dict unset parameters Cn}
    "unknown key"                "*unknown parameter Cload*"       {dict set parameters Cload 1e-12}
    "negative Cp"                "*capacitance Cp is negative*"    {dict set parameters Cp -1e-15}
    "negative input branch"      "*capacitance C is negative*"     {dict set parameters C -0.5e-12}
    "negative next-stage branch" "*capacitance Cn is negative*"    {dict set parameters Cn -1e-12}
    "zero Co"                    "*Co must be positive*"           {dict set parameters Co 0}
    "zero gm"                    "*gm must be positive*"           {dict set parameters gm 0}
    "negative gm"                "*gm must be positive*"           {dict set parameters gm -1e-3}
    "zero Io"                    "*Io must be positive*"           {dict set parameters Io 0}
    "garbled gm"                 "*gm is not a number ('0.6m')*"   {dict set parameters gm 0.6m}
    "garbled level"              "*V2 is not a number*"            {dict set parameters V2 1.4.0}
    "infinite Io"                "*Io is not a number*"            {dict set parameters Io Inf}
    "negative window"            "*window_s is negative*"          {dict set parameters window_s -1e-9}
    "unequal branch lists"       "*V1 has 2 values, C has 1*"      {dict set parameters V1 {0.4 1.4}}
    "no input branch"            "*C holds no input branch*"       {dict set parameters C {}; dict set parameters V1 {}; dict set parameters V2 {}}
} {
    set parameters $model_base
    eval $change
    harness::test_error "cycle with $name stops and names it" $pattern {
        settle::cycle $parameters {va 0 vo 0.9}
    }
}
harness::test_error "cycle without a state vo stops" "*missing state vo*" {
    settle::cycle $model_base {va 0}
}
harness::test_error "cycle with a garbled state stops" "*va is not a number*" {
    settle::cycle $model_base {va 1e-3.5 vo 0.9}
}
harness::test_error "cycle with no load on the summing node stops" "*Ceq,s is zero*" {
    settle::cycle [dict replace $model_base Cp 0 Cl 0 Cn {} Vn2 {}] {va 0 vo 0.9}
}
harness::test_error "compact with a garbled reference stops" "*Vr is not a number*" {
    settle::compact $model_base 0.5V
}
