# ------------------------------------------------------------------------------
# p_ring.tcl : nfet row inside a closed p+ ring
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start p_ring
case::ring p [case::row $case::nfet]
case::save p_ring
