* cgm_bias core in the form of an "rc" extraction
* ------------------------------------------------------------------------------
* rc_pieces.spice : XP1, XP3 and decoupling fingers on split nets
* ------------------------------------------------------------------------------
* The terminals of the fingers sit on pieces of their nets, which the wiring
* resistors join. Four fingers of XP1, two with their diffusions swapped.

.subckt cgm_bias vdda vss vbp_tail vbn_fold vbn_casc vbp_casc
X0 vbp_tail__label2xt0 vbp_tail__label2xt1 vdda__label0xt0 vdda__label0xt1 sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X1 vdda__label0xt2 vbp_tail__label2xt2 vbp_tail__label2xt3 vdda__label0xt3 sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X2 vbn_casc__label4xt0 vbp_tail__label2xt4 vdda__label0xt4 vdda__label0xt5 sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X3 vdda__label0xt6 vbp_tail__label2xt5 vbp_tail__label2xt6 vdda__label0xt7 sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X4 vdda__label0xt8 vbp_tail__label2xt7 vdda__label0xt9 vdda__label0xt10 sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X5 vbp_tail__label2xt8 vbp_tail__label2xt9 vdda__label0xt11 vdda__label0xt12 sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X6 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X7 vbp_tail__label2xt10 vbn_fold vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
Rw0 vbp_tail vbp_tail__label2xn0 12.5
Rw1 vbp_tail__label2xn0 vbp_tail__label2xt0 3.1
Rw2 vbp_tail__label2xn0 vbp_tail__label2xt8 3.1
Rw3 vdda vdda__label0xn1 0.8
Cw0 vbp_tail vdda 41.2e-15
.ends cgm_bias
