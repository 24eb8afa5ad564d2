# ------------------------------------------------------------------------------
# tap_cut.tcl : p+ ring with tap cut one grid step across
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# A cut of 0.005 um across the right side through tap and tap contact only;
# li, vias and metal1 stay whole.
case::start tap_cut
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2
set middle [wigsettle::snap [expr {($y1 + $y2) / 2.0}]]
case::uncontact psc $x2 $middle $X2 [expr {$middle + 0.005}]
case::erase psubdiff $x2 $middle $X2 [expr {$middle + 0.005}]
case::save tap_cut
