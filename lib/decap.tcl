# ------------------------------------------------------------------------------
# decap.tcl : row of MOS decoupling fingers in a guard ring
# ------------------------------------------------------------------------------

# Every column sits on the rail bus, which is strapped to the ring, so the
# fingers are capacitors from the gate track to the rail. A pfet's well is
# the rail, an nfet's ring taps the substrate, so its rail is the substrate
# net.
proc wigsettle::decap {args} {
    set p [parameters decap {
        {type    device  -}
        {w       length  -}
        {l       length  -}
        {fingers count   -}
        {gate    net     -}
        {rail    net     -}
        {ring    ring    0.34}
    } $args]
    dict with p {}

    size_check decap $type w $w l $l
    distinct_nets decap $p {gate rail}

    # The gate strip is contacted between its ends, so a lone finger must be
    # long enough to hold the contact inside its poly.
    set least [expr {[rule licon.size] + 2 * [rule licon.poly.dir]}]
    if {$fingers == 1 && $l < $least} {
        error "wigsettle decap: parameter l = '$l' is below the $least um that the gate contact of a lone finger needs"
    }

    set columns [lrepeat [expr {$fingers + 1}] $rail]
    set gates [lrepeat $fingers $gate]
    set row [fingers decap $type $w $l $columns $gates $rail strip [list $gate]]
    set terminals [dict get $row terminals]

    # ring strapped to the rail bus
    set guard [guard [ring_kind $type] [dict get $row bbox] $ring $rail]
    lassign [dict get $terminals $rail box] bx1 by1 bx2 by2
    paint metal1 $bx1 [lindex [dict get $guard inner] 1] $bx2 $by1
    dict set terminals ring [dict get $guard terminals bottom]

    return [dict create terminals $terminals bbox [dict get $guard bbox] \
        pitch [dict get $row pitch] fingers [dict get $row fingers]]
}
