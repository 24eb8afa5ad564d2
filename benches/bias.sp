cgm_bias start-up and operating point
* ------------------------------------------------------------------------------
* bias.sp : cgm_bias start-up from a supply ramp
* ------------------------------------------------------------------------------

.param vdd=1.8
.param ramp=100n
.param tstop={ramp+20u}

* fingers of 10/1 in the drawn XP1
.param ref_fingers=4
.csparam ref_fingers={ref_fingers}

* supply
* The source has no DC value, so the operating point at time zero is taken
* with the supply at 0 V and the loop must start on the ramp. No .nodeset or
* .ic is used.
Vdd  vdda 0 pwl(0 0 {ramp} {vdd})
Vss  vss  0 0

Xdut vdda vss vbp_tail vbn_fold vbn_casc vbp_casc cgm_bias

* replicas of XP1 and XS3
* The extracted cell names its devices anew, so the current and gm of XP1
* and the current of XS3 are read from one finger of each, biased from
* copies of the cell's nodes. The copies draw nothing from the cell or from
* Vdd. One finger of XP1 carries 1/ref_fingers of its current. The sizes are
* written as numbers, because w={...} on the combined library under
* ngbehavior=hsa gave a finger 1.4 % less current at ss_cold_low than the
* same finger in the extracted cell.
Eref_s   ref_s   0 vdda 0 1
Eref_d   ref_d   0 vbp_tail 0 1
Xref     ref_d   ref_d ref_s ref_s sky130_fd_pr__pfet_01v8 w=10 l=1
Estart_d start_d 0 vbp_tail 0 1
Estart_g start_g 0 xdut.nstart 0 1
Xstart   start_d start_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5

.tran 10n {tstop}

.control
set num_threads=1
save all
save @m.xref.msky130_fd_pr__pfet_01v8[id]
save @m.xref.msky130_fd_pr__pfet_01v8[gm]
save @m.xstart.msky130_fd_pr__nfet_01v8[id]
run
let ref_id = @m.xref.msky130_fd_pr__pfet_01v8[id] * ref_fingers
let ref_gm = @m.xref.msky130_fd_pr__pfet_01v8[gm] * ref_fingers

* figures 10 ns before the end, settling 5 us earlier
let t_end = time[length(time) - 1] - 10n
let t_check = t_end - 5u
let drop = v(vdda) - v(xdut.nres)

meas tran i_branch       find ref_id at=$&t_end
meas tran i_branch_early find ref_id at=$&t_check
meas tran gm_ref         find ref_gm at=$&t_end
meas tran i_start        find @m.xstart.msky130_fd_pr__nfet_01v8[id] at=$&t_end
meas tran i_supply       avg  i(Vdd) from=$&t_check to=$&t_end

meas tran v_tail         find v(vbp_tail)    at=$&t_end
meas tran v_fold         find v(vbn_fold)    at=$&t_end
meas tran v_ncasc        find v(vbn_casc)    at=$&t_end
meas tran v_pcasc        find v(vbp_casc)    at=$&t_end
meas tran v_start        find v(xdut.nstart) at=$&t_end
meas tran v_res          find drop           at=$&t_end

* figures in the units of the specification rows
let i_branch_ua = i_branch * 1e6
let gm_ref_us = gm_ref * 1e6
let i_supply_ua = -i_supply * 1e6
print i_branch_ua gm_ref_us i_supply_ua
.endc
.end
