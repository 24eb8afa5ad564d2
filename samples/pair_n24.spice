* pair_n24 schematic
* ------------------------------------------------------------------------------
* pair_n24.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* Common-centroid nfet_01v8 pair, 8 fingers a side of W = 2 um, L = 0.5 um,
* ABBA over BAAB, in the substrate

.subckt pair_n24 tail ga gb da db vss
XA1 da ga tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA2 da ga tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA3 da ga tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA4 da ga tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA5 da ga tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA6 da ga tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA7 da ga tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA8 da ga tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB1 db gb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB2 db gb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB3 db gb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB4 db gb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB5 db gb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB6 db gb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB7 db gb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB8 db gb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD1 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD2 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD3 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD4 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD5 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD6 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD7 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD8 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD9 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD10 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD11 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD12 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD13 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD14 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD15 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD16 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD17 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD18 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD19 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD20 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD21 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD22 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD23 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD24 tail tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
