* ring_p_large schematic
* ------------------------------------------------------------------------------
* ring_p_large.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* p+ tap ring around an nfet_01v8, 4 fingers of W = 5 um, L = 0.5 um

.subckt ring_p_large s g d vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
XM2 d g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
XM3 d g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
XM4 d g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
.ends
