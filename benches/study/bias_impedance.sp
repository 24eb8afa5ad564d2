cgm_bias output impedance with and without decoupling, tt
* ------------------------------------------------------------------------------
* bias_impedance.sp : bias line impedance at the OTA clock
* ------------------------------------------------------------------------------

* make study-bias-impedance places cgm_bias.spice and a copy without the XC
* decoupling devices (subcircuit cgm_bias_bare) in the run folder.
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include cgm_bias.spice
.include cgm_bias_bare.spice

Vdd vdda 0 1.8
Vss vss  0 0

* one cell per probed line, so that each AC source sees only its own line
Xtail   vdda vss tail_t   fold_t   ncasc_t  pcasc_t  cgm_bias
Xncasc  vdda vss tail_n   fold_n   ncasc_n  pcasc_n  cgm_bias
Xpcasc  vdda vss tail_p   fold_p   ncasc_p  pcasc_p  cgm_bias
Xtail0  vdda vss tail_t0  fold_t0  ncasc_t0 pcasc_t0 cgm_bias_bare
Xncasc0 vdda vss tail_n0  fold_n0  ncasc_n0 pcasc_n0 cgm_bias_bare
Xpcasc0 vdda vss tail_p0  fold_p0  ncasc_p0 pcasc_p0 cgm_bias_bare

Itail   0 tail_t   dc 0 ac 1
Incasc  0 ncasc_n  dc 0 ac 1
Ipcasc  0 pcasc_p  dc 0 ac 1
Itail0  0 tail_t0  dc 0 ac 1
Incasc0 0 ncasc_n0 dc 0 ac 1
Ipcasc0 0 pcasc_p0 dc 0 ac 1

.control
set num_threads=1
op
print v(tail_t) v(ncasc_n) v(pcasc_p) v(tail_t0) v(ncasc_n0) v(pcasc_p0)

* impedance at 20 MHz and the capacitance it stands for
ac dec 20 1k 1g
meas ac z_tail      find vm(tail_t)   at=20e6
meas ac z_ncasc     find vm(ncasc_n)  at=20e6
meas ac z_pcasc     find vm(pcasc_p)  at=20e6
meas ac z_tail_bare  find vm(tail_t0)  at=20e6
meas ac z_ncasc_bare find vm(ncasc_n0) at=20e6
meas ac z_pcasc_bare find vm(pcasc_p0) at=20e6
let c_tail_pf       = 1e12 / (2 * pi * 20e6 * z_tail)
let c_ncasc_pf      = 1e12 / (2 * pi * 20e6 * z_ncasc)
let c_pcasc_pf      = 1e12 / (2 * pi * 20e6 * z_pcasc)
let c_tail_bare_pf  = 1e12 / (2 * pi * 20e6 * z_tail_bare)
let c_ncasc_bare_pf = 1e12 / (2 * pi * 20e6 * z_ncasc_bare)
let c_pcasc_bare_pf = 1e12 / (2 * pi * 20e6 * z_pcasc_bare)
print c_tail_pf c_ncasc_pf c_pcasc_pf c_tail_bare_pf c_ncasc_bare_pf c_pcasc_bare_pf
echo "end of figures"
.endc
.end
