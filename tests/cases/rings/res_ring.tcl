# ------------------------------------------------------------------------------
# res_ring.tcl : polyres in its own p+ ring, with its pins
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start res_ring
case::pins [wigsettle::polyres kind res_xhigh_po w 0.69 l 4 segments 2]
case::save res_ring
