ideal SC integrator, one integration-sampling cycle
* ------------------------------------------------------------------------------
* ideal_integrator.sp : model testbench with an ideal single-pole OTA
* ------------------------------------------------------------------------------
* Test fixture of model/settle.tcl, never part of a signed-off block. The case
* values come from case.param in the working folder, which the model case
* runner writes from tests/cases/evolution_N.tcl.

.include case.param

* timing: preset, integration from t_int, sampling from t_samp
.param edge    = 1p
.param gap     = 1p
.param t_int   = 1n
.param t_samp  = {t_int + window_i + gap}
.param t_end   = {t_samp + window_s}
.csparam t_preset_end = {t_int - gap}
.csparam t_int_jump   = {t_int + 10p}
.csparam t_int_end    = {t_int + window_i}
.csparam t_samp_jump  = {t_samp + 10p}
.csparam t_end        = {t_end}
.csparam t_stop       = {t_end + 20p}

* ==============================================================================
* Clocks
* ==============================================================================

* Every control crosses 0.5 V at its switching time, halfway up its edge.
Vpreset preset 0 pwl(0 1 {t_int - gap - edge/2} 1 {t_int - gap + edge/2} 0)
Vint     int    0 pwl(0 0 {t_int - edge/2} 0 {t_int + edge/2} 1
+                      {t_int + window_i - edge/2} 1 {t_int + window_i + edge/2} 0)
Vnext    next   0 pwl(0 1 {t_int + window_i - edge/2} 1 {t_int + window_i + edge/2} 0)
Vsamp    samp   0 pwl(0 0 {t_samp - edge/2} 0 {t_samp + edge/2} 1)
Vrun     run    0 pwl(0 0 {t_int - edge/2} 0 {t_int + edge/2} 1)

* Without hysteresis the solver stalls where S6 closes. The 0.1 V of hysteresis
* delays every switch by the same 0.1 ps, so the windows keep their length.
.model ideal_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ==============================================================================
* Levels
* ==============================================================================

Vicm   vicm    0 {vicm}
Vin    vin     0 {v1}
Vref   vref    0 {v2}
Vnref  vnref   0 {vn2}
Vaset  aset    0 {vicm + va0}
Voset  oset    0 {vo0}

* ==============================================================================
* Integrator
* ==============================================================================

* input branch: S1 and S4 in the preset, S2 and S5 in integration
S1   vin   left   preset 0 ideal_switch
S4   right vicm   preset 0 ideal_switch
S2   vref  left   int    0 ideal_switch
S5   right a      int    0 ideal_switch
C1   left  right  {c1}

* state of the previous cycle, forced in the preset
Sa   aset  a      preset 0 ideal_switch
So   oset  o      preset 0 ideal_switch

Cp   a     0      {cp}
Co   a     o      {co}
Cl   o     0      {cl}

* single-pole OTA, enabled when integration starts
Bota 0 o I = v(run) * max(-io, min(io, gm * (v(vicm) - v(a))))

* next stage: S7 to its reference until sampling, then S6 to vo
S7   vnref nleft  next   0 ideal_switch
S6   o     nleft  samp   0 ideal_switch
Cn   nleft 0      {cn}

* summing node from the virtual ground, and output from the ideal end value
* of eq. (17), so that small errors keep their digits in the measurements
Bva  va  0 V = v(a) - v(vicm)
Berr err 0 V = v(o) - (vo0 - c1 * (v2 - v1) / co)

.options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear

.control
set num_threads=1
set numdgt=12
tran 0.5p $&t_stop 0 5p
meas tran va_start    find v(va) at=$&t_preset_end
meas tran vo_start    find v(o)  at=$&t_preset_end
meas tran va_jump_i   find v(va) at=$&t_int_jump
meas tran va_i        find v(va) at=$&t_int_end
meas tran vo_i        find v(o)  at=$&t_int_end
meas tran va_jump_s   find v(va) at=$&t_samp_jump
meas tran va_end      find v(va) at=$&t_end
meas tran vo_end      find v(o)  at=$&t_end
meas tran error_end   find v(err) at=$&t_end
.endc

.end
