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

.save v(vdd) v(tail) v(ga) v(gb) v(da) v(db) i(Vsensb)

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

* offset
let vos_mv = (v_ga - v_gb) * 1000
let balance_uv = (v_da - v_db) * 1e6
print vos_mv balance_uv

* operating point
let id_side_ua = i_b * 1e6
let vsg_mv = (v_tail - v_gb) * 1000
let tail_room_mv = (v_dd - v_tail) * 1000
print id_side_ua vsg_mv tail_room_mv
.endc
.end
