# ------------------------------------------------------------------------------
# gap_at_limit.tcl : p+ ring with a 2.000 um run without contacts
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start gap_at_limit
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2
set start [expr {$y1 + 0.8}]
case::uncontact {psc viali} $x2 $start $X2 [expr {$start + 2.0}]
case::save gap_at_limit
