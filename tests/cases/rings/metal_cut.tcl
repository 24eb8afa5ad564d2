# ------------------------------------------------------------------------------
# metal_cut.tcl : p+ ring with metal1 cut one grid step across
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# A cut of 0.005 um across the bottom side, next to the inner corner where
# the side holds no contacts, through metal1 only.
case::start metal_cut
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2
set at [expr {$x1 + 0.05}]
case::erase metal1 $at $Y1 [expr {$at + 0.005}] $y1
case::save metal_cut
