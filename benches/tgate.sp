tgate_small tgate_large charge injection bench
* ------------------------------------------------------------------------------
* tgate.sp : charge left on a 0.5 pF load at turn-off
* ------------------------------------------------------------------------------

.param vdd=1.8
.param cload=0.5p
.param edge=100p
.param t_off=1n
.param t_before=0.99n
.param t_after=1.6n

* The charges are read as microvolts and less on 0.5 pF, so vntol sits far
* below them. An abstol under 1e-14 stops the run at its first time step.
.options reltol=1e-7 vntol=1e-10 abstol=1e-14

* supplies and clocks
Vdd   vdd  0    {vdd}
Vss   vss  0    0
Vclk  clk  0    pwl(0 {vdd} {t_off} {vdd} {t_off + edge} 0)
Vclkb clkb 0    pwl(0 0     {t_off} 0     {t_off + edge} {vdd})

* signal levels
Va400  a_400  0 0.4
Va900  a_900  0 0.9
Va1400 a_1400 0 1.4

* drawn cells with their dummies
Xsmall400  a_400  b_small_400  clk clkb vss vdd tgate_small
Xsmall900  a_900  b_small_900  clk clkb vss vdd tgate_small
Xsmall1400 a_1400 b_small_1400 clk clkb vss vdd tgate_small
Xlarge400  a_400  b_large_400  clk clkb vss vdd tgate_large
Xlarge900  a_900  b_large_900  clk clkb vss vdd tgate_large
Xlarge1400 a_1400 b_large_1400 clk clkb vss vdd tgate_large

* same switch devices without dummy or wiring
Xbsmall400  a_400  b_bare_small_400  clk clkb vss vdd bare_small
Xbsmall900  a_900  b_bare_small_900  clk clkb vss vdd bare_small
Xbsmall1400 a_1400 b_bare_small_1400 clk clkb vss vdd bare_small
Xblarge400  a_400  b_bare_large_400  clk clkb vss vdd bare_large
Xblarge900  a_900  b_bare_large_900  clk clkb vss vdd bare_large
Xblarge1400 a_1400 b_bare_large_1400 clk clkb vss vdd bare_large

* loads
Csmall400   b_small_400       0 {cload}
Csmall900   b_small_900       0 {cload}
Csmall1400  b_small_1400      0 {cload}
Clarge400   b_large_400       0 {cload}
Clarge900   b_large_900       0 {cload}
Clarge1400  b_large_1400      0 {cload}
Cbsmall400  b_bare_small_400  0 {cload}
Cbsmall900  b_bare_small_900  0 {cload}
Cbsmall1400 b_bare_small_1400 0 {cload}
Cblarge400  b_bare_large_400  0 {cload}
Cblarge900  b_bare_large_900  0 {cload}
Cblarge1400 b_bare_large_1400 0 {cload}

* switches without dummy
* Sizes are in um, because the kit's libraries set scale=1u.
.subckt bare_small a b clk clkb vss vdd
XN1 a clk  b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN2 a clk  b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 a clkb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP2 a clkb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends

.subckt bare_large a b clk clkb vss vdd
XN1 a clk  b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XN2 a clk  b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XN3 a clk  b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XN4 a clk  b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XP1 a clkb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XP2 a clkb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XP3 a clkb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XP4 a clkb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends

.csparam cload={cload}
.csparam t_before={t_before}
.csparam t_after={t_after}

.control
set num_threads=1

* The transient starts from the operating point with the switches on, so
* every b begins settled on its a.
tran 1p 2n

* charge across the edge
foreach level 400 900 1400
  foreach cell small large bare_small bare_large
    let step = v(b_{$cell}_{$level}) - v(a_{$level})
    meas tran before_{$cell}_{$level} find step at=$&t_before
    meas tran after_{$cell}_{$level}  find step at=$&t_after
    let q_{$cell}_{$level}_fc = cload * (after_{$cell}_{$level} - before_{$cell}_{$level}) * 1e15
    print q_{$cell}_{$level}_fc
  end
end

* worst case of each kind
compose drawn values q_small_400_fc q_small_900_fc q_small_1400_fc q_large_400_fc q_large_900_fc q_large_1400_fc
compose bare  values q_bare_small_400_fc q_bare_small_900_fc q_bare_small_1400_fc q_bare_large_400_fc q_bare_large_900_fc q_bare_large_1400_fc
let q_inj_fc  = vecmax(abs(drawn))
let q_bare_fc = vecmax(abs(bare))
print q_inj_fc
print q_bare_fc
.endc
.end
