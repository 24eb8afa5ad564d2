caps_14 ratio and caps_142 coupling bench
* ------------------------------------------------------------------------------
* caps.sp : MIM array ratio and lead coupling
* ------------------------------------------------------------------------------

.param vdd=1.8
.param ramp=1u

* common DC level, ramped; every plate sits on it
Vlevel level 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})

* first array, AC on ba, current read in ta
Xa   ta1 ba1 tb1 bb1 shield1 caps_14
Vta1 ta1 level 0
Vtb1 tb1 level 0
Vba1 ba1 level dc 0 ac 1
Vbb1 bb1 level 0
Vsh1 shield1 level 0

* second array, AC on bb, current read in tb
Xb   ta2 ba2 tb2 bb2 shield2 caps_14
Vta2 ta2 level 0
Vtb2 tb2 level 0
Vba2 ba2 level 0
Vbb2 bb2 level dc 0 ac 1
Vsh2 shield2 level 0

* integrator array, AC on C1's bottom plate, current read in C1's top plate
* and in the summing node (Co's top)
Xc   t1c b1c toc boc tnc bnc shield3 caps_142
Vt1c t1c level 0
Vb1c b1c level dc 0 ac 1
Vtoc toc level 0
Vboc boc level 0
Vtnc tnc level 0
Vbnc bnc level 0
Vsh3 shield3 level 0

* integrator array, AC on vo (Co's bottom), current read in C1's top plate
Xd   t1d b1d tod bod tnd bnd shield4 caps_142
Vt1d t1d level 0
Vb1d b1d level 0
Vtod tod level 0
Vbod bod level dc 0 ac 1
Vtnd tnd level 0
Vbnd bnd level 0
Vsh4 shield4 level 0

.control
set num_threads=1
tran 10n 2u
ac lin 1 1meg 1meg
let c1 = mag(i(Vta1)) / (2 * pi * 1e6)
let c4 = mag(i(Vtb2)) / (2 * pi * 1e6)
let c1_ff = c1 * 1e15
let c4_ff = c4 * 1e15
let ratio_err_pct = (c4 / (4 * c1) - 1) * 100
print c1_ff
print c4_ff
print ratio_err_pct
let c1_142_ff = mag(i(Vt1c)) / (2 * pi * 1e6) * 1e15
let b1_to_sum_af = mag(i(Vtoc)) / (2 * pi * 1e6) * 1e18
let vo_to_t1_af = mag(i(Vt1d)) / (2 * pi * 1e6) * 1e18
print c1_142_ff
print b1_to_sum_af
print vo_to_t1_af
.endc
.end
