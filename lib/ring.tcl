# ------------------------------------------------------------------------------
# ring.tcl : p+ and n-well guard rings with li and metal1 strapping
# ------------------------------------------------------------------------------

namespace eval wigsettle {
    # Clearance of a guard ring from the box of what it encloses, above the
    # tap to diffusion space of difftap.3 (0.27 um) and every metal space.
    variable ring_gap 0.34
    # contact strips stop this far from each inner corner
    variable ring_corner 0.12
    # Latch-up reach of a tap contact, kept 1 um inside the 15 um of LU.2 and
    # LU.3, because Magic grows the reach in steps that end at 14.915 um.
    variable tap_reach 14.0
    # tap strip between rows and its clearance to them
    variable tap_width 0.34
    variable tap_clear 0.20
}

# Least ring width: one tap contact with its enclosure on both sides
proc wigsettle::ring_least {} {
    return [format %.3f [expr {[rule licon.size] + 2 * [rule licon.diff.dir]}]]
}

# Least side of the box inside a ring, so that every side holds a contact
proc wigsettle::ring_least_box {} {
    variable ring_corner
    return [format %.3f [expr {[rule licon.size] + 2 * $ring_corner}]]
}

# Tap kind of the ring around a MOS device type
proc wigsettle::ring_kind {type} {
    return [expr {[device $type kind] eq "n" ? "p" : "n"}]
}

# Guard ring at the ring clearance around a box; returns the ring with its
# inner box.
proc wigsettle::guard {kind box width net} {
    variable ring_gap
    set inner [grown $box $ring_gap]
    set drawn [ring kind $kind box $inner width $width net $net]
    dict set drawn inner [lmap value $inner {snap $value}]
    return $drawn
}

# Contacted tap strip across a ring from x1 to x2, centred on y. Its tap and
# li join the ring's sides; its contacts stop short of them, as the ring's do.
proc wigsettle::tap_strip {kind x1 x2 y} {
    variable tap_width
    variable ring_corner
    set tap [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set half [expr {[rule licon.size] / 2.0}]
    paint $tap $x1 [expr {$y - $tap_width / 2.0}] $x2 [expr {$y + $tap_width / 2.0}]
    paint locali $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    paint $contact [expr {$x1 + $ring_corner}] [expr {$y - $half}] [expr {$x2 - $ring_corner}] [expr {$y + $half}]
}

# The net of a ring is declared by a sticky label on space over its lower
# left corner. Such a label names no node, so extraction and LVS see only
# the drawn metal, where a plain label of the net would join a floating ring
# to the net of the same name in ext2spice and hide the open. The corner is
# no terminal, because Magic replaces a label of the same text and box.
proc wigsettle::declare {net rect} {
    lassign [lmap value $rect {snap $value}] x1 y1 x2 y2
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
    magic::setlabel -default sticky true
    set code [catch {magic::label $net FreeSans 0.1 0 0 0 c space} message]
    magic::setlabel -default sticky false
    if {$code} {
        error "wigsettle ring: cannot declare net $net: $message"
    }
}

proc wigsettle::grown {rect margin} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# The ring is drawn outside the box it is given. Contact strips stop short of
# the corners, so that no L-shaped cut region is left to Magic's cut generator.
proc wigsettle::ring {args} {
    variable ring_corner
    set p [parameters ring {
        {kind  kind  -}
        {box   rect  -}
        {width ring  0.34}
        {net   net   -}
    } $args]
    dict with p {}
    lassign $box x1 y1 x2 y2

    set cut [rule licon.size]
    set corner $ring_corner
    set least [ring_least_box]
    foreach {name size} [list width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]] {
        if {[format %.3f $size] < $least} {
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
    declare $net [shifted [list $X1 $Y1 $x1 $y1]]
    return [dict create terminals $terminals bbox [shifted [list $X1 $Y1 $X2 $Y2]] kind $kind net $net]
}
