* mirror_p11 schematic
* ------------------------------------------------------------------------------
* mirror_p11.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* Interdigitated 1:1 pfet_01v8 mirror in ABBA, W = 4 um, L = 0.5 um a finger

.subckt mirror_p11 vdd g da db
XA1 da g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XA2 da g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XA3 da g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XA4 da g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XB1 db g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XB2 db g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XB3 db g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XB4 db g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
.ends
