* ------------------------------------------------------------------------------
* no_width.spice : fc_sre_cgm front with Xin2x drawn without w=
* ------------------------------------------------------------------------------

.subckt fc_sre_cgm inp inn out vdda vss vbp vcn vcp
Xtail   tail   vbp    vdda  vdda sky130_fd_pr__pfet_01v8 w=4    l=1
Xin1    fold1  inp    tail  tail sky130_fd_pr__pfet_01v8 w=40   l=0.25
Xin1x   cross1 inp    tail  tail sky130_fd_pr__pfet_01v8 w=40   l=0.25
Xin2    fold2  inn    tail  tail sky130_fd_pr__pfet_01v8 w=40   l=0.25
Xin2x   cross2 inn    tail  tail sky130_fd_pr__pfet_01v8 l=0.25
Xcn2    out    vcn    fold2 vss  sky130_fd_pr__nfet_01v8 w=10   l=0.5
.ends fc_sre_cgm
