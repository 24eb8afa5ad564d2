# ------------------------------------------------------------------------------
# island.tcl : pfet row on an n-well island in its ring
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# A loop 0.1 um wide is cut from the n-well between the row and the ring.
case::start island
set box [case::row $case::pfet]
set ring [case::ring n $box]
lassign [wigsettle::grown $box 0.25] u1 v1 u2 v2
lassign [wigsettle::grown $box 0.15] w1 z1 w2 z2
case::erase nwell $u1 $v1 $u2 $z1
case::erase nwell $u1 $z2 $u2 $v2
case::erase nwell $u1 $v1 $w1 $v2
case::erase nwell $w2 $v1 $u2 $v2
case::save island
