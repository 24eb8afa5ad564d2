polyres samples resistance bench
* ------------------------------------------------------------------------------
* res.sp : end-to-end resistance of the polyres samples
* ------------------------------------------------------------------------------

.param vtest=0.1

* Each sample hangs from the supply with vtest across it and its ring at
* ground, as the bias cell's resistor does. The small vtest keeps the voltage
* coefficient of res_xhigh_po out of the figure.
Vss vss 0 0

Xx1 ax1 bx1 vss res_xhigh_1
Vx1 ax1 0 {vdd}
Vbx1 bx1 0 {vdd - vtest}

Xx4 ax4 bx4 vss res_xhigh_4
Vx4 ax4 0 {vdd}
Vbx4 bx4 0 {vdd - vtest}

Xh2 ah2 bh2 vss res_high_2
Vh2 ah2 0 {vdd}
Vbh2 bh2 0 {vdd - vtest}

Xh3 ah3 bh3 vss res_high_3
Vh3 ah3 0 {vdd}
Vbh3 bh3 0 {vdd - vtest}

.control
set num_threads=1
op
let r_xhigh_1_kohm = (v(bx1) - v(ax1)) / i(Vx1) / 1000
let r_xhigh_4_kohm = (v(bx4) - v(ax4)) / i(Vx4) / 1000
let r_high_2_kohm  = (v(bh2) - v(ah2)) / i(Vh2) / 1000
let r_high_3_kohm  = (v(bh3) - v(ah3)) / i(Vh3) / 1000
print r_xhigh_1_kohm r_xhigh_4_kohm r_high_2_kohm r_high_3_kohm
.endc
.end
