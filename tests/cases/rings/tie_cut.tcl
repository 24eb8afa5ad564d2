# ------------------------------------------------------------------------------
# tie_cut.tcl : p+ ring whose metal2 strap to its port is cut
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# 0.5 um of the strap is erased halfway between the ring and the pad.
case::start tie_cut
set drawn [case::strapped_ring $case::nfet p vss]
wigsettle::pin vss metal1 [dict get $drawn pad]
lassign [dict get $drawn strap] x1 y1 x2 y2
set middle [expr {($y1 + $y2) / 2.0}]
case::erase metal2 $x1 [expr {$middle - 0.25}] $x2 [expr {$middle + 0.25}]
case::save tie_cut
