# ------------------------------------------------------------------------------
# tie_by_metal.tcl : nfet row in a p+ ring tied by metal2 to its port
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start tie_by_metal
set drawn [case::strapped_ring $case::nfet p vss]
wigsettle::pin vss metal1 [dict get $drawn pad]
case::save tie_by_metal
