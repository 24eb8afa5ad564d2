* res_xhigh_4 schematic, two 16 um segments
* ------------------------------------------------------------------------------
* two_segments.spice : res_xhigh_4 as two segments of the same total
* ------------------------------------------------------------------------------

.subckt res_xhigh_4 a b vss
XR1 a n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XR2 n1 b vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XD1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=8
XD2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=8
.ends
