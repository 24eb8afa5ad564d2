cgm_bias hand check, reference pfet and resistor alone
* ------------------------------------------------------------------------------
* bias_hand.sp : kit beta and R for the beta multiplier equation
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vres=0.135

* reference pfet, diode connected
Vdd  vdda 0    {vdd}
Vsg  vdda ngate 1
Xp   ngate ngate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1

* resistor below the supply at its own drop, substrate at vss
Vr   vdda nres {vres}
Xr   vdda nres 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10

.control
set num_threads=1

* make study-bias replaces this with the branch current of its tt run
let iref = 9u

save all
save @m.xp.msky130_fd_pr__pfet_01v8[id]
save @m.xp.msky130_fd_pr__pfet_01v8[gm]

* square-law beta from the slope of sqrt(Id) at the reference current
dc Vsg 0.6 1.6 1m
let id = abs(@m.xp.msky130_fd_pr__pfet_01v8[id])
let root = sqrt(id)
let slope = deriv(root)
let beta_curve = 2 * slope * slope
meas dc v_sg      when id=$&iref
meas dc beta      find beta_curve when id=$&iref
meas dc gm_alone  find @m.xp.msky130_fd_pr__pfet_01v8[gm] when id=$&iref

op
let r_ohm = -v(vdda, nres) / i(Vr)
print r_ohm
.endc
.end
