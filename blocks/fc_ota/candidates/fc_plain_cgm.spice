* ------------------------------------------------------------------------------
* fc_plain_cgm.spice : plain folded-cascode OTA for cgm_bias
* ------------------------------------------------------------------------------

.subckt fc_plain_cgm inp inn out vdda vss vbp vbn vcn vcp

* tail, 91 repeats of the 10/1 reference finger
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
Xtail59 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail60 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail61 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail62 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail63 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail64 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail65 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail66 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail67 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail68 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail69 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail70 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail71 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail72 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail73 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail74 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail75 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail76 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail77 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail78 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail79 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail80 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail81 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail82 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail83 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail84 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail85 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail86 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail87 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail88 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail89 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail90 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1
Xtail91 tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=10   l=1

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
