* ------------------------------------------------------------------------------
* fc_plain.spice : plain folded-cascode OTA, PMOS input
* ------------------------------------------------------------------------------

.subckt fc_plain inp inn out vdda vss vbp vbn vcn vcp

* tail and input pair
Xtail  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=150 l=0.5
Xin1   fold1 inp  tail  tail  sky130_fd_pr__pfet_01v8 w=160 l=0.25
Xin2   fold2 inn  tail  tail  sky130_fd_pr__pfet_01v8 w=160 l=0.25

* folding sinks
Xsink1 fold1 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=60  l=0.5
Xsink2 fold2 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=60  l=0.5

* cascodes
Xcn1   diode vcn  fold1 vss   sky130_fd_pr__nfet_01v8 w=20  l=0.5
Xcn2   out   vcn  fold2 vss   sky130_fd_pr__nfet_01v8 w=20  l=0.5
Xcp1   diode vcp  top1  vdda  sky130_fd_pr__pfet_01v8 w=100 l=0.5
Xcp2   out   vcp  top2  vdda  sky130_fd_pr__pfet_01v8 w=100 l=0.5

* output mirror
Xtop1  top1  diode vdda vdda  sky130_fd_pr__pfet_01v8 w=100 l=0.5
Xtop2  top2  diode vdda vdda  sky130_fd_pr__pfet_01v8 w=100 l=0.5

.ends fc_plain
