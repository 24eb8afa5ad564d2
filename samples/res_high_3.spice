* res_high_3 schematic
* ------------------------------------------------------------------------------
* res_high_3.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* Three res_high_po segments of W = 2.85 um, L = 6 um in series, two dummies at each end

.subckt res_high_3 a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po_2p85 l=6
XR2 n1 n2 vss sky130_fd_pr__res_high_po_2p85 l=6
XR3 n2 b vss sky130_fd_pr__res_high_po_2p85 l=6
XD1 vss vss vss sky130_fd_pr__res_high_po_2p85 l=6
XD2 vss vss vss sky130_fd_pr__res_high_po_2p85 l=6
XD3 vss vss vss sky130_fd_pr__res_high_po_2p85 l=6
XD4 vss vss vss sky130_fd_pr__res_high_po_2p85 l=6
.ends
