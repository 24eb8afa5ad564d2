<!-- ---------------------------------------------------------------------------
     bias_study.md : constant-gm bias start-up and spread
---------------------------------------------------------------------------- -->

# Constant-gm bias cell (`cgm_bias`)

`cgm_bias` is the bias cell of the folded-cascode OTA. It is a beta multiplier with a pair of `pfet_01v8` devices of ratio K = 4, drawn in 10/1 fingers, a `res_xhigh_po` resistor in the source of the wide side, and an `nfet_01v8` mirror. The pair runs close to weak inversion, so the branch current follows the absolute temperature over the resistance (T/R) and gm of the reference device follows 1/R. Two low-voltage branches derive the cascode gate voltages from the loop, a start-up branch pulls the pfet gate line low while the loop carries no current, and MOS capacitors hold the three gate lines that the OTA uses. The schematic is `blocks/cgm_bias/cgm_bias.spice`, and the start-up testbench is `benches/bias.sp`. The layout is described in `doc/cgm_bias_layout.md`.

At tt every branch of the loop carries 5.468 uA and the reference device has gm = 90.16 uS, within 4 % of ln(K)/R for the 14.8 kOhm resistor. The cell draws 19.57 uA at tt and at most 34.37 uA at any point of this study. Over the 61 points of the grid the branch current on `libs.tech/ngspice` spreads by 2.933, against 2.908 for a current proportional to T/R. With the chosen OTA attached, OTA and bias draw at most 254.77 uA, against the budget of 400 uA.

## 1 Design

### 1.1 Pins

The pins are listed below, in the order of the subcircuit line.

| pin | direction | use | at tt (V) |
|---|---|---|---|
| `vdda` | supply | 1.62 V to 1.98 V | 1.800 |
| `vss` | supply | ground and substrate | 0 |
| `vbp_tail` | output | gate of the pfet tail fingers, vdda less Vsg of a 10/1 finger at I/4 | 0.777 |
| `vbn_fold` | output | gate of the nfet folding sinks, Vgs of a 1/4 nfet at I/4 | 0.774 |
| `vbn_casc` | output | gate of the nfet cascodes, Vgs of two 0.42/5 nfets at I/2 | 0.946 |
| `vbp_casc` | output | gate of the pfet cascodes, vdda less Vsg of two 0.7/2 pfets at I | 0.386 |

The outputs are gate lines only and must not be loaded with DC current. The tt voltages come from `make study-bias`, run `combined_tt_100u`.

### 1.2 Devices

The devices are listed below. Sizes are in um, because the PDK's libraries set `scale=1u`. A device of several fingers is written as that many instances `NAME_1` to `NAME_N` of one finger each, and no instance carries `m=`.

| instance | device | fingers x W/L | drain, gate, source, body | role |
|---|---|---|---|---|
| `XP1_1` to `XP1_4` | `pfet_01v8` | 4 x 10/1 | `vbp_tail`, `vbp_tail`, `vdda`, `vdda` | reference device, diode connected |
| `XP2_1` to `XP2_16` | `pfet_01v8` | 16 x 10/1 | `vbn_fold`, `vbp_tail`, `nres`, `nres` | wide side, K = 4 |
| `XR1` | `res_xhigh_po` | 1 x 1.41/10 | `vdda` to `nres`, body `vss` | loop resistor, 14.8 kOhm at tt |
| `XD1`, `XD2` | `res_xhigh_po` | 1 x 1.41/10 each | all terminals on `vss` | dummies of `XR1` |
| `XN1_1` to `XN1_4` | `nfet_01v8` | 4 x 1/4 | `vbp_tail`, `vbn_fold`, `vss`, `vss` | mirror output |
| `XN2_1` to `XN2_4` | `nfet_01v8` | 4 x 1/4 | `vbn_fold`, `vbn_fold`, `vss`, `vss` | mirror input, diode connected |
| `XP3_1`, `XP3_2` | `pfet_01v8` | 2 x 10/1 | `vbn_casc`, `vbp_tail`, `vdda`, `vdda` | nfet cascode branch source, I/2 |
| `XN3_1`, `XN3_2` | `nfet_01v8` | 2 x 0.42/5 | `vbn_casc`, `vbn_casc`, `vss`, `vss` | nfet cascode bias device |
| `XN4_1` to `XN4_4` | `nfet_01v8` | 4 x 1/4 | `vbp_casc`, `vbn_fold`, `vss`, `vss` | pfet cascode branch sink, I |
| `XP4_1`, `XP4_2` | `pfet_01v8` | 2 x 0.7/2 | `vbp_casc`, `vbp_casc`, `vdda`, `vdda` | pfet cascode bias device |
| `XS1` | `pfet_01v8` | 1 x 0.42/20 | `nstart`, `vss`, `vdda`, `vdda` | start-up pull-up, always on |
| `XS2_1` to `XS2_4` | `nfet_01v8` | 4 x 1/4 | `nstart`, `vbn_fold`, `vss`, `vss` | start-up sense |
| `XS3` | `nfet_01v8` | 1 x 1/0.5 | `vbp_tail`, `nstart`, `vss`, `vss` | start-up injector |
| `XC1_1` to `XC1_32` | `pfet_01v8` | 32 x 10/1 | `vdda`, `vbp_tail`, `vdda`, `vdda` | decoupling of `vbp_tail` |
| `XC2_1` to `XC2_12` | `nfet_01v8` | 12 x 5/2 | `vss`, `vbn_casc`, `vss`, `vss` | decoupling of `vbn_casc` |
| `XC3_1` to `XC3_12` | `pfet_01v8` | 12 x 5/2 | `vdda`, `vbp_casc`, `vdda`, `vdda` | decoupling of `vbp_casc` |

The wide side sits in its own n-well tied to `nres`, so the loop has no body effect. The OTA tail is drawn in the same 10/1 finger as `XP1`, so a tail of N fingers carries about N/4 branch currents (`fc_sre_cgm` has 52 fingers, 13 branch currents). The loop, the two cascode branches and the start-up pull-up draw about 3.5 I from the supply. While the loop is off, `XS1` holds `nstart` high and `XS3` draws current out of `vbp_tail`, which turns on the pfet pair. Once `XS2` carries more than the sub-microampere current of `XS1`, `nstart` falls to a few tens of millivolts at most and `XS3` is off. The decoupling devices are inverted MOS capacitors with source and drain on the rail of their line, and `XC1` are the fingers beside `XP1` and `XP3` in their rows.

### 1.3 Operating point

The reference finger carries I/4 and a wide-side finger I/16. Where the drain current of a finger is exponential in Vsg with slope factor n, the loop equation Vsg(I/4) - Vsg(I/16) = I R gives

    I = n UT ln(K) / R,    gm = I / (n UT) = ln(K) / R,

with UT = kT/q. The branch current then follows T/R, as long as n holds over temperature and process, and gm of the reference device follows 1/R. The input devices of the OTA sit near weak inversion too (gm/Id = 19.7 1/V at `ss_cold_low`, `doc/ota_sizing.md`), so a tail current proportional to T/R keeps their gm = I/(n UT) tied to 1/R, as gm of `XP1` is, rather than to the mobility. A strong-inversion pair would instead give I proportional to 1/(mu R^2), which spreads further over temperature.

At tt the reference finger carries 1.367 uA. A lone 10/1 finger of the kit at that current has gm/Id = 16.49 1/V, and 17.40 1/V at the wide-side finger current of 0.342 uA, against 30.47 1/V in deep weak inversion (Section 7). The pair therefore runs in moderate inversion at the weak-inversion end, where gm/Id of the kit's `pfet_01v8` at l = 1 um is nearly flat over the 4:1 current ratio of the pair. The drain current there is close to exponential with an effective slope factor of 2.2 to 2.3, and the weak-inversion form above holds with that slope factor. The slope factor of deep weak inversion (1.27) does not describe the pair. The resistor drop is small (80.9 mV at tt), because it is about n UT ln(K).

## 2 Method

Every point is a transient from a supply ramp with no `.nodeset` and no `.ic`. The supply source of `benches/bias.sp` has no DC value, so the operating point at time zero is taken at 0 V and the loop must start on the ramp. The settings are listed below.

| item | value |
|---|---|
| testbench | `benches/bias.sp`, cell `blocks/cgm_bias/cgm_bias.spice` |
| supply ramp | 0 V to vdd in 100 ns, and in 100 us, at every point |
| length | ramp plus 20 us, print step 10 ns |
| figures | 10 ns before the end, supply current averaged over the last 5 us |
| branch current, gm | `id` and `gm` of `XP1_1` times the 4 fingers of `XP1` (`ref_fingers=4`) |
| started | branch current above 1 uA |
| settled | branch current within 1 % of its value 5 us earlier |
| start-up off | `XS3` current below 1 % of the branch current |
| control | `XS3` gate tied to `vss`, tt, both ramps, both libraries, must stay below 1 nA |
| libraries | combined (`libs.tech/combined`), `libs.tech/ngspice`, and `libs.tech/ngspice` with `fc_sre_cgm` on the outputs (library `loaded`, Section 5.1) |
| OTA tail current | sum of `id` of the 52 `Xtail` fingers of `fc_sre_cgm`, loaded runs only |
| ngspice | version 45, `.spiceinit` with `ngbehavior=hsa`, `ng_nomodcheck`, `num_threads=1` |
| runs | one folder each under `build/study/bias`, `BIAS_PARALLEL` at a time (3 unless set) |

`make study-bias` (`tools/study_bias.tcl`) writes each run deck from the testbench and a model header, reads `XP1_1` and `XS3` by name in place of the testbench's replicas, runs it, and reads its figures through the studies' shared listing reader (`tools/study_runs.tcl`). It fails on an ngspice error, a failed, missing, repeated or garbled figure, a run that did not start or settle, a start-up device left on, a control run that starts, or a hand check off by more than a factor of 1.5 either way. Each string that it replaces in a testbench must be found there, so a changed testbench stops the study. It prints `build/study/bias/summary.txt`, ending with the number of runs and the wall time. The finger counts of `XP1` and `XP2` and the tail fingers of the OTA are read from the netlists. The judging code is tested by `tests/test_study_bias.tcl`, which also runs the whole study on three points with a stand-in ngspice and planted listings.

Neither library has a named section that pairs an ss, ff, sf or fs transistor corner with a resistor corner. For the combined library, the header therefore lists the includes of a process section with the parameter files of the resistor and capacitor corner, as `signoff sim` writes them into its run deck (`continuous/parameters_fet_PROCESS.spice`, `parameters_res_RES.spice`, `parameters_cap_CAP.spice`, the model files, `corners/PROCESS.spice` and `rescap/res_RES__cap_CAP.spice`). In the combined library the resistor corner moves the `res_xhigh_po` sheet resistance by 300 Ohm/sq from 2000 Ohm/sq. For `libs.tech/ngspice`, the header includes `corners/PROCESS.spice`, `r+c/res_RES__cap_CAP.spice` with its `__lin` file and `corners/PROCESS/specialized_cells.spice`, with `mc_mm_switch=0` and `mc_pr_switch=0`. Its resistor corner sets `sky130_fd_pr__res_xhigh_po__var_mult` to 0.15 or -0.15.

### 2.1 Points

The grid crosses the five transistor corners (tt, ss, ff, sf, fs), both supplies (1.62 V and 1.98 V), three temperatures (-40 C, 27 C and 125 C) and both resistor corners, 60 points, with the capacitor corner set with the resistor corner as the `r+c` and `rescap` files pair them. The nominal point `tt` (1.80 V, 27 C, typical resistor and capacitor) is added. A point is named after its process, temperature (`cold`, `room`, `hot`) and supply (`low`, `high`). The resistor corner that the locked corners pair with each supply (high with 1.62 V, low with 1.98 V) carries no further name, and the other one is added as a suffix. The naming is listed below.

| point | process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| `tt` | tt | 1.80 | 27 | typical |
| `P_T_low` | P | 1.62 | T | high |
| `P_T_low_res_low` | P | 1.62 | T | low |
| `P_T_high` | P | 1.98 | T | low |
| `P_T_high_res_high` | P | 1.98 | T | high |

The six corners of `signoff/integrator.limits.toml` are points of the grid under their own names: `tt`, `ss_cold_low`, `ff_hot_high`, `ff_hot_low`, `ss_hot_high` and `sf_hot_high`. The test file checks this against the limits file. Each point is run on each of the three libraries with each of the two ramps, 366 runs, with 4 control runs, 2 resistor runs against temperature, 6 resistor runs at the extremes of the spread (Section 6) and 1 hand check (Section 7).

## 3 Resistor temperature hazard

In ngspice-45 the combined library's `res_xhigh_po` keeps its 27 C value at every temperature. Its body resistor is a voltage-dependent expression whose temperature coefficients sit on a `.model` card, and ngspice does not apply them to it. The `libs.tech/ngspice` model puts tc1 and tc2 on the instance, where they take effect. The one-resistor testbench `benches/study/res_xhigh.sp` (w = 1.41 um, l = 10 um, 0.1 V across it, body at 0 V, tt) gives the values below, from `make study-bias`, runs `resistor_combined` and `resistor_ngspice`.

| library | -40 C (Ohm) | 27 C (Ohm) | 125 C (Ohm) |
|---|---|---|---|
| combined | 14816 | 14820 | 14796 |
| `libs.tech/ngspice` | 16441 | 14820 | 13062 |

The combined library therefore understates the spread of current and gm over temperature. Every point of this study is run with both libraries, and the `libs.tech/ngspice` figures are the ones that predict silicon.

## 4 Results

All figures in this section and the next three come from one `make study-bias BIAS_PARALLEL=2` run, written to `build/study/bias`. A figure of point P on library L with ramp T is from run folder `build/study/bias/L_P_T` (for example `ngspice_ss_cold_low_100u`), and every table is also printed in `build/study/bias/summary.txt`.

### 4.1 Crossing table

The branch current and gm of `XP1` after the 100 us ramp are listed below for every point, with the OTA tail current and the supply current of OTA and bias together in the loaded runs (library `loaded`, Section 5.1).

| point | I combined (uA) | I libs.tech (uA) | gm combined (uS) | gm libs.tech (uS) | OTA tail, loaded (uA) | OTA and bias, loaded (uA) |
|---|---|---|---|---|---|---|
| `tt` | 5.468 | 5.456 | 90.16 | 89.98 | 69.83 | 134.87 |
| `tt_cold_low` | 3.667 | 3.299 | 77.68 | 70.30 | 41.28 | 75.36 |
| `tt_cold_low_res_low` | 4.976 | 4.468 | 102.89 | 93.29 | 55.85 | 103.42 |
| `tt_cold_high_res_high` | 3.818 | 3.436 | 80.68 | 73.06 | 43.90 | 80.74 |
| `tt_cold_high` | 5.175 | 4.646 | 106.59 | 96.69 | 59.32 | 110.56 |
| `tt_room_low` | 4.659 | 4.649 | 77.85 | 77.70 | 59.00 | 112.88 |
| `tt_room_low_res_low` | 6.351 | 6.340 | 103.19 | 103.02 | 80.34 | 155.70 |
| `tt_room_high_res_high` | 4.816 | 4.804 | 80.27 | 80.09 | 61.98 | 119.23 |
| `tt_room_high` | 6.561 | 6.547 | 106.22 | 106.01 | 84.36 | 164.64 |
| `tt_hot_low` | 5.670 | 6.466 | 76.64 | 86.08 | 83.23 | 165.96 |
| `tt_hot_low_res_low` | 7.845 | 8.964 | 101.84 | 114.15 | 115.15 | 232.12 |
| `tt_hot_high_res_high` | 5.832 | 6.647 | 78.59 | 88.19 | 86.71 | 173.83 |
| `tt_hot_high` | 8.068 | 9.218 | 104.33 | 116.87 | 120.03 | 244.35 |
| `ss_cold_low` | 3.654 | 3.292 | 77.35 | 69.30 | 41.05 | 76.77 |
| `ss_cold_low_res_low` | 4.960 | 4.476 | 102.44 | 91.93 | 55.73 | 105.54 |
| `ss_cold_high_res_high` | 3.803 | 3.429 | 80.30 | 71.98 | 43.69 | 82.21 |
| `ss_cold_high` | 5.158 | 4.656 | 106.10 | 95.25 | 59.29 | 113.08 |
| `ss_room_low` | 4.645 | 4.550 | 77.55 | 76.13 | 57.56 | 112.20 |
| `ss_room_low_res_low` | 6.335 | 6.250 | 102.77 | 101.01 | 78.95 | 155.42 |
| `ss_room_high_res_high` | 4.801 | 4.704 | 79.95 | 78.46 | 60.53 | 118.67 |
| `ss_room_high` | 6.544 | 6.460 | 105.78 | 103.95 | 83.02 | 165.08 |
| `ss_hot_low` | 5.660 | 6.189 | 76.37 | 84.50 | 79.40 | 160.20 |
| `ss_hot_low_res_low` | 7.833 | 8.638 | 101.46 | 111.90 | 110.60 | 225.03 |
| `ss_hot_high_res_high` | 5.822 | 6.367 | 78.30 | 86.58 | 82.82 | 168.34 |
| `ss_hot_high` | 8.057 | 8.893 | 103.94 | 114.62 | 115.48 | 238.14 |
| `ff_cold_low` | 3.681 | 3.309 | 78.02 | 71.12 | 41.56 | 73.78 |
| `ff_cold_low_res_low` | 4.992 | 4.470 | 103.35 | 94.43 | 56.09 | 101.10 |
| `ff_cold_high_res_high` | 3.834 | 3.447 | 81.06 | 73.95 | 44.16 | 79.14 |
| `ff_cold_high` | 5.192 | 4.648 | 107.08 | 97.90 | 59.50 | 108.08 |
| `ff_room_low` | 4.673 | 4.723 | 78.16 | 79.01 | 60.13 | 112.39 |
| `ff_room_low_res_low` | 6.368 | 6.406 | 103.61 | 104.71 | 81.44 | 154.59 |
| `ff_room_high_res_high` | 4.831 | 4.879 | 80.60 | 81.46 | 63.11 | 118.71 |
| `ff_room_high` | 6.579 | 6.612 | 106.66 | 107.74 | 85.42 | 163.11 |
| `ff_hot_low` | 5.680 | 6.756 | 76.92 | 87.93 | 87.23 | 171.01 |
| `ff_hot_low_res_low` | 7.857 | 9.290 | 102.23 | 116.59 | 119.70 | 237.96 |
| `ff_hot_high_res_high` | 5.843 | 6.940 | 78.87 | 90.08 | 90.78 | 178.84 |
| `ff_hot_high` | 8.079 | 9.543 | 104.72 | 119.34 | 124.59 | 249.54 |
| `sf_cold_low` | 3.663 | 3.288 | 77.53 | 69.46 | 40.94 | 75.06 |
| `sf_cold_low_res_low` | 4.970 | 4.477 | 102.66 | 92.19 | 55.67 | 103.60 |
| `sf_cold_high_res_high` | 3.817 | 3.430 | 80.57 | 72.25 | 43.68 | 80.65 |
| `sf_cold_high` | 5.173 | 4.664 | 106.45 | 95.63 | 59.34 | 111.30 |
| `sf_room_low` | 4.656 | 4.481 | 77.74 | 75.96 | 56.63 | 108.43 |
| `sf_room_low_res_low` | 6.347 | 6.183 | 103.02 | 100.86 | 78.02 | 151.16 |
| `sf_room_high_res_high` | 4.815 | 4.639 | 80.20 | 78.35 | 59.65 | 114.93 |
| `sf_room_high` | 6.561 | 6.395 | 106.11 | 103.84 | 82.13 | 160.78 |
| `sf_hot_low` | 5.670 | 6.068 | 76.58 | 84.61 | 77.76 | 154.36 |
| `sf_hot_low_res_low` | 7.844 | 8.496 | 101.73 | 111.96 | 108.66 | 217.91 |
| `sf_hot_high_res_high` | 5.834 | 6.246 | 78.54 | 86.71 | 81.16 | 162.32 |
| `sf_hot_high` | 8.071 | 8.746 | 104.26 | 114.64 | 113.47 | 230.53 |
| `fs_cold_low` | 3.671 | 3.326 | 77.81 | 70.76 | 41.84 | 75.12 |
| `fs_cold_low_res_low` | 4.981 | 4.493 | 103.08 | 93.97 | 56.46 | 102.83 |
| `fs_cold_high_res_high` | 3.820 | 3.459 | 80.77 | 73.45 | 44.36 | 80.34 |
| `fs_cold_high` | 5.176 | 4.665 | 106.71 | 97.29 | 59.78 | 109.66 |
| `fs_room_low` | 4.662 | 4.759 | 77.95 | 78.74 | 60.65 | 114.65 |
| `fs_room_low_res_low` | 6.355 | 6.447 | 103.33 | 104.35 | 82.05 | 157.37 |
| `fs_room_high_res_high` | 4.817 | 4.911 | 80.34 | 81.11 | 63.58 | 120.88 |
| `fs_room_high` | 6.562 | 6.649 | 106.31 | 107.31 | 85.97 | 165.89 |
| `fs_hot_low` | 5.671 | 6.847 | 76.71 | 87.80 | 88.50 | 175.19 |
| `fs_hot_low_res_low` | 7.845 | 9.386 | 101.94 | 116.39 | 121.07 | 242.67 |
| `fs_hot_high_res_high` | 5.831 | 7.031 | 78.63 | 89.94 | 92.05 | 183.16 |
| `fs_hot_high` | 8.065 | 9.643 | 104.39 | 119.17 | 126.01 | 254.77 |

On the combined library the current rises by 1.52 to 1.58 times from -40 C to 125 C at a fixed transistor corner, supply and resistor corner. This is below the ratio of the absolute temperatures (1.708), because that library's resistor keeps its 27 C value (Section 3), and with I = n UT ln(K)/R it puts the effective slope factor about 9 % lower at 125 C than at -40 C. On `libs.tech/ngspice` the resistor falls with temperature and the same step gives 1.82 to 2.09 times, against 2.150 for T/R with the resistor of Section 3. The transistor corner moves the current by less than 1 % at every temperature on the combined library. On `libs.tech/ngspice` it moves it by about 1 % at -40 C, 4 % to 6 % at 27 C and 10 % to 13 % at 125 C, with sf lowest and fs highest. The supply moves the current by 3 % to 4 % from 1.62 V to 1.98 V at the same resistor corner.

### 4.2 Bias voltages at the locked corners

The bias voltages, the drop on `XR1` and the voltage of `nstart` after the 100 us ramp are listed below for the locked corners, in volts, combined library first and `libs.tech/ngspice` second.

| point | `vbp_tail` | `vbn_fold` | `vbn_casc` | `vbp_casc` | drop on `XR1` | `nstart` |
|---|---|---|---|---|---|---|
| `tt` | 0.777 / 0.777 | 0.774 / 0.774 | 0.946 / 0.945 | 0.386 / 0.387 | 0.0809 / 0.0809 | 0.0115 / 0.0116 |
| `ss_cold_low` | 0.487 / 0.474 | 0.784 / 0.783 | 0.916 / 0.919 | 0.210 / 0.196 | 0.0631 / 0.0632 | 0.0071 / 0.0065 |
| `ff_hot_high` | 1.108 / 1.118 | 0.775 / 0.790 | 1.016 / 1.038 | 0.565 / 0.559 | 0.1006 / 0.1051 | 0.0171 / 0.0160 |
| `ff_hot_low` | 0.775 / 0.785 | 0.725 / 0.737 | 0.914 / 0.931 | 0.317 / 0.314 | 0.0964 / 0.1014 | 0.0104 / 0.0098 |
| `ss_hot_high` | 1.082 / 1.050 | 0.831 / 0.865 | 1.128 / 1.208 | 0.501 / 0.406 | 0.1006 / 0.0984 | 0.0131 / 0.0114 |
| `sf_hot_high` | 1.052 / 1.036 | 0.769 / 0.765 | 1.024 / 0.995 | 0.480 / 0.390 | 0.1006 / 0.0965 | 0.0137 / 0.0104 |

At `ss_cold_low`, `vbp_casc` falls to 0.196 V on `libs.tech/ngspice`. This is the drain voltage of `XN4`, whose gate sits at 0.783 V, so that device may work close to the edge of saturation there (Section 10).

## 5 Start-up

The loop started and settled at every point, on the three libraries and both ramps (366 runs). The largest difference between the branch currents after the two ramps, the largest current of the start-up injector `XS3` and the highest voltage of `nstart` over all points are listed below per library, with the range of run times.

| library | ramps agree within | `XS3` at most (nA) | `nstart` at most (mV) | run time 100 ns ramp (s) | run time 100 us ramp (s) |
|---|---|---|---|---|---|
| combined | 0.019 % | 0.047 | 22.3 | 1.18 to 2.23 | 5.30 to 8.52 |
| `libs.tech/ngspice` | 0.012 % | 0.047 | 28.5 | 2.75 to 4.04 | 5.98 to 8.50 |
| loaded | 0.008 % | 0.047 | 28.5 | 3.37 to 4.88 | 9.21 to 12.57 |

The injector leaks at most 0.047 nA, at 125 C, which is below 0.001 % of the branch current. With the gate of `XS3` tied to `vss` (runs `no_start_combined_tt_100n`, `no_start_combined_tt_100u`, `no_start_ngspice_tt_100n` and `no_start_ngspice_tt_100u`), the loop stays in its zero-current state with a branch current of 1.3e-17 A to 1.5e-17 A and `vbp_tail` at 1.77 V, so the start-up branch is needed and the testbench detects a loop that does not start. The whole of `make study-bias BIAS_PARALLEL=2` (379 runs) took 988 s of wall time. The run times are those of that run, on a machine shared with other work.

### 5.1 With the OTA attached

Every point was also run on `libs.tech/ngspice` with the chosen OTA on the bias outputs (library `loaded`). `fc_sre_cgm` of `doc/ota_study.md`, with its tail drawn as 52 fingers of 10/1, is placed on `vbp_tail`, `vbn_casc` and `vbp_casc`, with both inputs at 0.3 V and 2 pF on its output, and is powered from the ramped supply. The loop started and settled at every point on both ramps, and the branch currents agree with those of the unloaded cell within 0.001 uA. The OTA tail current and the supply current of OTA and bias are listed for every point in Section 4.1.

The highest supply current of OTA and bias is 254.77 uA, at `fs_hot_high` (run `loaded_fs_hot_high_100n`, and the same to 0.01 uA after the 100 us ramp), against the budget of 400 uA. The highest at a locked corner is 249.54 uA at `ff_hot_high`. The tail carries 12.4 to 13.1 times the branch current over the grid, against 13 for its finger count, because its Vsd differs from that of the diode `XP1` (`doc/ota_sizing.md`, Section 3.2).

At `ss_cold_low` the tail carries 41.05 uA (run `loaded_ss_cold_low_100u`), 1.8 % below the 41.8 uA of the sizing (8 x 5.223 uA, `doc/ota_sizing.md`), for which the sizing gives gm = 0.553 mS. The input devices run at gm/Id = 19.7 1/V there, where gm/Id changes little with current, so gm scales with the tail current to about 0.543 mS, and the lower current density raises gm/Id slightly, which makes that estimate the low side. With gm = 0.5431 mS and Io = 152.4 uA (the sizing's 155.2 uA scaled by the same 1.8 %), and the sizing's own capacitances of 30/0.25 input devices, `size::errors 0.5431e-3 152.4e-6 48.74e-15 25.29e-15` of `model/size.tcl` gives eps_g = -0.0568 % and eps_o = -0.0561 %, against -0.0496 % and -0.0490 % for `size::errors 0.553e-3 155.2e-6 48.74e-15 25.29e-15` and the settling target of 0.09 %. This is a model estimate, not a simulation of the integrator (Section 10). `make check-bias-temperature` holds the extracted cell to the same need: with the sizing's calibrated model, the least tail current at `ss_cold_low` that meets the target with 30/0.25 input devices is 38.33 uA, where the OTA gm is 0.5097 mS (`size::need`). The extracted cell gives a branch current of 3.292 uA there, 42.80 uA for 13 branch currents and a predicted gm of 0.5660 mS, 11.1 % above the need (`doc/cgm_bias_layout.md`, Section 4). The loaded tail of 41.05 uA lies 7.1 % above the need, and the 3-sigma mismatch spread of the branch current is 8.0 % (`doc/bias_mismatch.md`).

## 6 Spread

The branch current and gm over the 61 points of Section 4, after the 100 us ramp, spread as listed below. Beside the current ratio stands the hand value of a current proportional to T/R between the same two points, with R of `res_xhigh_po` at each point's own corner and temperature. R is taken from `benches/study/res_xhigh_point.sp`, one 1.41/10 resistor below the supply at the drop that `XR1` has in that run, body at 0 V (runs `resistor_L_P`).

| library | lowest (uA) | highest (uA) | ratio | R at lowest, highest (Ohm) | T at lowest, highest (K) | T/R ratio, hand | gm range (uS) | gm ratio |
|---|---|---|---|---|---|---|---|---|
| combined | 3.654 (`ss_cold_low`) | 8.079 (`ff_hot_high`) | 2.211 | 17021, 12567 | 233.15, 398.15 | 2.313 | 76.37 (`ss_hot_low`) to 107.08 (`ff_cold_high`) | 1.402 |
| `libs.tech/ngspice` | 3.288 (`sf_cold_low`) | 9.643 (`fs_hot_high`) | 2.933 | 18922, 11113 | 233.15, 398.15 | 2.908 | 69.30 (`ss_cold_low`) to 119.34 (`ff_hot_high`) | 1.722 |
| loaded | 3.288 (`sf_cold_low`) | 9.643 (`fs_hot_high`) | 2.933 | 18922, 11113 | 233.15, 398.15 | 2.908 | 69.30 (`ss_cold_low`) to 119.34 (`ff_hot_high`) | 1.722 |

On `libs.tech/ngspice` the current ratio lies 0.9 % above its T/R hand value, and on the combined library 4.4 % below. The agreement is partly a balance. The step from -40 C to 125 C alone falls short of T/R (Section 4.1), and the extremes add the supply (1.62 V at the lowest point, 1.98 V at the highest) and, on `libs.tech/ngspice`, the transistor corner (sf at the lowest point, fs at the highest), which raise the ratio again. The combined figure misses the temperature coefficient of the resistor (Section 3), and the `libs.tech/ngspice` ratio of 2.933 is the one to carry into the OTA current budget. The gm ratio of 1.722 on `libs.tech/ngspice` is close to the resistor ratio of 1.703 between the same extremes of R, as gm = ln(K)/R predicts. The cell's own supply current reaches 34.37 uA at `fs_hot_high`, and its least is 11.68 uA at `sf_cold_low`.

## 7 Hand check

The hand check uses one 10/1 finger of the reference pfet and the resistor alone at tt on the combined library (`benches/study/bias_hand.sp`, run `hand_tt` of `make study-bias`). Vsg of the lone finger is swept from 0.05 V to 1.6 V with its drain held at the Vsd that `XP1` has in run `combined_tt_100u`. Its gm/Id is read at the current of a reference finger (I/4) and of a wide-side finger (I/16), each giving a slope factor n = 1/(UT gm/Id), and the two are averaged over the pair. R is that of `XR1` with the drop and body voltage it has in the cell. The weak-inversion form of Section 1.3 is compared with the simulation below.

| quantity | value |
|---|---|
| branch current, simulated | 5.468 uA |
| finger current, reference and wide side | 1.367 uA, 0.342 uA |
| Vsg of the lone finger at those currents | 1.0233 V, 0.9422 V |
| gm/Id of the lone finger at those currents | 16.49 1/V, 17.40 1/V |
| n at those currents, UT = 25.865 mV | 2.345, 2.221 |
| n of the pair, mean | 2.283 |
| R at 80.9 mV drop | 14806 Ohm |
| I = n UT ln(K) / R, hand | 5.529 uA |
| simulated / hand current | 0.989 |
| gm = I / (n UT) with n of the reference finger, hand | 91.17 uS |
| gm, simulated | 90.16 uS |
| simulated / hand gm | 0.989 |

The Vsg difference of the lone finger between the two finger currents is 81.1 mV, against the simulated drop of 80.9 mV on `XR1`, so the lone finger describes the pair well. The lone finger's gm/Id reaches 30.47 1/V at the lowest Vsg of the sweep, a slope factor of 1.27. With that slope factor the weak-inversion form would give 3.073 uA, 44 % below the simulation, outside the band of the check.

## 8 Mismatch

Device mismatch moves the branch current of the extracted cell by a sigma of 2.68 % at tt over 40 fixed-seed samples (`make bias-mismatch`, run `build/mismatch/build_extracted_cgm_bias_40`), so its 3-sigma spread is 8.0 % on either side of the mean. The kit's mismatch constants and the loop's sensitivities give 2.92 % by hand (`make bias-mismatch-hand`), inside the 95 % interval of 2.19 % to 3.44 % that 40 samples allow. The figures are listed below. The method, the hand calculation and 200-sample runs are in `doc/bias_mismatch.md`.

| source | sigma (%) | mean - 3 sigma (%) | mean + 3 sigma (%) |
|---|---|---|---|
| extracted cell, 40 samples | 2.676 | -8.03 | +8.03 |
| schematic, 40 samples | 3.008 | -9.02 | +9.02 |
| hand | 2.924 | | |

The pair gives 1.33 % of the hand value, the nfet mirror `XN1` and `XN2` 2.27 % and the resistor 1.28 %, added in quadrature. 1 mV on the gates of `XP1` moves the current by 1.26 % (1.29 % by hand), because the resistor drop is only 80.9 mV, so the pair is drawn large (20 fingers of 10 um2) and in matched rows to keep its share small. At `ss_cold_low` a branch current 8.0 % low leaves a tail of 39.4 uA, still above the 38.33 uA that the sizing needs (Section 5.1).

## 9 Decoupling

The OTA's switched nodes couple into the bias lines through the gate-drain and gate-source capacitance of its tail, cascode and mirror devices. The MOS capacitors `XC1`, `XC2` and `XC3` lower the impedance of `vbp_tail`, `vbn_casc` and `vbp_casc` at the 20 MHz clock. `make study-bias-impedance` (`tools/study_bias_impedance.tcl` with `benches/study/bias_impedance.sp`, tt on `libs.tech/ngspice`) drives a 1 A AC current into one line of a cell at a time and reads the impedance at 20 MHz, on the cell and on a copy without the `XC` devices. It fails on a failed run or an unreadable figure, and where a line's decoupling adds no capacitance. Its reading and judging are tested by `tests/test_bias_impedance.tcl`. The figures are listed below, with the capacitance that the impedance stands for, 1/(2 pi f |Z|).

| line | impedance with decoupling (kOhm) | impedance without (kOhm) | C with (pF) | C without (pF) | added (pF) | decoupling | oxide capacitance (pF) |
|---|---|---|---|---|---|---|---|
| `vbp_tail` | 3.15 | 7.78 | 2.52 | 1.02 | 1.50 | `XC1`, 32 x 10/1 pfet, 320 um2 | 2.61 |
| `vbn_casc` | 8.43 | 76.41 | 0.94 | 0.10 | 0.84 | `XC2`, 12 x 5/2 nfet, 120 um2 | 1.00 |
| `vbp_casc` | 8.77 | 43.73 | 0.91 | 0.18 | 0.73 | `XC3`, 12 x 5/2 pfet, 120 um2 | 0.98 |

The oxide capacitance is the gate area times 8.33 fF/um2 for the nfet and 8.16 fF/um2 for the pfet, the capacitance of the 4.148 nm and 4.23 nm of `toxe` in the kit's tt models. The cascode lines gain 74 % to 84 % of it, because their capacitors are inverted (1.41 V and 0.95 V of gate drive against thresholds near 1.0 V and 0.6 V). `XC1` sits at the gate voltage of `XP1`, close to weak inversion, and gains 57 %. Without decoupling `vbp_tail` keeps 1.02 pF of its own, the gates of `XP1`, `XP2` and `XP3`, and the impedance of the diode `XP1` (1/gm = 11.1 kOhm at tt) holds it low. With the OTA's 52 tail fingers on the line its capacitance grows further. The cascode lines are set by diodes of a few uA and have no low impedance without the capacitors, so the capacitors lower their impedance at 20 MHz by 9.1 and 5.0 times.

## 10 Not run

The following was not done:

- noise, supply rejection and loop stability (ac) of the loop (mismatch is in `doc/bias_mismatch.md`)
- the settling of the bias lines after a load step from the OTA, and the decoupling at corners other than tt (Section 9)
- the supply current at which `XS3` turns off, and ramps outside 100 ns to 100 us
- the saturation margin of `XN4` at the cold 1.62 V points
- the integrator's transient at `ss_cold_low` with the 52-finger tail, whose settling at 0.543 mS is given in Section 5.1 by the model only
- the grid on the extracted cell, which `make check-bias-temperature` runs at `ss_cold_low`, `ss_hot_high`, `sf_hot_high` and `ff_hot_high` only (`doc/cgm_bias_layout.md`)
- the hand check on `libs.tech/ngspice` and at points other than `tt`
- start-up with the OTA attached on the combined library
