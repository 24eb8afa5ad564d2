* res_xhigh_4 schematic, one dummy left out
* ------------------------------------------------------------------------------
* dummy_left_out.spice : res_xhigh_4 with a single dummy
* ------------------------------------------------------------------------------

.subckt res_xhigh_4 a b vss
XR1 a n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XR2 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XR3 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XR4 n3 b vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XD1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=8
.ends
