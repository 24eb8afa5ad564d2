* caps_14 schematic
* ------------------------------------------------------------------------------
* caps_14.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* Common-centroid 1:4 cap_mim_m3_1 array, 10 x 10 um units, 20 dummies

.subckt caps_14 ta ba tb bb shield
XA1 ta ba sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB1 tb bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB2 tb bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB3 tb bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB4 tb bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD1 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD2 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD3 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD4 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD5 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD6 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD7 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD8 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD9 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD10 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD11 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD12 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD13 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD14 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD15 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD16 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD17 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD18 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD19 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD20 shield shield sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
