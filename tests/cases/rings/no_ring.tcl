# ------------------------------------------------------------------------------
# no_ring.tcl : nfet row with no ring, w 1.5 and l 0.5
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start no_ring
case::row $case::nfet 1.5 0.5
case::save no_ring
