# ------------------------------------------------------------------------------
# bare_side.tcl : p+ ring whose right side has no contacts
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# The right side is 3.91 um long, so its middle lies more than half the
# contact gap from the contacts of the top and bottom sides.
case::start bare_side
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2
case::uncontact {psc viali} $x2 $y1 $X2 $y2
case::save bare_side
