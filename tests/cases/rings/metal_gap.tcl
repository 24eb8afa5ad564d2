# ------------------------------------------------------------------------------
# metal_gap.tcl : p+ ring with metal1 cut across one side
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start metal_gap
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2

# metal1 and its contacts only; tap, tap contacts and li stay
set middle [expr {($y1 + $y2) / 2.0}]
case::erase {viali metal1} $x2 [expr {$middle - 0.1}] $X2 [expr {$middle + 0.1}]
case::save metal_gap
