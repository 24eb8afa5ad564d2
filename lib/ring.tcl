# ------------------------------------------------------------------------------
# ring.tcl : p+ and n-well guard rings with li and metal1 strapping
# ------------------------------------------------------------------------------

# The ring is drawn outside the box it is given. Contact strips stop short of
# the corners, so that no L-shaped cut region is left to Magic's cut generator.
proc wigsettle::ring {args} {
    set p [parameters ring {
        {kind  kind  -}
        {box   rect  -}
        {width length 0.34}
        {net   net   -}
    } $args]
    dict with p {}
    lassign $box x1 y1 x2 y2

    set cut [rule licon.size]
    set least [format %.3f [expr {$cut + 2 * [rule licon.diff.dir]}]]
    if {$width < $least} {
        error "wigsettle ring: parameter width = '$width' must be at least $least um"
    }
    set corner 0.12
    set least [format %.3f [expr {$cut + 2 * $corner}]]
    foreach {name size} [list width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]] {
        if {$size < $least} {
            error "wigsettle ring: parameter box is [format %.3f $size] um in $name, less than $least um"
        }
    }

    if {$kind eq "p"} {
        set tap psubdiff
        set contact psc
    } else {
        set tap nsubdiff
        set contact nsc
    }

    # outer edge and strip centre lines
    set X1 [expr {$x1 - $width}]
    set Y1 [expr {$y1 - $width}]
    set X2 [expr {$x2 + $width}]
    set Y2 [expr {$y2 + $width}]
    set half [expr {$cut / 2.0}]
    set bottom [expr {$y1 - $width / 2.0}]
    set top    [expr {$y2 + $width / 2.0}]
    set left   [expr {$x1 - $width / 2.0}]
    set right  [expr {$x2 + $width / 2.0}]

    # well
    if {$kind eq "n"} {
        set grow [rule nwell.pdiff]
        paint nwell [expr {$X1 - $grow}] [expr {$Y1 - $grow}] [expr {$X2 + $grow}] [expr {$Y2 + $grow}]
    }

    # tap, li and metal1 sides
    set sides [list \
        [list $X1 $Y1 $X2 $y1] \
        [list $X1 $y2 $X2 $Y2] \
        [list $X1 $y1 $x1 $y2] \
        [list $x2 $y1 $X2 $y2]]
    foreach side $sides {
        foreach layer [list $tap locali metal1] {
            paint $layer {*}$side
        }
    }

    # contact strips
    set strips [list \
        [list [expr {$x1 + $corner}] [expr {$bottom - $half}] [expr {$x2 - $corner}] [expr {$bottom + $half}]] \
        [list [expr {$x1 + $corner}] [expr {$top - $half}]    [expr {$x2 - $corner}] [expr {$top + $half}]] \
        [list [expr {$left - $half}]  [expr {$y1 + $corner}] [expr {$left + $half}]  [expr {$y2 - $corner}]] \
        [list [expr {$right - $half}] [expr {$y1 + $corner}] [expr {$right + $half}] [expr {$y2 - $corner}]]]
    foreach strip $strips {
        paint $contact {*}$strip
        paint viali {*}$strip
    }

    set terminals [dict create]
    foreach name {bottom top left right} side $sides {
        dict set terminals $name [terminal $net metal1 [shifted $side]]
    }
    return [dict create terminals $terminals bbox [shifted [list $X1 $Y1 $X2 $Y2]] kind $kind net $net]
}
