<!-- ---------------------------------------------------------------------------
     ota_study.md : OTA candidates against the settling model
---------------------------------------------------------------------------- -->

# OTA candidate study

The OTA of the integrator is a PMOS-input folded cascode. Three kinds were compared at schematic level: the plain folded cascode as the baseline, a recycling folded cascode, and a recycling folded cascode with a slew boost that adds output current only for a large input. Each was simulated at the four locked corners, and its measured gm and output current were put into the settling model. The slew-boosted candidate `fc_sre_cgm` on the constant-gm cell `cgm_bias` is chosen. By the model it settles to -0.030 % at `ss_cold_low` (-0.050 % with its own input capacitance) against the 0.09 % target, and it draws 346.4 uA with its bias at `ff_hot_high` against 400 uA. In a transient of the integrator at `ss_cold_low` it settles to eps_g = -0.028 % and eps_o = -0.006 %, and at the fast corners its finite gain takes eps_g to -0.099 % at most, within the 0.16 % that settling and finite gain share. Every current ratio of the chosen candidate is drawn as repeats of its reference device, as its layout will be. The sizing code (`doc/ota_sizing.md`) chooses the same tail of eight 4/1 units with input devices of 30/0.25. The recycling candidate without the boost meets the target by the model but not in the transient, because its output current while slewing is far below its static value.

The figures of this study were run with the former `cgm_bias`, whose pfet reference was a 4/1 device of four 1/1 fingers in moderate inversion. The bias cell has since been redrawn with a reference of four 10/1 fingers near weak inversion (`doc/bias_study.md`). The tails of the `cgm_bias` candidates are now drawn as repeats of that finger, 91 for `fc_plain_cgm`, 58 for `fc_recycling_cgm` and 52 for `fc_sre_cgm`, which carry about the former tail current at `ss_cold_low`. The sinks of `fc_plain_cgm` still repeat the former 2/1 nfet on `vbn`. `make study-ota` therefore no longer reproduces the tables below, which stand for the former cell until the study is run again on the new one.

## 1 Candidates

The candidates are schematics of kit devices (`sky130_fd_pr__pfet_01v8`, `sky130_fd_pr__nfet_01v8`) in `blocks/fc_ota/candidates/`. Their pins are `inp`, `inn`, `out`, `vdda`, `vss` and the bias inputs `vbp`, `vcn`, `vcp`, plus `vbn` for the plain folded cascode. `fc_plain` and `fc_recycling` are biased by a study stand-in (Section 2.1), and `fc_plain_cgm`, `fc_recycling_cgm` and `fc_sre_cgm` by `cgm_bias` (Section 2.2). `fc_plain_cgm` is the plain folded cascode with its tail and sinks built from the cell's reference devices, and 48/0.5 pfets above the output, because ngspice found no model bin for a 100/0.5 pfet in the `libs.tech/ngspice` ss file. Device sizes are listed below (W/L in um). A size given as "3 x" is that many repeats of the device.

| device | function | `fc_plain` | `fc_plain_cgm` | `fc_recycling` | `fc_recycling_cgm` | `fc_sre_cgm` |
|---|---|---|---|---|---|---|
| `Xtail*` | tail source, gate `vbp` | 150/0.5 | 14 x 4/1 | 80/0.5 | 9 x 4/1 | 8 x 4/1 |
| `Xin1`, `Xin2` | input pair, to the folding nodes | 160/0.25 | 80/0.25 | 80/0.25 | 40/0.25 | 40/0.25 |
| `Xin1x`, `Xin2x` | input pair, to the recycling mirrors | | | 80/0.25 | 40/0.25 | 40/0.25 |
| `Xsink1*`, `Xsink2*` | folding sinks, gate `vbn` | 60/0.5 | 10 x 2/1 | | | |
| `Xrc1`, `Xrc2` | recycling mirror diodes | | | 16/1 | 8/0.5 | 4/0.5 |
| `Xrs1*`, `Xrs2*` | recycling mirror outputs, to the opposite folding node | | | 48/1 | 3 x 8/0.5 | 3 x 4/0.5 |
| `Xcn1`, `Xcn2` | nfet cascodes, gate `vcn` | 20/0.5 | 20/0.5 | 10/0.5 | 10/0.5 | 10/0.5 |
| `Xcp1`, `Xcp2` | pfet cascodes, gate `vcp` | 100/0.5 | 48/0.5 | 48/0.5 | 48/0.5 | 48/0.5 |
| `Xtop1`, `Xtop2` | pfet output mirror | 100/0.5 | 48/0.5 | 96/1 | 24/0.5 | 24/0.5 |
| `Xsrc1`, `Xsrc2` | clamp diodes on the folding nodes | | | | | 1/0.5 |
| `Xsre1*` | sink booster, gate `fold1`, drain `out` | | | | | 6 x 1/0.5 |
| `Xsre2*` | source booster, gate `fold2`, drain `boost` | | | | | 4 x 1/0.5 |
| `Xsrd` | diode on `boost` | | | | | 8/0.5 |
| `Xsrp*` | source booster, gate `boost`, drain `out` | | | | | 2 x 8/0.5 |
| `Xsrb` | bleed on `boost`, gate `vss` | | | | | 0.42/2 |

In the recycling folded cascode each input device is split in halves. One half feeds its own folding node, and the other half feeds a 1:3 nfet mirror whose output sinks at the opposite folding node, so the small-signal currents of both halves reach the output. The recycling mirror outputs of the `cgm_bias` candidates repeat the diode device. A single output device of three times the width falls in another model bin of the kit's ss file and mirrors 3.54 times (8/0.5 against 24/0.5) or 3.94 times (4/0.5 against 12/0.5) at -40 C, which a layout of unit fingers would not reproduce. An earlier state of this study used the 8/24 pair, and in scratch runs with a 34/1 tail it gave 22 % more gm at `ss_cold_low` than three repeats (0.608 mS against 0.498 mS). The same holds for the tail against the cell's 4/1 reference: a single 36/1 pfet mirrors 7.38 times at ss, -40 C, and nine 4/1 repeats 8.86 times (scratch operating point, 0.9 V on the outputs). The tails and the boosters are therefore repeats of their reference device too, as a layout of unit fingers will draw them.

In `fc_sre_cgm` a folding node stays at its rest level (0.20 V to 0.39 V) while the recycling sink at that node carries more than its input half. For a large input the input half overtakes the sink and the node rises. The clamp diode then takes the excess current and the booster copies it to the output: `Xsre1` sinks from `out` directly, and `Xsre2` pulls from the diode `Xsrd`, whose mirror `Xsrp` sources into `out`. The bleed `Xsrb` returns `boost` to `vdda` after a step, because the diode's own weak-inversion current left 39 nA in the source boost 90 ns after a step without it. Without the clamp the folding node runs up to the tail during slewing and must be discharged afterwards, which is the slow recovery of `fc_recycling_cgm` in Section 6.

## 2 Bias

### 2.1 Stand-in

`fc_plain` and `fc_recycling` are biased by `blocks/fc_ota/candidates/bias_standin.spice`, a study stand-in that is never part of a signed-off block. It holds one ideal reference current `iref` per branch into a diode-connected kit device: the tail reference (pfet 10/0.5), the folding reference (nfet 4/0.5, `fc_plain` only), and the two cascode references, each a diode-connected device over a long triode foot (nfet 2/0.5 over 1/2, pfet 5/0.5 over 2/2).

`iref` follows a constant-gm cell, which is proportional to T/R. R is the `res_xhigh_po` (w = 1.41 um, l = 10 um) of the kit's `libs.tech/ngspice` library, because the combined library's device does not follow temperature in ngspice-45. The runner simulates that resistor at each corner first and sets `iref` = 10 uA x (T/300.15 K) x (R_tt/R). The values below were printed by `make study-ota`.

| corner | resistor section | R (Ohm) | `iref` (uA) |
|---|---|---|---|
| `tt` | `tt`, 27 C | 14808 | 10.00 |
| `ss_cold_low` | `hh`, -40 C | 18892 | 6.09 |
| `ff_hot_high` | `ll`, 125 C | 11094 | 17.71 |
| `ff_hot_low` | `hh`, 125 C | 15009 | 13.09 |

The spread of `iref` between `ss_cold_low` and `ff_hot_high` is 2.91. The stand-in draws 4 `iref` (`fc_plain`) or 3 `iref` (`fc_recycling`) from its own supply, and that current is counted as bias current.

### 2.2 Constant-gm cell

`fc_plain_cgm`, `fc_recycling_cgm` and `fc_sre_cgm` are biased by `blocks/cgm_bias/cgm_bias.spice` (`vbp_tail`, `vbn_fold`, `vbn_casc` and `vbp_casc` to the OTA's `vbp`, `vbn`, `vcn` and `vcp`). The tails are repeats of the cell's 4/1 reference device, 14 for `fc_plain_cgm`, nine for `fc_recycling_cgm` and eight for `fc_sre_cgm`, and the sinks of `fc_plain_cgm` are ten times its 2/1 nfet reference. These runs load the kit's `libs.tech/ngspice` library so that the resistor follows temperature. Its named sections pair resistor corners with tt transistors only, so `tools/study_runs.tcl` includes `corners/PROCESS.spice`, `r+c/res_RES__cap_CAP.spice` with its `__lin` file and `corners/PROCESS/specialized_cells.spice` for each corner. The cell's own current spreads by 3.96 between `ss_cold_low` and `ff_hot_high` (19.3 uA to 76.4 uA, Section 4), more than the stand-in's 2.91, because its reference device is not in weak inversion (`doc/bias_study.md`).

### 2.3 Combined library

`signoff` loads the kit's combined library, whose `res_xhigh_po` keeps its 27 C value at every temperature. The chosen candidate was therefore also run on that library (`fc_sre_cgm_combined`), with the include lines that `signoff` writes for a corner (`study::combined_header` in `tools/study_runs.tcl`). Both figures are given at each corner in Section 4.

## 3 Method

### 3.1 Static and loop-gain runs

`make study-ota` runs `tools/study_ota.tcl`. It writes two folders per candidate and corner under `build/study/ota/`, each with a `.spiceinit` (`ngbehavior=hsa`, `ng_nomodcheck`), and runs ngspice 45 with one thread, at most three runs at a time. It takes about 2.5 min here. The static run (`benches/study/ota/ota_static.cir`) places the candidate as `Xdut` with its bias, drives the inputs as `vicm` = 0.3 V plus and minus half of `vid`, and holds the output at 0.9 V with a voltage source. The loop run (`benches/study/ota/ota_loop.cir`) places two more copies, each closed by the capacitors of one phase. The two were first one deck, but the loop copies' servos slowed every point of the DC sweeps, and one run at `ss_cold_low` on the combined library had spent 11 min on less than half of its first sweep when it was stopped. The figures are listed below.

| figure | run |
|---|---|
| `i_ota`, `i_bias` | operating point at `vid` = 0, supply currents of the OTA and of its bias |
| `tail_margin` | operating point, tail Vsd minus its `vdsat` |
| gm | slope of the output current at `vid` = 0, DC sweep of `vid` from -0.5 V to 0.5 V in 1 mV steps |
| `io_source`, `io_sink` | largest output current in each direction over that sweep |
| DC gain | gm over the output conductance at 0.9 V, DC sweep of the output from 0.4 V to 1.5 V |
| gain at 0.55 V and 1.25 V | the same, at the ends of the output range |
| `vicm_top` | DC sweep of `vicm` from 0 V to 1.2 V, the level where the tail margin falls to 50 mV |
| Cin, Cout | imaginary part of the current into `inn` (output held) and into `out` (inputs held) at 10 MHz |
| unity-gain frequency, phase margin | AC analysis from 1 kHz to 10 GHz of the loop gain -v(fb)/v(inn) of each loop copy |

The integration-phase copy has C1 + Cp = 0.7 pF from the summing node to ground, Co = 2 pF from the output to the summing node and Cl = 0.2 pF at the output. The sampling-phase copy has Cp = 0.2 pF, Co and Cl + Cn = 1.2 pF. The loop is broken by an AC source in series with the inverting input. A servo of 1 uS into 1 F on the positive input holds each output at 0.9 V at DC and is out of the loop above a few hertz. Its loop gain of 1e6 at DC let the operating point settle with the positive input at kilovolts in some runs (the sampling copy of an earlier `fc_recycling_cgm` at `ff_hot_high` and the first `fc_sre_cgm` at `ss_cold_low`). The earlier loop figures of `fc_plain` at `ff_hot_low`, which did not follow its other corners, came right with the same change, but their operating point was not inspected. The deck now lets each servo move its input by at most 0.2 V and starts the solution with a `.nodeset` at the target of every loop node (servo inputs at `vicm`, outputs at 0.9 V). With the servo inputs alone set, the combined-library run of the final `fc_sre_cgm` settled with both outputs near 0 V at `ss_cold_low`, and with the bounded servo but no output `.nodeset`, at 0.735 V and 0.623 V at `ff_hot_low`. The runner fails a run whose loop outputs are more than 1 mV from 0.9 V. With the servo level moved to 0.85 V in a scratch copy of the loop deck, `tools/study_ota.tcl` exited with status 1, naming every run, and `make study-ota` failed. Switch resistance is not included.

A run fails the target when ngspice returns an error status, prints an error, does not reach the end of its figures, or leaves a figure missing or not a finite number. This was checked by setting an unreachable level on the `vicm_top` measure, which made `tools/study_ota.tcl` exit with status 1.

### 3.2 Settling errors

The settling errors come from `settle::errors` with the measured gm and the smaller of `io_source` and `io_sink`, C1 = 0.5 pF, Co = 2 pF, Cn = 1 pF, 22 ns windows and the default grid. The first figures use Cp = Cl = 0.2 pF, the integrator's own parasitics. The column "own C" adds the candidate's Cin to Cp and its Cout to Cl.

### 3.3 Transient second simulation

`make study-ota-tran` (`tools/study_ota_tran.tcl`, after `make study-ota`) places the candidate with `cgm_bias` in the settling model's testbench in place of its B-source (`benches/study/ota/ota_integrator.cir`, a study fixture with ideal switches and capacitors). `inp` is at `vicm`, `inn` on the summing node and `out` on the integrator output, with the capacitors of Section 3.2 and 22 ns windows. A transistor OTA cannot be switched off during the preset as the B-source is. The state of each grid point (summing node at `vicm`, output at the grid level) is forced through two switches for the first 1 ns only, and the OTA then holds it in closed loop for 22 ns, with Co in its feedback and a 1 pF capacitor on its output, as at the end of a sampling phase. The output read at the end of this hold is the previous output in equation (18) of the reference analysis (Reliable Analysis of Settling Errors in SC Integrators, Section 3.2).

One run is made per point of the model's default grid whose ideal output stays within 0.55 V to 1.25 V (76 points), with the candidate and again with the B-source at the candidate's gm and Io, and each set is fitted with `settle::fit`. The target fails when a run fails, prints an error, or leaves a figure missing or not a number, and when the B-source fit misses `settle::errors` by more than 1 %. `OTA_CANDIDATE` (default `fc_sre_cgm`) and `OTA_CORNER` (default `ss_cold_low`) select the run. The 152 runs took 3.5 min to 5.0 min here.

### 3.4 Halved input pair

For the chosen candidate the runner predicts gm with every input device at half width from the gm/Id tables of `model/gmid.tcl`. The tail current and the recycling path set Io, so only gm is scaled, by gm/Id of the `pfet_01v8` table at twice the current density of `Xin1` over gm/Id at its own density, at the length of `Xin1` and the corner's table. The table is read with Id/W as its key. The runner also writes a copy of the candidate with the input devices at half width and runs it as `fc_sre_cgm_halved`, so that the prediction is compared with a simulation.

## 4 Results at the locked corners

All figures in this section were printed by `make study-ota` (`build/study/ota/figures.txt`), each at the corner named in its row. Currents include the bias, and the settling target is |eps| <= 0.09 %. Finite DC gain is budgeted separately as 1.35/A0 <= 0.07 %, which needs 65.7 dB.

The plain folded cascode on the stand-in gives the figures below.

| corner | total (uA) | OTA (uA) | gm (mS) | Io source (uA) | Io sink (uA) | eps_g (%) | eps_o (%) | eps_g, own C (%) | tail margin (mV) | DC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt` | 349.1 | 309.1 | 0.961 | 131.4 | 131.6 | -0.0004 | -0.0004 | -0.0013 | 500 | 62.1 |
| `ss_cold_low` | 224.0 | 199.6 | 0.689 | 74.3 | 74.9 | -0.0412 | -0.0413 | -0.0829 | 217 | 61.9 |
| `ff_hot_high` | 596.2 | 525.4 | 1.392 | 245.5 | 245.1 | 0.0000 | 0.0000 | 0.0000 | 802 | 57.1 |
| `ff_hot_low` | 434.8 | 382.4 | 1.029 | 175.4 | 175.9 | -0.0001 | -0.0001 | -0.0005 | 492 | 53.9 |

The recycling folded cascode on the stand-in gives the figures below.

| corner | total (uA) | OTA (uA) | gm (mS) | Io source (uA) | Io sink (uA) | eps_g (%) | eps_o (%) | eps_g, own C (%) | tail margin (mV) | DC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt` | 158.1 | 128.1 | 1.000 | 183.4 | 186.0 | -0.0001 | -0.0001 | -0.0004 | 533 | 76.6 |
| `ss_cold_low` | 87.4 | 69.1 | 0.694 | 103.5 | 106.0 | -0.0134 | -0.0135 | -0.0299 | 242 | 78.3 |
| `ff_hot_high` | 306.7 | 253.6 | 1.524 | 338.4 | 341.1 | 0.0000 | 0.0000 | 0.0000 | 846 | 69.9 |
| `ff_hot_low` | 216.9 | 177.7 | 1.107 | 232.6 | 244.4 | 0.0000 | 0.0000 | -0.0001 | 534 | 68.1 |

The plain folded cascode on `cgm_bias` gives the figures below.

| corner | total (uA) | OTA (uA) | gm (mS) | Io source (uA) | Io sink (uA) | eps_g (%) | eps_o (%) | eps_g, own C (%) | tail margin (mV) | DC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt` | 209.4 | 172.8 | 0.828 | 59.0 | 59.1 | -0.0440 | -0.0447 | -0.0640 | 342 | 66.0 |
| `ss_cold_low` | 111.6 | 92.3 | 0.530 | 41.7 | 41.9 | -1.8252 | -1.8348 | -2.0498 | 102 | 67.4 |
| `ff_hot_high` | 443.4 | 367.0 | 1.283 | 113.9 | 113.8 | 0.0000 | 0.0000 | 0.0000 | 550 | 61.3 |
| `ff_hot_low` | 251.2 | 207.9 | 0.763 | 68.7 | 68.8 | -0.0309 | -0.0312 | -0.0457 | 331 | 61.4 |

The recycling folded cascode on `cgm_bias` gives the figures below.

| corner | total (uA) | OTA (uA) | gm (mS) | Io source (uA) | Io sink (uA) | eps_g (%) | eps_o (%) | eps_g, own C (%) | tail margin (mV) | DC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt` | 172.1 | 135.5 | 1.015 | 163.7 | 169.4 | -0.0001 | -0.0001 | -0.0002 | 367 | 72.4 |
| `ss_cold_low` | 85.2 | 65.9 | 0.621 | 89.7 | 95.1 | -0.0421 | -0.0420 | -0.0644 | 121 | 74.3 |
| `ff_hot_high` | 384.3 | 307.9 | 1.657 | 322.9 | 329.9 | 0.0000 | 0.0000 | 0.0000 | 587 | 67.0 |
| `ff_hot_low` | 209.5 | 166.3 | 0.949 | 168.6 | 177.0 | -0.0002 | -0.0002 | -0.0005 | 363 | 67.6 |

The slew-boosted recycling folded cascode on `cgm_bias` gives the figures below.

| corner | total (uA) | OTA (uA) | gm (mS) | Io source (uA) | Io sink (uA) | eps_g (%) | eps_o (%) | eps_g, own C (%) | tail margin (mV) | DC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt` | 156.5 | 119.9 | 0.909 | 306.2 | 283.6 | -0.0002 | -0.0002 | -0.0004 | 374 | 72.9 |
| `ss_cold_low` | 78.1 | 58.8 | 0.560 | 159.0 | 155.2 | -0.0300 | -0.0298 | -0.0502 | 127 | 75.0 |
| `ff_hot_high` | 346.4 | 270.0 | 1.472 | 476.1 | 441.3 | 0.0000 | 0.0000 | 0.0000 | 595 | 66.9 |
| `ff_hot_low` | 189.5 | 146.2 | 0.841 | 263.7 | 252.0 | -0.0005 | -0.0005 | -0.0010 | 372 | 67.8 |

With the stand-in, the recycling folded cascode reaches the plain candidate's gm at `ss_cold_low` with 35 % of its OTA current. The plain candidate misses the 400 uA row by 196 uA and the 65.7 dB of finite gain at every corner. On `cgm_bias` it already draws 443.4 uA at `ff_hot_high` with an output current of only 41.7 uA at `ss_cold_low`, where its eps_g is -1.83 %, because its Io is bounded by the folding sink current and the cell's current spreads by 3.96. On `cgm_bias`, the boost gives `fc_sre_cgm` 1.7 times the static output current of `fc_recycling_cgm`, which lets its tail shrink from nine 4/1 units to eight and its current at `ff_hot_high` fall by 37.9 uA, for a lower error at `ss_cold_low`.

### 4.1 Loop gain and candidate capacitance

The unity-gain frequency and phase margin of each phase, and the candidate's own input and output capacitance, are listed below (`make study-ota`, second table, each at the corner named in its row).

| candidate | corner | UGF integration (MHz) | PM integration (deg) | UGF sampling (MHz) | PM sampling (deg) | Cin (fF) | Cout (fF) |
|---|---|---|---|---|---|---|---|
| `fc_plain` | `tt` | 140.8 | 76.8 | 94.9 | 83.2 | 115.2 | 33.7 |
| `fc_plain` | `ss_cold_low` | 102.1 | 79.7 | 68.4 | 85.2 | 113.7 | 35.5 |
| `fc_plain` | `ff_hot_high` | 197.6 | 73.6 | 135.3 | 80.8 | 120.4 | 34.2 |
| `fc_plain` | `ff_hot_low` | 143.6 | 78.7 | 98.4 | 84.2 | 116.7 | 84.9 |
| `fc_recycling` | `tt` | 87.4 | 31.4 | 68.9 | 41.8 | 115.0 | 16.9 |
| `fc_recycling` | `ss_cold_low` | 60.6 | 30.9 | 47.8 | 41.5 | 113.9 | 17.7 |
| `fc_recycling` | `ff_hot_high` | 128.9 | 30.5 | 101.8 | 40.3 | 120.6 | 17.7 |
| `fc_recycling` | `ff_hot_low` | 96.4 | 34.2 | 75.4 | 44.3 | 116.8 | 46.6 |
| `fc_plain_cgm` | `tt` | 122.9 | 68.4 | 82.8 | 77.0 | 62.6 | 19.9 |
| `fc_plain_cgm` | `ss_cold_low` | 79.4 | 71.6 | 53.2 | 79.2 | 66.7 | 21.8 |
| `fc_plain_cgm` | `ff_hot_high` | 190.3 | 68.3 | 128.5 | 76.8 | 59.9 | 19.0 |
| `fc_plain_cgm` | `ff_hot_low` | 114.8 | 71.1 | 76.8 | 78.7 | 56.8 | 20.7 |
| `fc_recycling_cgm` | `tt` | 148.0 | 58.9 | 100.3 | 70.3 | 60.9 | 16.0 |
| `fc_recycling_cgm` | `ss_cold_low` | 90.7 | 59.7 | 61.4 | 71.0 | 65.3 | 17.6 |
| `fc_recycling_cgm` | `ff_hot_high` | 239.1 | 57.8 | 162.9 | 69.2 | 58.4 | 15.5 |
| `fc_recycling_cgm` | `ff_hot_low` | 139.9 | 62.1 | 94.3 | 72.3 | 55.3 | 17.1 |
| `fc_sre_cgm` | `tt` | 135.4 | 62.9 | 90.8 | 73.3 | 60.7 | 23.1 |
| `fc_sre_cgm` | `ss_cold_low` | 83.6 | 63.9 | 56.0 | 74.2 | 65.0 | 25.3 |
| `fc_sre_cgm` | `ff_hot_high` | 217.1 | 61.3 | 146.4 | 72.0 | 58.7 | 22.4 |
| `fc_sre_cgm` | `ff_hot_low` | 126.3 | 65.9 | 84.3 | 75.2 | 55.2 | 24.2 |

`fc_recycling` keeps the 1 um output and recycling mirrors of the first version of this study, whose gate poles leave only 31 to 34 degrees in the integration phase. `fc_recycling_cgm` had the same mirrors at first, and its transient at `ss_cold_low` rang at about 50 MHz, with the summing node still 35 mV and 57 mV from zero at the window ends and a fitted eps_g of +13.6 %. Shortening the mirror gates to 0.5 um gave 58 to 66 degrees at every corner for both `cgm_bias` candidates. The wide-swing output still needs the wide 24/0.5 output mirror, because at 1.62 V the two pfets above the output have 0.37 V between them at 1.25 V.

The input pair of 80/0.25 um a side of the first version added about 0.12 pF to the summing node, which took eps_g at `ss_cold_low` to -0.093 % with its own capacitance. The pair runs in weak inversion, so the halved copy of that version lost only 0.7 % of gm at `ss_cold_low` (0.604 mS against 0.608 mS) while Cin halved, and both `cgm_bias` candidates now use 40/0.25.

For `fc_sre_cgm` at `tt` the hand value gm Co/(Co + C1 + Cp) / (2 pi (Cl + Co (C1 + Cp)/(Co + C1 + Cp))) with gm = 0.909 mS is 149 MHz in the integration phase and 95 MHz in the sampling phase. The measured 135.4 MHz and 90.8 MHz lie lower, because Cin and Cout add to the load.

### 4.2 Both libraries

The chosen candidate on the combined library, which `signoff` loads, is listed below beside the `libs.tech/ngspice` figures of Section 4 (`make study-ota`, `fc_sre_cgm_combined` and `fc_sre_cgm`).

| corner | total, combined (uA) | total, libs.tech (uA) | gm, combined (mS) | gm, libs.tech (mS) | eps_g, combined (%) | eps_g, libs.tech (%) | PM integration, combined (deg) |
|---|---|---|---|---|---|---|---|
| `tt` | 157.2 | 156.5 | 0.907 | 0.909 | -0.0002 | -0.0002 | 62.7 |
| `ss_cold_low` | 86.2 | 78.1 | 0.640 | 0.560 | -0.0099 | -0.0300 | 62.3 |
| `ff_hot_high` | 295.1 | 346.4 | 1.285 | 1.472 | 0.0000 | 0.0000 | 61.6 |
| `ff_hot_low` | 161.7 | 189.5 | 0.746 | 0.841 | -0.0019 | -0.0005 | 65.4 |

On the combined library the bias resistor keeps its 27 C value, so the cell gives 11 % more current at `ss_cold_low` and 14 % less at `ff_hot_high`. A `signoff` run therefore sees the chosen candidate with 51.3 uA less current at `ff_hot_high` and a third of the settling error at `ss_cold_low` that the temperature-following resistor gives. The study sizes with the `libs.tech/ngspice` figures.

## 5 Slew boost

The boost currents at rest are the only quiescent cost of the boost. They were read from a scratch operating point with the deck of `make study-ota` on the first version of `fc_sre_cgm` (input pair 80/0.25, tail 36/1, each booster one device of the total width of its repeats now) and are listed below.

| corner | `Xsre1` (uA) | `Xsre2`, `Xsrb` (uA) | `Xsrc1` + `Xsrc2` (uA) | share of the OTA current |
|---|---|---|---|---|
| `tt` | 0.0005 | 0.0004 | 0.0002 | below 0.001 % |
| `ss_cold_low` | below 0.0001 | below 0.0001 | below 0.0001 | below 0.001 % |
| `ff_hot_high` | 0.272 | 0.202 | 0.079 | 0.21 % |
| `ff_hot_low` | 0.034 | 0.026 | 0.011 | 0.05 % |

At `ff_hot_high` the folding nodes rest at 0.39 V, close to the nfet threshold at 125 C, so the boost leaks 0.55 uA there. A scratch DC sweep of `vid` on the same version put the boost on (1 uA) at -55 mV and +59 mV at `ss_cold_low` and at -51 mV and +87 mV at `ff_hot_high`. Without the six boost devices and the bleed, the same core gave 76.0 uA sourcing and 79.4 uA sinking at `ss_cold_low`, and `settle::errors` then gives eps_g = -0.163 %.

The variants below were run on scratch copies of the `make study-ota` decks during the design of the boost, at the corners named, and were not kept.

| variant | result | reason not kept |
|---|---|---|
| boost without clamp diodes (`ss_cold_low`) | static Io 235 uA, folding node up to 1.23 V, summing node 177 mV past its target and 27 mV off 22 ns after the step | overshoot |
| source boost into the output mirror diode (`ss_cold_low`) | source Io 128 uA to 168 uA | headroom at 1.62 V |
| booster ratio eight to one (`ss_cold_low`) | summing node 77 mV past its target, 3.3 mV off 22 ns after the step | overshoot |
| booster ratio four to one (`ss_cold_low`) | Io 98 uA and 114 uA, eps_g -0.10 % | Io |
| recycling ratio 4 of unit devices, tail 28/1 | 332.3 uA and PM 56.9 degrees at `ff_hot_high` | phase margin |
| input halves 96/0.25 and 64/0.25, tail 34/1 | PM 53.5 degrees, summing node 7.8 mV and -13.8 mV off 22 ns after the steps at `ss_cold_low` | ringing |
| no bleed on `boost` | 39 nA left in the source boost 90 ns after a step, output drift 131 uV | slow tail |

## 6 Transient second simulation

The fitted errors at `ss_cold_low` are listed below (`make study-ota-tran` for each candidate, `ss_cold_low`). The model row is `settle::errors` at the candidate's gm and Io from `make study-ota` with Cp = Cl = 0.2 pF, and the finite-gain row adds -(1 + (C1 + Cp)/Co)/A0 to eps_g and -(C1/Co)/A0 to eps_o with A0 at 0.9 V.

| candidate | fit | eps_g (%) | eps_o (%) | eps_off (mV) | rms residual (uV) | largest residual (uV) |
|---|---|---|---|---|---|---|
| `fc_sre_cgm` | model | -0.0300 | -0.0298 | 0.268 | 122.1 | 150.1 |
| `fc_sre_cgm` | ngspice, B-source | -0.0300 | -0.0298 | 0.268 | 122.3 | 150.4 |
| `fc_sre_cgm` | model plus finite gain | -0.0540 | -0.0342 | | | |
| `fc_sre_cgm` | ngspice, candidate | -0.0279 | -0.0064 | 0.204 | 107.8 | 207.3 |
| `fc_recycling_cgm` | model | -0.0421 | -0.0420 | 0.378 | 110.8 | 203.0 |
| `fc_recycling_cgm` | ngspice, B-source | -0.0421 | -0.0421 | 0.379 | 111.0 | 203.3 |
| `fc_recycling_cgm` | ngspice, candidate | -0.0869 | -0.1261 | 1.923 | 2296 | 8292 |

The B-source fits agree with the model within 0.2 %, so the testbench, the hold and the fit reproduce the model. `fc_sre_cgm` settles better than the model predicts, with a residual below the model's own, and its summing node is at most 0.16 mV (integration) and 0.31 mV (sampling) from zero at the window ends. `fc_recycling_cgm` does not settle, with up to 2.0 mV and 6.2 mV there, and its fit misses the target in eps_o with a residual 20 times the model's. The table below gives, at grid point 33 (the point of largest model error with charge in both phases, vin = 0.9 V, vref = 0.4 V, vnext = 0.4 V, previous output 1.075 V), the load from the size of each jump and the largest current into it from the fastest return of the summing node.

| candidate | static Io (uA) | Ceq integration (pF) | current, integration, B-source (uA) | current, integration, candidate (uA) | Ceq sampling (pF) | current, sampling, B-source (uA) | current, sampling, candidate (uA) |
|---|---|---|---|---|---|---|---|
| `fc_sre_cgm` | 155.2 | 1.061 | 156.1 | 117.2 | 1.646 | 155.5 | 149.9 |
| `fc_recycling_cgm` | 89.7 | 1.057 | 90.0 | 60.2 | 1.640 | 89.8 | 86.4 |

`fc_recycling_cgm` reaches only 67 % of its static output current in the integration phase. Its static Io needs the idle folding node to rise to the tail (Section 1), and in a 22 ns window that node is still being charged when slewing ends and must then be discharged. `fc_sre_cgm` reaches 75 % and 96 % of its static output current. The Ceq figures exceed the model's 0.970 pF and 1.520 pF by 0.078 pF (`fc_sre_cgm`) and 0.076 pF (`fc_recycling_cgm`) at the summing node, close to Cin of Section 4.1. At point 33 the summing node of `fc_sre_cgm` passes zero by 46.0 mV in integration and 19.9 mV in sampling and is 0.03 mV and 0.12 mV from zero at the window ends. The fit points are now listed by the settling model in another order, and `make study-ota-tran` at `ss_cold_low` prints this table for `fc_sre_cgm` at point 42 (vin = 0.9 V, vref = 1.4 V, vnext = 1.4 V, previous output 0.725 V), the mirror point of equal model error, which now comes first. There it gives Ceq 1.058 pF and 1.638 pF and 88.7 uA and 118.5 uA from the candidate, so the candidate reaches only 57 % and 76 % of its static output current on that side. The `fc_sre_cgm` row above is from the run before the order changed, and the `fc_recycling_cgm` row is printed unchanged at point 33. The fastest return is taken from the summing node resampled on the 0.5 ps print step, because ngspice's `deriv` on the raw time points failed its polynomial fit at the clock edges of every run. At point 42 the raw and the resampled slopes agree within 0.001 %, and at point 49 the raw integration slope was 6.1 % low (-1.269e8 V/s against -1.351e8 V/s).

The chosen candidate was also run at the other corners. The fits are listed below (`make study-ota-tran OTA_CORNER=...`, `fc_sre_cgm`). Each candidate fit holds settling and finite gain together, so it is set beside the model with the finite-gain terms added. The B-source fits agree with the model at every corner.

| corner | eps_g, model (%) | eps_g, model plus finite gain (%) | eps_g, transient (%) | eps_o, model plus finite gain (%) | eps_o, transient (%) | rms residual, transient (uV) |
|---|---|---|---|---|---|---|
| `tt` | -0.0002 | -0.0307 | -0.0335 | -0.0058 | -0.0048 | 6.6 |
| `ss_cold_low` | -0.0300 | -0.0540 | -0.0279 | -0.0342 | -0.0064 | 107.8 |
| `ff_hot_high` | 0.0000 | -0.0609 | -0.0829 | -0.0113 | -0.0057 | 62.3 |
| `ff_hot_low` | -0.0005 | -0.0557 | -0.0989 | -0.0107 | +0.0027 | 118.3 |

At the fast corners the settling error of the model is nil, and the transient's eps_g is set by the gain. It exceeds the finite-gain estimate at 0.9 V by 0.022 % (`ff_hot_high`) and 0.043 % (`ff_hot_low`), because the gain falls toward the ends of the output range (Section 9). At `ff_hot_low` the summing node still drifts by 0.16 mV in the last 10 ns of the integration window at point 33, toward its static level of about 0.44 mV. Against the sum of the settling and finite-gain shares (0.09 % + 0.07 %) the largest transient fit leaves 0.061 %.

The decay of the B-source at point 33 was compared with Ceq/gm by hand. With Ceq,i = Cp + C1 + Cl (1 + (Cp + C1)/Co) = 0.97 pF, Ceq,s = Cp + (Cl + Cn)(1 + Cp/Co) = 1.52 pF and gm = 0.5601 mS, the hand values are 1.732 ns and 2.714 ns, and the simulated decay gives the same to the printed digits. A factor of 2 in gm or in any capacitor of the testbench would show here.

## 7 Halved input pair

The halved-pair fault must push eps_g past its 0.25 % limit. The prediction from the gm/Id tables and the simulated halved copy of `fc_sre_cgm` are listed below (`make study-ota`, third table). gm/Id at the operating point is the simulated gm of `Xin1` over its current, and the table columns are the `pfet_01v8` table at the density of `Xin1` and at twice that.

| corner | gm/Id of `Xin1` (1/V) | gm/Id, table (1/V) | gm/Id, table at twice the density (1/V) | gm predicted (mS) | gm simulated (mS) | eps_g predicted (%) | eps_g simulated (%) | eps_g, full pair (%) |
|---|---|---|---|---|---|---|---|---|
| `tt` | 15.02 | 15.49 | 14.41 | 0.845 | 0.862 | -0.0004 | -0.0003 | -0.0002 |
| `ss_cold_low` | 18.27 | 20.00 | 19.16 | 0.537 | 0.542 | -0.0404 | -0.0377 | -0.0300 |
| `ff_hot_high` | 11.38 | 11.72 | 10.37 | 1.303 | 1.345 | 0.0000 | 0.0000 | 0.0000 |
| `ff_hot_low` | 11.87 | 12.46 | 11.50 | 0.776 | 0.802 | -0.0011 | -0.0008 | -0.0005 |

At `ss_cold_low` the pair is in weak inversion, so halving it lowers gm by 4.1 % (predicted) or 3.2 % (simulated), and eps_g moves from -0.030 % to -0.040 % (predicted) or -0.038 % (simulated). The fault is therefore not caught by the eps_g row, whose limit is 0.25 %. The OTA is not sized to make it catch. The table is 9.5 % above the operating point in gm/Id at `ss_cold_low`, because its 5 um finger falls in another model bin than the 40 um device and sits at a Vds of 0.9 V. Only the ratio of two table points enters the prediction. The halved copy also has half of Cin (34.1 fF against 65.0 fF at `ss_cold_low`), so its eps_g with its own capacitance (-0.0519 %) is close to the full pair's (-0.0502 %).

## 8 Hand checks

The gm of one input device was read from its operating point (`make study-ota`, each corner). The measured gm is compared with gm of `Xin1` for the plain candidate and with 4 gm of `Xin1` for the recycling candidates, as (1 + K) times the half device with K = 3.

| candidate, corner | Id of `Xin1` (uA) | gm/Id of `Xin1` (1/V) | hand gm (mS) | measured gm (mS) |
|---|---|---|---|---|
| `fc_plain`, `tt` | 67.0 | 15.2 | 1.016 | 0.961 |
| `fc_plain`, `ss_cold_low` | 37.8 | 19.3 | 0.728 | 0.689 |
| `fc_recycling_cgm`, `tt` | 21.9 | 14.9 | 1.304 | 1.015 |
| `fc_recycling_cgm`, `ss_cold_low` | 11.4 | 18.2 | 0.830 | 0.621 |
| `fc_sre_cgm`, `tt` | 19.7 | 15.0 | 1.181 | 0.909 |
| `fc_sre_cgm`, `ss_cold_low` | 10.3 | 18.3 | 0.750 | 0.560 |

The plain candidate lies 5 % below its hand value. The recycling candidates lie 22 % to 25 % below. A scratch operating point of the first `fc_sre_cgm` split the cause: `Xin1x` carries 21 % (`tt`) to 24 % (`ss_cold_low`) less current than `Xin1`, because its drain sits at the mirror diode, and the mirror's current ratio is 2.70 to 2.85 rather than 3. With both taken in, gm of `Xin1` plus the measured ratio times gm of `Xin1x` came within 6 % (`ss_cold_low`) and 8 % (`tt`) of the measured gm.

## 9 Headroom and output range

The input common mode is 0.3 V. The sweep of `vicm` gives the level at which the tail margin falls to 50 mV, listed below (`make study-ota`, each corner). The tail margin at 0.3 V is in the tables of Section 4.

| corner | `fc_plain` (V) | `fc_recycling` (V) | `fc_recycling_cgm` (V) | `fc_sre_cgm` (V) |
|---|---|---|---|---|
| `tt` | 0.768 | 0.804 | 0.628 | 0.635 |
| `ss_cold_low` | 0.473 | 0.500 | 0.374 | 0.380 |
| `ff_hot_high` | 1.089 | 1.137 | 0.858 | 0.867 |
| `ff_hot_low` | 0.766 | 0.811 | 0.627 | 0.636 |

A `vicm` of 0.3 V leaves 80 mV of common-mode range above it for `fc_sre_cgm` at `ss_cold_low`, and the tail keeps 127 mV of margin there. The output range was judged by the gain with the output held at the ends of the range. The figures at 1.62 V are those below (`make study-ota`).

| candidate | corner | folding node (V) | gain at 0.55 V (dB) | gain at 0.9 V (dB) | gain at 1.25 V (dB) |
|---|---|---|---|---|---|
| `fc_plain` | `ss_cold_low` | 0.175 | 58.7 | 61.9 | 51.1 |
| `fc_plain` | `ff_hot_low` | 0.367 | 41.4 | 53.9 | 35.6 |
| `fc_recycling_cgm` | `ss_cold_low` | 0.196 | 71.6 | 74.3 | 72.6 |
| `fc_recycling_cgm` | `ff_hot_low` | 0.266 | 61.2 | 67.6 | 45.2 |
| `fc_sre_cgm` | `ss_cold_low` | 0.200 | 72.4 | 75.0 | 73.1 |
| `fc_sre_cgm` | `ff_hot_low` | 0.275 | 61.3 | 67.8 | 45.4 |

`fc_sre_cgm` keeps at least 45.4 dB over 0.55 V to 1.25 V at 1.62 V. The high end at `ff_hot_low` is set by the output mirror and pfet cascode, which share 0.37 V at 1.25 V. The 24/0.5 output mirror of the phase-margin repair has a larger saturation voltage than the first 96/1, which gave 51.0 dB there. Raising `vbp_casc` in a scratch run of `cgm_bias` (its 1/1 diode at 3/1) lifted that gain to 52.7 dB but cut the source current at `ss_cold_low` from 90 uA to 74 uA on an earlier `fc_recycling_cgm`, so the cell was left as it is. At 1.98 V the low end falls to 48.5 dB at `ff_hot_high`, with the folding node at 0.39 V.

## 10 Earlier schematic run

An earlier quick run outside the project reported, for a recycling folded cascode with a pair of 160/0.25 um a side and 1:3 mirrors, 0.89 mS and 118 uA sourcing and 125 uA sinking at `ss_cold_low`, and 312 uA with its bias at `ff_hot_high`. For a plain folded cascode of the same gm it reported 719 uA, and 462 uA for one with a simple output boost. The comparison with this study is given below.

| claim | this study | outcome |
|---|---|---|
| recycling, total at `ff_hot_high` | 306.7 uA (`fc_recycling`, stand-in) | reproduced within 2 % |
| recycling, gm at `ss_cold_low` | 0.694 mS (`fc_recycling`, stand-in) | not reproduced, 22 % lower at the same current |
| recycling, Io at `ss_cold_low` | 103.5 uA sourcing, 106.0 uA sinking (stand-in) | 12 % to 15 % lower |
| plain, over 400 uA at the same gm | 596.2 uA at 0.689 mS (stand-in) | reproduced in kind; the sizes differ, so 719 uA was not checked |
| output boost, 462 uA | 346.4 uA for `fc_sre_cgm`, a recycling core with a boost | not comparable, the earlier circuit is not known |

The earlier run's sizes other than the pair and the mirror ratio are not known. Its gm is close to the hand value with the drawn ratio of 3 (0.876 mS), so the lower current of `Xin1x` and mirror ratio of Section 8 are the likely cause of the difference.

## 11 Choice and margins

`fc_sre_cgm` on `cgm_bias` is the choice. Its margins at the limiting corners are listed below (`make study-ota` and `make study-ota-tran`, `libs.tech/ngspice` library).

| item | corner | value | limit | margin |
|---|---|---|---|---|
| eps_g, model | `ss_cold_low` | -0.0300 % | 0.09 % | 0.060 % |
| eps_g, model with own Cin and Cout | `ss_cold_low` | -0.0502 % | 0.09 % | 0.040 % |
| eps_g, transient fit | `ss_cold_low` | -0.0279 % | 0.09 % | 0.062 % |
| eps_g, transient fit, settling and finite gain | `ff_hot_low` | -0.0989 % | 0.16 % (0.09 % + 0.07 %) | 0.061 % |
| eps_o, transient fit | `ss_cold_low` | -0.0064 % | 0.09 % | 0.084 % |
| total current, bias included | `ff_hot_high` | 346.4 uA | 400 uA | 53.6 uA |
| DC gain at 0.9 V | `ff_hot_high` | 66.9 dB | 65.7 dB budget, 70 dB stretch row | 1.2 dB; stretch row missed by 3.1 dB |
| phase margin, integration phase | `ff_hot_high` | 61.3 degrees | 60 degrees, study aim | 1.3 degrees |
| tail margin at `vicm` = 0.3 V | `ss_cold_low` | 127 mV | 50 mV | 77 mV |

The settling target and the 400 uA row are met at every locked corner by the model. The `dc_gain` stretch row of 70 dB is missed at both fast corners (66.9 dB and 67.8 dB), and the gain at the ends of the output range is the weakest figure (Section 9). The halved-pair fault is not caught (Section 7).

## 12 Not run

The items below were not run or not covered by this study.

| item | state |
|---|---|
| transient of `fc_recycling_cgm` at the corners other than `ss_cold_low` | not run |
| start-up of `cgm_bias` with the OTA attached | run by `make study-bias` on `libs.tech/ngspice` (`doc/bias_study.md`, Section 5.1); the runs of this study take DC solutions only |
| switch resistance in the loop-gain and transient runs | not included |
| several cycles in a row in the transient | not run; each fit takes one cycle from a settled start |
| boost currents at rest of the final `fc_sre_cgm` | read on the first version (80/0.25 pair, single-device tail and boosters) only |
| offset, noise, mismatch, layout | not run |
