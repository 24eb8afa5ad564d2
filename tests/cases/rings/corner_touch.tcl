# ------------------------------------------------------------------------------
# corner_touch.tcl : p+ ring closed only by a diagonal corner touch
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start corner_touch
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2

# The lower left corner square goes, so the bottom and left sides meet
# only at the point (x1, y1).
case::erase {psubdiff locali metal1} $X1 $Y1 $x1 $y1
case::save corner_touch
