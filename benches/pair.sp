pair_p44 offset bench
* ------------------------------------------------------------------------------
* pair.sp : input offset of the pair in a balanced load
* ------------------------------------------------------------------------------

.param vdd=1.8
.param itail=40u
.param vicm=0.3
.param rload=10k
.param ramp=1u

* supply and tail current, ramped together
Vdd    vdd  0    pwl(0 0 {ramp} {vdd})
Itail  vdd  tail pwl(0 0 {ramp} {itail})

* equal loads
Vsensa da   la   0
Vsensb db   lb   0
Rla    la   0    {rload}
Rlb    lb   0    {rload}

Vcm    gb   0    {vicm}
Xdut   tail ga gb da db pair_p44

* balance loop
* An integrator drives ga so that the drain voltages, and with equal loads the
* drain currents, become equal. Rleak gives the gate node a DC path for the
* starting point and leaves a loop gain of about 3e4.
Gloop  gb   ga   da db 10u
Cloop  ga   gb   1p
Rleak  ga   gb   1g

* one finger of each side
.save v(vdd) v(tail) v(ga) v(gb) v(da) v(db) i(Vsensb)
.save @m.xdut.xa1.msky130_fd_pr__pfet_01v8[gm]
.save @m.xdut.xa1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xa1.msky130_fd_pr__pfet_01v8[vds]
.save @m.xdut.xa1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xa1.msky130_fd_pr__pfet_01v8[vth]
.save @m.xdut.xb1.msky130_fd_pr__pfet_01v8[gm]
.save @m.xdut.xb1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xb1.msky130_fd_pr__pfet_01v8[vds]
.save @m.xdut.xb1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xb1.msky130_fd_pr__pfet_01v8[vth]

.control
set num_threads=1
tran 10n 3u

meas tran v_ga    find v(ga)                                       at=2.9u
meas tran v_gb    find v(gb)                                       at=2.9u
meas tran v_tail  find v(tail)                                     at=2.9u
meas tran v_da    find v(da)                                       at=2.9u
meas tran v_db    find v(db)                                       at=2.9u
meas tran v_dd    find v(vdd)                                      at=2.9u
meas tran i_b     find i(Vsensb)                                   at=2.9u
meas tran gm_a    find @m.xdut.xa1.msky130_fd_pr__pfet_01v8[gm]    at=2.9u
meas tran id_a    find @m.xdut.xa1.msky130_fd_pr__pfet_01v8[id]    at=2.9u
meas tran vds_a   find @m.xdut.xa1.msky130_fd_pr__pfet_01v8[vds]   at=2.9u
meas tran vdsat_a find @m.xdut.xa1.msky130_fd_pr__pfet_01v8[vdsat] at=2.9u
meas tran vth_a   find @m.xdut.xa1.msky130_fd_pr__pfet_01v8[vth]   at=2.9u
meas tran gm_b    find @m.xdut.xb1.msky130_fd_pr__pfet_01v8[gm]    at=2.9u
meas tran id_b    find @m.xdut.xb1.msky130_fd_pr__pfet_01v8[id]    at=2.9u
meas tran vds_b   find @m.xdut.xb1.msky130_fd_pr__pfet_01v8[vds]   at=2.9u
meas tran vdsat_b find @m.xdut.xb1.msky130_fd_pr__pfet_01v8[vdsat] at=2.9u

* offset
let vos_mv = (v_ga - v_gb) * 1000
let balance_uv = (v_da - v_db) * 1e6
print vos_mv balance_uv

* operating point of one side
let gm_over_id = abs(gm_b / id_b)
let id_side_ua = i_b * 1e6
let vsg_mv = (v_tail - v_gb) * 1000
let vth_mv = abs(vth_a) * 1000
let tail_room_mv = (v_dd - v_tail) * 1000
print gm_over_id id_side_ua vsg_mv vth_mv tail_room_mv

* saturation margins and highest saturated drain voltage
let sat_a_mv = (abs(vds_a) - abs(vdsat_a)) * 1000
let sat_b_mv = (abs(vds_b) - abs(vdsat_b)) * 1000
let drain_max_mv = (v_tail - abs(vdsat_a)) * 1000
print sat_a_mv sat_b_mv drain_max_mv
.endc
.end
