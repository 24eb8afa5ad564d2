# ------------------------------------------------------------------------------
# caparray.tcl : common-centroid MIM capacitor unit array
# ------------------------------------------------------------------------------

# The metal4 top plate is painted 5 nm beyond the mimcc on every side, because
# Magic's met4.3 check fails at the corners where a stub leaves a bare contact.

# ==============================================================================
# Placement
# ==============================================================================

# Grid of capacitor indices, row 0 at the bottom, -1 for a dummy. Positions
# are taken in point-symmetric pairs, nearest the centre first.
proc wigsettle::caparray_place {counts {dummies 0}} {
    set counts [check_value caparray counts counts $counts]
    set odd {}
    set total 0
    foreach count $counts index [lsearch -all $counts *] {
        incr total $count
        if {$count % 2} {
            lappend odd $index
        }
    }
    if {[llength $odd] > 1} {
        error "wigsettle caparray: parameter counts = '$counts' holds more than one odd count, so no point-symmetric placement exists"
    }

    set side [expr {int(ceil(sqrt($total)))}]
    if {[llength $odd] && $side % 2 == 0} {
        incr side
    }

    # position pairs in doubled offsets, nearest first
    set pairs {}
    for {set row 0} {$row < $side} {incr row} {
        for {set column 0} {$column < $side} {incr column} {
            set dx [expr {2 * $column - ($side - 1)}]
            set dy [expr {2 * $row - ($side - 1)}]
            if {$dy > 0 || ($dy == 0 && $dx > 0)} {
                lappend pairs [list [expr {$dx * $dx + $dy * $dy}] [expr {atan2($dy, $dx)}] $row $column]
            }
        }
    }
    set pairs [lsort -integer -index 0 [lsort -real -index 1 $pairs]]

    set grid [lrepeat $side [lrepeat $side -1]]
    if {[llength $odd]} {
        set middle [expr {$side / 2}]
        lset grid $middle $middle [lindex $odd 0]
    }

    # each pair to the capacitor furthest behind its share
    set wanted [lmap count $counts {expr {$count / 2}}]
    foreach best [spread $wanted] position [lsearch -all $pairs *] {
        if {$best eq ""} {
            break
        }
        lassign [lindex $pairs $position] -> -> row column
        lset grid $row $column $best
        lset grid [expr {$side - 1 - $row}] [expr {$side - 1 - $column}] $best
    }

    # dummy rings
    set size [expr {$side + 2 * $dummies}]
    set full {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set inner [expr {$row - $dummies}]
            set across [expr {$column - $dummies}]
            if {$inner >= 0 && $inner < $side && $across >= 0 && $across < $side} {
                lappend line [lindex $grid $inner $across]
            } else {
                lappend line -1
            }
        }
        lappend full $line
    }
    return $full
}

# ==============================================================================
# Array
# ==============================================================================

proc wigsettle::caparray {args} {
    set p [parameters caparray {
        {w       length  -}
        {l       length  -}
        {counts  counts  -}
        {tops    nets    -}
        {bottoms nets    -}
        {shield  net     shield}
        {dummies dummies 1}
    } $args]
    dict with p {}

    size_check caparray sky130_fd_pr__cap_mim_m3_1 w $w l $l
    set capacitors [llength $counts]
    foreach name {tops bottoms} {
        if {[llength [set $name]] != $capacitors} {
            error "wigsettle caparray: parameter $name names [llength [set $name]] nets for $capacitors capacitors"
        }
    }
    distinct_nets caparray $p {tops bottoms shield}
    set grid [caparray_place $counts $dummies]
    set size [llength $grid]

    # unit pitch and channel slots
    set grow    0.2
    set inset   0.2
    set lip     0.005
    set line    0.5
    set space   [expr {max([rule m3.space], [rule m4.space])}]
    set pitch   [expr {$line + $space}]
    set clear   [rule capm.m3.space]
    set margin  0.5
    set slots   [expr {2 * $capacitors + 1}]
    set span    [expr {($slots - 1) * $pitch + $line}]
    set across  [expr {$w + $clear + $grow}]
    set upward  [expr {$l + $clear + 2 * $span + $space + $margin}]
    set half    [expr {$line / 2.0}]
    set offset  [snap [expr {$w / 4.0}]]
    set right   [expr {($size - 1) * $across + $w}]
    set top     [expr {($size - 1) * $upward + $l + $clear + $span}]
    set join1   [expr {-$margin - $span - $space - $line}]
    set join2   [expr {$join1 + $line}]

    # trunk centres, slot 0 nearest the array
    set lefts  {}
    set rights {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        lappend lefts  [snap [expr {-$clear - $half - $slot * $pitch}]]
        lappend rights [snap [expr {$right + $clear + $half + $slot * $pitch}]]
    }

    # units and stubs
    set landings [dict create]
    for {set row 0} {$row < $size} {incr row} {
        set y1 [expr {$row * $upward}]
        set y2 [expr {$y1 + $l}]
        for {set column 0} {$column < $size} {incr column} {
            set x1 [expr {$column * $across}]
            set x2 [expr {$x1 + $w}]
            paint metal3 [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
            paint mimcap $x1 $y1 $x2 $y2
            paint mimcc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
            paint metal4 [expr {$x1 + $inset - $lip}] [expr {$y1 + $inset - $lip}] \
                [expr {$x2 - $inset + $lip}] [expr {$y2 - $inset + $lip}]

            set centre  [snap [expr {$x1 + $w / 2.0}]]
            set xtop    [expr {$centre - $offset}]
            set xbottom [expr {$centre + $offset}]
            paint metal4 [expr {$xtop - $half}] [expr {$y2 - $inset}] \
                [expr {$xtop + $half}] [expr {$y2 + $clear + $span}]
            paint metal3 [expr {$xbottom - $half}] [expr {$y1 - $margin - $span}] \
                [expr {$xbottom + $half}] [expr {$y1 - $grow}]

            # dummies land on the shield line nearest their own row
            set capacitor [lindex $grid $row $column]
            if {$capacitor < 0} {
                dict lappend landings top,$row,0 $xtop
                dict lappend landings bottom,$row,[expr {$slots - 1}] $xbottom
            } else {
                set slot [expr {2 * $capacitor + 1}]
                dict lappend landings top,$row,$slot $xtop
                dict lappend landings bottom,$row,$slot $xbottom
            }
        }
    }

    # channel lines
    set vias {}
    set reach [dict create]
    for {set row 0} {$row < $size} {incr row} {
        for {set slot 0} {$slot < $slots} {incr slot} {
            foreach plate {top bottom} {
                if {$plate eq "top"} {
                    set y [expr {$row * $upward + $l + $clear + $slot * $pitch + $half}]
                } else {
                    set y [expr {$row * $upward - $margin - $span + $slot * $pitch + $half}]
                }
                set stubs {}
                if {[dict exists $landings $plate,$row,$slot]} {
                    set stubs [dict get $landings $plate,$row,$slot]
                }
                foreach x $stubs {
                    lappend vias $x $y
                }

                # shields span both trunk groups and merge with the inner trunk of their own layer
                if {$slot % 2 == 0} {
                    set x1 [expr {[lindex $lefts 0] - $half}]
                    set x2 [expr {[lindex $rights 0] + $half}]
                    if {$plate eq "top"} {
                        paint metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
                        lappend vias [lindex $lefts 0] $y
                    } else {
                        paint metal4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
                        lappend vias [lindex $rights 0] $y
                    }
                    continue
                }
                if {![llength $stubs]} {
                    continue
                }
                if {$plate eq "top"} {
                    set trunk [lindex $lefts $slot]
                    paint metal3 [expr {$trunk - $half}] [expr {$y - $half}] \
                        [expr {[tcl::mathfunc::max {*}$stubs] + $half}] [expr {$y + $half}]
                } else {
                    set trunk [lindex $rights $slot]
                    paint metal4 [expr {[tcl::mathfunc::min {*}$stubs] - $half}] [expr {$y - $half}] \
                        [expr {$trunk + $half}] [expr {$y + $half}]
                }
                lappend vias $trunk $y
                dict lappend reach $plate,$slot $y
            }
        }
    }

    # trunks, top plates at the left and bottom plates at the right
    set terminals [dict create]
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {$slot % 2 == 0} {
            set y1 $join1
            set y2 $top
        }
        foreach plate {top bottom} trunks [list $lefts $rights] layer {metal4 metal3} {
            set x [lindex $trunks $slot]
            if {$slot % 2} {
                set levels [dict get $reach $plate,$slot]
                set y1 [expr {[tcl::mathfunc::min {*}$levels] - $half}]
                set y2 [expr {[tcl::mathfunc::max {*}$levels] + $half}]
            }
            set rect [paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
            if {$slot % 2} {
                set index [expr {$slot / 2}]
                set net [lindex [set ${plate}s] $index]
                dict set terminals $plate[expr {$index + 1}] [terminal $net $layer $rect]
            } elseif {$slot == 0 && $plate eq "top"} {
                set shieldrect $rect
            }
        }
    }
    dict set terminals shield [terminal $shield metal4 $shieldrect]

    # outer shield trunks joined below the array on the other layer
    set y [expr {($join1 + $join2) / 2.0}]
    paint metal3 [expr {[lindex $lefts end] - $half}] $join1 [expr {[lindex $lefts 0] + $half}] $join2
    paint metal4 [expr {[lindex $rights 0] - $half}] $join1 [expr {[lindex $rights end] + $half}] $join2
    for {set slot 0} {$slot < $slots} {incr slot 2} {
        lappend vias [lindex $lefts $slot] $y [lindex $rights $slot] $y
    }

    foreach {x y} $vias {
        via3_at $x $y
    }

    set bbox [list [snap [expr {[lindex $lefts end] - $half}]] [snap $join1] \
        [snap [expr {[lindex $rights end] + $half}]] [snap $top]]
    return [dict create terminals $terminals bbox $bbox grid $grid]
}

# Magic draws via3 as the cut with its metal enclosure, 0.32 um square.
proc wigsettle::via3_at {x y} {
    set half [expr {[rule via3.size] / 2.0 + [rule m3.via3]}]
    paint via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
