* ------------------------------------------------------------------------------
* fc_recycling_cgm.spice : recycling folded cascode for cgm_bias
* ------------------------------------------------------------------------------

.subckt fc_recycling_cgm inp inn out vdda vss vbp vcn vcp

* tail of 4/1 units, the reference device of cgm_bias, and split input pair
Xtail   tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail02 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail03 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail04 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail05 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail06 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail07 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail08 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail09 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xin1    fold1  inp    tail  tail sky130_fd_pr__pfet_01v8 w=40   l=0.25
Xin1x   cross1 inp    tail  tail sky130_fd_pr__pfet_01v8 w=40   l=0.25
Xin2    fold2  inn    tail  tail sky130_fd_pr__pfet_01v8 w=40   l=0.25
Xin2x   cross2 inn    tail  tail sky130_fd_pr__pfet_01v8 w=40   l=0.25

* recycling mirrors, 1:3
* Each mirror takes its current from one side and sinks it at the other
* side's folding node, so the small-signal currents of the two halves add.
* The outputs repeat the 8/0.5 diode, because a single 24/0.5 device falls in
* another model bin and mirrors 3.54 times at ss, -40 C.
Xrc1    cross1 cross1 vss   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5
Xrs1a   fold2  cross1 vss   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5
Xrs1b   fold2  cross1 vss   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5
Xrs1c   fold2  cross1 vss   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5
Xrc2    cross2 cross2 vss   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5
Xrs2a   fold1  cross2 vss   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5
Xrs2b   fold1  cross2 vss   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5
Xrs2c   fold1  cross2 vss   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5

* cascodes
Xcn1    diode  vcn    fold1 vss  sky130_fd_pr__nfet_01v8 w=10   l=0.5
Xcn2    out    vcn    fold2 vss  sky130_fd_pr__nfet_01v8 w=10   l=0.5
Xcp1    diode  vcp    top1  vdda sky130_fd_pr__pfet_01v8 w=48   l=0.5
Xcp2    out    vcp    top2  vdda sky130_fd_pr__pfet_01v8 w=48   l=0.5

* output mirror
* Both mirrors have 0.5 um gates, because at 1 um their gate poles left 31
* degrees of phase margin in the integration phase.
Xtop1   top1   diode  vdda  vdda sky130_fd_pr__pfet_01v8 w=24   l=0.5
Xtop2   top2   diode  vdda  vdda sky130_fd_pr__pfet_01v8 w=24   l=0.5

.ends fc_recycling_cgm
