<!-- ---------------------------------------------------------------------------
     bias_study.md : constant-gm bias start-up and spread
---------------------------------------------------------------------------- -->

# Constant-gm bias cell (`cgm_bias`)

`cgm_bias` is the bias cell of the folded-cascode OTA. It is a beta multiplier with a pair of `pfet_01v8` devices of ratio K = 4, a `res_xhigh_po` resistor in the source of the wide side, and an `nfet_01v8` mirror. Two low-voltage branches derive the cascode gate voltages from the loop. A start-up branch pulls the pfet gate line low while the loop carries no current and is turned off by the loop once it runs. The schematic is `blocks/cgm_bias/cgm_bias.spice`, and the start-up testbench is `benches/bias.sp`. The layout and the testbench figures of the extracted cell are given in `doc/cgm_bias_layout.md`.

At tt every branch carries 9.14 uA and the reference device has gm = 68.7 uS, close to 1/R of the 14.8 kOhm resistor. The reference pfet runs at gm/Id = 7.5 1/V, so an OTA input device with the same length and N times its width, fed N times its current, has a gm near N/R. The cell draws 36.9 uA at tt and at most 76.4 uA at any point of this study, against the 400 uA budget of OTA and bias together.

## 1 Design

### 1.1 Pins

The pins are listed below, in the order of the subcircuit line.

| pin | direction | use | at tt (V) |
|---|---|---|---|
| `vdda` | supply | 1.62 V to 1.98 V | 1.800 |
| `vss` | supply | ground and substrate | 0 |
| `vbp_tail` | output | gate of the pfet tail source, vdda less Vsg of a 4/1 pfet at the branch current | 0.555 |
| `vbn_fold` | output | gate of the nfet folding sinks, Vgs of a 2/1 nfet at the branch current | 0.777 |
| `vbn_casc` | output | gate of the nfet cascodes, Vgs of a 0.5/1 nfet at the branch current | 0.994 |
| `vbp_casc` | output | gate of the pfet cascodes, vdda less Vsg of a 1/1 pfet at the branch current | 0.347 |

The outputs are gate lines only and must not be loaded with DC current. The tt voltages come from `make study-bias`, run `combined_tt_100u`.

### 1.2 Devices

The devices are listed below. Sizes are in um, because the PDK's libraries set `scale=1u`. Every transistor is a single finger, and no instance carries `m=`. The four devices of the wide side are repeated instances, so that a layout can place them around the reference device.

| instance | device | W/L | drain, gate, source, body | role |
|---|---|---|---|---|
| `XP1` | `pfet_01v8` | 4/1 | `vbp_tail`, `vbp_tail`, `vdda`, `vdda` | reference device, diode connected |
| `XP2a` to `XP2d` | `pfet_01v8` | 4 x 4/1 | `vbn_fold`, `vbp_tail`, `nres`, `nres` | wide side, K = 4 |
| `XR1` | `res_xhigh_po` | 1.41/10 | `vdda` to `nres`, body `vss` | loop resistor, 14.8 kOhm at tt |
| `XN1` | `nfet_01v8` | 2/1 | `vbp_tail`, `vbn_fold`, `vss`, `vss` | mirror output |
| `XN2` | `nfet_01v8` | 2/1 | `vbn_fold`, `vbn_fold`, `vss`, `vss` | mirror input, diode connected |
| `XP3` | `pfet_01v8` | 4/1 | `vbn_casc`, `vbp_tail`, `vdda`, `vdda` | nfet cascode branch source |
| `XN3` | `nfet_01v8` | 0.5/1 | `vbn_casc`, `vbn_casc`, `vss`, `vss` | nfet cascode bias device |
| `XN4` | `nfet_01v8` | 2/1 | `vbp_casc`, `vbn_fold`, `vss`, `vss` | pfet cascode branch sink |
| `XP4` | `pfet_01v8` | 1/1 | `vbp_casc`, `vbp_casc`, `vdda`, `vdda` | pfet cascode bias device |
| `XS1` | `pfet_01v8` | 0.42/20 | `nstart`, `vss`, `vdda`, `vdda` | start-up pull-up, always on |
| `XS2` | `nfet_01v8` | 2/1 | `nstart`, `vbn_fold`, `vss`, `vss` | start-up sense |
| `XS3` | `nfet_01v8` | 1/0.5 | `vbp_tail`, `nstart`, `vss`, `vss` | start-up injector |

The wide side sits in its own n-well tied to `nres`, so the loop has no body effect. The cascode bias devices are a quarter of the width of their mirror devices, so each gives about one overdrive more than the device it biases. While the loop is off, `XS1` holds `nstart` high and `XS3` draws current out of `vbp_tail`, which turns on the pfet pair. Once `XS2` carries more than the sub-microampere current of `XS1`, `nstart` falls to a few millivolts and `XS3` is off.

### 1.3 Operating point

The branch current follows from the loop equation in strong inversion,

    I = 2 / (beta R^2) (1 - 1/sqrt(K))^2,    gm = 2/R (1 - 1/sqrt(K)),

where beta = mu Cox W/L of the reference device. With K = 4 these become I = 1/(2 beta R^2) and gm = 1/R. Section 6 checks both against the simulation.

## 2 Method

Every point is a transient from a supply ramp with no `.nodeset` and no `.ic`. The supply source of `benches/bias.sp` has no DC value, so the operating point at time zero is taken at 0 V and the loop must start on the ramp. The settings are listed below.

| item | value |
|---|---|
| testbench | `benches/bias.sp`, cell `blocks/cgm_bias/cgm_bias.spice` |
| supply ramp | 0 V to vdd in 100 ns, and in 100 us |
| length | ramp plus 20 us, print step 10 ns |
| figures | 10 ns before the end, supply current averaged over the last 5 us |
| branch current, gm | `id` and `gm` of `XP1` |
| started | branch current above 1 uA |
| settled | branch current within 1 % of its value 5 us earlier |
| start-up off | `XS3` current below 1 % of the branch current |
| control | `XS3` gate tied to `vss`, tt, both ramps, must stay below 1 nA |
| libraries | combined (`libs.tech/combined`) and `libs.tech/ngspice`, the latter also with `fc_sre_cgm` on the outputs (Section 5.1) |
| ngspice | version 45, `.spiceinit` with `ngbehavior=hsa`, `ng_nomodcheck`, `num_threads=1` |
| runs | one folder each under `build/study/bias`, at most three at a time |

`make study-bias` (`tools/study_bias.tcl`) writes each run deck from the testbench and a model header, reads `XP1` and `XS3` by name in place of the testbench's replicas, runs it, and fails on an ngspice error, a failed or missing measure, a run that did not start or settle, a start-up device left on, a control run that starts, or a hand check off by more than a factor of 1.5. It prints `build/study/bias/summary.txt`.

Neither library has a named section that pairs an ss or ff transistor corner with a resistor corner. For the combined library, the header therefore lists the includes of a process section with the parameter files of the resistor and capacitor corner, as `signoff sim signoff/primitives.toml mirror --corner ss_cold_low` writes them into its run deck (`continuous/parameters_fet_PROCESS.spice`, `parameters_res_RES.spice`, `parameters_cap_CAP.spice`, the model files, `corners/PROCESS.spice` and `rescap/res_RES__cap_CAP.spice`). In the combined library the resistor corner moves the `res_xhigh_po` sheet resistance by 300 Ohm/sq from 2000 Ohm/sq. For `libs.tech/ngspice`, the header includes `corners/PROCESS.spice`, `r+c/res_RES__cap_CAP.spice` with its `__lin` file and `corners/PROCESS/specialized_cells.spice`, with `mc_mm_switch=0` and `mc_pr_switch=0`. Its resistor corner sets `sky130_fd_pr__res_xhigh_po__var_mult` to 0.15 or -0.15. The named sections `ll`, `hh`, `hl` and `lh` of that library pair the resistor corners with tt transistors only. At tt, a single run of `benches/bias.sp` with `.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt` in place of the header gave the same branch current (9.075 uA) as the study's own header.

The points are listed below. The first four are the locked corners of `signoff/primitives.limits.toml`, the last three the crossings of the architecture's Section 7.4. Its crossing at fast and hot with low supply and the resistor high is the locked corner `ff_hot_low`, so it is not repeated.

| point | process | vdd (V) | temp (C) | res | cap | kind |
|---|---|---|---|---|---|---|
| `tt` | tt | 1.80 | 27 | nominal | nominal | locked |
| `ss_cold_low` | ss | 1.62 | -40 | high | high | locked |
| `ff_hot_high` | ff | 1.98 | 125 | low | low | locked |
| `ff_hot_low` | ff | 1.62 | 125 | high | high | locked |
| `ss_cold_res_low` | ss | 1.62 | -40 | low | low | crossing |
| `sf_cold` | sf | 1.62 | -40 | nominal | nominal | crossing |
| `fs_cold` | fs | 1.62 | -40 | nominal | nominal | crossing |

## 3 Resistor temperature hazard

In ngspice-45 the combined library's `res_xhigh_po` keeps its 27 C value at every temperature. Its body resistor is a voltage-dependent expression whose temperature coefficients sit on a `.model` card, and ngspice does not apply them to it. The `libs.tech/ngspice` model puts tc1 and tc2 on the instance, where they take effect. The one-resistor testbench `benches/study/res_xhigh.sp` (w = 1.41 um, l = 10 um, 0.1 V across it, body at 0 V, tt) gives the values below, from `make study-bias`, runs `resistor_combined` and `resistor_ngspice`.

| library | -40 C (Ohm) | 27 C (Ohm) | 125 C (Ohm) |
|---|---|---|---|
| combined | 14816 | 14820 | 14796 |
| `libs.tech/ngspice` | 16441 | 14820 | 13062 |

The combined library therefore understates the spread of current and gm over temperature. Every point of this study is run with both libraries, and the `libs.tech/ngspice` figures are the ones that predict silicon.

## 4 Results

All figures in this section come from one `make study-bias` run. A figure of point P on library L with ramp T is from run folder `build/study/bias/L_P_T` (for example `ngspice_ss_cold_low_100u`). The branch current, gm of `XP1` and supply current after the 100 us ramp are listed below.

| point | I combined (uA) | I libs.tech (uA) | gm combined (uS) | gm libs.tech (uS) | supply combined (uA) | supply libs.tech (uA) |
|---|---|---|---|---|---|---|
| `tt` | 9.138 | 9.074 | 68.73 | 68.47 | 36.89 | 36.64 |
| `ss_cold_low` | 5.259 | 4.756 | 57.45 | 51.57 | 21.38 | 19.31 |
| `ff_hot_high` | 16.489 | 19.159 | 81.40 | 91.11 | 65.93 | 76.41 |
| `ff_hot_low` | 9.359 | 10.844 | 60.32 | 67.70 | 37.42 | 43.27 |
| `ss_cold_res_low` | 8.276 | 7.414 | 73.62 | 65.94 | 32.91 | 29.42 |
| `sf_cold` | 6.361 | 5.756 | 64.42 | 58.28 | 25.61 | 23.22 |
| `fs_cold` | 6.518 | 5.328 | 65.76 | 60.82 | 26.51 | 21.80 |

The bias voltages and the drop on `XR1` after the 100 us ramp are listed below, in volts, combined library first and `libs.tech/ngspice` second.

| point | `vbp_tail` | `vbn_fold` | `vbn_casc` | `vbp_casc` | drop on `XR1` |
|---|---|---|---|---|---|
| `tt` | 0.555 / 0.556 | 0.777 / 0.775 | 0.994 / 0.996 | 0.347 / 0.351 | 0.138 / 0.138 |
| `ss_cold_low` | 0.338 / 0.323 | 0.779 / 0.776 | 0.932 / 0.959 | 0.208 / 0.195 | 0.095 / 0.096 |
| `ff_hot_high` | 0.767 / 0.771 | 0.810 / 0.822 | 1.143 / 1.145 | 0.431 / 0.416 | 0.208 / 0.214 |
| `ff_hot_low` | 0.508 / 0.515 | 0.734 / 0.742 | 0.968 / 0.964 | 0.281 / 0.279 | 0.163 / 0.167 |
| `ss_cold_res_low` | 0.292 / 0.278 | 0.816 / 0.811 | 1.003 / 1.031 | 0.135 / 0.127 | 0.112 / 0.112 |
| `sf_cold` | 0.290 / 0.294 | 0.742 / 0.728 | 0.881 / 0.834 | 0.150 / 0.156 | 0.101 / 0.101 |
| `fs_cold` | 0.377 / 0.400 | 0.806 / 0.793 | 0.975 / 0.994 | 0.242 / 0.286 | 0.102 / 0.092 |

At the cold points with 1.62 V, `vbp_casc` falls to 0.127 V to 0.208 V. This is the drain voltage of `XN4`, so that device works close to the edge of saturation there.

## 5 Start-up

The loop started and settled at every point, on both libraries and both ramps. The branch current after each ramp, the current of the start-up injector `XS3` and the voltage of `nstart` are listed below, with the run time of each run.

| point | library | I, 100 ns ramp (uA) | I, 100 us ramp (uA) | `XS3` (nA) | `nstart` (mV) | run time 100 ns / 100 us (s) |
|---|---|---|---|---|---|---|
| `tt` | combined | 9.138 | 9.138 | 0.0001 | 6.5 | 0.82 / 2.11 |
| `tt` | libs.tech | 9.075 | 9.074 | 0.0001 | 6.4 | 4.40 / 7.37 |
| `ss_cold_low` | combined | 5.259 | 5.259 | 0.0000 | 4.3 | 0.83 / 2.73 |
| `ss_cold_low` | libs.tech | 4.756 | 4.756 | 0.0000 | 3.9 | 6.30 / 5.50 |
| `ff_hot_high` | combined | 16.489 | 16.489 | 0.0286 | 8.7 | 0.83 / 2.34 |
| `ff_hot_high` | libs.tech | 19.159 | 19.159 | 0.0311 | 8.1 | 4.70 / 5.43 |
| `ff_hot_low` | combined | 9.359 | 9.359 | 0.0259 | 6.1 | 0.81 / 2.31 |
| `ff_hot_low` | libs.tech | 10.844 | 10.844 | 0.0281 | 5.7 | 5.48 / 5.47 |
| `ss_cold_res_low` | combined | 8.277 | 8.276 | 0.0000 | 3.2 | 0.78 / 2.43 |
| `ss_cold_res_low` | libs.tech | 7.414 | 7.414 | 0.0000 | 2.9 | 6.13 / 7.12 |
| `sf_cold` | combined | 6.361 | 6.361 | 0.0000 | 3.6 | 0.62 / 1.95 |
| `sf_cold` | libs.tech | 5.756 | 5.756 | 0.0000 | 3.1 | 5.23 / 6.26 |
| `fs_cold` | combined | 6.518 | 6.518 | 0.0000 | 4.8 | 0.85 / 2.44 |
| `fs_cold` | libs.tech | 5.328 | 5.328 | 0.0000 | 6.3 | 8.28 / 9.78 |

The two ramps end at the same current within 0.001 uA. The injector leaks at most 0.031 nA at 125 C, which is below 0.0002 % of the branch current. With the gate of `XS3` tied to `vss` (runs `no_start_tt_100n` and `no_start_tt_100u`, combined tt), the loop stays in its zero-current state with a branch current of 7.2e-17 A and 1.0e-16 A and `vbp_tail` near 1.66 V, so the start-up branch is needed and the testbench detects a loop that does not start. The whole of `make study-bias` (32 bias runs, 2 controls, 2 resistor runs, 1 hand check, three at a time) took 45 s of wall time before the loaded runs of Section 5.1 were added, and 74 s with them. The run times are those of that run, on a machine shared with other work.

### 5.1 With the OTA attached

The same points were run on `libs.tech/ngspice` with the chosen OTA on the bias outputs (library `loaded` of `make study-bias`). `fc_sre_cgm` of `doc/ota_study.md` is placed on `vbp_tail`, `vbn_casc` and `vbp_casc`, with both inputs at 0.3 V and 2 pF on its output, and is powered from the ramped supply. The loop started and settled at every point on both ramps, and the branch currents agree with those of the unloaded cell within 0.001 uA. The supply current now holds the OTA's and is listed below (`make study-bias`, 100 us ramp).

| point | I (uA) | supply, cell and OTA (uA) |
|---|---|---|
| `tt` | 9.074 | 156.51 |
| `ss_cold_low` | 4.756 | 78.12 |
| `ff_hot_high` | 19.159 | 346.33 |
| `ff_hot_low` | 10.844 | 189.48 |
| `ss_cold_res_low` | 7.414 | 122.12 |
| `sf_cold` | 5.756 | 92.68 |
| `fs_cold` | 5.328 | 85.70 |

The supply currents at the locked corners agree within 0.1 uA with the totals of `make study-ota`, which takes the cell's operating point without a ramp. The crossings stay below the 346.3 uA of `ff_hot_high`.

## 6 Spread

The branch current over the seven points of Section 4, after the 100 us ramp, spreads as listed below. On both libraries the extremes are `ss_cold_low` and `ff_hot_high`.

| library | lowest (uA) | highest (uA) | ratio | gm range (uS) | gm ratio |
|---|---|---|---|---|---|
| combined | 5.259 | 16.489 | 3.14 | 57.45 to 81.40 | 1.42 |
| `libs.tech/ngspice` | 4.756 | 19.159 | 4.03 | 51.57 to 91.11 | 1.77 |

The combined figure misses the temperature coefficient of the resistor (Section 3). The `libs.tech/ngspice` ratio of 4.03 is the one to carry into the OTA current budget, in place of the lower bound of 3.4 used so far. The cell's own supply current then reaches 76.4 uA at `ff_hot_high`, against about 50 uA assumed for the bias in that budget.

## 7 Hand check

The hand check uses the reference pfet and the resistor alone at tt on the combined library (`benches/study/bias_hand.sp`, run `hand_tt` of `make study-bias`). beta is taken as 2 (d sqrt(Id)/dVsg)^2 of a diode-connected 4/1 pfet at the branch current of run `combined_tt_100u`, and R from `XR1` with the drop and body voltage it has in the cell. The values are listed below.

| quantity | value |
|---|---|
| branch current, simulated | 9.138 uA |
| Vsg of the lone pfet at that current | 1.245 V |
| beta | 257.5 uA/V^2 |
| R at 0.138 V drop | 14806 Ohm |
| gm/Id of `XP1` | 7.52 1/V |
| I = 1/(2 beta R^2), hand | 8.858 uA |
| simulated / hand current | 1.032 |
| gm = 1/R, hand | 67.54 uS |
| gm, simulated | 68.73 uS |
| simulated / hand gm | 1.018 |

The strong-inversion form applies, because gm/Id of 7.5 1/V corresponds to an overdrive near 0.27 V, far from the weak-inversion value near 30 1/V. The weak-inversion counterpart gm = ln(K)/R would give 93.6 uS, 36 % above the simulation.

## 8 Not run

The following was not done:

- mismatch, noise, supply rejection and loop stability (ac) of the loop
- the supply current at which `XS3` turns off, and ramps outside 100 ns to 100 us
- the saturation margin of `XN4` at the cold 1.62 V points
- the characterisation points of the architecture's Section 7.3 beyond the seven listed here
- the bias voltages against the OTA's devices, which belongs to the OTA study (`doc/ota_study.md`)
- start-up with the OTA attached on the combined library
