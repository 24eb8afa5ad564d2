* tgate_large schematic
* ------------------------------------------------------------------------------
* tgate_large.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* CMOS transmission gate, 4 fingers of nfet W = 2 um and pfet W = 4 um,
* L = 0.15 um, with 2-finger dummies on b, drain and source shorted

.subckt tgate_large a b clk clkb vss vdd
XN1 a clk b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XN2 a clk b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XN3 a clk b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XN4 a clk b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XND1 b clkb b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XND2 b clkb b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XP1 a clkb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XP2 a clkb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XP3 a clkb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XP4 a clkb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XPD1 b clk b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XPD2 b clk b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends
