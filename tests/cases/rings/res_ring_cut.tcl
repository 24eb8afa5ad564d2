# ------------------------------------------------------------------------------
# res_ring_cut.tcl : polyres with the left side of its ring cut
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# The cut stays within the ring's width, so the dummies' metal1 that meets
# the ring's inner edge is left whole.
case::start res_ring_cut
set drawn [wigsettle::polyres kind res_high_po w 0.69 l 4 segments 2]
case::pins $drawn
lassign [dict get $drawn bbox] X1 Y1 X2 Y2
set middle [expr {($Y1 + $Y2) / 2.0}]
case::erase {psc viali psubdiff locali metal1} $X1 [expr {$middle - 0.1}] [expr {$X1 + 0.34}] [expr {$middle + 0.1}]
case::save res_ring_cut
