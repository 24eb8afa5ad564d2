* res_xhigh_1 schematic
* ------------------------------------------------------------------------------
* res_xhigh_1.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* One res_xhigh_po segment of W = 1.41 um, L = 10 um, a dummy at each end

.subckt res_xhigh_1 a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=10
XD1 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=10
XD2 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=10
.ends
