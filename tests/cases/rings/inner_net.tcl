# ------------------------------------------------------------------------------
# inner_net.tcl : n+ ring on an inner net joined to a label of it
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# The ring is declared on nw, which is no port. A plain label of nw on the
# pad below the ring is reached through the strap.
case::start inner_net
set drawn [case::strapped_ring $case::pfet n nw]
case::label nw [dict get $drawn pad]
case::save inner_net
