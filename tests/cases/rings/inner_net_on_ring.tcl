# ------------------------------------------------------------------------------
# inner_net_on_ring.tcl : n+ ring on an inner net labelled on itself only
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# The only label of nw lies on the ring's bottom side, which names the ring
# but ties it to nothing.
case::start inner_net_on_ring
set ring [wigsettle::guard n [case::row $case::pfet] 0.34 nw]
case::label nw [dict get $ring terminals bottom box]
case::save inner_net_on_ring
