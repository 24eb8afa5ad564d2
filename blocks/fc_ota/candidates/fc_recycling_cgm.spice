* ------------------------------------------------------------------------------
* fc_recycling_cgm.spice : recycling folded cascode for cgm_bias
* ------------------------------------------------------------------------------

.subckt fc_recycling_cgm inp inn out vdda vss vbp vcn vcp

* tail of 10/1 fingers, the reference finger of cgm_bias, and split input pair
Xtail   tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail02 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail03 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail04 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail05 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail06 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail07 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail08 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail09 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail10 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail11 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail12 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail13 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail14 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail15 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail16 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail17 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail18 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail19 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail20 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail21 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail22 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail23 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail24 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail25 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail26 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail27 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail28 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail29 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail30 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail31 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail32 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail33 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail34 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail35 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail36 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail37 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail38 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail39 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail40 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail41 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail42 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail43 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail44 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail45 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail46 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail47 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail48 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail49 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail50 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail51 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail52 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail53 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail54 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail55 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail56 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail57 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail58 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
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
