* pair_p212 schematic
* ------------------------------------------------------------------------------
* pair_p212.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* Common-centroid pfet_01v8 pair of low-noise size, 24 fingers a side of
* W = 6 um, L = 1 um, two rows of twelve units, well tied to the tail

.subckt pair_p212 tail ga gb da db
XA1 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA2 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA3 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA4 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA5 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA6 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA7 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA8 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA9 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA10 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA11 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA12 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA13 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA14 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA15 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA16 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA17 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA18 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA19 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA20 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA21 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA22 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA23 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XA24 da ga tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB1 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB2 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB3 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB4 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB5 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB6 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB7 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB8 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB9 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB10 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB11 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB12 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB13 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB14 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB15 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB16 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB17 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB18 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB19 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB20 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB21 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB22 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB23 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XB24 db gb tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD1 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD2 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD3 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD4 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD5 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD6 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD7 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD8 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD9 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD10 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD11 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD12 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD13 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD14 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD15 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD16 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD17 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD18 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD19 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD20 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD21 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD22 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD23 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD24 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD25 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD26 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD27 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD28 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD29 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD30 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD31 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD32 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD33 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD34 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD35 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD36 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD37 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD38 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD39 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD40 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD41 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD42 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD43 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD44 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD45 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD46 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD47 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD48 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD49 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD50 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD51 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD52 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD53 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD54 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD55 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
XD56 tail tail tail tail sky130_fd_pr__pfet_01v8 w=6 l=1
.ends
