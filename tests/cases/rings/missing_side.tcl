# ------------------------------------------------------------------------------
# missing_side.tcl : p+ ring without its right side
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start missing_side
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2
case::erase {psc viali psubdiff locali metal1} $x2 $Y1 $X2 $Y2
case::save missing_side
