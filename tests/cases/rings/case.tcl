# ------------------------------------------------------------------------------
# case.tcl : drawing helpers for the ring check cases
# ------------------------------------------------------------------------------
package require wigsettle

namespace eval case {
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
}

proc case::start {name} {
    magic::drc off
    magic::load $name -silent
}

# One unit of two fingers, no dummies; returns the row's box.
proc case::row {type {w 1.0} {l 0.15}} {
    set row [wigsettle::row case $type $w $l {0} 0 g s {d}]
    return [dict get $row bbox]
}

# One gate finger with its diffusion and poly ends, drawn by hand.
proc case::transistor {gate diff x w l} {
    wigsettle::paint $diff [expr {$x - 0.3}] 0 [expr {$x + $l + 0.3}] $w
    wigsettle::paint $gate $x 0 [expr {$x + $l}] $w
    wigsettle::paint poly $x -0.13 [expr {$x + $l}] 0
    wigsettle::paint poly $x $w [expr {$x + $l}] [expr {$w + 0.13}]
}

# Ring at the generators' clearance with a port of its net; returns inner
# and outer boxes.
proc case::ring {kind box} {
    set guard [wigsettle::guard $kind $box 0.34 [expr {$kind eq "p" ? "vss" : "vdd"}]]
    case::tie $guard
    return [dict create inner [dict get $guard inner] outer [dict get $guard bbox]]
}

# Port of a ring's net, or of the net given, on the ring's bottom side
proc case::tie {ring {net ""}} {
    set side [dict get $ring terminals bottom]
    if {$net eq ""} {
        set net [dict get $side net]
    }
    wigsettle::pin $net metal1 [dict get $side box]
}

# Ports of a generator's terminals, one for each net as the sample cells
# have them, leaving out the nets named
proc case::pins {result {left_out {}}} {
    set done $left_out
    dict for {key terminal} [dict get $result terminals] {
        set net [dict get $terminal net]
        if {$net ni $done} {
            lappend done $net
            wigsettle::pin $net [dict get $terminal layer] [dict get $terminal box]
        }
    }
}

# Metal1 pad with a via1 at its centre
proc case::pad {x y} {
    wigsettle::paint metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    wigsettle::via1_at $x $y
}

proc case::erase {layers x1 y1 x2 y2} {
    set values [lmap value [list $x1 $y1 $x2 $y2] {wigsettle::snap $value}]
    lassign $values x1 y1 x2 y2
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
    foreach layer $layers {
        magic::erase $layer
    }
}

# Plain label, no port, on metal1
proc case::label {net rect} {
    lassign [lmap value $rect {wigsettle::snap $value}] x1 y1 x2 y2
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
    magic::label $net FreeSans 0.1 0 0 0 c metal1
}

# Row of the given type in a ring of the given kind and net, with no port of
# its own. A metal2 strap joins a via on the ring's bottom side to a pad 3 um
# below the ring. Returns the strap and the pad.
proc case::strapped_ring {type kind net} {
    set ring [wigsettle::guard $kind [case::row $type] 0.34 $net]
    lassign [dict get $ring bbox] X1 Y1 X2 Y2
    set x [expr {$X1 + 0.5}]
    set y [expr {$Y1 + 0.17}]
    set pad_y [expr {$Y1 - 3.0}]
    wigsettle::via1_at $x $y
    case::pad $x $pad_y
    wigsettle::paint metal2 [expr {$x - 0.13}] $pad_y [expr {$x + 0.13}] $y
    return [dict create strap [list [expr {$x - 0.13}] $pad_y [expr {$x + 0.13}] $y] \
        pad [list [expr {$x - 0.3}] [expr {$pad_y - 0.3}] [expr {$x + 0.3}] [expr {$pad_y + 0.3}]] \
        ring $ring]
}

# Contacts in the box are erased; tap, li and metal1 stay.
proc case::uncontact {types x1 y1 x2 y2} {
    set values [lmap value [list $x1 $y1 $x2 $y2] {wigsettle::snap $value}]
    lassign $values x1 y1 x2 y2
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
    foreach type $types {
        magic::contact erase $type
    }
}

# Magic names a cell after the path it is saved to, so save from inside.
proc case::save {name} {
    set folder [lindex $::argv 0]
    if {$folder eq ""} {
        error "case $name: no output folder given"
    }
    file mkdir $folder
    set home [pwd]
    cd $folder
    magic::select top cell
    magic::save $name
    cd $home
}
