* ring_n_small schematic
* ------------------------------------------------------------------------------
* ring_n_small.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* n-well tap ring around a pfet_01v8, 2 fingers of W = 1 um, L = 0.15 um

.subckt ring_n_small s g d vdd
XM1 d g s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM2 d g s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
