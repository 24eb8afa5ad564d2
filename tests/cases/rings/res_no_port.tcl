# ------------------------------------------------------------------------------
# res_no_port.tcl : polyres with its ring pin left out
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start res_no_port
case::pins [wigsettle::polyres kind res_xhigh_po w 0.69 l 4 segments 2] {vss}
case::save res_no_port
