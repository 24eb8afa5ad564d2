# Two-phase settling model

`model/settle.tcl` computes one integration-sampling cycle of the SC integrator with a single-pole OTA of transconductance gm and maximum output current Io, as in Reliable Analysis of Settling Errors in SC Integrators, Section 2. Both phases are modelled. In the integration phase the input branches dump their charge onto the summing node, and in the sampling phase the next stage's capacitor loads the output, so the summing node can start the next cycle incompletely discharged. Each phase is linear, slews and then settles (partial slewing), or slews to its end (full slewing), which gives the nine evolutions of Table 1. The model is plain Tcl with no Magic dependency, and it is the core of the OTA sizing. It is checked against ngspice transients of an ideal integrator in one case for each evolution.

## 1 Model

### 1.1 Parameters and state

`settle::cycle PARAMETERS STATE` takes two dictionaries. Units are SI, and `va` is counted from the OTA's virtual ground. The parameters are listed below.

| key | meaning | unit |
|---|---|---|
| `C`, `V1`, `V2` | input branches: capacitance, level in the sampling phase, level in the integration phase (lists of equal length, at least one branch) | F, V, V |
| `Cp` | summing-node parasitic | F |
| `Cl` | output load, including the bottom plate of Co | F |
| `Co` | integrating capacitor | F |
| `Cn`, `Vn2` | next-stage branches: capacitance and the level each held during the integration phase (lists, may be empty) | F, V |
| `gm`, `Io` | OTA transconductance and maximum output current | S, A |
| `window_i`, `window_s` | settling window of the integration and of the sampling phase | s |

The state holds `va` and `vo`, the summing-node and output voltages at the end of the previous cycle. Every key is checked before anything is computed. A missing or unknown key, a garbled or infinite number, lists of unequal length, a negative capacitance or window, or a `Co`, `gm` or `Io` that is not positive stops the call with an error that names the key.

### 1.2 Cycle

One cycle is computed in the steps below.

| step | equations | result keys |
|---|---|---|
| integration jump, with Ceq,i and C' | (1), (2) | `va_jump_i`, `vo_jump_i`, `Ceq_i` |
| integration phase, linear, partial or full slewing | (3) to (8) | `kind_i`, `t_slew_i`, `va_i`, `vo_i` |
| sampling jump, with Ceq,s | (9), (10) | `va_jump_s`, `vo_jump_s`, `Ceq_s` |
| sampling phase | (11) to (16) | `kind_s`, `t_slew_s`, `va`, `vo` |
| evolution of Table 1 | | `evolution` (1 to 9) |
| ideal end value and settled error | (17) | `vo_ideal`, `error` = `vo` - `vo_ideal` |

A phase is linear when its jump is at most Io/gm. It slews to its end when the slewing time of equation (5) or (13) is at least the window, as in equations (8) and (16). `t_slew_i` and `t_slew_s` are counted from the start of their phase. The reference analysis states the slewing condition of the sampling phase with the integration-phase jump; the model uses the sampling-phase jump, which is what equations (12) to (14) need.

### 1.3 Error terms

`settle::errors PARAMETERS ?GRID?` runs one cycle for each point of a fixed grid and fits equation (18) by least squares (`settle::fit`). With x = -Σ Ci (Vi2 - Vi1) / Co the fit solves

    vo_n - vo_prev - x = eps_o vo_prev + eps_g x + eps_off

and returns `eps_o`, `eps_g`, `eps_off` (in V), the rms and largest residual, the number of points, and how many points fell into each evolution. Every input branch takes the grid's input as V1 and its DAC level as V2, and every next-stage branch takes the grid's next-stage level. Each point starts from a relaxed summing node (`va` = 0). Points whose ideal output leaves the output range are left out, as the transistor-level sequence keeps `vo` within 0.55 V to 1.25 V. The default grid is listed below.

| variable | values (V) |
|---|---|
| input `vin` | 0.4, 0.65, 0.9, 1.15, 1.4 |
| DAC level `vref` | 0.4, 1.4 |
| next-stage level `vnext` | 0.4, 1.4 |
| previous output `vo` | 0.55, 0.725, 0.9, 1.075, 1.25 |
| output range | 0.55 to 1.25 |

Voltages are absolute, so `eps_off` belongs to that frame. `eps_o` and `eps_g` do not depend on the frame. Equation (18) has no term for the next-stage level, so its effect (about Cn/Ceq,s of the level difference, times the sampling-phase decay) stays in the residual.

`settle::compact PARAMETERS ?Vr?` returns equation (19) with the time constants Ceq,i/gm and Ceq,s/gm. With `Vr` every next-stage level is set to -Vr, which is equation (20) for one input branch. The compact form holds for linear settling in both phases and neglects the product of the two phase decays and the term in `va`.

### 1.4 Figures at the sizing point

The plan's sizing point (gm = 0.6 mS, Io = 80 uA, C1 = 0.5 pF, Co = 2 pF, Cp = Cl = 0.2 pF, Cn = 1 pF, 22 ns windows, case `evolution_5`) gives the errors below (`make model-errors`). The compact column takes `eps_off` at the mean next-stage level of the grid, 0.9 V.

| figure | fit of (18) | compact (19) |
|---|---|---|
| eps_o | -0.0720 % | -0.0123 % |
| eps_g | -0.0720 % | -0.0123 % |
| eps_off | 0.648 mV | 0.110 mV |
| residual | 0.182 mV rms, 0.354 mV largest | |

Of the 76 grid points, 54 slew partially in both phases (evolution 5), 16 settle linearly in integration and slew in sampling (evolution 4), 2 are evolution 2 and 4 are linear in both phases. Slewing makes the fitted errors 5.9 times the linear estimate, so the compact expressions cannot size this OTA. With Io raised far above the jumps (every point linear), fit and compact agree within 1 % (tests/test_model.tcl).

## 2 Testbench

`benches/model/ideal_integrator.sp` builds the same integrator from ideal parts. It is a test fixture of the model and is never part of a signed-off block. Its elements are listed below.

| element | model |
|---|---|
| switches S1 to S7 and the two state switches | ngspice `sw`, 1 Ohm on, 1 TOhm off, threshold 0.5 V with 0.1 V hysteresis, driven by 1 ps edges |
| C1, Cp, Co, Cl, Cn | ideal capacitors |
| OTA | B-source `I = max(-Io, min(Io, gm v))` into the output node, v taken from the summing node to `vicm` (0.3 V) |

The run has three intervals. For 1 ns a preset holds C1 at V1 against `vicm` (S1 and S4), Cn at Vn2 (S7), and the summing node and output at the state of the case through two ideal switches, while the OTA is disabled. The preset releases 1 ps before integration starts. S2 and S5 then close for `window_i`, with the OTA enabled at the same instant. S6 closes 1 ps after they open and stays on for `window_s`. In the 1 ps gaps the summing node floats before integration and the OTA settles against Cl and the series Co and Cp between the phases, which the model leaves out.

The deck runs with `reltol=1e-6`, `abstol=1e-15`, `vntol=1e-9`, Gear integration and a 5 ps step limit, single-threaded. It prints the state at the end of the preset, each jump 10 ps after its switch closes (past the 1 Ohm transient), `va` and `vo` at the end of each phase, and the settled error `error_end`, read from a B-source node that subtracts the ideal end value of equation (17) so that small errors keep their digits. The case values reach the deck through `case.param`, which `model/cases.tcl` writes into the run folder.

The runner judges a phase of the simulation linear when its jump is at most Io/gm, and still slewing when `va` at its end lies beyond Io/gm. A case agrees when its model error lies within 5 % of the simulated error, and the model and the simulation give the evolution that the case forces. A case that misses stays in and is listed as a `model:case:NAME` row of `signoff/pending` with its figure. Only rows that name a case exactly list it, and a listed row whose case agrees fails the run.

## 3 Cases

Each case of `tests/cases/` forces one evolution of Table 1. Every case uses C1 = 0.5 pF, Co = 2 pF and Cn = 1 pF. Seven use the integrator's Cp = Cl = 0.2 pF, and cases 2 and 4 use Cp = 0.35 pF and Cl = 0.6 pF, so that the two loads cannot stand in for each other. The values that force each evolution are given below.

| case | evolution | Cp, Cl (pF) | gm (mS) | Io (uA) | windows (ns) | V1, V2, Vn2 (V) | state va, vo (V) |
|---|---|---|---|---|---|---|---|
| `evolution_1` | linear, linear | 0.2, 0.2 | 0.35 | 1000 | 15, 15 | 1.4, 0.4, 0.4 | 0.004, 1.0 |
| `evolution_2` | partial, linear | 0.35, 0.6 | 0.4 | 80 | 15, 12 | 1.4, 0.4, 1.1 | 0.04, 1.0 |
| `evolution_3` | slew, linear | 0.2, 0.2 | 0.1 | 10 | 20, 20 | 1.4, 0.4, 1.21 | 0, 0.9 |
| `evolution_4` | linear, partial | 0.35, 0.6 | 0.4 | 60 | 20, 20 | 0.9, 0.8, 0.4 | -0.03, 1.2 |
| `evolution_5` | partial, partial | 0.2, 0.2 | 0.6 | 80 | 22, 22 | 1.4, 0.4, 0.4 | 0, 1.0 |
| `evolution_6` | slew, partial | 0.2, 0.2 | 0.5 | 40 | 8, 22 | 0.4, 1.4, 0.4 | 0, 1.0 |
| `evolution_7` | linear, slew | 0.2, 0.2 | 0.1 | 10 | 20, 20 | 0.9, 0.8, 0.4 | 0, 1.2 |
| `evolution_8` | partial, slew | 0.2, 0.2 | 0.4 | 30 | 22, 15 | 1.4, 0.4, 0.4 | 0, 1.0 |
| `evolution_9` | slew, slew | 0.2, 0.2 | 0.2 | 10 | 20, 20 | 1.4, 0.4, 0.4 | 0.002, 1.0 |

Evolutions 3 and 7 need a sampling step that differs greatly from the integration step. Case 3 sets the next-stage level so that the sampling jump nearly cancels what slewing left on the summing node, and case 7 pairs a 0.1 V input step with a 0.8 V sampling step. Every jump lies at least 38 % away from Io/gm, and every slewing time at least 38 % away from its window, so that the 1 ps gaps cannot change an evolution. Four cases start from a charged summing node. The term C'/Ceq,i of that charge in equation (1) moves their settled errors by less than 1 %, which the 5 % comparison cannot resolve, so it is checked by the hand cases of `tests/test_model.tcl`.

## 4 Results

The table below was printed by `make test-model` (ngspice 45, one thread). Errors are `vo - vo_ideal` at the end of the cycle.

| case | evolution, model | evolution, ngspice | model error (mV) | ngspice error (mV) | agreement |
|---|---|---|---|---|---|
| `evolution_1` | 1 | 1 | -24.39037 | -24.40048 | 0.041 % |
| `evolution_2` | 2 | 2 | -57.18412 | -57.18663 | 0.004 % |
| `evolution_3` | 3 | 3 | -90.46637 | -90.46412 | 0.002 % |
| `evolution_4` | 4 | 4 | 11.60930 | 11.60643 | 0.025 % |
| `evolution_5` | 5 | 5 | -0.60640 | -0.60720 | 0.132 % |
| `evolution_6` | 6 | 6 | 58.98096 | 58.98575 | 0.008 % |
| `evolution_7` | 7 | 7 | -454.99341 | -454.98830 | 0.001 % |
| `evolution_8` | 8 | 8 | -291.74272 | -291.72730 | 0.005 % |
| `evolution_9` | 9 | 9 | -605.27672 | -605.26360 | 0.002 % |

All nine cases agree, the worst by 0.132 % against the 5 % limit, so no `model:case` row is listed. The largest differences fall in the cases that end in a small error after an exponential tail (1, 4, 5), where the 1 ps gaps and the 1 Ohm switches shift the start of each decay by a few picoseconds.

With the fault `drop_sampling_jump` of `signoff/integrator.toml` (the sampling jump of equation (9) removed from the model), eight of the nine cases miss, by 9 % to 278 %, and `make test-model` fails. Case 6 still agrees within 1.3 %, because its error is the charge that slewing left on C1, which the sampling phase cannot change.

## 5 Hand check

Case `evolution_9` slews in both phases, so every step is a straight line. With a charge of C1 (V2 - V1) = -0.5 pC, Ceq,i = 0.97 pF, C' = 0.42 pF, Ceq,s = 1.52 pF, Io/gm = 50 mV and a 2 mV start on the summing node, the steps are those below.

| step | value |
|---|---|
| integration jump, (1.1/0.97)(-0.5) + (0.42/0.97)(0.002) | -566.144 mV |
| slewing at 10 uA / 0.97 pF for 20 ns | +206.186 mV, so `va_i` = -359.958 mV |
| `vo_i` = 1.0 - 1.1 x 0.002 + 0.25 + 1.35 x (-0.359958) | 0.761857 V |
| sampling jump, -359.958 - (0.761857 - 0.4)/1.52 | -598.022 mV |
| slewing at 10 uA / 1.52 pF for 20 ns | +131.579 mV, so `va` = -466.443 mV |
| `vo` = 0.761857 + 1.1 x (-0.466443 + 0.359958) | 0.644723 V |
| error against `vo_ideal` = 1.25 V | -605.277 mV |

The hand value equals the model's -605.27672 mV and lies 0.002 % from ngspice. The charge-conservation case of `tests/test_model.tcl` checks equations (1) and (9) on round values in the same way (Cp = C1 = Cl = Cn = 1 pF, Co = 2 pF, a 1 V step and a 10 mV start give jumps to 0.38125 V and 0.244375 V on the summing node).

## 6 Run time

`make bench-model` times `settle::cycle` and the ngspice run of case `evolution_5` in one run. On the 8-core development machine it printed 136 us per cycle (mean of 20,000 calls, input checks included) and 131 ms per ngspice run (mean of 10 runs, start-up included), a ratio of about 960. The fit over the 76 points of the default grid took 13 ms (mean of 20 calls, measured apart in tclsh).

## 7 Not covered

The items below are outside the model, the testbench or the cases.

| item | state |
|---|---|
| finite OTA output conductance and DC gain | not modelled (gm much larger than the output conductance), budgeted apart in the plan |
| a second pole of the OTA and switch resistance | not modelled; the testbench uses 1 Ohm switches |
| the 1 ps gaps between phases | in the testbench only, within the 0.13 % reported |
| a state carried over from cycle to cycle | `settle::errors` starts every grid point from a relaxed summing node; `settle::cycle` takes any state, and three cases use one |
| more than one input or next-stage branch | in the model and its unit tests, not in the testbench, which holds one of each |
| the next stage's own summing node | taken as relaxed, as in the reference analysis |
