* cgm_bias schematic
* ------------------------------------------------------------------------------
* cgm_bias.spice : constant-gm beta multiplier bias for fc_ota
* ------------------------------------------------------------------------------

.subckt cgm_bias vdda vss vbp_tail vbn_fold vbn_casc vbp_casc

* core pair, K = 4, in 10/1 fingers
* The pair runs near weak inversion, so the branch current follows T/R. The
* wide side sits in its own n-well tied to nres, so the loop sees no body
* effect.
XP1_1    vbp_tail vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XP1_2    vbp_tail vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XP1_3    vbp_tail vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XP1_4    vbp_tail vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_1    vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_2    vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_3    vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_4    vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_5    vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_6    vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_7    vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_8    vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_9    vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_10   vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_11   vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_12   vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_13   vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_14   vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_15   vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XP2_16   vbn_fold vbp_tail nres nres sky130_fd_pr__pfet_01v8 w=10 l=1
XR1      vdda nres vss sky130_fd_pr__res_xhigh_po w=1.41 l=10

* dummies of XR1
XD1      vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=10
XD2      vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=10

* nfet mirror
XN1_1    vbp_tail vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XN1_2    vbp_tail vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XN1_3    vbp_tail vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XN1_4    vbp_tail vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XN2_1    vbn_fold vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XN2_2    vbn_fold vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XN2_3    vbn_fold vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XN2_4    vbn_fold vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4

* nfet cascode bias
XP3_1    vbn_casc vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XP3_2    vbn_casc vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XN3_1    vbn_casc vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5
XN3_2    vbn_casc vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5

* pfet cascode bias
XN4_1    vbp_casc vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XN4_2    vbp_casc vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XN4_3    vbp_casc vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XN4_4    vbp_casc vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XP4_1    vbp_casc vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=2
XP4_2    vbp_casc vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=2

* start-up
XS1      nstart vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20
XS2_1    nstart vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XS2_2    nstart vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XS2_3    nstart vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XS2_4    nstart vbn_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XS3      vbp_tail nstart vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5

* decoupling, gate on the bias line, source and drain on its rail
* XC1 are the fingers beside XP1 and XP3 in their rows.
XC1_1    vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_2    vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_3    vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_4    vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_5    vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_6    vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_7    vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_8    vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_9    vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_10   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_11   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_12   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_13   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_14   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_15   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_16   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_17   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_18   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_19   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_20   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_21   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_22   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_23   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_24   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_25   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_26   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_27   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_28   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_29   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_30   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_31   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC1_32   vdda vbp_tail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
XC2_1    vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XC2_2    vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XC2_3    vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XC2_4    vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XC2_5    vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XC2_6    vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XC2_7    vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XC2_8    vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XC2_9    vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XC2_10   vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XC2_11   vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XC2_12   vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XC3_1    vdda vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2
XC3_2    vdda vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2
XC3_3    vdda vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2
XC3_4    vdda vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2
XC3_5    vdda vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2
XC3_6    vdda vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2
XC3_7    vdda vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2
XC3_8    vdda vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2
XC3_9    vdda vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2
XC3_10   vdda vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2
XC3_11   vdda vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2
XC3_12   vdda vbp_casc vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2
.ends
