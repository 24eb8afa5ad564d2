# ------------------------------------------------------------------------------
# wrong_kind.tcl : pfet row in its n-well inside a p+ ring
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# An n ring around an nfet cannot be drawn, because Magic turns the nfet
# into a pfet under the ring's n-well. The wrong kind is drawn the other way.
case::start wrong_kind
set box [case::row $case::pfet]
lassign $box x1 y1 x2 y2
wigsettle::paint nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
case::ring p $box
case::save wrong_kind
