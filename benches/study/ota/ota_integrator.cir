* ------------------------------------------------------------------------------
* ota_integrator.cir : integrator cycle with an OTA candidate in the loop
* ------------------------------------------------------------------------------
* Study fixture with ideal switches and capacitors, never part of a signed-off
* block. The deck that includes this file sets vdd, the corner and the point
* (vicm, va0, vo0, c1, v1, v2, cp, cl, co, cn, vn2, window_i, window_s), and
* places the OTA from vicm (+), a (-) to o, with its bias on vddb.

* timing: forced state, hold, integration from t_int, sampling from t_samp
.param edge    = 1p
.param gap     = 1p
.param t_force = 1n
.param t_int   = {t_force + window_s + gap}
.param t_samp  = {t_int + window_i + gap}
.param t_end   = {t_samp + window_s}
.csparam t_force_end  = {t_force - gap}
.csparam t_start      = {t_int - gap}
.csparam t_int_jump   = {t_int + 10p}
.csparam t_int_end    = {t_int + window_i}
.csparam t_samp_jump  = {t_samp + 10p}
.csparam t_end        = {t_end}

* A stop 20 ps after the last read ended one point with a time step too
* small on its final step, so the run goes on for 50 ps.
.csparam t_stop       = {t_end + 50p}

* ==============================================================================
* Clocks
* ==============================================================================

* A transistor OTA cannot be gated off like the model's B-source. The state
* is therefore forced on a and o only until t_force, and the OTA then holds it
* for one sampling window with Co in its loop and Cn on its output, as at the
* end of a real cycle. The tool reads the state at t_start and fits with it.
Vforce  force   0 pwl(0 1 {t_force - gap - edge/2} 1 {t_force - gap + edge/2} 0)
Vpreset preset  0 pwl(0 1 {t_int - gap - edge/2} 1 {t_int - gap + edge/2} 0)
Vint     int    0 pwl(0 0 {t_int - edge/2} 0 {t_int + edge/2} 1
+                      {t_int + window_i - edge/2} 1 {t_int + window_i + edge/2} 0)
Vnext    next   0 pwl(0 1 {t_int + window_i - edge/2} 1 {t_int + window_i + edge/2} 0)
Vsamp    samp   0 pwl(0 0 {t_samp - edge/2} 0 {t_samp + edge/2} 1)

.model ideal_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ==============================================================================
* Supplies and levels
* ==============================================================================

Vdd    vdda    0 {vdd}
Vddb   vddb    0 {vdd}
Vss    vss     0 0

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

* forced state, then the previous sampling phase's load
Sa   aset  a      force  0 ideal_switch
So   oset  o      force  0 ideal_switch
Sh   o     hleft  preset 0 ideal_switch
Ch   hleft 0      {cn}

Cp   a     0      {cp}
Co   a     o      {co}
Cl   o     0      {cl}

* next stage: S7 to its reference until sampling, then S6 to vo
S7   vnref nleft  next   0 ideal_switch
S6   o     nleft  samp   0 ideal_switch
Cn   nleft 0      {cn}

* Small differences are measured through B-sources, so that they keep their
* digits in the listing.
Bva    va     0 V = v(a) - v(vicm)
Bstart dstart 0 V = v(o) - vo0
Berr   err    0 V = v(o) - (vo0 - c1 * (v2 - v1) / co)

* abstol of 1e-15 ended a few points with a time step too small in the
* first femtoseconds; 10 fA is still far below every current read here.
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 method=gear

* ==============================================================================
* Run
* ==============================================================================

.control
set num_threads=1
set rndseed=1
set numdgt=12
op
let i_ota  = -i(vdd)
let i_bias = -i(vddb)
echo "i_ota = $&i_ota"
echo "i_bias = $&i_bias"

tran 0.5p $&t_stop 0 5p

* state at the start of the cycle
meas tran va_force  find v(va)     at=$&t_force_end
meas tran va_start  find v(va)     at=$&t_start
meas tran do_start  find v(dstart) at=$&t_start

* integration
meas tran va_jump_i find v(va)     at=$&t_int_jump
meas tran va_i      find v(va)     at=$&t_int_end
meas tran vo_i      find v(o)      at=$&t_int_end
meas tran va_max_i  max  v(va)     from=$&t_int_jump to=$&t_int_end
meas tran va_min_i  min  v(va)     from=$&t_int_jump to=$&t_int_end

* sampling
meas tran va_jump_s find v(va)     at=$&t_samp_jump
meas tran va_end    find v(va)     at=$&t_end
meas tran va_max_s  max  v(va)     from=$&t_samp_jump to=$&t_end
meas tran va_min_s  min  v(va)     from=$&t_samp_jump to=$&t_end
meas tran error_end find v(err)    at=$&t_end

* fastest motion of the summing node in each window
* deriv fits a polynomial through neighbouring time points, and on the
* closely spaced points at the clock edges the fit fails ("ft_polyfit @ N
* failed") and the slope keeps stale coefficients. The node is therefore
* resampled on the 0.5 ps print step first.
set simulated = $curplot
linearize v(va)
let dva = deriv(v(va))
meas tran rise_i    max  dva       from=$&t_int_jump to=$&t_int_end
meas tran fall_i    min  dva       from=$&t_int_jump to=$&t_int_end
meas tran rise_s    max  dva       from=$&t_samp_jump to=$&t_end
meas tran fall_s    min  dva       from=$&t_samp_jump to=$&t_end
setplot $simulated

* summing node every 2 ns of each window
let step = 0
while step le 11
  let at_i = $&t_int_jump - 10p + 2n * step
  let at_s = $&t_samp_jump - 10p + 2n * step
  if step eq 0
    let at_i = $&t_int_jump
    let at_s = $&t_samp_jump
  end
  meas tran va_i_$&step find v(va) at=$&at_i
  meas tran va_s_$&step find v(va) at=$&at_s
  let step = step + 1
end

echo "end of figures"
.endc
