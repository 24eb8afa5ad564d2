cgm_bias hand check, one reference finger and the resistor alone
* ------------------------------------------------------------------------------
* bias_hand.sp : slope factor and R for the weak-inversion loop
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vres=0.1
.param vsd=1.0

* one 10/1 finger of XP1, drain held at the Vsd of XP1 in the cell
Vdd  vdda 0      {vdd}
Vsg  vdda ngate  1
Vsd  vdda ndrain {vsd}
Xp   ndrain ngate vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1

* resistor below the supply at its own drop, substrate at vss
Vr   vdda nres {vres}
Xr   vdda nres 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10

.control
set num_threads=1

* make study-bias replaces these with the finger currents of its tt run, of
* a reference finger and of a wide-side finger
let iref = 1u
let iwide = 0.25u

save all
save @m.xp.msky130_fd_pr__pfet_01v8[id]
save @m.xp.msky130_fd_pr__pfet_01v8[gm]

* gm/Id of the lone finger from deep weak inversion to strong inversion
dc Vsg 0.05 1.6 1m
let id = abs(@m.xp.msky130_fd_pr__pfet_01v8[id])
let gm_id = @m.xp.msky130_fd_pr__pfet_01v8[gm] / id
meas dc gmid_max  max gm_id
meas dc gmid_ref  find gm_id when id=$&iref
meas dc gmid_wide find gm_id when id=$&iwide
meas dc vsg_ref   when id=$&iref
meas dc vsg_wide  when id=$&iwide

op
let r_ohm = -v(vdda, nres) / i(Vr)
print r_ohm
echo "end of figures"
.endc
.end
