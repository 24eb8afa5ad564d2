* ------------------------------------------------------------------------------
* standin_resistor.cir : res_xhigh_po value for the bias stand-in
* ------------------------------------------------------------------------------

* The deck that includes this file loads the kit's libs.tech/ngspice library,
* whose res_xhigh_po follows temperature in ngspice-45.

Vr     top  0    1
Xr     top  0    0    sky130_fd_pr__res_xhigh_po w=1.41 l=10

.control
set num_threads=1
op
let r_xhigh = 1 / abs(i(vr))
echo "r_xhigh = $&r_xhigh"
echo "end of figures"
.endc
