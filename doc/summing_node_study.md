# Charge lost through the off summing-node switches

In the SC integrator, S4 ties C1's right plate to `vicm` in p1 and S5 ties it to the summing node in p2. Both are `nfet_01v8` switches whose gate is held at 0 V when off. At the start of each phase a charge step pulls the node on one side of the off switch below ground. The switch then has a positive gate-source voltage with respect to that node and conducts in weak inversion until the OTA brings the node back to `vicm`. Both steps fall in every cycle, and the charge of each reaches Co with the same sign, so the loss per cycle is their sum. This study gives that sum at the fast corner and 125 C, over the width of the switches. It answers case 2 of the second review (`doc/design_review.rst`, Section 3), which is listed in the reason of the pending row `integrator:spec:eps_g`. The reference point is 1 fC, which is 0.2 % of a 0.5 pC step.

## 1 Case

The integrator values and the two steps are listed below. The jumps follow from charge conservation by equations (9) and (1) of the reference analysis, with the equivalent loads of equations (10) and (2), as in `model/settle.tcl`.

| quantity | p1 step | p2 step |
|---|---|---|
| event | Cn's left plate (precharged to 0.4 V) joins `vo` = 1.25 V | C1's left plate goes from `vin` = 1.4 V to `vrefn` = 0.4 V (d = 0) |
| node that jumps | summing node | summing node joined to C1's right plate |
| off switch | S5, far side at `vicm` through the on S4 | S4, far side at `vicm` |
| equivalent load | Ceq,s = Cp + (Cl + Cn)(1 + Cp/Co) = 1.52 pF | Ceq,i = Cp + C1 + Cl(1 + (Cp + C1)/Co) = 0.97 pF |
| jump | -559 mV | -567 mV |
| node minimum at `vicm` = 0.3 V | -259 mV | -267 mV |

The capacitors are C1 = 0.5 pF, Co = 2 pF, Cn = 1 pF and Cp = Cl = 0.2 pF. Both steps sit at the ends of the signal range, with `vo` at the top of its range against a 0.4 V precharge of Cn, and the full 1 V drop from `vin` to `vrefn` on C1. The two can fall in consecutive phases of one cycle, because `vo` rises from 1.0 V to 1.25 V in the p2 step and Cn then joins it in p1, so the per-cycle figure is the sum of both worst steps. A step of the other sign lifts the node above `vicm`, where the off switch does not conduct.

## 2 Method

The node of each step is forced by a behavioural voltage source, so the OTA is not simulated. The source follows a 100 ps linear edge to the jump, then slews back at Io/Ceq of its own phase, then settles exponentially with time constant Ceq/gm. Slewing ends at the error Io/gm, where the slew rate equals error/tau, so the waveform has no kink. This is the summing-node decay of the settling model. Io = 80 uA and gm = 0.6 mS are the sizing point of the plan, and the return of each phase is listed below.

| step | Ceq | slew rate | tau | slewing ends at | slewing time | below 0 V at `vicm` = 0.3 V |
|---|---|---|---|---|---|---|
| p1 | 1.52 pF | 52.6 mV/ns | 2.53 ns | 133 mV | 8.1 ns | 4.97 ns |
| p2 | 0.97 pF | 82.5 mV/ns | 1.62 ns | 133 mV | 5.3 ns | 3.29 ns |

Earlier revisions of this study returned both steps at one fixed load of 0.6 pF with tau = 2 ns. That return matches neither phase and understates the p1 charge 2.6 times, so its figures are withdrawn and it is no longer run.

Each off switch is a real `sky130_fd_pr__nfet_01v8` from the PDK's combined library, built from repeated instances of one finger of W = 1 um and L = 0.15 um. Each finger has its own end diffusions on both sides, 0.29 um long (ad = as = 0.29 um2, pd = ps = 2.58 um). A drawn row shares diffusions between fingers, so the junction share here is an upper bound. The bulk is at 0 V. The gate is held at 0 V by a local clock inverter (nfet 1/0.15, pfet 2/0.15) supplied from `vdd`, with its input high. This inverter is the same for every width and is the only part that sees `vdd`. The far side of the switch is an ideal source at `vicm`, because the peak current is 23 nA per micrometre of width, and an on S4 of a few hundred ohms then drops well under a millivolt.

The charge is counted by a 1 fF integrator in series with each side of each switch, from the start of the step for 48 ns. The count runs past the 24 ns phase so that the node is back at `vicm` within 0.1 uV. At the end of the p1 phase the node still lacks 0.26 mV, and the charge then held on the switch's capacitance would otherwise read as lost. Every count has the steady junction leakage of its side removed, read at the start of the step where the channel carries nothing. The node-side count is then the charge that the step drives into the integrating node, through the channel and through the node-side junction while it is forward biased. The far-side count is the channel charge alone. Positive figures are charge into the node. The counters are integrated by the solver with the same formula as the device charges, so the capacitive charge that the step draws through the switch and returns on the way back cancels exactly. The steady leakage itself (13.5 pA per finger on the node side at ff, 125 C, figures `ff125_vdd1v98_leak_node_*`) does not depend on the signal and belongs to the offset.

Every `vicm` of 0.3 V, 0.4 V and 0.5 V has its own forced nodes for both steps, and each node carries switches of 1, 2, 5 and 10 um. The nodes at 0.3 V also carry switches of 20 and 40 um, which bracket 1 fC per cycle, and single devices of 2, 4, 5 and 10 um. One transient therefore gives every case of a run. Two extra probe fingers give the DC figures of the hand check in Section 4. The runs are listed below.

| deck | corner | temp (C) | vdd (V) | figure prefix |
|---|---|---|---|---|
| `benches/study/summing_node.sp` | ff | 125 | 1.98 | `ff125_vdd1v98_` |
| `benches/study/summing_node.sp` | ff | 125 | 1.62 | `ff125_vdd1v62_` |
| `benches/study/summing_node_tt.sp` | tt | 27 | 1.80 | `tt27_vdd1v80_` |

Both decks include `benches/study/summing_node.cir`, which holds the circuit and the measurements. `make study-summing-node` runs the two decks side by side, one thread each, with the PDK's `.spiceinit` (`ngbehavior=hsa`) in `build/study/summing_node/`, and took between 68 s and 86 s in three runs with ngspice 45 on a shared 8-core machine. The target fails when a deck exits with an error, prints an error line, prints a figure that is not a number, or stops before its last line. The ff deck prints an error line when the sweep never reaches 1 fC per cycle. A scratch run with a 5 ps step limit instead of 10 ps moved every per-cycle figure by less than 0.08 %.

## 3 Results

### 3.1 Per cycle at ff, 125 C

The charge that both steps together drive into the integrating node is given below, in fC per cycle, with its share of a 0.5 pC step for `vicm` = 0.3 V (ff, 125 C, 1.98 V, figures `ff125_vdd1v98_q_cycle_*`, `make study-summing-node`).

| vicm (V) | W = 1 um | W = 2 um | W = 5 um | W = 10 um | W = 20 um | W = 40 um |
|---|---|---|---|---|---|---|
| 0.3 | 0.0339 | 0.0679 | 0.1696 | 0.3387 | 0.6735 | 1.323 |
| 0.3, share of 0.5 pC | 0.0068 % | 0.0136 % | 0.0339 % | 0.0677 % | 0.135 % | 0.265 % |
| 0.4 | 0.00356 | 0.00712 | 0.0178 | 0.0355 | not run | not run |
| 0.5 | 0.00036 | 0.00072 | 0.00180 | 0.00360 | not run | not run |

At the planned 5 um the loss is 0.170 fC per cycle, 0.034 % of a full step. At 10 um it is 0.339 fC, 0.068 %. Linear interpolation between 20 um and 40 um puts 1 fC per cycle at 30.0 um (figure `ff125_vdd1v98_width_1fc_vicm300_um`). The charge at 20 um is 1.99 times the 10 um figure, and at 40 um it is 3.91 times rather than 4, so the interpolation errs slightly toward a larger width. The shortfall points to the gate driver, which is the same at every width. A scratch run of the same deck showed the gate of the 40 um switch pulled 55 mV below ground by the edge, against 16 mV at 10 um and 1.4 mV at 1 um.

### 3.2 Per step at ff, 125 C

The two steps that make up Section 3.1 are given below, in fC (ff, 125 C, 1.98 V, figures `ff125_vdd1v98_q_node_*`, `make study-summing-node`). The node minimum and the time below ground are those of the forced node.

| step | vicm (V) | node min (mV) | below 0 V (ns) | W = 1 um | W = 2 um | W = 5 um | W = 10 um |
|---|---|---|---|---|---|---|---|
| p1 | 0.3 | -259 | 4.97 | 0.0192 | 0.0384 | 0.0959 | 0.1916 |
| p1 | 0.4 | -159 | 3.05 | 0.00201 | 0.00402 | 0.0100 | 0.0201 |
| p1 | 0.5 | -59 | 1.13 | 0.00020 | 0.00041 | 0.00102 | 0.00203 |
| p2 | 0.3 | -267 | 3.29 | 0.0148 | 0.0295 | 0.0737 | 0.1471 |
| p2 | 0.4 | -167 | 2.05 | 0.00155 | 0.00310 | 0.00776 | 0.0155 |
| p2 | 0.5 | -67 | 0.82 | 0.00016 | 0.00031 | 0.00079 | 0.00157 |

At 20 um and 40 um (`vicm` = 0.3 V) the p1 step gives 0.381 fC and 0.752 fC, and the p2 step 0.292 fC and 0.571 fC. The p1 step carries 57 % of the cycle, because its slower return keeps the node below ground 1.5 times as long as p2 does. Each 100 mV of `vicm` cuts the charge by 9.5 to 10.

### 3.3 Low supply

At 1.62 V the per-cycle charges are those below, in fC (ff, 125 C, 1.62 V, figures `ff125_vdd1v62_q_cycle_*`, `make study-summing-node`).

| vicm (V) | W = 1 um | W = 2 um | W = 5 um | W = 10 um | W = 20 um | W = 40 um |
|---|---|---|---|---|---|---|
| 0.3 | 0.0339 | 0.0678 | 0.1693 | 0.3378 | 0.6704 | 1.311 |
| 0.4 | 0.00355 | 0.00711 | 0.0178 | 0.0354 | not run | not run |
| 0.5 | 0.00036 | 0.00072 | 0.00180 | 0.00359 | not run | not run |

1 fC per cycle falls at 30.3 um (figure `ff125_vdd1v62_width_1fc_vicm300_um`). Every step figure of the 1 um finger switches lies within 0.3 % of the 1.98 V figure up to 10 um, and within 1.2 % at 40 um. The supply reaches the switch only through the gate driver, whose output stays at 0 V at either supply.

### 3.4 tt, 27 C

At the typical corner and room temperature the per-cycle charges are those below, in fC (tt, 27 C, 1.8 V, figures `tt27_vdd1v80_q_cycle_*`, `make study-summing-node`).

| vicm (V) | W = 1 um | W = 2 um | W = 5 um | W = 10 um | W = 20 um | W = 40 um |
|---|---|---|---|---|---|---|
| 0.3 | 3.8e-4 | 7.6e-4 | 1.9e-3 | 3.8e-3 | 7.5e-3 | 1.4e-2 |
| 0.4 | 1.8e-5 | 3.7e-5 | 9.1e-5 | 1.8e-4 | not run | not run |
| 0.5 | 5.7e-6 | 1.1e-5 | 2.8e-5 | 5.7e-5 | not run | not run |

At `vicm` = 0.3 V the loss is 90 times smaller than at ff, 125 C.

### 3.5 Channel share and device shape

The channel alone carries the charges below, in fC (ff, 125 C, 1.98 V, figures `ff125_vdd1v98_q_channel_*`, `make study-summing-node`). The rest of the node figure of Section 3.2, about a fifth, is the node-side junction, forward biased while the node is below ground.

| step | vicm (V) | W = 1 um | W = 2 um | W = 5 um | W = 10 um |
|---|---|---|---|---|---|
| p1 | 0.3 | 0.0153 | 0.0306 | 0.0766 | 0.1529 |
| p1 | 0.4 | 0.00160 | 0.00320 | 0.00800 | 0.0160 |
| p1 | 0.5 | 0.00016 | 0.00032 | 0.00079 | 0.00157 |
| p2 | 0.3 | 0.0118 | 0.0236 | 0.0589 | 0.1175 |
| p2 | 0.4 | 0.00124 | 0.00248 | 0.00619 | 0.0124 |
| p2 | 0.5 | 0.00012 | 0.00025 | 0.00061 | 0.00122 |

The figures above are for switches made of 1 um fingers. A single device of the full width falls in another width bin of the PDK's model and leaks more per micrometre, as the table below shows for `vicm` = 0.3 V (charge into the node in fC, ff, 125 C, 1.98 V, figures `ff125_vdd1v98_q_node_single_*` and `ff125_vdd1v98_q_cycle_single_*`, `make study-summing-node`).

| shape | quantity | W = 2 um | W = 4 um | W = 5 um | W = 10 um |
|---|---|---|---|---|---|
| 1 um fingers | per cycle | 0.0679 | not run | 0.1696 | 0.3387 |
| one device | p1 | 0.0490 | 0.1226 | 0.1374 | 0.1350 |
| one device | p2 | 0.0376 | 0.0945 | 0.1062 | 0.1093 |
| one device | per cycle | 0.0866 | 0.2170 | 0.2436 | 0.2443 |
| one device | per cycle, share of 0.5 pC | 0.017 % | 0.043 % | 0.049 % | 0.049 % |

A 5 um switch drawn as one finger loses 0.244 fC per cycle, 1.44 times as much as five 1 um fingers, and 4 um loses the most per micrometre. The 10 um device loses less than two 5 um devices would, because it falls in yet another bin. The finger width of S4 and S5 therefore matters as much as their total width.

## 4 Hand check

The hand check is made for the per-cycle charge of a 1 um finger at `vicm` = 0.3 V, ff, 125 C. Its inputs come from a DC sweep of one probe finger with its node side swept, gate and bulk at 0 V and far side at 0.3 V, read at the node minimum of each step with the steady leakage at 0.3 V removed (figures `ff125_probe_*`, `make study-summing-node`).

| quantity | p1 | p2 | source |
|---|---|---|---|
| node minimum | -259.2 mV | -267.0 mV | `ff125_probe_node_min_*_mv` |
| current into the node at the minimum | 23.12 nA | 27.75 nA | `ff125_probe_i_node_*_na` |
| e-fold voltage of that current | 43.73 mV | 43.93 mV | `ff125_probe_efold_node_*_mv` |
| slew rate, 80 uA / Ceq | 52.63 mV/ns | 82.47 mV/ns | `ff125_probe_rate_*_mv_ns` |
| e-fold time, e-fold voltage / slew rate | 0.831 ns | 0.533 ns | |
| charge, current x e-fold time | 0.0192 fC | 0.0148 fC | |
| simulated (Section 3.2) | 0.0192 fC | 0.0148 fC | `ff125_vdd1v98_q_node_*_vicm300_w1_fc` |

While the node is below ground it returns in a straight line, and the current falls by e for every e-fold voltage of the return. The integral of that exponential over a linear return is the peak current times the e-fold time. Both steps drive current into the node, so their charges add, and the hand value per cycle is 0.0192 + 0.0148 = 0.0340 fC. The simulation gives 0.03395 fC, 0.1 % lower. A factor of 2 in either step, or a p2 charge of the wrong sign (which would leave 0.0044 fC), is far outside that agreement. The channel alone checks the same way: 18.59 nA x 43.58 mV / 52.63 mV/ns = 0.0154 fC for p1 against 0.0153 fC simulated (`ff125_probe_i_peak_p1_na`, `ff125_probe_efold_p1_mv`).

The peak current times the whole time below ground (4.97 ns for p1) would overstate the charge 6 times. The gain of the step must also be read with the node side moving and the gate and bulk fixed, as in the circuit. A gate sweep with the node at 0 V rises by e only every 59 mV (`ff125_probe_gate_efold_mv`) and gives a gain of 80 instead of 563 (`ff125_probe_gate_gain`, `ff125_probe_gain_p1`), which would put the estimate 7 times low.

## 5 Conclusion

With the per-phase return, S4 and S5 of 1 um fingers lose 0.170 fC per cycle at 5 um (0.034 % of a 0.5 pC step) and 0.339 fC at 10 um (0.068 %) at ff, 125 C, `vicm` = 0.3 V. The loss reaches 1 fC per cycle near 30 um. The supply has no effect, and the typical corner at 27 C loses 90 times less.

At 5 um the loss takes 0.034 % of the 0.04 % line that it shares with the switch resistance and the non-dominant pole, so that leaves 0.006 % for the other two. The margin holds only for fingers of about 1 um. A 5 um switch drawn as one finger loses 0.244 fC per cycle (0.049 %), which exceeds the whole line. The charge depends exponentially on the size of the jump, so it is not a pure gain error, and its share of `eps_g` must be confirmed by the settle bench with both steps forced through the drawn S4 and S5. Raising `vicm` by 100 mV cuts the charge by about 10, and so would an off level about 140 mV below ground (2.3 e-folds of 59 mV at the gate).

## 6 Not simulated

The items below were not simulated in this study.

| item | what was used instead |
|---|---|
| the OTA | a forced node with the slewing and settling of Section 2 |
| the switch resistance | ideal connections, so in p2 the jump reaches S4 through an ideal S5, and the on S4 in p1 is an ideal source at `vicm` |
| the bootstrapped switches S1 and S6 | not present, and their leakage onto C1's left plate and Cn is not covered |
| the on S5's own diffusions in p2 | not present, although they sit on the joined node and are forward biased like S4's node side (about 0.0030 fC per finger of junction charge in p2 at `vicm` = 0.3 V, from Sections 3.2 and 3.5) |
| charge-injection dummies on the node | not present, and each adds its junction share |
| a gate driver sized with the switch | one 1/0.15 nfet holds the gate at every width |
| a lateral parasitic bipolar action of the forward-biased node diffusion | not in the PDK's model |
| shared diffusions of a drawn row | every finger has its own end diffusions |
| mismatch and the other process corners | not run |
