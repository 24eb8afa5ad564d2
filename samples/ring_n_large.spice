* ring_n_large schematic
* ------------------------------------------------------------------------------
* ring_n_large.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* n-well tap ring around a pfet_01v8, 4 fingers of W = 5 um, L = 0.5 um

.subckt ring_n_large s g d vdd
XM1 d g s vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XM2 d g s vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XM3 d g s vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XM4 d g s vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
.ends
