# ------------------------------------------------------------------------------
# res_no_ring.tcl : res_xhigh_po body and heads with no ring
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start res_no_ring
wigsettle::paint uhrpoly 0 0 1.41 9.84
wigsettle::paint xpc 0 -2.16 1.41 0
wigsettle::paint xpc 0 9.84 1.41 12.0
case::save res_no_ring
