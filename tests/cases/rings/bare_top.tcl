# ------------------------------------------------------------------------------
# bare_top.tcl : p+ ring whose short top side has no contacts
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# The top side is only 2.5 um long, but the run from the contacts of one
# side to those of the other turns two corners on the way.
case::start bare_top
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2
case::uncontact {psc viali} $X1 $y2 $X2 $Y2
case::save bare_top
