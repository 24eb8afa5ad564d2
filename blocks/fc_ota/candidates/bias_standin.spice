* ------------------------------------------------------------------------------
* bias_standin.spice : study stand-in for cgm_bias, ideal currents
* ------------------------------------------------------------------------------

* Study stand-in only, never part of a signed-off block. The references are
* ideal current sources, which tools/study_ota.tcl scales as T/R with R of
* res_xhigh_po from the kit's libs.tech/ngspice library. cgm_bias replaces it.

.subckt bias_standin vdda vss vbp vbn vcn vcp iref=10u ibn=10u

* tail reference
Ibp    vbp   vss  {iref}
Xbp    vbp   vbp  vdda   vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5

* folding reference
Ibn    vdda  vbn  {ibn}
Xbn    vbn   vbn  vss    vss  sky130_fd_pr__nfet_01v8 w=4  l=0.5

* nfet cascode bias, with a triode foot to lift the folding nodes
Icn    vdda  vcn  {iref}
Xcn    vcn   vcn  footn  vss  sky130_fd_pr__nfet_01v8 w=2  l=0.5
Xfn    footn vcn  vss    vss  sky130_fd_pr__nfet_01v8 w=1  l=2

* pfet cascode bias
Icp    vcp   vss  {iref}
Xcp    vcp   vcp  footp  vdda sky130_fd_pr__pfet_01v8 w=5  l=0.5
Xfp    footp vcp  vdda   vdda sky130_fd_pr__pfet_01v8 w=2  l=2

.ends bias_standin
