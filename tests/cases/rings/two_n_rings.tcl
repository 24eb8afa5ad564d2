# ------------------------------------------------------------------------------
# two_n_rings.tcl : pfet in an n+ ring holding a second ring
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# The small ring beside the pfet lies in its well but does not enclose it.
# The outer ring does, so the pfet passes.
case::start two_n_rings
case::transistor pfet pdiff 0 1.0 0.5
wigsettle::ring kind n box {2.0 0.0 2.5 0.5} net vdd
case::tie [wigsettle::ring kind n box {-0.8 -0.8 3.8 1.8} net vdd]
case::save two_n_rings
