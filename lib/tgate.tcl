# ------------------------------------------------------------------------------
# tgate.tcl : CMOS transmission gate with charge-injection dummies
# ------------------------------------------------------------------------------

# The nfet and pfet rows sit side by side in their own rings and share their
# metal2 tracks. Each row ends in a dummy of half the switch's fingers on the
# b (capacitor) side, drain and source on b, gate on the opposite clock.
proc wigsettle::tgate {args} {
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
        {ring    length 0.34}
    } $args]
    dict with p {}
    if {$fingers % 2} {
        error "wigsettle tgate: parameter fingers = '$fingers' is odd, and the half-size dummy needs an even count"
    }
    mos_size tgate wn $wn ln $ln wp $wp lp $lp
    set nets [list $a $b $clk $clkb $vdd $vss]
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "wigsettle tgate: parameters a, b, clk, clkb, vdd and vss must be six different nets"
    }

    set columns {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend columns [expr {$column % 2 ? $a : $b}]
    }
    set dummy [expr {$fingers / 2}]
    lappend columns {*}[lrepeat $dummy $b]
    set tracks [list $b $a $clk $clkb]
    set base [expr {max($wn, $wp) + 0.80}]
    set gap 0.34

    # nfet row in the substrate ring
    set ngates [concat [lrepeat $fingers $clk] [lrepeat $dummy $clkb]]
    set nrow [fingers tgate sky130_fd_pr__nfet_01v8 $wn $ln $columns $ngates "" split $tracks $base]
    set nring [ring kind p box [grown [dict get $nrow bbox] $gap] width $ring net $vss]

    # pfet row in the well ring, one well space to the right
    set offset [expr {[lindex [dict get $nring bbox] 2] + [rule nwell.space] + [rule nwell.pdiff] + $gap + $ring + 0.15}]
    set pgates [concat [lrepeat $fingers $clkb] [lrepeat $dummy $clk]]
    set prow [at $offset 0 {
        fingers tgate sky130_fd_pr__pfet_01v8 $wp $lp $columns $pgates "" split $tracks $base
    }]
    set pring [ring kind n box [grown [dict get $prow bbox] $gap] width $ring net $vdd]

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

proc wigsettle::grown {rect margin} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}
