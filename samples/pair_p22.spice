* pair_p22 schematic
* ------------------------------------------------------------------------------
* pair_p22.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* Common-centroid pfet_01v8 pair, 4 fingers a side of W = 1 um, L = 0.15 um,
* AB over BA, well tied to the supply

.subckt pair_p22 tail ga gb da db vdd
XA1 da ga tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XA2 da ga tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XA3 da ga tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XA4 da ga tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XB1 db gb tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XB2 db gb tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XB3 db gb tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XB4 db gb tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD1 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD2 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD3 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD4 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD5 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD6 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD7 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD8 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD9 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD10 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD11 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD12 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD13 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD14 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD15 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD16 tail tail tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
