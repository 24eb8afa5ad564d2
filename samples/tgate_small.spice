* tgate_small schematic
* ------------------------------------------------------------------------------
* tgate_small.spice : sample cell schematic, drawn apart from the layout
* ------------------------------------------------------------------------------
* CMOS transmission gate, 2 fingers of nfet W = 1 um and pfet W = 2 um,
* L = 0.15 um, with 1-finger dummies on b, drain and source shorted

.subckt tgate_small a b clk clkb vss vdd
XN1 a clk b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN2 a clk b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XND1 b clkb b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 a clkb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP2 a clkb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPD1 b clk b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
