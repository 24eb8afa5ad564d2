* caps_142 schematic
* ------------------------------------------------------------------------------
* caps_142.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* Integrator array of 1, 4 and 2 cap_mim_m3_1 units (C1, Co, Cn), 15.66 x 15.66 um, 18 dummies

.subckt caps_142 t1 b1 to bo tn bn shield
XC1 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCO1 to bo sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCO2 to bo sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCO3 to bo sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCO4 to bo sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN1 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN2 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD1 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD2 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD3 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD4 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD5 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD6 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD7 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD8 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD9 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD10 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD11 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD12 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD13 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD14 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD15 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD16 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD17 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XD18 shield shield sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends
