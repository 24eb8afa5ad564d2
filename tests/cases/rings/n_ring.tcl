# ------------------------------------------------------------------------------
# n_ring.tcl : pfet row inside a closed n+ ring and n-well
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start n_ring
case::ring n [case::row $case::pfet]
case::save n_ring
