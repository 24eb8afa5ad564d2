* res_xhigh_4 schematic, XR3 1 % longer
* ------------------------------------------------------------------------------
* one_longer.spice : res_xhigh_4 with one segment of 8.08 um
* ------------------------------------------------------------------------------

.subckt res_xhigh_4 a b vss
XR1 a n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XR2 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XR3 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=8.08
XR4 n3 b vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XD1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XD2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=8
.ends
