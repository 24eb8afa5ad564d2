# ------------------------------------------------------------------------------
# side_gap.tcl : p+ ring with its right side cut
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start side_gap
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2

# across the right side, through tap, contacts, li and metal1
set middle [expr {($y1 + $y2) / 2.0}]
case::erase {psc viali psubdiff locali metal1} $x2 [expr {$middle - 0.1}] $X2 [expr {$middle + 0.1}]
case::save side_gap
