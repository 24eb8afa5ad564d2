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

# Ring at the generators' clearance; returns inner and outer boxes.
proc case::ring {kind box} {
    set guard [wigsettle::guard $kind $box 0.34 [expr {$kind eq "p" ? "vss" : "vdd"}]]
    return [dict create inner [dict get $guard inner] outer [dict get $guard bbox]]
}

proc case::erase {layers x1 y1 x2 y2} {
    set values [lmap value [list $x1 $y1 $x2 $y2] {wigsettle::snap $value}]
    lassign $values x1 y1 x2 y2
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
    foreach layer $layers {
        magic::erase $layer
    }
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
