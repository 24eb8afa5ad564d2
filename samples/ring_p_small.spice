* ring_p_small schematic
* ------------------------------------------------------------------------------
* ring_p_small.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* p+ tap ring around an nfet_01v8, 2 fingers of W = 1 um, L = 0.15 um

.subckt ring_p_small s g d vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
