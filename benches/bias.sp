cgm_bias start-up and operating point
* ------------------------------------------------------------------------------
* bias.sp : cgm_bias start-up from a supply ramp
* ------------------------------------------------------------------------------

.param vdd=1.8
.param ramp=100n
.param tstop={ramp+20u}

* supply
* The source has no DC value, so the operating point at time zero is taken
* with the supply at 0 V and the loop must start on the ramp. No .nodeset or
* .ic is used.
Vdd  vdda 0 pwl(0 0 {ramp} {vdd})
Vss  vss  0 0

Xdut vdda vss vbp_tail vbn_fold vbn_casc vbp_casc cgm_bias

.tran 10n {tstop}

.control
set num_threads=1
save all
save @m.xdut.xp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xp1.msky130_fd_pr__pfet_01v8[gm]
save @m.xdut.xs3.msky130_fd_pr__nfet_01v8[id]
run

* figures 10 ns before the end, settling 5 us earlier
let t_end = time[length(time) - 1] - 10n
let t_check = t_end - 5u
let drop = v(vdda) - v(xdut.nres)

meas tran i_branch       find @m.xdut.xp1.msky130_fd_pr__pfet_01v8[id] at=$&t_end
meas tran i_branch_early find @m.xdut.xp1.msky130_fd_pr__pfet_01v8[id] at=$&t_check
meas tran gm_ref         find @m.xdut.xp1.msky130_fd_pr__pfet_01v8[gm] at=$&t_end
meas tran i_start        find @m.xdut.xs3.msky130_fd_pr__nfet_01v8[id] at=$&t_end
meas tran i_supply       avg  i(Vdd) from=$&t_check to=$&t_end

meas tran v_tail         find v(vbp_tail)    at=$&t_end
meas tran v_fold         find v(vbn_fold)    at=$&t_end
meas tran v_ncasc        find v(vbn_casc)    at=$&t_end
meas tran v_pcasc        find v(vbp_casc)    at=$&t_end
meas tran v_start        find v(xdut.nstart) at=$&t_end
meas tran v_res          find drop           at=$&t_end
.endc
.end
