# Charge lost through the off summing-node switches

In the SC integrator, S4 ties C1's right plate to `vicm` in p1 and S5 ties it to the summing node in p2. Both are `nfet_01v8` switches whose gate is held at 0 V when off. At the start of each phase a charge step pulls the node on one side of the off switch below ground. The switch then has a positive gate-source voltage with respect to that node and conducts in weak inversion until the OTA brings the node back to `vicm`. This study gives the charge that reaches the integrating node that way, per step, at the fast corner and 125 C. It answers case 2 of the second review (`doc/design_review.rst`, Section 3), listed as `integrator:spec:summing_node_charge`. The reference point is 1 fC, which is 0.2 % of a 0.5 pC step.

## 1 Case

The integrator values and the two steps are listed below. The jumps follow from charge conservation by equations (9) and (1) of the reference analysis, with the equivalent loads of equations (10) and (2).

| quantity | p1 step | p2 step |
|---|---|---|
| event | Cn's left plate (precharged to 0.4 V) joins `vo` = 1.25 V | C1's left plate goes from `vin` = 1.4 V to `vrefn` = 0.4 V (d = 0) |
| node that jumps | summing node | summing node joined to C1's right plate |
| off switch | S5, far side at `vicm` through the on S4 | S4, far side at `vicm` |
| equivalent load | Ceq,s = 1.52 pF | Ceq,i = 0.97 pF |
| jump | -559 mV | -566 mV |
| node minimum at `vicm` = 0.3 V | -259 mV | -266 mV |

The capacitors are C1 = 0.5 pF, Co = 2 pF, Cn = 1 pF and Cp = Cl = 0.2 pF. Both steps sit at the ends of the signal range, with `vo` at the top of its range against a 0.4 V precharge of Cn, and the full 1 V drop from `vin` to `vrefn` on C1. A step of the other sign lifts the node above `vicm`, where the off switch does not conduct.

## 2 Method

The node of each step is forced by a behavioural voltage source, so the OTA is not simulated. The source follows a 100 ps linear edge to the jump, then slews back at Io/Ceq, then settles exponentially with time constant tau. Slewing ends at the error Io·tau/Ceq, where the slew rate equals error/tau, so the waveform has no kink. The two returns used are listed below.

| return | Io | Ceq | slew rate | tau | slewing ends at | used in |
|---|---|---|---|---|---|---|
| fixed | 80 uA | 0.6 pF for both steps | 133 mV/ns | 2 ns | 267 mV | Sections 3.1, 3.2, 3.4, 3.5 |
| per phase | 80 uA | Ceq,s (p1), Ceq,i (p2) | 53 mV/ns (p1), 82 mV/ns (p2) | Ceq/gm with gm = 0.6 mS, 2.53 ns (p1), 1.62 ns (p2) | 133 mV | Section 3.3 |

The fixed return is the main case. The per-phase return takes the loads of the reference analysis and the gm of the sizing point (Section 9.1 of the architecture). It brings the node back more slowly and is given as a bound.

Each off switch is a real `sky130_fd_pr__nfet_01v8` from the kit's combined library, built from repeated instances of one finger of W = 1 um and L = 0.15 um. Each finger has its own end diffusions on both sides, 0.29 um long (ad = as = 0.29 um2, pd = ps = 2.58 um). A drawn row shares diffusions between fingers, so the junction share here is an upper bound. The bulk is at 0 V. The gate is held at 0 V by a local clock inverter (nfet 1/0.15, pfet 2/0.15) supplied from `vdd`, with its input high. This is the only part that sees `vdd`. The far side of the switch is an ideal source at `vicm`, because the peak currents are a few hundred nA at most, and the on S4 then drops well under a millivolt for any on-resistance below a few kOhm.

The charge is counted by a 1 fF integrator in series with each side of each switch, from the start of the step to the end of the 24 ns phase. The node-side count is the net charge into the integrating node, which includes the channel, the node-side junction and its steady reverse leakage. The far-side count, less the steady leakage of the far junction read at the start of the step, is the channel charge alone. Positive figures are charge into the node. The counters are integrated by the solver with the same formula as the device charges, so the capacitive charge that the step draws through the switch and returns on the way back cancels exactly.

Every `vicm` of 0.3 V, 0.4 V and 0.5 V has its own forced nodes for both steps, and each node carries switches of 1, 2, 5 and 10 um, so one transient gives all 24 cases. Two extra probe fingers give the DC figures of the hand estimate in Section 4. The runs are listed below.

| deck | corner | temp (C) | vdd (V) | return | figure prefix |
|---|---|---|---|---|---|
| `benches/study/summing_node.sp` | ff | 125 | 1.98 | fixed | `ff125_vdd1v98_` |
| `benches/study/summing_node.sp` | ff | 125 | 1.62 | fixed | `ff125_vdd1v62_` |
| `benches/study/summing_node.sp` | ff | 125 | 1.98 | per phase | `ff125_vdd1v98_per_phase_` |
| `benches/study/summing_node_tt.sp` | tt | 27 | 1.80 | fixed | `tt27_vdd1v80_` |

Both decks include `benches/study/summing_node.cir`, which holds the circuit and the measurements, and `make study-summing-node` runs them side by side with the kit's `.spiceinit` (`ngbehavior=hsa`) in `build/study/summing_node/`. The two decks take 25 s together with ngspice 45.

## 3 Results

### 3.1 ff, 125 C, 1.98 V

The charge into the integrating node per step at the fast corner is given below, in fC (figures `ff125_vdd1v98_q_node_*`, `make study-summing-node`). The node minimum and the time below ground are those of the forced node.

| step | vicm (V) | node min (mV) | below 0 V (ns) | W = 1 um | W = 2 um | W = 5 um | W = 10 um |
|---|---|---|---|---|---|---|---|
| p1 | 0.3 | -259 | 1.99 | 0.0074 | 0.0147 | 0.0367 | 0.0732 |
| p1 | 0.4 | -159 | 1.22 | 0.0005 | 0.0010 | 0.0024 | 0.0048 |
| p1 | 0.5 | -59 | 0.45 | -0.0002 | -0.0005 | -0.0012 | -0.0024 |
| p2 | 0.3 | -266 | 2.05 | 0.0089 | 0.0178 | 0.0444 | 0.0884 |
| p2 | 0.4 | -166 | 1.28 | 0.0006 | 0.0013 | 0.0032 | 0.0064 |
| p2 | 0.5 | -66 | 0.51 | -0.0002 | -0.0005 | -0.0011 | -0.0023 |

At `vicm` = 0.5 V the figures turn negative, because the steady reverse leakage of the node-side junction (about 13 pA per finger at 125 C) outweighs the short inflow during the step.

### 3.2 ff, 125 C, 1.62 V

The same steps at the low supply give the charges below, in fC (figures `ff125_vdd1v62_q_node_*`, `make study-summing-node`).

| step | vicm (V) | W = 1 um | W = 2 um | W = 5 um | W = 10 um |
|---|---|---|---|---|---|
| p1 | 0.3 | 0.0073 | 0.0147 | 0.0367 | 0.0730 |
| p1 | 0.4 | 0.0005 | 0.0010 | 0.0024 | 0.0048 |
| p1 | 0.5 | -0.0002 | -0.0005 | -0.0012 | -0.0024 |
| p2 | 0.3 | 0.0089 | 0.0177 | 0.0442 | 0.0881 |
| p2 | 0.4 | 0.0006 | 0.0013 | 0.0032 | 0.0064 |
| p2 | 0.5 | -0.0002 | -0.0005 | -0.0011 | -0.0023 |

The supply changes the result by less than 0.4 %. It reaches the switch only through the gate driver, whose output stays at 0 V at either supply.

### 3.3 Return with per-phase loads

With the slower return of the reference loads the charges are those below, in fC (ff, 125 C, 1.98 V, figures `ff125_vdd1v98_per_phase_q_node_*`, `make study-summing-node`).

| step | vicm (V) | below 0 V (ns) | W = 1 um | W = 2 um | W = 5 um | W = 10 um |
|---|---|---|---|---|---|---|
| p1 | 0.3 | 4.97 | 0.0191 | 0.0381 | 0.0953 | 0.1903 |
| p1 | 0.4 | 3.05 | 0.0019 | 0.0037 | 0.0094 | 0.0187 |
| p1 | 0.5 | 1.13 | 0.0001 | 0.0001 | 0.0003 | 0.0006 |
| p2 | 0.3 | 3.29 | 0.0144 | 0.0289 | 0.0721 | 0.1439 |
| p2 | 0.4 | 2.05 | 0.0012 | 0.0025 | 0.0061 | 0.0122 |
| p2 | 0.5 | 0.82 | -0.0002 | -0.0003 | -0.0009 | -0.0017 |

The p1 charge grows by 2.6 and the p2 charge by 1.6, in proportion to the longer return. At the end of this p1 phase the node is still 0.26 mV below `vicm`, so about 0.0003 fC per finger of the p1 figures is charge still held on the switch's capacitance rather than lost.

### 3.4 tt, 27 C, 1.8 V

At the typical corner and room temperature the charges are those below, in fC (figures `tt27_vdd1v80_q_node_*`, `make study-summing-node`).

| step | vicm (V) | W = 1 um | W = 2 um | W = 5 um | W = 10 um |
|---|---|---|---|---|---|
| p1 | 0.3 | 8.0e-5 | 1.6e-4 | 4.0e-4 | 7.9e-4 |
| p1 | 0.4 | -1.2e-6 | -2.4e-6 | -5.9e-6 | -1.2e-5 |
| p1 | 0.5 | -6.4e-6 | -1.3e-5 | -3.2e-5 | -6.4e-5 |
| p2 | 0.3 | 1.1e-4 | 2.1e-4 | 5.2e-4 | 1.0e-3 |
| p2 | 0.4 | -1.3e-7 | -2.6e-7 | -6.8e-7 | -1.6e-6 |
| p2 | 0.5 | -6.2e-6 | -1.2e-5 | -3.1e-5 | -6.2e-5 |

The charge at `vicm` = 0.3 V is 85 to 92 times smaller than at ff, 125 C. The figures at 0.4 V and 0.5 V are at the floor set by the 5 uV that the node still lacks at the end of the phase, and carry no leakage information.

### 3.5 Channel share and device shape

The channel alone carries the charges below, in fC (ff, 125 C, 1.98 V, figures `ff125_vdd1v98_q_channel_*`, `make study-summing-node`). The rest of the node figure of Section 3.1 is the node-side junction, forward biased while the node is below ground.

| step | vicm (V) | W = 1 um | W = 2 um | W = 5 um | W = 10 um |
|---|---|---|---|---|---|
| p1 | 0.3 | 0.0061 | 0.0123 | 0.0306 | 0.0609 |
| p1 | 0.4 | 0.0006 | 0.0013 | 0.0032 | 0.0064 |
| p1 | 0.5 | 0.0001 | 0.0001 | 0.0003 | 0.0006 |
| p2 | 0.3 | 0.0074 | 0.0147 | 0.0367 | 0.0731 |
| p2 | 0.4 | 0.0008 | 0.0015 | 0.0039 | 0.0077 |
| p2 | 0.5 | 0.0001 | 0.0002 | 0.0004 | 0.0008 |

Each 100 mV of `vicm` cuts the channel charge by 9.5 to 10.1. The charge scales with the number of fingers. A single device of the full width differs from repeated 1 um fingers, as the table below shows for `vicm` = 0.3 V (charge into the node in fC, ff, 125 C, 1.98 V, figures `ff125_vdd1v98_q_node_wide_*`, `make study-summing-node`).

| step | shape | W = 2 um | W = 5 um | W = 10 um |
|---|---|---|---|---|
| p1 | 1 um fingers | 0.0147 | 0.0367 | 0.0732 |
| p1 | one device | 0.0190 | 0.0536 | 0.0512 |
| p2 | 1 um fingers | 0.0178 | 0.0444 | 0.0884 |
| p2 | one device | 0.0229 | 0.0649 | 0.0654 |

The single devices fall in other bins of the kit's model, so their leakage per micrometre differs by up to 1.5 and does not grow monotonically with width. With the per-phase return the largest single-device figure is 0.137 fC (p1, W = 5 um).

## 4 Hand estimate

The hand estimate is made for the p1 step, W = 1 um, `vicm` = 0.3 V, at ff, 125 C, 1.98 V with the fixed return. Its inputs come from a DC sweep of one probe finger with its node side swept from -0.3 V to 0.3 V, gate and bulk at 0 V and far side at 0.3 V (figures `ff125_probe_*`, `make study-summing-node`).

| quantity | value | source |
|---|---|---|
| channel current at Vgs = 0 | 33.0 pA | `ff125_probe_i_off_pa`, far junction leakage removed |
| gain of the step to -259 mV | 563 | `ff125_probe_gain` |
| channel current at -259 mV | 18.6 nA | `ff125_probe_i_peak_na` |
| e-fold voltage at -259 mV | 43.6 mV | `ff125_probe_efold_mv` |
| slew rate | 133 mV/ns | 80 uA / 0.6 pF |
| time below ground | 1.94 ns | 259 mV / 133 mV/ns |

The product of the peak current and the time below ground is 18.6 nA x 1.94 ns = 0.036 fC. This is 5.9 times the simulated channel charge of 0.0061 fC (Section 3.5), so it misses the factor of 2. The reason is that the current does not stay at its peak while the node is below ground. It falls by e for every 43.6 mV of the return, which is every 0.33 ns at 133 mV/ns. The integral of the exponential over a linear return is the peak current times that e-fold time, 18.6 nA x 0.33 ns = 0.0061 fC, which agrees with the simulation within 1 %.

The gain has to be read with the node side moving and the gate and bulk fixed, as in the circuit. A gate sweep with the node at 0 V rises by e only every 59 mV (`ff125_probe_gate_efold_mv`) and gives a gain of 80 instead of 563, which would put the estimate 7 times low.

## 5 Conclusion

The charge lost through the off S4 or S5 stays well below 1 fC per step at ff, 125 C for switches up to 10 um. The largest figure with the fixed return is 0.088 fC (p2, W = 10 um, `vicm` = 0.3 V). The largest with the slower per-phase return is 0.19 fC (p1, W = 10 um), which is 0.038 % of a 0.5 pC step. The transmission gate samples of the library carry 2 um and 8 um of nfet, so the switch sizes the integrator is likely to use are inside this range. The charge grows in proportion to the width and reaches 1 fC near 50 um with the per-phase return. The supply has no effect, and the typical corner at 27 C loses about 90 times less.

No change of `vicm` or of the off level is needed at `vicm` = 0.3 V. The lost charge still needs a share of the 0.25 % `eps_g` limit, whose budget is fully allotted in the plan. A share of 0.04 % would cover switches up to 10 um at `vicm` = 0.3 V with the slower return. The charge depends exponentially on the size of the jump, so it is not a pure gain error, and its share of `eps_g` should be confirmed by the settle bench with both steps forced. Should the switches grow past about 50 um, raising `vicm` by 100 mV cuts the charge by about 10, and so would an off level about 140 mV below ground (2.3 e-folds of 59 mV at the gate).

## 6 Not simulated

The items below were not simulated in this study.

| item | what was used instead |
|---|---|
| the OTA | a forced node with the slewing and settling of Section 2 |
| the switch resistance | ideal connections, so in p2 the jump reaches S4 through an ideal S5, and the on S4 in p1 is an ideal source at `vicm` |
| the bootstrapped switches S1 and S6 | not present, and their leakage onto C1's left plate and Cn is not covered |
| the on S5's own diffusions in p2 | not present, although they sit on the joined node and are forward biased like S4's node side (about 0.0015 fC per finger of junction charge at `vicm` = 0.3 V, from Sections 3.1 and 3.5) |
| charge-injection dummies on the node | not present, and each adds its junction share |
| a lateral parasitic bipolar action of the forward-biased node diffusion | not in the kit's model |
| mismatch and the other process corners | not run |
