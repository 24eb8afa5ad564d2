* ------------------------------------------------------------------------------
* fc_sre_cgm.spice : recycling folded cascode with slew boost
* ------------------------------------------------------------------------------

* The candidate as it stood with the former cgm_bias, whose reference was a
* 4/1 pfet, kept as a case of tests/test_check_sizing.tcl.

.subckt fc_sre_cgm inp inn out vdda vss vbp vcn vcp

* tail of 4/1 units, the reference device of cgm_bias, and split input pair
Xtail   tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail02 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail03 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail04 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail05 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail06 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail07 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xtail08 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xin1    fold1  inp    tail  tail sky130_fd_pr__pfet_01v8 w=40   l=0.25
Xin1x   cross1 inp    tail  tail sky130_fd_pr__pfet_01v8 w=40   l=0.25
Xin2    fold2  inn    tail  tail sky130_fd_pr__pfet_01v8 w=40   l=0.25
Xin2x   cross2 inn    tail  tail sky130_fd_pr__pfet_01v8 w=40   l=0.25

* recycling mirrors, 1:3
* The outputs are three repeats of the 4/0.5 diode. A single 12/0.5 device
* falls in another model bin and gives a ratio near 3.9 at ss, -40 C.
Xrc1    cross1 cross1 vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5
Xrs1a   fold2  cross1 vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5
Xrs1b   fold2  cross1 vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5
Xrs1c   fold2  cross1 vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5
Xrc2    cross2 cross2 vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5
Xrs2a   fold1  cross2 vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5
Xrs2b   fold1  cross2 vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5
Xrs2c   fold1  cross2 vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5

* cascodes
Xcn1    diode  vcn    fold1 vss  sky130_fd_pr__nfet_01v8 w=10   l=0.5
Xcn2    out    vcn    fold2 vss  sky130_fd_pr__nfet_01v8 w=10   l=0.5
Xcp1    diode  vcp    top1  vdda sky130_fd_pr__pfet_01v8 w=48   l=0.5
Xcp2    out    vcp    top2  vdda sky130_fd_pr__pfet_01v8 w=48   l=0.5

* output mirror
Xtop1   top1   diode  vdda  vdda sky130_fd_pr__pfet_01v8 w=24   l=0.5
Xtop2   top2   diode  vdda  vdda sky130_fd_pr__pfet_01v8 w=24   l=0.5

* slew boost, sink side
* Each booster repeats its clamp or diode device, so that its ratio holds
* across the model bins.
* A folding node rises above its rest level only once its input half carries
* more than the recycling sink, which takes a large imbalance. The clamp diode
* then takes that excess and the booster mirrors it to the output. Without the
* clamp the node runs up to the tail and the boost outlasts the slewing, so the
* step response overshoots.
Xsrc1   fold1  fold1  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5
Xsre1a  out    fold1  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5
Xsre1b  out    fold1  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5
Xsre1c  out    fold1  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5
Xsre1d  out    fold1  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5
Xsre1e  out    fold1  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5
Xsre1f  out    fold1  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5

* slew boost, source side
Xsrc2   fold2  fold2  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5
Xsre2a  boost  fold2  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5
Xsre2b  boost  fold2  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5
Xsre2c  boost  fold2  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5
Xsre2d  boost  fold2  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5
Xsrd    boost  boost  vdda  vdda sky130_fd_pr__pfet_01v8 w=8    l=0.5
Xsrpa   out    boost  vdda  vdda sky130_fd_pr__pfet_01v8 w=8    l=0.5
Xsrpb   out    boost  vdda  vdda sky130_fd_pr__pfet_01v8 w=8    l=0.5

* The boost node recovers through the diode's own weak-inversion current, which
* left tens of nanoamperes at the output 90 ns after a step. The always-on
* bleed pulls it back to vdda. At rest it carries only the leakage of Xsre2.
Xsrb    boost  vss    vdda  vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2

.ends fc_sre_cgm
