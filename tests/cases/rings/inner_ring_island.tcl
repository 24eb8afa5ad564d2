# ------------------------------------------------------------------------------
# inner_ring_island.tcl : pfet on a well island holding a second ring
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# The well under the pfet and the small ring is cut from the outer ring by a
# loop 0.1 um wide. The small ring ties the island but does not enclose the
# pfet, so the pfet fails.
case::start inner_ring_island
case::transistor pfet pdiff 0 1.0 0.5
wigsettle::ring kind n box {2.0 0.0 2.5 0.5} net vdd
case::tie [wigsettle::ring kind n box {-0.8 -0.8 3.8 1.8} net vdd]
case::erase nwell -0.7 -0.7 3.7 -0.6
case::erase nwell -0.7 1.6 3.7 1.7
case::erase nwell -0.7 -0.7 -0.6 1.7
case::erase nwell 3.6 -0.7 3.7 1.7
case::save inner_ring_island
