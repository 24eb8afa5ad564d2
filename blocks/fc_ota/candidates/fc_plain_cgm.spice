* ------------------------------------------------------------------------------
* fc_plain_cgm.spice : plain folded-cascode OTA for cgm_bias
* ------------------------------------------------------------------------------

.subckt fc_plain_cgm inp inn out vdda vss vbp vbn vcn vcp

* tail, 14 repeats of the 4/1 reference
Xtail    tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail02  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail03  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail04  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail05  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail06  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail07  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail08  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail09  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail10  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail11  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail12  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail13  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1
Xtail14  tail  vbp  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4   l=1

* input pair
Xin1   fold1 inp  tail  tail  sky130_fd_pr__pfet_01v8 w=80  l=0.25
Xin2   fold2 inn  tail  tail  sky130_fd_pr__pfet_01v8 w=80  l=0.25

* folding sinks, 10 repeats of the 2/1 reference each
Xsink1a fold1 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink1b fold1 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink1c fold1 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink1d fold1 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink1e fold1 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink1f fold1 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink1g fold1 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink1h fold1 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink1i fold1 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink1j fold1 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink2a fold2 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink2b fold2 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink2c fold2 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink2d fold2 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink2e fold2 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink2f fold2 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink2g fold2 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink2h fold2 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink2i fold2 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1
Xsink2j fold2 vbn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1

* cascodes
Xcn1   diode vcn  fold1 vss   sky130_fd_pr__nfet_01v8 w=20  l=0.5
Xcn2   out   vcn  fold2 vss   sky130_fd_pr__nfet_01v8 w=20  l=0.5
Xcp1   diode vcp  top1  vdda  sky130_fd_pr__pfet_01v8 w=48  l=0.5
Xcp2   out   vcp  top2  vdda  sky130_fd_pr__pfet_01v8 w=48  l=0.5

* output mirror
Xtop1  top1  diode vdda vdda  sky130_fd_pr__pfet_01v8 w=48  l=0.5
Xtop2  top2  diode vdda vdda  sky130_fd_pr__pfet_01v8 w=48  l=0.5

.ends fc_plain_cgm
