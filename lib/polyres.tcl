# ------------------------------------------------------------------------------
# polyres.tcl : p+ poly resistor segments in series with dummies
# ------------------------------------------------------------------------------

namespace eval wigsettle {
    # space between neighbouring segments, above poly.2
    variable res_gap 0.50
    # clearance of the tap ring beyond res.diff
    variable res_margin 0.02
}

# Segments stand side by side, heads at the bottom and top, and are joined in
# metal1 at alternate ends. The dummies at each end carry metal1 from head to
# head and out to the ring, so that they sit on the bulk net.
proc wigsettle::polyres {args} {
    variable res_gap
    variable res_margin
    variable ring_gap
    set p [parameters polyres {
        {kind     resistor -}
        {w        length   -}
        {l        length   -}
        {segments count    1}
        {dummies  dummies  1}
        {a        net      a}
        {b        net      b}
        {bulk     net      vss}
        {ring     ring     0.34}
    } $args]
    dict with p {}
    set type sky130_fd_pr__$kind

    size_check polyres $type w $w l $l
    set widths [device $type widths]
    if {[lsearch -exact -real $widths $w] < 0} {
        error "wigsettle polyres: parameter w = '$w' is not a width that the kit extracts for $kind ([join $widths {, }] um)"
    }
    distinct_nets polyres $p {a b bulk}

    # body and unit sizes
    set body  [snap [expr {$l - [device $type lextra]}]]
    set head  [rule res.head]
    set inset [rule m1.mcon.dir]
    set pitch [expr {$w + $res_gap}]
    set first $dummies
    set last  [expr {$dummies + $segments - 1}]
    set units [expr {2 * $dummies + $segments}]
    set low   [expr {-$head}]
    set high  [expr {$body + $head}]

    # segments with their heads
    set heads [dict create]
    for {set unit 0} {$unit < $units} {incr unit} {
        set x1 [expr {$unit * $pitch}]
        set x2 [expr {$x1 + $w}]
        paint [device $type body] $x1 0 $x2 $body
        foreach end {bottom top} y1 [list $low $body] y2 [list 0 $high] {
            paint xpc $x1 $y1 $x2 $y2
            paint viali [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
            paint metal1 $x1 $y1 $x2 $y2
            dict set heads $unit $end [list $x1 $y1 $x2 $y2]
        }
    }

    # series joins, alternately at the top and the bottom, the first at the top
    for {set unit $first} {$unit < $last} {incr unit} {
        set end [expr {($unit - $first) % 2 ? "bottom" : "top"}]
        lassign [dict get $heads $unit $end] x1 y1
        lassign [dict get $heads [expr {$unit + 1}] $end] -> -> x2 y2
        paint metal1 $x1 $y1 $x2 $y2
    }

    # ring at poly.9 from every head and body
    set right [expr {$units * $pitch - $res_gap}]
    set clear [expr {[rule res.diff] + $res_margin - $ring_gap}]
    set guard [guard p [grown [list 0 $low $right $high] $clear] $ring $bulk]
    lassign [dict get $guard inner] inner_left -> inner_right

    # dummies strapped to the ring sides
    if {$dummies} {
        set edge [expr {($first - 1) * $pitch + $w}]
        paint metal1 $inner_left $low $edge $high
        set edge [expr {($last + 1) * $pitch}]
        paint metal1 $edge $low $inner_right $high
    }

    set ends [list [dict get $heads $first bottom] \
                   [dict get $heads $last [expr {$segments % 2 ? "top" : "bottom"}]]]
    set terminals [dict create]
    dict set terminals a [terminal $a metal1 [shifted [lindex $ends 0]]]
    dict set terminals b [terminal $b metal1 [shifted [lindex $ends 1]]]
    dict set terminals ring [dict get $guard terminals bottom]
    return [dict create terminals $terminals bbox [dict get $guard bbox] \
        type $type body $body segments $segments]
}
