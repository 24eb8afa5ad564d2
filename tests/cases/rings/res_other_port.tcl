# ------------------------------------------------------------------------------
# res_other_port.tcl : polyres whose ring carries a port of another net
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# The ring is declared on vss, its bulk net, but its port is named sub.
case::start res_other_port
set drawn [wigsettle::polyres kind res_xhigh_po w 0.69 l 4 segments 2]
case::pins $drawn {vss}
wigsettle::pin sub metal1 [dict get $drawn terminals ring box]
case::save res_other_port
