# ------------------------------------------------------------------------------
# inner_net_apart.tcl : n+ ring on an inner net apart from its label
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# The label of nw sits on a pad that no strap joins to the ring.
case::start inner_net_apart
set drawn [case::strapped_ring $case::pfet n nw]
lassign [dict get $drawn strap] x1 y1 x2 y2
case::erase metal2 $x1 $y1 $x2 $y2
case::label nw [dict get $drawn pad]
case::save inner_net_apart
