* pair_p44 schematic
* ------------------------------------------------------------------------------
* pair_p44.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* Common-centroid pfet_01v8 pair, 16 fingers a side of W = 2.5 um, L = 0.5 um,
* four rows of ABBA and BAAB, well tied to the tail

.subckt pair_p44 tail ga gb da db
XA1 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA2 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA3 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA4 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA5 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA6 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA7 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA8 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA9 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA10 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA11 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA12 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA13 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA14 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA15 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XA16 da ga tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB1 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB2 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB3 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB4 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB5 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB6 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB7 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB8 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB9 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB10 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB11 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB12 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB13 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB14 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB15 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XB16 db gb tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD1 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD2 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD3 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD4 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD5 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD6 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD7 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD8 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD9 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD10 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD11 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD12 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD13 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD14 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD15 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD16 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD17 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD18 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD19 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD20 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD21 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD22 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD23 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD24 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD25 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD26 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD27 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XD28 tail tail tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
.ends
