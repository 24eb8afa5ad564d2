* res_xhigh_4 schematic, XR2 of the next kit width
* ------------------------------------------------------------------------------
* next_width.spice : res_xhigh_4 with one segment 1.41 um wide
* ------------------------------------------------------------------------------

.subckt res_xhigh_4 a b vss
XR1 a n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XR2 n1 n2 vss sky130_fd_pr__res_xhigh_po_1p41 l=8
XR3 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XR4 n3 b vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XD1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XD2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=8
.ends
