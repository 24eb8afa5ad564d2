mirror_n14 ratio bench
* ------------------------------------------------------------------------------
* mirror.sp : 1:4 mirror ratio error at equal drain voltages
* ------------------------------------------------------------------------------

.param vdd=1.8
.param iref=20u
.param ramp=1u

* supply and reference, ramped together
Vdd   vdd  0    pwl(0 0 {ramp} {vdd})
Iref  vdd  nref pwl(0 0 {ramp} {iref})
Vref  nref da   0

* output drain follows the diode-connected reference drain
Ecopy dcopy 0 da 0 1
Vout  dcopy db  0

Xdut vss da da db mirror_n14
Vss  vss 0 0

.control
set num_threads=1
tran 10n 3u
meas tran i_ref find i(Vref) at=2.9u
meas tran i_out find i(Vout) at=2.9u
meas tran v_gate find v(da) at=2.9u
let ratio_err_pct = (i_out / (4 * i_ref) - 1) * 100
print ratio_err_pct
.endc
.end
