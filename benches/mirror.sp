mirror_n14 ratio and compliance bench
* ------------------------------------------------------------------------------
* mirror.sp : 1:4 mirror ratio error and output compliance
* ------------------------------------------------------------------------------

.param vdd=1.8
.param iref=20u
.param ramp=1u

* supply and reference
* The DC values serve the sweeps. The transient starts from the ramps, which
* feed an ideal current source, so no start-up is tested here.
Vdd   vdd  0    dc {vdd}  pwl(0 0 {ramp} {vdd})
Iref  vdd  nref dc {iref} pwl(0 0 {ramp} {iref})
Vref  nref da   0

* output drain, v(da) less the DC value of Vout
Ecopy dcopy 0 da 0 1
Vout  dcopy db  0

Xdut vss da da db mirror_n14
Vss  vss 0 0

.control
set num_threads=1

* ratio at equal drains
tran 10n 3u
meas tran i_ref    find i(Vref) at=2.9u
meas tran i_out    find i(Vout) at=2.9u
meas tran v_gate   find v(da)   at=2.9u
meas tran v_supply find v(vdd)  at=2.9u
let ratio_err_pct = (i_out / (4 * i_ref) - 1) * 100
print ratio_err_pct

* output drain swept down to 0.1 V and up to the supply
* Each sweep starts at equal drains, so its first crossing of 1 % is the edge
* next to the operating point. An edge not crossed inside its sweep fails its
* measure, and the lines that use the edge then fail the run. Every dc opens
* a new plot, so values are carried between the sweeps in variables.
let bottom = v_gate - 0.1
let top = v_gate - v_supply
set bottom = $&bottom
set top = $&top

dc Vout 0 $bottom 5m
let err_pct = (i(Vout) / (4 * i(Vref)) - 1) * 100
meas dc compliance_low_v find v(db)   when err_pct=-1 cross=1
meas dc err_below_pct    find err_pct at=0.02
set low = $&compliance_low_v
set below = $&err_below_pct

dc Vout 0 $top -5m
let err_pct = (i(Vout) / (4 * i(Vref)) - 1) * 100
meas dc compliance_high_v find v(db)   when err_pct=1 cross=1
meas dc err_above_pct     find err_pct at=-0.02

* range and slope at equal drains
let compliance_width_mv = (compliance_high_v - $low) * 1000
let slope_pct_per_v = (err_above_pct - $below) / 0.04
print compliance_width_mv slope_pct_per_v
.endc
.end
