caps_142 mismatch ratio bench
* ------------------------------------------------------------------------------
* caps_mismatch.sp : random C1 to Co ratio error of caps_142
* ------------------------------------------------------------------------------

.param vdd=1.8
.param ramp=1u

* common DC level, ramped
Vlevel level 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})

* integrator array
* Both capacitors are read from this one instance, so C1 and Co of a sample
* come from the same array and the same mismatch draws.
Xarr t1 b1 to bo tn bn shield caps_142
Vt1  t1     level 0
Vb1  b1     level dc 0 ac 1
Vto  to     level 0
Vbo  bo     level dc 0 ac 0
Vtn  tn     level 0
Vbn  bn     level 0
Vsh  shield level 0

.control
set num_threads=1
tran 10n 2u

* C1, AC on b1
ac lin 1 1meg 1meg
let c1 = mag(i(Vt1)) / (2 * pi * 1e6)

* Co, AC on bo
alter @Vb1[acmag] = 0
alter @Vbo[acmag] = 1
ac lin 1 1meg 1meg
let co = mag(i(Vto)) / (2 * pi * 1e6)

* error of C1/Co against the drawn 1/4
let c1_ff = ac1.c1 * 1e15
let co_ff = co * 1e15
let c1_co_err_pct = (4 * ac1.c1 / co - 1) * 100
print c1_ff
print co_ff
print c1_co_err_pct
.endc
.end
