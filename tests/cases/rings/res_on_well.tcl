# ------------------------------------------------------------------------------
# res_on_well.tcl : res_xhigh_po segment on n-well inside its p+ ring
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# The n-well covers the first segment, 1.19 um to 1.88 um across and
# 3.84 um long, with 0.1 um to spare, and lies wholly inside the ring.
case::start res_on_well
case::pins [wigsettle::polyres kind res_xhigh_po w 0.69 l 4 segments 2]
wigsettle::paint nwell 1.09 -0.1 1.98 3.94
case::save res_on_well
