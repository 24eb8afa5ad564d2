* mirror_n14 schematic
* ------------------------------------------------------------------------------
* mirror_n14.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* Interdigitated 1:4 nfet_01v8 mirror, W = 2 um, L = 1 um a finger

.subckt mirror_n14 vss g da db
XA1 da g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XA2 da g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB1 db g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB2 db g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB3 db g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB4 db g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB5 db g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB6 db g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB7 db g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XB8 db g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
