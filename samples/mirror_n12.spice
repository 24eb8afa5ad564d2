* mirror_n12 schematic
* ------------------------------------------------------------------------------
* mirror_n12.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* Interdigitated 1:2 nfet_01v8 mirror on a source node vs1 above the
* substrate, W = 2 um, L = 1 um a finger; the bodies and the ring are on vss

.subckt mirror_n12 vs1 g da db vss
XA1 da g vs1 vss sky130_fd_pr__nfet_01v8 w=2 l=1
XA2 da g vs1 vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB1 db g vs1 vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB2 db g vs1 vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB3 db g vs1 vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB4 db g vs1 vss sky130_fd_pr__nfet_01v8 w=2 l=1
XD1 vs1 vs1 vs1 vss sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 vs1 vs1 vs1 vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
