# ------------------------------------------------------------------------------
# tgate.tcl : CMOS transmission gate with charge-injection dummies
# ------------------------------------------------------------------------------

# The nfet and pfet rows sit side by side in their own rings and share their
# metal2 tracks. Each row ends in a dummy of half the switch's fingers on the
# b (capacitor) side, drain and source on b, gate on the opposite clock.
proc wigsettle::tgate {args} {
    variable ring_gap
    set p [parameters tgate {
        {wn      length -}
        {ln      length -}
        {wp      length -}
        {lp      length -}
        {fingers count  -}
        {a       net    a}
        {b       net    b}
        {clk     net    clk}
        {clkb    net    clkb}
        {vdd     net    vdd}
        {vss     net    vss}
        {ring    ring   0.34}
    } $args]
    dict with p {}
    if {$fingers % 2} {
        error "wigsettle tgate: parameter fingers = '$fingers' is odd, and the half-size dummy needs an even count"
    }
    size_check tgate sky130_fd_pr__nfet_01v8 wn $wn ln $ln
    size_check tgate sky130_fd_pr__pfet_01v8 wp $wp lp $lp
    distinct_nets tgate $p {a b clk clkb vdd vss}

    set columns {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend columns [expr {$column % 2 ? $a : $b}]
    }
    set dummy [expr {$fingers / 2}]
    lappend columns {*}[lrepeat $dummy $b]
    set tracks [list $b $a $clk $clkb]
    set base [expr {max($wn, $wp) + 0.80}]

    # nfet row in the substrate ring
    set ngates [concat [lrepeat $fingers $clk] [lrepeat $dummy $clkb]]
    set nrow [fingers tgate sky130_fd_pr__nfet_01v8 $wn $ln $columns $ngates "" split $tracks $base]
    set nring [guard p [dict get $nrow bbox] $ring $vss]

    # pfet row in the well ring, one well space to the right
    set offset [expr {[lindex [dict get $nring bbox] 2] + [rule nwell.space] + [rule nwell.pdiff] + $ring_gap + $ring + 0.15}]
    set pgates [concat [lrepeat $fingers $clkb] [lrepeat $dummy $clk]]
    set prow [at $offset 0 {
        fingers tgate sky130_fd_pr__pfet_01v8 $wp $lp $columns $pgates "" split $tracks $base
    }]
    set pring [guard n [dict get $prow bbox] $ring $vdd]

    # shared tracks across both rings
    set terminals [dict create]
    foreach net $tracks {
        lassign [dict get $nrow terminals $net box] x1 y1 x2 y2
        lassign [dict get $prow terminals $net box] u1 v1 u2 v2
        dict set terminals $net [terminal $net metal2 [paint metal2 $x1 $y1 $u2 $y2]]
    }
    dict set terminals $vss [dict get $nring terminals bottom]
    dict set terminals $vdd [dict get $pring terminals bottom]

    lassign [dict get $nring bbox] x1 y1 x2 y2
    lassign [dict get $pring bbox] u1 v1 u2 v2
    set bbox [list $x1 [expr {min($y1, $v1)}] $u2 [expr {max($y2, $v2)}]]
    return [dict create terminals $terminals bbox $bbox]
}
