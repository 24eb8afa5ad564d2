# ------------------------------------------------------------------------------
# row.tcl : one row of MOS fingers with shared diffusion
# ------------------------------------------------------------------------------

# Draws the units in order (device index per unit, two fingers around one
# drain), with dummy fingers at both ends tied to the source. The source bus
# is metal1 below the row; the gate and each drain get a metal2 track above.
# Parameters are checked by the calling generator.
proc wigsettle::row {generator type w l order dummies gate source drains} {
    foreach {name least} {w 0.42 l 0.15} {
        if {[set $name] < $least} {
            error "wigsettle $generator: parameter $name = '[set $name]' is below $least um"
        }
    }

    set diff    [device $type diff]
    set gatel   [device $type gate]
    set contact [device $type contact]

    set cut     [rule licon.size]
    set half    [expr {$cut / 2.0}]
    set pitch   [expr {$l + $cut + 2 * [rule licon.gate]}]
    set metal   0.26
    set units   [llength $order]
    set fingers [expr {2 * $dummies + 2 * $units}]

    # column nets: source everywhere but the drain of each unit
    set columns [lrepeat [expr {$fingers + 1}] S]
    foreach device $order index [lsearch -all $order *] {
        lset columns [expr {$dummies + 2 * $index + 1}] $device
    }
    set first [expr {$dummies + 1}]
    set last  [expr {$dummies + 2 * $units}]

    set diffend [expr {$half + [rule licon.diff.dir]}]
    set bus1    -0.80
    set bus2    -0.40
    set track0  [expr {$w + 0.80}]
    set trackp  0.50
    set top     [expr {$track0 + [llength $drains] * $trackp + 0.13}]
    set xmax    [expr {$fingers * $pitch}]

    # diffusion and gates
    paint $diff [expr {-$diffend}] 0 [expr {$xmax + $diffend}] $w
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        set gx [expr {($finger - 1) * $pitch + $half + [rule licon.gate]}]
        paint $gatel $gx 0 [expr {$gx + $l}] $w
        if {$finger >= $first && $finger <= $last} {
            paint poly $gx [expr {-[rule poly.overhang]}] [expr {$gx + $l}] 0
            paint poly $gx $w [expr {$gx + $l}] [expr {$w + 0.41}]
            continue
        }

        # dummy gate tied to the source bus
        set gc [expr {$gx + $l / 2.0}]
        set padx [expr {max($l / 2.0, $half + [rule licon.poly])}]
        set bc [expr {($bus1 + $bus2) / 2.0}]
        paint poly $gx $w [expr {$gx + $l}] [expr {$w + [rule poly.overhang]}]
        paint poly $gx [expr {$bc + $half}] [expr {$gx + $l}] 0
        paint poly [expr {$gc - $padx}] [expr {$bc - $half - [rule licon.poly.dir]}] \
            [expr {$gc + $padx}] [expr {$bc + $half + [rule licon.poly]}]
        paint pc [expr {$gc - $half}] [expr {$bc - $half}] [expr {$gc + $half}] [expr {$bc + $half}]
        paint locali [expr {$gc - $half}] [expr {$bc - $half - [rule li.licon.dir]}] \
            [expr {$gc + $half}] [expr {$bc + $half + [rule li.licon.dir]}]
        paint viali [expr {$gc - $half}] [expr {$bc - $half}] [expr {$gc + $half}] [expr {$bc + $half}]
    }

    # gate strip across the active fingers
    set gx1 [expr {($first - 1) * $pitch + $half + [rule licon.gate]}]
    set gx2 [expr {($last - 1) * $pitch + $half + [rule licon.gate] + $l}]
    set py1 [expr {$w + [rule [expr {[device $type kind] eq "p" ? "pc.pdiff" : "pc.diff"}]]}]
    set py2 [expr {$py1 + $cut}]
    paint poly $gx1 [expr {$py1 - [rule licon.poly]}] $gx2 [expr {$py2 + [rule licon.poly]}]
    paint pc [expr {$gx1 + [rule licon.poly.dir]}] $py1 [expr {$gx2 - [rule licon.poly.dir]}] $py2
    set gatex [expr {($first - 1) * $pitch}]
    paint locali [expr {$gatex - $half}] $py1 [expr {$gx2}] $py2
    paint viali [expr {$gatex - $half}] $py1 [expr {$gatex + $half}] $py2
    set pad [expr {$half + [rule m1.mcon.dir]}]
    paint metal1 [expr {$gatex - $pad}] [expr {$py1 - [rule m1.mcon]}] \
        [expr {$gatex + $pad}] [expr {$track0 + 0.16}]
    via1_at $gatex $track0

    # source and drain columns
    foreach net $columns index [lsearch -all $columns *] {
        set cx [expr {$index * $pitch}]
        set diffy1 [rule licon.diff.dir]
        set diffy2 [expr {$w - [rule licon.diff.dir]}]
        paint $contact [expr {$cx - $half}] $diffy1 [expr {$cx + $half}] $diffy2
        paint locali [expr {$cx - $half}] [expr {$diffy1 - [rule li.licon.dir]}] \
            [expr {$cx + $half}] [expr {$diffy2 + [rule li.licon.dir]}]
        paint viali [expr {$cx - $half}] $diffy1 [expr {$cx + $half}] $diffy2
        if {$net eq "S"} {
            paint metal1 [expr {$cx - $metal / 2.0}] $bus1 [expr {$cx + $metal / 2.0}] $w
        } else {
            set ty [expr {$track0 + ($net + 1) * $trackp}]
            paint metal1 [expr {$cx - $metal / 2.0}] 0 [expr {$cx + $metal / 2.0}] [expr {$ty + 0.16}]
            via1_at $cx $ty
        }
    }

    # source bus and tracks
    set xa [expr {-$metal / 2.0}]
    set xb [expr {$xmax + $metal / 2.0}]
    set terminals [dict create source [terminal $source metal1 [paint metal1 $xa $bus1 $xb $bus2]]]
    set rect [paint metal2 $xa [expr {$track0 - 0.13}] $xb [expr {$track0 + 0.13}]]
    dict set terminals gate [terminal $gate metal2 $rect]
    foreach net $drains index [lsearch -all $drains *] {
        set ty [expr {$track0 + ($index + 1) * $trackp}]
        set rect [paint metal2 $xa [expr {$ty - 0.13}] $xb [expr {$ty + 0.13}]]
        dict set terminals $net [terminal $net metal2 $rect]
    }

    set bbox [list [snap [expr {-$diffend}]] [snap $bus1] [snap [expr {$xmax + $diffend}]] [snap $top]]
    return [dict create terminals $terminals bbox $bbox order $order pitch $pitch fingers $fingers]
}
