pair_p44 offset and wiring bench
* ------------------------------------------------------------------------------
* pair.sp : input offset and wiring balance of the pair
* ------------------------------------------------------------------------------

.param vdd=1.8
.param itail=40u
.param vicm=0.3
.param rload=10k
.param ramp=1u
.param vhold=0.9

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

* second pair at rest for the coupling
* Every pin sits on its own source at one voltage, so the devices are off and
* the loads and the loop of Xdut stay out of the AC solution. Xrest must follow
* Xdut, which keeps the mismatch draws of Xdut and so the offset samples.
Xrest      rest_tail rest_ga rest_gb rest_da rest_db pair_p44
Vrest_tail rest_tail 0 {vhold} ac 0
Vrest_ga   rest_ga   0 {vhold} ac 0
Vrest_gb   rest_gb   0 {vhold} ac 0
Vrest_da   rest_da   0 {vhold} ac 0
Vrest_db   rest_db   0 {vhold} ac 0

.save v(vdd) v(tail) v(ga) v(gb) v(da) v(db) i(Vsensb)
.save i(Vrest_tail) i(Vrest_ga) i(Vrest_gb) i(Vrest_da) i(Vrest_db)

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

* coupling at 1 MHz, one pin driven at a time
* Each ac run opens a new plot, so earlier couplings are carried in variables.
define coupling_ff(current) imag(current) * 1e15 / (2 * pi * 1e6)
define imbalance_pct(x, y) abs(x - y) / (x + y) * 200

alter @Vrest_ga[acmag] = 1
ac lin 1 1e6 1e6
let ga_db_ff   = coupling_ff(i(Vrest_db))
let ga_tail_ff = coupling_ff(i(Vrest_tail))
let ga_da_ff   = coupling_ff(i(Vrest_da))
print ga_db_ff ga_tail_ff ga_da_ff
set ga_db   = $&ga_db_ff
set ga_tail = $&ga_tail_ff
set ga_da   = $&ga_da_ff

alter @Vrest_ga[acmag] = 0
alter @Vrest_gb[acmag] = 1
ac lin 1 1e6 1e6
let gb_da_ff   = coupling_ff(i(Vrest_da))
let gb_tail_ff = coupling_ff(i(Vrest_tail))
let gb_db_ff   = coupling_ff(i(Vrest_db))
print gb_da_ff gb_tail_ff gb_db_ff
set gb_da   = $&gb_da_ff
set gb_tail = $&gb_tail_ff
set gb_db   = $&gb_db_ff

alter @Vrest_gb[acmag] = 0
alter @Vrest_tail[acmag] = 1
ac lin 1 1e6 1e6
let da_tail_ff = coupling_ff(i(Vrest_da))
let db_tail_ff = coupling_ff(i(Vrest_db))
print da_tail_ff db_tail_ff

* wiring balance, the worst of the four pairs
let spread = vector(4)
let spread[0] = imbalance_pct($ga_db, $gb_da)
let spread[1] = imbalance_pct($ga_tail, $gb_tail)
let spread[2] = imbalance_pct($ga_da, $gb_db)
let spread[3] = imbalance_pct(da_tail_ff, db_tail_ff)
let coupling_imbalance_pct = vecmax(spread)
print coupling_imbalance_pct
.endc
.end
