* res_xhigh_4 schematic, generic device
* ------------------------------------------------------------------------------
* generic_form.spice : res_xhigh_4 written with w= on the generic device
* ------------------------------------------------------------------------------

.subckt res_xhigh_4 a b vss
XR1 a n1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=8
XR2 n1 n2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=8
XR3 n2 n3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=8
XR4 n3 b vss sky130_fd_pr__res_xhigh_po w=0.69 l=8
XD1 vss vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=8
XD2 vss vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=8
.ends
