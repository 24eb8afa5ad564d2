# ------------------------------------------------------------------------------
# settle.tcl : two-phase settling model of the SC integrator
# ------------------------------------------------------------------------------
# Equations and table numbers are those of Reliable Analysis of Settling Errors
# in SC Integrators, Section 2 and Section 3.2. Units are SI throughout. The
# summing-node voltage va is taken from the OTA's virtual ground.

namespace eval settle {
    variable scalars  {Cp Cl Co gm Io window_i window_s}
    variable branches {C {V1 V2} Cn {Vn2}}
    variable kinds    {linear partial slew}

    # fit grid: input, DAC level, next-stage reference, previous output
    variable default_grid {
        vin   {0.4 0.65 0.9 1.15 1.4}
        vref  {0.4 1.4}
        vnext {0.4 1.4}
        vo    {0.55 0.725 0.9 1.075 1.25}
        range {0.55 1.25}
    }
}

# ==============================================================================
# Input checks
# ==============================================================================

proc settle::number {name value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "settle: $name is not a number ('$value')"
    }
    return $value
}

proc settle::check {parameters} {
    variable scalars
    variable branches
    if {[catch {dict size $parameters}]} {
        error "settle: parameters are not a dictionary"
    }
    foreach key [dict keys $parameters] {
        if {$key ni [concat $scalars C V1 V2 Cn Vn2]} {
            error "settle: unknown parameter $key"
        }
    }
    foreach key [concat $scalars C V1 V2 Cn Vn2] {
        if {![dict exists $parameters $key]} {
            error "settle: missing parameter $key"
        }
    }

    foreach key $scalars {
        number $key [dict get $parameters $key]
    }
    foreach {capacitor levels} $branches {
        set count [llength [dict get $parameters $capacitor]]
        foreach key [concat $capacitor $levels] {
            if {[llength [dict get $parameters $key]] != $count} {
                error "settle: $key has [llength [dict get $parameters $key]] values, $capacitor has $count"
            }
            foreach value [dict get $parameters $key] {
                number $key $value
            }
        }
    }
    if {[llength [dict get $parameters C]] == 0} {
        error "settle: C holds no input branch"
    }

    foreach key {Cp Cl C Cn} {
        foreach value [dict get $parameters $key] {
            if {$value < 0} {
                error "settle: capacitance $key is negative ($value)"
            }
        }
    }
    foreach key {Co gm Io} {
        if {[dict get $parameters $key] <= 0} {
            error "settle: $key must be positive ([dict get $parameters $key])"
        }
    }
    foreach key {window_i window_s} {
        if {[dict get $parameters $key] < 0} {
            error "settle: $key is negative ([dict get $parameters $key])"
        }
    }
}

proc settle::check_state {state} {
    if {[catch {dict size $state}]} {
        error "settle: state is not a dictionary"
    }
    foreach key {va vo} {
        if {![dict exists $state $key]} {
            error "settle: missing state $key"
        }
        number $key [dict get $state $key]
    }
}

# ==============================================================================
# One phase
# ==============================================================================

# Kind of evolution after a jump, and the time slewing ends (eq. 5 and 13).
proc settle::kind {jump ceq gm io window} {
    set knee [expr {$io / $gm}]
    if {abs($jump) <= $knee} {
        return [list linear 0.0]
    }
    set t_slew [expr {$ceq / $io * abs($jump) - $ceq / $gm}]
    if {$window <= $t_slew} {
        return [list slew $t_slew]
    }
    return [list partial $t_slew]
}

# Summing-node voltage a time t after the jump (eq. 3, 4, 6 and 11, 12, 14).
proc settle::decay {jump ceq gm io t} {
    set knee [expr {$io / $gm}]
    set sign [expr {$jump < 0 ? -1.0 : 1.0}]
    if {abs($jump) <= $knee} {
        return [expr {$jump * exp(-$gm * $t / $ceq)}]
    }
    set t_slew [expr {$ceq / $io * abs($jump) - $ceq / $gm}]
    if {$t <= $t_slew} {
        return [expr {$jump - $io / $ceq * $sign * $t}]
    }
    return [expr {$knee * $sign * exp(-$gm / $ceq * ($t - $t_slew))}]
}

# ==============================================================================
# Integration-sampling cycle
# ==============================================================================

proc settle::loads {parameters} {
    dict with parameters {}
    set c_in [tcl::mathop::+ 0.0 {*}$C]
    set c_next [tcl::mathop::+ 0.0 {*}$Cn]
    set ceq_i [expr {$Cp + $c_in + $Cl * (1.0 + ($Cp + $c_in) / $Co)}]
    set ceq_s [expr {$Cp + ($Cl + $c_next) * (1.0 + $Cp / $Co)}]
    if {$ceq_i <= 0} {
        error "settle: Ceq,i is zero"
    }
    if {$ceq_s <= 0} {
        error "settle: Ceq,s is zero"
    }
    return [list $c_in $c_next $ceq_i $ceq_s]
}

proc settle::cycle {parameters state} {
    variable kinds
    check $parameters
    check_state $state
    lassign [loads $parameters] c_in c_next ceq_i ceq_s
    dict with parameters {}
    set va0 [dict get $state va]
    set vo0 [dict get $state vo]

    # integration jump, eq. (1) and (2)
    set charge 0.0
    foreach capacitor $C low $V1 high $V2 {
        set charge [expr {$charge + $capacitor * ($high - $low)}]
    }
    set c_prime [expr {$Cp + $Cl * (1.0 + $Cp / $Co)}]
    set va_jump_i [expr {(1.0 + $Cl / $Co) / $ceq_i * $charge + $c_prime / $ceq_i * $va0}]
    set vo_jump_i [expr {$vo0 + $Co / ($Co + $Cl) * ($va_jump_i - $va0)}]

    # integration phase, eq. (3) to (8)
    lassign [kind $va_jump_i $ceq_i $gm $Io $window_i] kind_i t_slew_i
    set va_i [decay $va_jump_i $ceq_i $gm $Io $window_i]
    set vo_i [expr {$vo0 - (1.0 + $Cp / $Co) * $va0 - $charge / $Co
                    + (1.0 + ($Cp + $c_in) / $Co) * $va_i}]

    # sampling jump, eq. (9) and (10)
    set pull 0.0
    foreach capacitor $Cn level $Vn2 {
        set pull [expr {$pull + $capacitor * ($vo_i - $level)}]
    }
    set va_jump_s [expr {$va_i - $pull / $ceq_s}]
    set vo_jump_s [expr {$vo_i + (1.0 + $Cp / $Co) * ($va_jump_s - $va_i)}]

    # sampling phase, eq. (11) to (16)
    lassign [kind $va_jump_s $ceq_s $gm $Io $window_s] kind_s t_slew_s
    set va_s [decay $va_jump_s $ceq_s $gm $Io $window_s]
    set vo_s [expr {$vo_i + (1.0 + $Cp / $Co) * ($va_s - $va_i)}]

    # evolution of Table 1 and error against eq. (17)
    set evolution [expr {1 + [lsearch $kinds $kind_i] + 3 * [lsearch $kinds $kind_s]}]
    set vo_ideal [expr {$vo0 - $charge / $Co}]

    return [dict create \
        Ceq_i     $ceq_i      Ceq_s     $ceq_s \
        va_jump_i $va_jump_i  vo_jump_i $vo_jump_i  kind_i $kind_i  t_slew_i $t_slew_i \
        va_i      $va_i       vo_i      $vo_i \
        va_jump_s $va_jump_s  vo_jump_s $vo_jump_s  kind_s $kind_s  t_slew_s $t_slew_s \
        va        $va_s       vo        $vo_s \
        evolution $evolution  vo_ideal  $vo_ideal   error  [expr {$vo_s - $vo_ideal}]]
}

# ==============================================================================
# Error terms of eq. (18)
# ==============================================================================

# Least squares of vo_n - vo_prev - x = eps_o vo_prev + eps_g x + eps_off over
# samples {vo_prev x vo_n}, where x = (Citot/Co) vin of eq. (18).
proc settle::fit {samples} {
    if {[llength $samples] < 4} {
        error "settle: fit needs at least 4 samples, got [llength $samples]"
    }
    set normal {{0 0 0} {0 0 0} {0 0 0}}
    set right {0 0 0}
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "settle: sample '$sample' is not {vo_prev x vo_n}"
        }
        lassign $sample vo_prev x vo_n
        foreach name {vo_prev x vo_n} {
            number $name [set $name]
        }
        set row [list $vo_prev $x 1.0]
        set target [expr {$vo_n - $vo_prev - $x}]
        foreach a $row i {0 1 2} {
            lset right $i [expr {[lindex $right $i] + $a * $target}]
            foreach b $row j {0 1 2} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $a * $b}]
            }
        }
    }
    lassign [solve $normal $right] eps_o eps_g eps_off

    set sum 0.0
    set largest 0.0
    foreach sample $samples {
        lassign $sample vo_prev x vo_n
        set residual [expr {$vo_n - $vo_prev - $x - ($eps_o * $vo_prev + $eps_g * $x + $eps_off)}]
        set sum [expr {$sum + $residual * $residual}]
        set largest [expr {max($largest, abs($residual))}]
    }
    return [dict create eps_o $eps_o eps_g $eps_g eps_off $eps_off \
        residual [expr {sqrt($sum / [llength $samples])}] residual_max $largest \
        samples [llength $samples]]
}

# Gaussian elimination with partial pivoting of a 3 x 3 system.
proc settle::solve {matrix right} {
    set size [llength $right]
    set scale 0.0
    foreach line $matrix {
        foreach value $line {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "settle: fit is singular; the samples do not separate vo_prev, x and offset"
        }
        if {$pivot != $column} {
            set line [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $line
            set value [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $value
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Grid points in fit order, each {vin vref vnext vo x} with x of eq. (18).
# Points whose ideal output leaves the range are left out, as in the
# transistor-level sequence.
proc settle::points {parameters {grid ""}} {
    variable default_grid
    if {$grid eq ""} {
        set grid $default_grid
    }
    foreach key {vin vref vnext vo range} {
        if {![dict exists $grid $key]} {
            error "settle: grid has no $key"
        }
        foreach value [dict get $grid $key] {
            number "grid $key" $value
        }
    }
    lassign [dict get $grid range] low high
    check $parameters
    set c_in [tcl::mathop::+ 0.0 {*}[dict get $parameters C]]
    set co [dict get $parameters Co]

    set points {}
    foreach vin [dict get $grid vin] {
        foreach vref [dict get $grid vref] {
            foreach vnext [dict get $grid vnext] {
                foreach vo [dict get $grid vo] {
                    set x [expr {-$c_in / $co * ($vref - $vin)}]
                    if {$vo + $x < $low || $vo + $x > $high} {
                        continue
                    }
                    lappend points [dict create vin $vin vref $vref vnext $vnext vo $vo x $x]
                }
            }
        }
    }
    return $points
}

# Runs one cycle per grid point, from a relaxed summing node, and fits eq.
# (18). Every input branch takes vin and the DAC level, every next-stage
# branch the next-stage reference.
proc settle::errors {parameters {grid ""}} {
    set points [points $parameters $grid]
    set inputs [llength [dict get $parameters C]]
    set nexts [llength [dict get $parameters Cn]]

    set samples {}
    set evolutions [dict create]
    foreach point $points {
        dict with point {}
        dict set parameters V1 [lrepeat $inputs $vin]
        dict set parameters V2 [lrepeat $inputs $vref]
        dict set parameters Vn2 [lrepeat $nexts $vnext]
        set result [cycle $parameters [dict create va 0.0 vo $vo]]
        lappend samples [list $vo $x [dict get $result vo]]
        dict incr evolutions [dict get $result evolution]
    }
    set fitted [fit $samples]
    dict set fitted evolutions $evolutions
    return $fitted
}

# ==============================================================================
# Compact expressions, eq. (19) and (20)
# ==============================================================================

# Eq. (19) for both phases linear. With a reference Vr every next-stage branch
# is put at -Vr, which is eq. (20) for one input branch.
proc settle::compact {parameters {reference ""}} {
    check $parameters
    if {$reference ne ""} {
        number Vr $reference
        dict set parameters Vn2 [lrepeat [llength [dict get $parameters Cn]] [expr {-$reference}]]
    }
    lassign [loads $parameters] c_in c_next ceq_i ceq_s
    dict with parameters {}
    set tau_i [expr {$ceq_i / $gm}]
    set tau_s [expr {$ceq_s / $gm}]
    set held [expr {(1.0 + $Cp / $Co) * exp(-$window_s / $tau_s) / $ceq_s}]
    set levels 0.0
    foreach capacitor $Cn level $Vn2 {
        set levels [expr {$levels + $capacitor * $level}]
    }
    set eps_o [expr {-$c_next * $held}]
    set eps_g [expr {-$c_in / $ceq_i * (1.0 + $Cl / $Co) * exp(-$window_i / $tau_i) - $c_next * $held}]
    return [dict create eps_o $eps_o eps_g $eps_g eps_off [expr {$levels * $held}] \
        tau_i $tau_i tau_s $tau_s]
}
