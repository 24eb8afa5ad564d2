res_xhigh_po at one corner, at the drop it has in cgm_bias
* ------------------------------------------------------------------------------
* res_xhigh_point.sp : XR1 alone at the header's corner and temperature
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vres=0.1

* XR1 from the supply to nres at its drop in the cell, body at vss
Vdd  vdda 0    {vdd}
Vr   vdda nres {vres}
Xr   vdda nres 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10

.control
set num_threads=1
op
let r_ohm = -v(vdda, nres) / i(Vr)
print r_ohm
echo "end of figures"
.endc
.end
