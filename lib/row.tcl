# ------------------------------------------------------------------------------
# row.tcl : one row of MOS fingers with shared diffusion
# ------------------------------------------------------------------------------

# Column and gate nets of a row of units (device index per unit, two fingers
# around one drain) with dummy fingers at both ends tied to the source. Fill
# fingers between the dummies and the units carry the first gate net with
# both columns on the source.
proc wigsettle::unit_nets {order dummies gates source drains {fill 0}} {
    set units [llength $order]
    set columns [lrepeat [expr {2 * $dummies + 2 * $fill + 2 * $units + 1}] $source]
    set fingers [lrepeat $dummies $source]
    lappend fingers {*}[lrepeat $fill [lindex $gates 0]]
    foreach device $order index [lsearch -all $order *] {
        lset columns [expr {$dummies + $fill + 2 * $index + 1}] [lindex $drains $device]
        set gate [lindex $gates [expr {[llength $gates] > 1 ? $device : 0}]]
        lappend fingers $gate $gate
    }
    lappend fingers {*}[lrepeat $fill [lindex $gates 0]]
    lappend fingers {*}[lrepeat $dummies $source]
    return [list $columns $fingers]
}

# Mirror row: one gate strip across the active fingers.
proc wigsettle::row {generator type w l order dummies gate source drains {fill 0}} {
    lassign [unit_nets $order $dummies [list $gate] $source $drains $fill] columns gates
    set result [fingers $generator $type $w $l $columns $gates $source strip [concat [list $gate] $drains]]
    dict set result order $order
    return $result
}

# Draws the fingers left to right. Columns on the bus net go down to a metal1
# bus below the row, every other column goes up to its metal2 track. Fingers
# whose gate is the bus net are dummies tied down to the bus. Gates are either
# one strip over the diffusion (style strip, contact at the first active
# finger's left column) or one strip per group of like fingers at the height of
# the gate's own track (style split). Parameters are checked by the caller.
proc wigsettle::fingers {generator type w l columns gates bus style tracks {base ""}} {
    size_check $generator $type w $w l $l
    if {[llength $columns] != [llength $gates] + 1} {
        error "wigsettle $generator: [llength $columns] columns for [llength $gates] fingers"
    }
    foreach net [concat $columns $gates] {
        if {$net ne $bus && $net ni $tracks} {
            error "wigsettle $generator: net $net has no track"
        }
    }

    # A split gate's contact pad sits over a column, so a gate track below a
    # column track would short the two.
    if {$style eq "split"} {
        set highest -1
        foreach net $columns {
            if {$net ne $bus} {
                set highest [expr {max($highest, [lsearch -exact $tracks $net])}]
            }
        }
        foreach net $gates {
            if {$net ne $bus && [lsearch -exact $tracks $net] < $highest} {
                error "wigsettle $generator: gate track $net lies below a source or drain track"
            }
        }
    }

    set diff    [device $type diff]
    set gatel   [device $type gate]
    set contact [device $type contact]

    set cut     [rule licon.size]
    set half    [expr {$cut / 2.0}]
    set pitch   [expr {$l + $cut + 2 * [rule licon.gate]}]
    set metal   0.26
    set fingers [llength $gates]
    set xmax    [expr {$fingers * $pitch}]
    set diffend [expr {$half + [rule licon.diff.dir]}]
    set bus1    -0.80
    set bus2    -0.40
    set trackp  0.50
    if {$base eq ""} {
        set base [expr {$w + 0.80}]
    }
    set level [dict create]
    foreach net $tracks index [lsearch -all $tracks *] {
        dict set level $net [expr {$base + $index * $trackp}]
    }
    set top [expr {[llength $tracks] ? [lindex [dict values $level] end] + 0.13 : $w + [rule poly.overhang]}]

    set active {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        if {[lindex $gates $finger] ne $bus} {
            lappend active $finger
        }
    }

    # diffusion and gates
    paint $diff [expr {-$diffend}] 0 [expr {$xmax + $diffend}] $w
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gx [finger_x $finger $pitch $half]
        paint $gatel $gx 0 [expr {$gx + $l}] $w
        set net [lindex $gates $finger]
        if {$net eq $bus} {
            set bc [expr {($bus1 + $bus2) / 2.0}]
            paint poly $gx $w [expr {$gx + $l}] [expr {$w + [rule poly.overhang]}]
            paint poly $gx [expr {$bc + $half}] [expr {$gx + $l}] 0
        } elseif {$style eq "strip"} {
            paint poly $gx [expr {-[rule poly.overhang]}] [expr {$gx + $l}] 0
            paint poly $gx $w [expr {$gx + $l}] [expr {$w + 0.41}]
        } else {
            set ys [dict get $level $net]
            paint poly $gx [expr {-[rule poly.overhang]}] [expr {$gx + $l}] 0
            paint poly $gx $w [expr {$gx + $l}] [expr {$ys + $half + [rule licon.poly]}]
        }
    }
    tie_down $gates $bus $l $pitch $half [expr {($bus1 + $bus2) / 2.0}]
    if {[llength $active]} {
        if {$style eq "strip"} {
            strip_gate $type $w $l $pitch $half [lindex $active 0] [lindex $active end] \
                [dict get $level [lindex $gates [lindex $active 0]]]
        } else {
            split_gates $generator $gates $active $level $l $pitch $half
        }
    }

    # source and drain columns
    foreach net $columns index [lsearch -all $columns *] {
        set cx [expr {$index * $pitch}]
        set diffy1 [rule licon.diff.dir]
        set diffy2 [expr {$w - [rule licon.diff.dir]}]
        paint $contact [expr {$cx - $half}] $diffy1 [expr {$cx + $half}] $diffy2
        paint locali [expr {$cx - $half}] [expr {$diffy1 - [rule li.licon.dir]}] \
            [expr {$cx + $half}] [expr {$diffy2 + [rule li.licon.dir]}]
        paint viali [expr {$cx - $half}] $diffy1 [expr {$cx + $half}] $diffy2
        if {$net eq $bus} {
            paint metal1 [expr {$cx - $metal / 2.0}] $bus1 [expr {$cx + $metal / 2.0}] $w
        } else {
            set ty [dict get $level $net]
            paint metal1 [expr {$cx - $metal / 2.0}] 0 [expr {$cx + $metal / 2.0}] [expr {$ty + 0.16}]
            via1_at $cx $ty
        }
    }

    # bus and tracks
    set xa [expr {-$metal / 2.0}]
    set xb [expr {$xmax + $metal / 2.0}]
    set terminals [dict create]
    if {$bus ne "" && $bus in $columns} {
        dict set terminals $bus [terminal $bus metal1 [paint metal1 $xa $bus1 $xb $bus2]]
    }
    dict for {net ty} $level {
        set rect [paint metal2 $xa [expr {$ty - 0.13}] $xb [expr {$ty + 0.13}]]
        dict set terminals $net [terminal $net metal2 $rect]
    }

    set bottom [expr {$bus ne "" && $bus in $columns ? $bus1 : -[rule poly.overhang]}]
    set bbox [shifted [list [expr {-$diffend}] $bottom [expr {$xmax + $diffend}] $top]]
    return [dict create terminals $terminals bbox $bbox pitch $pitch fingers $fingers \
        levels [dict map {net ty} $level {snap [expr {$ty + [lindex [origin] 1]}]}]]
}

proc wigsettle::finger_x {finger pitch half} {
    return [expr {$finger * $pitch + $half + [rule licon.gate]}]
}

# Runs of dummy fingers share one poly strip at the bus, with one contact at
# the middle of the run, because a lone contact wider than a short finger
# would come too near the next finger's pad.
proc wigsettle::tie_down {gates bus l pitch half bc} {
    set runs {}
    foreach net $gates finger [lsearch -all $gates *] {
        if {$net ne $bus} {
            continue
        }
        if {[llength $runs] && [lindex $runs end 1] == $finger - 1} {
            lset runs end 1 $finger
        } else {
            lappend runs [list $finger $finger]
        }
    }

    set least [expr {2 * ($half + [rule licon.poly])}]
    set enclose [expr {$half + [rule licon.poly.dir]}]
    foreach run $runs {
        lassign $run first last
        set x1 [finger_x $first $pitch $half]
        set x2 [expr {[finger_x $last $pitch $half] + $l}]
        set xc [expr {($x1 + $x2) / 2.0}]
        if {$x2 - $x1 < $least} {
            set x1 [expr {$xc - $least / 2.0}]
            set x2 [expr {$xc + $least / 2.0}]
        }
        paint poly $x1 [expr {$bc - $enclose}] $x2 [expr {$bc + $enclose}]
        paint pc [expr {$xc - $half}] [expr {$bc - $half}] [expr {$xc + $half}] [expr {$bc + $half}]
        paint locali [expr {$xc - $half}] [expr {$bc - $half - [rule li.licon.dir]}] \
            [expr {$xc + $half}] [expr {$bc + $half + [rule li.licon.dir]}]
        paint viali [expr {$xc - $half}] [expr {$bc - $half}] [expr {$xc + $half}] [expr {$bc + $half}]
    }
}

# One gate strip over the diffusion, contact at the first active finger's left
proc wigsettle::strip_gate {type w l pitch half first last track} {
    set cut [rule licon.size]
    set gx1 [finger_x $first $pitch $half]
    set gx2 [expr {[finger_x $last $pitch $half] + $l}]
    set py1 [expr {$w + [rule [expr {[device $type kind] eq "p" ? "pc.pdiff" : "pc.diff"}]]}]
    set py2 [expr {$py1 + $cut}]
    paint poly $gx1 [expr {$py1 - [rule licon.poly]}] $gx2 [expr {$py2 + [rule licon.poly]}]
    paint pc [expr {$gx1 + [rule licon.poly.dir]}] $py1 [expr {$gx2 - [rule licon.poly.dir]}] $py2
    set gatex [expr {$first * $pitch}]
    paint locali [expr {$gatex - $half}] $py1 $gx2 $py2
    paint viali [expr {$gatex - $half}] $py1 [expr {$gatex + $half}] $py2
    set pad [expr {$half + [rule m1.mcon.dir]}]
    paint metal1 [expr {$gatex - $pad}] [expr {$py1 - [rule m1.mcon]}] \
        [expr {$gatex + $pad}] [expr {$track + 0.16}]
    via1_at $gatex $track
}

# One strip per run of fingers with the same gate, at its track's height. A
# lone finger narrower than a contact gets a pad that reaches out of the row,
# so it must be the first or last finger.
proc wigsettle::split_gates {generator gates active level l pitch half} {
    set groups {}
    foreach finger $active {
        set net [lindex $gates $finger]
        if {[llength $groups] && [lindex $groups end 0] eq $net && [lindex $groups end 2] == $finger - 1} {
            lset groups end 2 $finger
        } else {
            lappend groups [list $net $finger $finger]
        }
    }

    set poly [expr {$half + [rule licon.poly]}]
    set least [expr {[rule licon.size] + 2 * [rule licon.poly.dir]}]
    set last [expr {[llength $gates] - 1}]
    foreach group $groups {
        lassign $group net first final
        set ys [dict get $level $net]
        set x1 [finger_x $first $pitch $half]
        set x2 [expr {[finger_x $final $pitch $half] + $l}]
        if {$x2 - $x1 < $least} {
            if {$final == $last} {
                set x2 [expr {$x1 + $least}]
            } elseif {$first == 0} {
                set x1 [expr {$x2 - $least}]
            } else {
                error "wigsettle $generator: a lone $net finger inside the row needs l of at least $least um"
            }
        }
        paint poly $x1 [expr {$ys - $poly}] $x2 [expr {$ys + $poly}]

        set xc [expr {($x1 + $x2) / 2.0}]
        set along [expr {$half + [rule li.licon.dir] + 0.01}]
        paint pc [expr {$xc - $half}] [expr {$ys - $half}] [expr {$xc + $half}] [expr {$ys + $half}]
        paint locali [expr {$xc - $along}] [expr {$ys - $half}] [expr {$xc + $along}] [expr {$ys + $half}]
        paint viali [expr {$xc - $half}] [expr {$ys - $half}] [expr {$xc + $half}] [expr {$ys + $half}]
        set pad [expr {$half + [rule m1.mcon.dir]}]
        paint metal1 [expr {$xc - $pad}] [expr {$ys - 0.16}] [expr {$xc + $pad}] [expr {$ys + 0.16}]
        via1_at $xc $ys
    }
}
