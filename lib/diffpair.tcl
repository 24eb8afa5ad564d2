# ------------------------------------------------------------------------------
# diffpair.tcl : common-centroid differential pair in rows
# ------------------------------------------------------------------------------

# Device of each unit in a row: ABBA from the left in even rows, BAAB in odd
# rows, so both devices share one centroid over an even number of rows.
proc wigsettle::diffpair_order {rows columns} {
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        set order {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend order [expr {(($column + 1) / 2 + $row) % 2}]
        }
        lappend grid $order
    }
    return $grid
}

proc wigsettle::diffpair {args} {
    variable tap_clear
    variable tap_width
    set p [parameters diffpair {
        {type    device  -}
        {w       length  -}
        {l       length  -}
        {fingers count   -}
        {rows    count   2}
        {dummies count   1}
        {gates   nets    {ga gb}}
        {drains  nets    {da db}}
        {tail    net     tail}
        {well    tie     -}
        {supply  net     -}
        {ring    ring    0.34}
    } [mos_defaults $args]]
    dict with p {}
    set kind [device $type kind]

    size_check diffpair $type w $w l $l
    foreach name {gates drains} {
        if {[llength [set $name]] != 2} {
            error "wigsettle diffpair: parameter $name = '[set $name]' must name two nets"
        }
    }
    if {$fingers % 2} {
        error "wigsettle diffpair: parameter fingers = '$fingers' is odd, and a common centroid needs an even count"
    }
    if {$rows % 2} {
        error "wigsettle diffpair: parameter rows = '$rows' is odd, and a common centroid needs an even count"
    }
    if {$fingers % (2 * $rows)} {
        error "wigsettle diffpair: parameter fingers = '$fingers' does not fill $rows rows of two-finger units on each side; use a multiple of [expr {2 * $rows}]"
    }
    body_check diffpair $kind $well
    distinct_nets diffpair $p {gates drains tail supply} {{tail supply}}
    set columns [expr {$fingers / $rows}]
    set body [expr {$well eq "source" ? $tail : $supply}]
    set tracks [concat $drains $gates]

    # rows of units between a dummy row below and above
    # Odd rows swap A and B in their tracks as in their units, so that each net
    # meets the same neighbours as its twin. Drain tracks must stay below gate
    # tracks, because a gate's contact pad sits over its own drain column.
    set grid [diffpair_order $rows $columns]
    set swapped [concat [lreverse $drains] [lreverse $gates]]
    set plain [lrepeat [expr {2 * $dummies + 2 * $columns}] $tail]
    set lines [list [list [concat $plain [list $tail]] $plain {}]]
    foreach order $grid row [lsearch -all $grid *] {
        set stack [expr {$row % 2 ? $swapped : $tracks}]
        lappend lines [concat [unit_nets $order $dummies $gates $tail $drains] [list $stack]]
    }
    lappend lines [lindex $lines 0]

    set taps [diffpair_taps_needed $type $w $l [llength $plain] $ring [llength $tracks]]
    set space [expr {$taps ? 2 * $tap_clear + $tap_width : 0.30}]
    set y 0.0
    set placed {}
    set strips {}
    foreach line $lines {
        lassign $line nets gates_of tracks_of
        set drawn [at 0 $y {
            fingers diffpair $type $w $l $nets $gates_of $tail split $tracks_of
        }]
        lappend placed $drawn
        lassign [dict get $drawn bbox] x1 y1 x2 y2
        lappend strips [expr {$y2 + $space / 2.0}]
        set y [expr {$y + ($y2 - $y1) + $space}]
    }
    set joined [diffpair_join $placed $tail $tracks]

    # guard ring, with tap strips between the rows of a wide pair
    set guard [guard [ring_kind $type] [dict get $joined box] $ring $body]
    set inner [dict get $guard inner]
    if {$taps} {
        foreach strip [lrange $strips 0 end-1] {
            tap_strip [ring_kind $type] [lindex $inner 0] [lindex $inner 2] $strip
        }
    }

    set terminals [dict create $tail [dict get [lindex $placed 0] terminals $tail]]
    foreach net [concat $gates $drains] {
        dict set terminals $net [dict get $joined terminals $net]
    }
    if {$body eq $tail} {
        lassign [dict get $terminals $tail box] bx1 by1 bx2 by2
        paint metal1 $bx1 [lindex $inner 1] [expr {$bx1 + 0.26}] $by1
    }
    dict set terminals ring [dict get $guard terminals bottom]
    return [dict create terminals $terminals bbox [dict get $guard bbox] grid $grid]
}

# A pair wider than the side rings reach gets tap strips between its rows.
# The span between the side rings is estimated before drawing from the row
# width, both joins and the ring, with room for two more join verticals.
proc wigsettle::diffpair_taps_needed {type w l fingers ring tracks} {
    variable ring_gap
    variable tap_reach
    set pitch [expr {$l + [rule licon.size] + 2 * [rule licon.gate]}]
    set diffend [expr {[rule licon.size] / 2.0 + [rule licon.diff.dir]}]
    set joins [expr {0.65 + 0.5 * ($tracks + 3)}]
    set span [expr {$fingers * $pitch + 2 * $diffend + $joins + 2 * ($ring_gap + $ring)}]
    if {$span / 2.0 <= $tap_reach} {
        return 0
    }
    if {$w / 2.0 + 2.0 > $tap_reach} {
        error "wigsettle diffpair: parameter w = '$w' is too wide for the tap strips between rows to reach the middle of a row"
    }
    return 1
}

# Tail buses joined on the left, like tracks of every row joined on the right
# The right-hand verticals run tail, gate A, drain A, drain B, gate B, tail, so
# that the two sides have mirrored neighbours. Every track crosses every
# vertical, and the verticals run one pitch past the outer tracks, so that no
# net gets a crossing or a line end that its twin lacks.
proc wigsettle::diffpair_join {placed tail tracks} {
    set joined [dict create]
    lassign [dict get [lindex $placed 0] bbox] x1 y1 x2 y2
    set top [lindex [dict get [lindex $placed end] bbox] 3]
    set xa [expr {$x1 + 0.015}]
    set xb [expr {$x2 - 0.015}]

    # tail on the left
    # Each bus carries a metal2 strap, which shields a row's top track from the
    # metal2 tracks of the row above.
    set left [expr {$xa - 0.50}]
    set buses {}
    foreach drawn $placed {
        lassign [dict get $drawn terminals $tail box] bx1 by1 bx2 by2
        paint metal1 [expr {$left - 0.13}] $by1 $bx1 $by2
        paint metal2 $bx1 $by1 $bx2 $by2
        foreach x [list [expr {$bx1 + 0.16}] [expr {$bx2 - 0.16}]] {
            via1_at $x [expr {($by1 + $by2) / 2.0}]
        }
        lappend buses $by1 $by2
    }
    set buses [lsort -real $buses]
    paint metal1 [expr {$left - 0.13}] [lindex $buses 0] [expr {$left + 0.13}] [lindex $buses end]

    # tracks on the right
    lassign $tracks drain_a drain_b gate_a gate_b
    set verticals [list $tail $gate_a $drain_a $drain_b $gate_b $tail]
    set right [expr {$xb + 0.50 + ([llength $verticals] - 1) * 0.50 + 0.13}]
    set levels {}
    foreach drawn $placed {
        dict for {net ty} [dict get $drawn levels] {
            paint metal2 $xb [expr {$ty - 0.13}] $right [expr {$ty + 0.13}]
            via1_at [expr {$xb + 0.50 + [lsearch $verticals $net] * 0.50}] $ty
            lappend levels $ty
        }
    }

    # gate and drain verticals
    set levels [lsort -real $levels]
    set low  [expr {[lindex $levels 0] - 0.50 - 0.16}]
    set high [expr {[lindex $levels end] + 0.50 + 0.16}]
    foreach net $verticals index [lsearch -all $verticals *] {
        if {$net ne $tail} {
            set x [expr {$xb + 0.50 + $index * 0.50}]
            set rect [paint metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high]
            dict set joined $net [terminal $net metal1 $rect]
        }
    }

    # tail shields, fed from the bus of the lower dummy row
    lassign [dict get [lindex $placed 0] terminals $tail box] bx1 by1 bx2 by2
    paint metal1 $bx2 $by1 $right $by2
    foreach x [list [expr {$xb + 0.50}] [expr {$right - 0.13}]] {
        paint metal1 [expr {$x - 0.13}] $by1 [expr {$x + 0.13}] $high
    }
    return [dict create terminals $joined box [list [expr {$left - 0.13}] $y1 $right $top]]
}
