# ------------------------------------------------------------------------------
# mirror.tcl : interdigitated current mirror in one row
# ------------------------------------------------------------------------------

# Unit order along the row. Each unit is two fingers around one drain. Where
# more than one count is odd the counts are doubled, so that the order can be
# symmetric (1:1 becomes ABBA).
proc wigsettle::mirror_order {counts} {
    set odd 0
    foreach count $counts {
        incr odd [expr {$count % 2}]
    }
    if {$odd > 1} {
        set doubled {}
        foreach count $counts {
            lappend doubled [expr {2 * $count}]
        }
        set counts $doubled
    }

    set halves {}
    set centre {}
    foreach count $counts index [lsearch -all $counts *] {
        lappend halves [expr {$count / 2}]
        if {$count % 2} {
            set centre $index
        }
    }

    set half [spread $halves]
    return [concat $half $centre [lreverse $half]]
}

# Sequence of indices holding each index as often as wanted, spread evenly:
# every step takes the index furthest behind its share.
proc wigsettle::spread {wanted} {
    set total [tcl::mathop::+ {*}$wanted]
    set sequence {}
    set placed [lrepeat [llength $wanted] 0]
    for {set position 1} {$position <= $total} {incr position} {
        set best -1
        set most -1e9
        foreach want $wanted index [lsearch -all $wanted *] {
            set deficit [expr {double($want) * $position / $total - [lindex $placed $index]}]
            if {[lindex $placed $index] < $want && $deficit > $most + 1e-9} {
                set most $deficit
                set best $index
            }
        }
        lappend sequence $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $sequence
}

proc wigsettle::mirror {args} {
    set p [parameters mirror {
        {type    device  -}
        {w       length  -}
        {l       length  -}
        {ratio   counts  -}
        {dummies dummies 1}
        {fill    dummies 0}
        {gate    net     g}
        {source  net     -}
        {drains  nets    -}
        {well    tie     -}
        {supply  net     -}
        {ring    ring    0.34}
    } [mos_defaults [mirror_defaults $args]]]
    dict with p {}
    set kind [device $type kind]

    size_check mirror $type w $w l $l
    if {[llength $drains] != [llength $ratio]} {
        error "wigsettle mirror: parameter drains names [llength $drains] nets for [llength $ratio] devices"
    }
    body_check mirror $kind $well
    distinct_nets mirror $p {gate source drains supply} {{source supply}}
    set body [expr {$well eq "source" ? $source : $supply}]

    set row [row mirror $type $w $l [mirror_order $ratio] $dummies $gate $source $drains $fill]
    set terminals [dict get $row terminals]

    # guard ring, strapped to the source bus when it taps the source
    set guard [guard [ring_kind $type] [dict get $row bbox] $ring $body]
    if {$body eq $source} {
        lassign [dict get $terminals $source box] bx1 by1 bx2 by2
        paint metal1 $bx1 [lindex [dict get $guard inner] 1] $bx2 $by1
    }
    dict set terminals ring [dict get $guard terminals bottom]

    return [dict create terminals $terminals bbox [dict get $guard bbox] \
        order [dict get $row order] pitch [dict get $row pitch] fingers [dict get $row fingers]]
}

proc wigsettle::mirror_defaults {arguments} {
    if {[llength $arguments] % 2 == 0 && [dict exists $arguments type] && ![dict exists $arguments source]} {
        dict set arguments source [expr {[string match *pfet* [dict get $arguments type]] ? "vdd" : "vss"}]
    }
    if {[llength $arguments] % 2 == 0 && [dict exists $arguments ratio] && ![dict exists $arguments drains]} {
        set names {}
        catch {
            for {set index 1} {$index <= [llength [dict get $arguments ratio]]} {incr index} {
                lappend names d$index
            }
        }
        dict set arguments drains $names
    }
    return $arguments
}
