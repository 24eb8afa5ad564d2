* res_high_2 schematic
* ------------------------------------------------------------------------------
* res_high_2.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* Two res_high_po segments of W = 0.69 um, L = 4 um in series, a dummy at each end

.subckt res_high_2 a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po_0p69 l=4
XR2 n1 b vss sky130_fd_pr__res_high_po_0p69 l=4
XD1 vss vss vss sky130_fd_pr__res_high_po_0p69 l=4
XD2 vss vss vss sky130_fd_pr__res_high_po_0p69 l=4
.ends
