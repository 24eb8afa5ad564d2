* cgm_bias schematic
* ------------------------------------------------------------------------------
* cgm_bias.spice : constant-gm beta multiplier bias for fc_ota
* ------------------------------------------------------------------------------

.subckt cgm_bias vdda vss vbp_tail vbn_fold vbn_casc vbp_casc

* core pair, K = 4
* The wide side sits in its own n-well tied to its source node, so the loop
* sees no body effect and gm of XP1 stays near 1/R.
XP1  vbp_tail vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1
XP2a vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=4 l=1
XP2b vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=4 l=1
XP2c vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=4 l=1
XP2d vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=4 l=1
XR1  vdda nres vss sky130_fd_pr__res_xhigh_po w=1.41 l=10

* dummies of XR1
XD1  vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=10
XD2  vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=10

* nfet mirror
XN1  vbp_tail vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XN2  vbn_fold vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1

* nfet cascode bias
XP3  vbn_casc vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1
XN3  vbn_casc vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1

* pfet cascode bias
XN4  vbp_casc vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XP4  vbp_casc vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1

* start-up
XS1  nstart vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20
XS2  nstart vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XS3  vbp_tail nstart vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends
