<!-- ---------------------------------------------------------------------------
     ota_study.md : OTA candidates against the settling model
---------------------------------------------------------------------------- -->

# OTA candidate study

Two PMOS-input folded-cascode OTAs are compared as candidates for `fc_ota`: a plain folded cascode as the baseline and a recycling folded cascode. Both are schematics of kit devices (`sky130_fd_pr__pfet_01v8`, `sky130_fd_pr__nfet_01v8`) with the same input pair of 160/0.25 um a side. Both were first biased by a study stand-in, and the recycling candidate was then run on the constant-gm bias cell `cgm_bias` once that cell was merged. Each configuration is simulated at the four locked corners, and its measured gm and output current are put into the settling model. The recycling folded cascode on `cgm_bias` meets the settling target with -0.044 % in the settling model and the 400 uA current row with 369 uA at their worst corners, but its phase margin of 31 degrees in the integration phase is not yet sufficient. The plain folded cascode meets the settling target but draws 596 uA at `ff_hot_high` with the stand-in.

## 1 Candidates

The candidates are `blocks/fc_ota/candidates/fc_plain.spice` and `fc_recycling.spice`. `fc_recycling_cgm.spice` is the recycling candidate with its tail at the 1 um length of the bias cell's reference device. Their pins are `inp`, `inn`, `out`, `vdda`, `vss` and the bias inputs `vbp`, `vcn`, `vcp`, plus `vbn` for the plain folded cascode. Device sizes are listed below (W/L in um, one finger each).

| device | function | `fc_plain` | `fc_recycling` |
|---|---|---|---|
| `Xtail` | tail source, gate `vbp` | 150/0.5 | 80/0.5 (36/1 in `fc_recycling_cgm`) |
| `Xin1`, `Xin2` | input pair, well tied to the tail node | 160/0.25 | 80/0.25 (half to the folding node) |
| `Xin1x`, `Xin2x` | input pair, half to the recycling mirror | | 80/0.25 |
| `Xsink1`, `Xsink2` | folding sinks, gate `vbn` | 60/0.5 | |
| `Xrc1`, `Xrc2` | recycling mirror inputs (diodes) | | 16/1 |
| `Xrs1`, `Xrs2` | recycling mirror outputs, to the opposite folding node | | 48/1 |
| `Xcn1`, `Xcn2` | nfet cascodes, gate `vcn` | 20/0.5 | 10/0.5 |
| `Xcp1`, `Xcp2` | pfet cascodes, gate `vcp` | 100/0.5 | 48/0.5 |
| `Xtop1`, `Xtop2` | pfet output mirror (wide-swing) | 100/0.5 | 96/1 |

In the recycling folded cascode each input device is split in halves. One half feeds its own folding node, and the other half feeds a 1:3 nfet mirror whose output sinks at the opposite folding node, so the small-signal currents of both halves reach the output. The static output current exceeds 1.5 times the tail current (K/2 with K = 3), because at full imbalance the folding node of the idle side rises until its input half cuts off, and the tail current then flows through the recycling half.

## 2 Bias

### 2.1 Stand-in

The bias cell `cgm_bias` was not on this branch when the study started, so `fc_plain` and `fc_recycling` are biased by `blocks/fc_ota/candidates/bias_standin.spice`. This is a study stand-in and is never part of a signed-off block. It holds one ideal reference current `iref` per branch into a diode-connected kit device: the tail reference (pfet 10/0.5), the folding reference (nfet 4/0.5, used by `fc_plain` only), and the two cascode references, each a diode-connected device over a long triode foot (nfet 2/0.5 over 1/2, pfet 5/0.5 over 2/2).

`iref` follows a constant-gm cell, which is proportional to T/R. R is the `res_xhigh_po` (w = 1.41 um, l = 10 um) of the kit's `libs.tech/ngspice` library, because the combined library's device does not follow temperature in ngspice-45. The runner simulates that resistor at each corner first and sets `iref` = 10 uA x (T/300.15 K) x (R_tt/R). The values below were printed by `make study-ota`.

| corner | resistor section | R (Ohm) | `iref` (uA) |
|---|---|---|---|
| `tt` | `tt`, 27 C | 14808 | 10.00 |
| `ss_cold_low` | `hh`, -40 C | 18892 | 6.09 |
| `ff_hot_high` | `ll`, 125 C | 11094 | 17.71 |
| `ff_hot_low` | `hh`, 125 C | 15009 | 13.09 |

The spread of `iref` between `ss_cold_low` and `ff_hot_high` is 2.91. The stand-in draws 4 `iref` (`fc_plain`) or 3 `iref` (`fc_recycling`) from its own supply, and that current is counted as bias current.

### 2.2 Constant-gm cell

`fc_recycling_cgm` is biased by `blocks/cgm_bias/cgm_bias.spice` as merged from main (`vbp_tail`, `vbn_casc` and `vbp_casc` to the OTA's `vbp`, `vcn` and `vcp`). Its tail of 36/1 is nine times the cell's 4/1 reference device. These runs load the kit's `libs.tech/ngspice` library so that the resistor follows temperature. Its named sections pair resistor corners with tt transistors only, so the runner includes `corners/PROCESS.spice`, `r+c/res_RES__cap_CAP.spice` with its `__lin` file and `corners/PROCESS/specialized_cells.spice` for each corner, as `tools/study_bias.tcl` does. The cell's own current spreads by 3.96 between `ss_cold_low` and `ff_hot_high` (19.3 uA to 76.4 uA, Section 4), which is more than the stand-in's 2.91, because its reference device is not in weak inversion.

A first `make study-ota` run with a 32/1 tail (eight times the reference) gave eps_g = -0.101 % at `ss_cold_low` and 338.9 uA at `ff_hot_high`, so the tail was widened to 36/1.

## 3 Method

`make study-ota` runs `tools/study_ota.tcl`. It writes one folder per run under `build/study/ota/` with a `.spiceinit` (`ngbehavior=hsa`, `ng_nomodcheck`), loads `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` at the corner's process section (stand-in runs) or the `libs.tech/ngspice` files of Section 2.2 (`cgm_bias` runs), and runs ngspice 45 with one thread, at most three runs at a time. The operating point of `cgm_bias` is taken from a DC solution without a supply ramp, and its branch currents agree with `doc/bias_study.md` (36.6 uA at `tt` against 36.9 uA there). The testbench `benches/study/ota/ota_static.cir` drives the inputs as `vicm` = 0.3 V plus and minus half of `vid` and holds the output at 0.9 V with a voltage source. Its figures are listed below.

| figure | run |
|---|---|
| `i_ota`, `i_bias` | operating point at `vid` = 0, supply currents of the OTA and of its bias |
| `tail_margin` | operating point, tail Vsd minus its `vdsat` |
| gm | slope of the output current at `vid` = 0, DC sweep of `vid` from -0.5 V to 0.5 V in 1 mV steps |
| `io_source`, `io_sink` | largest output current in each direction over that sweep |
| DC gain | gm over the output conductance at 0.9 V, DC sweep of the output from 0.4 V to 1.5 V |
| gain at 0.55 V and 1.25 V | the same, at the ends of the output range |
| `vicm_top` | DC sweep of `vicm` from 0 V to 1.2 V, the level where the tail margin falls to 50 mV |
| unity-gain frequency, phase margin | AC analysis from 1 kHz to 10 GHz of the loop gain -v(fb)/v(inn) of two more copies of the candidate, each closed by the capacitors of one phase |

The loop-gain copies are placed as `Xinteg` and `Xsample` on their own supplies, so that they do not enter the quiescent current of `Xdut`. The integration-phase copy has C1 + Cp = 0.7 pF from the summing node to ground, Co = 2 pF from the output to the summing node and Cl = 0.2 pF at the output. The sampling-phase copy has Cp = 0.2 pF, Co and Cl + Cn = 1.2 pF. The loop is broken by an AC source in series with the inverting input. A servo of 1 uS into 1 F on the positive input holds each output at 0.9 V at DC and is out of the loop above a few hertz. Switch resistance is not included.

A run fails the target when ngspice returns an error status, prints an error, does not reach the end of its figures, or leaves a figure missing or not a finite number. This was checked by setting an unreachable level on the `vicm_top` measure, which made `make study-ota` stop with exit status 1.

The settling errors come from `settle::errors` with the measured gm and the smaller of `io_source` and `io_sink`, C1 = 0.5 pF, Co = 2 pF, Cn = 1 pF, 22 ns windows and the default grid. Cp and Cl are the integrator's 0.2 pF, because the candidates' own input and output capacitances were not extracted.

## 4 Results

All figures in this section were printed by `make study-ota` (written to `build/study/ota/figures.txt`), each at the corner named in its row. Currents include the bias, and the settling target is |eps| <= 0.09 %.

The plain folded cascode gives the figures below.

| corner | total (uA) | OTA (uA) | gm (mS) | Io source (uA) | Io sink (uA) | eps_g (%) | eps_o (%) | tail margin (mV) | DC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| `tt` | 349.1 | 309.1 | 0.961 | 131.4 | 131.6 | -0.0004 | -0.0004 | 500 | 62.1 |
| `ss_cold_low` | 224.0 | 199.6 | 0.689 | 74.3 | 74.9 | -0.0412 | -0.0413 | 217 | 61.9 |
| `ff_hot_high` | 596.2 | 525.4 | 1.392 | 245.5 | 245.1 | -0.0000 | -0.0000 | 802 | 57.1 |
| `ff_hot_low` | 434.8 | 382.4 | 1.029 | 175.4 | 175.9 | -0.0001 | -0.0001 | 492 | 53.9 |

The recycling folded cascode gives the figures below.

| corner | total (uA) | OTA (uA) | gm (mS) | Io source (uA) | Io sink (uA) | eps_g (%) | eps_o (%) | tail margin (mV) | DC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| `tt` | 158.1 | 128.1 | 1.000 | 183.4 | 186.0 | -0.0001 | -0.0001 | 533 | 76.6 |
| `ss_cold_low` | 87.4 | 69.1 | 0.694 | 103.5 | 106.0 | -0.0134 | -0.0135 | 242 | 78.3 |
| `ff_hot_high` | 306.7 | 253.6 | 1.524 | 338.4 | 341.1 | -0.0000 | -0.0000 | 846 | 69.9 |
| `ff_hot_low` | 216.9 | 177.7 | 1.107 | 232.6 | 244.4 | -0.0000 | -0.0000 | 534 | 68.1 |

The recycling folded cascode on `cgm_bias` gives the figures below.

| corner | total (uA) | OTA (uA) | gm (mS) | Io source (uA) | Io sink (uA) | eps_g (%) | eps_o (%) | tail margin (mV) | DC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| `tt` | 166.9 | 130.3 | 1.006 | 166.0 | 169.5 | -0.0001 | -0.0001 | 441 | 75.0 |
| `ss_cold_low` | 82.2 | 62.9 | 0.608 | 92.8 | 96.2 | -0.0438 | -0.0437 | 183 | 76.9 |
| `ff_hot_high` | 369.0 | 292.6 | 1.656 | 323.5 | 325.7 | -0.0000 | -0.0000 | 682 | 69.5 |
| `ff_hot_low` | 200.0 | 156.8 | 0.918 | 169.2 | 174.2 | -0.0003 | -0.0003 | 456 | 70.1 |

With the stand-in, both candidates reach almost the same gm at `ss_cold_low`. The recycling folded cascode does it with 35 % of the plain candidate's OTA current and gives 39 % more output current. Finite DC gain is budgeted as 1.35/A0 <= 0.07 %, which needs 65.7 dB. The recycling candidate meets it at every corner (68.1 dB at least, 69.5 dB on `cgm_bias`) and the plain candidate misses it at every corner. With `cgm_bias` the OTA current spreads by 4.65 between `ss_cold_low` and `ff_hot_high`, against 3.67 with the stand-in, so the real cell costs the recycling candidate 62 uA at `ff_hot_high` for a lower gm at `ss_cold_low`.

### 4.1 Loop gain

The unity-gain frequency and phase margin of each phase are listed below, as printed by `make study-ota` in its second table (`build/study/ota/figures.txt`), each at the corner named in its row.

| candidate | corner | UGF integration (MHz) | PM integration (deg) | UGF sampling (MHz) | PM sampling (deg) |
|---|---|---|---|---|---|
| `fc_plain` | `tt` | 141.2 | 77.0 | 94.9 | 83.4 |
| `fc_plain` | `ss_cold_low` | 102.3 | 80.0 | 68.4 | 85.3 |
| `fc_plain` | `ff_hot_high` | 198.9 | 73.8 | 135.6 | 81.1 |
| `fc_plain` | `ff_hot_low` | 39.0 | 97.7 | 25.4 | 97.6 |
| `fc_recycling` | `tt` | 87.7 | 32.0 | 68.7 | 42.2 |
| `fc_recycling` | `ss_cold_low` | 60.7 | 31.6 | 47.7 | 41.9 |
| `fc_recycling` | `ff_hot_high` | 129.5 | 30.9 | 101.8 | 40.8 |
| `fc_recycling` | `ff_hot_low` | 96.5 | 34.3 | 75.4 | 44.3 |
| `fc_recycling_cgm` | `tt` | 88.5 | 31.0 | 69.4 | 41.5 |
| `fc_recycling_cgm` | `ss_cold_low` | 54.0 | 31.9 | 42.3 | 42.6 |
| `fc_recycling_cgm` | `ff_hot_high` | 143.2 | 30.5 | 56.3 | 61.6 |
| `fc_recycling_cgm` | `ff_hot_low` | 84.4 | 33.3 | 65.6 | 43.9 |

The recycling candidates have a phase margin of only 31 to 34 degrees in the integration phase at every corner. Such a loop rings, which the single-pole settling model does not include, so the eps figures of Section 4 are not yet valid for them. The likely non-dominant poles are the gates of the 96/1 output mirror and of the 16/1 and 48/1 recycling mirrors. A single hand run of `fc_recycling_cgm` at `tt` with the output mirror at 48/0.5 (ngspice on a copy of the `tt` deck, not part of `make study-ota`) raised the phase margin to 41.4 and 53.2 degrees at the same gm, with a DC gain of 74.0 dB, which supports the first. The plain candidate's figures at `ff_hot_low` (39.0 MHz, 97.7 degrees) do not follow its other corners and were not explained.

For `fc_recycling_cgm` at `tt` the hand value gm Co/(Co + C1 + Cp) / (2 pi (Cl + Co (C1 + Cp)/(Co + C1 + Cp))) is 165 MHz in the integration phase and 105 MHz in the sampling phase. The measured 88.5 MHz and 69.4 MHz lie lower, because the OTA's own output capacitance adds to the load and the non-dominant poles lie near the crossing.

## 5 Hand checks

The gm of one input device was read from its operating point (`make study-ota`, each corner). The measured gm is compared with gm of `Xin1` for the plain candidate and with 4 gm of `Xin1` for the recycling candidate, as (1 + K) times the half device with K = 3. The comparison is listed below.

| candidate, corner | Id of `Xin1` (uA) | gm/Id of `Xin1` (1/V) | hand gm (mS) | measured gm (mS) |
|---|---|---|---|---|
| `fc_plain`, `tt` | 67.0 | 15.2 | 1.016 | 0.961 |
| `fc_plain`, `ss_cold_low` | 37.8 | 19.3 | 0.728 | 0.689 |
| `fc_recycling`, `tt` | 19.6 | 15.5 | 1.213 | 1.000 |
| `fc_recycling`, `ss_cold_low` | 11.3 | 19.4 | 0.876 | 0.694 |
| `fc_recycling_cgm`, `tt` | 18.9 | 15.5 | 1.166 | 1.006 |
| `fc_recycling_cgm`, `ss_cold_low` | 9.6 | 18.7 | 0.713 | 0.608 |

The plain candidate lies 5 % below its hand value. The recycling candidate lies 14 % to 21 % below, which corresponds to an effective mirror ratio of 2.2 to 2.5 instead of 3. The quiescent currents of `fc_recycling` give the same ratio (2.3 at `tt`). A likely cause is drain-induced barrier lowering in the weakly inverted 1 um mirror, whose diode sits near 0.7 V and whose output near 0.3 V, but this was not verified.

## 6 Headroom and output range

The input common mode is 0.3 V. The tail stays at least 183 mV above its saturation voltage at every corner (Section 4). The sweep of `vicm` gives the level at which the tail margin falls to 50 mV, listed below (`make study-ota`, each corner).

| corner | `fc_plain` (V) | `fc_recycling` (V) | `fc_recycling_cgm` (V) |
|---|---|---|---|
| `tt` | 0.768 | 0.804 | 0.704 |
| `ss_cold_low` | 0.473 | 0.500 | 0.438 |
| `ff_hot_high` | 1.089 | 1.137 | 0.958 |
| `ff_hot_low` | 0.766 | 0.811 | 0.724 |

A vicm of 0.3 V therefore leaves at least 138 mV of common-mode range above it at the worst corner (`fc_recycling_cgm`, `ss_cold_low`). The output range was judged by the gain at the ends of the range with the output held there. At 1.62 V the figures are those below (`make study-ota`).

| candidate | corner | folding node (V) | gain at 0.55 V (dB) | gain at 0.9 V (dB) | gain at 1.25 V (dB) |
|---|---|---|---|---|---|
| `fc_plain` | `ss_cold_low` | 0.175 | 58.7 | 61.9 | 51.1 |
| `fc_plain` | `ff_hot_low` | 0.367 | 41.4 | 53.9 | 35.6 |
| `fc_recycling` | `ss_cold_low` | 0.208 | 75.1 | 78.3 | 67.8 |
| `fc_recycling` | `ff_hot_low` | 0.383 | 53.6 | 68.1 | 50.5 |
| `fc_recycling_cgm` | `ss_cold_low` | 0.191 | 74.0 | 76.9 | 75.9 |
| `fc_recycling_cgm` | `ff_hot_low` | 0.262 | 63.1 | 70.1 | 51.0 |

Every configuration keeps a gain of at least 35 dB over 0.55 V to 1.25 V at 1.62 V, but the gain falls toward the ends at `ff_hot_low`. With the stand-in the low end is set by the folding nodes, which its cascode bias lets rise from 0.21 V at `ss_cold_low` to 0.38 V at `ff_hot_low`, because its triode foot scales with the bias current. `cgm_bias` holds them at 0.19 V to 0.26 V at 1.62 V, which lifts the gain at 0.55 V to 63.1 dB. The high end stays at 51.0 dB at `ff_hot_low`, below the 65.7 dB of Section 4, and at 1.98 V the low end falls to 50.8 dB at `ff_hot_high` (folding node at 0.37 V).

## 7 Earlier schematic run

An earlier quick run outside the project reported, for a recycling folded cascode with the same pair, 0.89 mS and 118 uA sourcing and 125 uA sinking at `ss_cold_low`, and 312 uA with its bias at `ff_hot_high`. For a plain folded cascode of the same gm it reported 719 uA, and 462 uA for one with a simple output boost. The comparison with this study is given below.

| claim | this study | outcome |
|---|---|---|
| recycling, total at `ff_hot_high` | 306.7 uA (stand-in) | reproduced within 2 % |
| recycling, gm at `ss_cold_low` | 0.694 mS (stand-in) | not reproduced, 22 % lower at the same current |
| recycling, Io at `ss_cold_low` | 103.5 uA sourcing, 106.0 uA sinking (stand-in) | 12 % to 15 % lower |
| recycling on `cgm_bias`, total at `ff_hot_high` | 369.0 uA with 0.608 mS at `ss_cold_low` | the real cell costs more current for less gm |
| plain, over 400 uA at the same gm | 596.2 uA at 0.689 mS (stand-in) | reproduced in kind; the sizes differ, so 719 uA was not checked |
| output boost, 462 uA | | not run |

The earlier run's sizes other than the pair and the mirror ratio are not known, so the gm difference cannot be traced exactly. With the drawn ratio of 3 the hand value at `ss_cold_low` is 0.876 mS, close to the earlier 0.89 mS, so the effective mirror ratio of Section 5 is the likely cause.

## 8 Choice and margins

The recycling folded cascode on `cgm_bias` (`fc_recycling_cgm`, tail 36/1) is the choice so far. Its margins at the limiting corners are listed below (`make study-ota`).

| item | corner | value | limit | margin |
|---|---|---|---|---|
| eps_g | `ss_cold_low` | -0.0438 % | 0.09 % | 0.046 % |
| eps_o | `ss_cold_low` | -0.0437 % | 0.09 % | 0.046 % |
| total current, bias included | `ff_hot_high` | 369.0 uA | 400 uA | 31.0 uA |
| DC gain at 0.9 V | `ff_hot_high` | 69.5 dB | 65.7 dB | 3.8 dB |
| tail margin at vicm = 0.3 V | `ss_cold_low` | 183 mV | 50 mV | 133 mV |

The two margins pull against each other through the tail. The 32/1 tail of Section 2.2 missed the settling target, and the 36/1 tail leaves 31 uA. The choice holds only for gm, Io and current. Its phase margin of 31 degrees in the integration phase (Section 4.1) must be raised before the eps figures can be relied on, which needs smaller gates on the output and recycling mirrors. A mirror ratio closer to the drawn 3 (Section 5) would also raise gm without current.

## 9 Not run

The items below were not run or not covered by this study.

| item | state |
|---|---|
| `cgm_bias` on the combined library, which `signoff` loads | not run; its `res_xhigh_po` does not follow temperature in ngspice-45 |
| `fc_plain` on `cgm_bias` | not run |
| start-up of `cgm_bias` with the OTA attached | not run; DC solutions only |
| phase margin of the recycling candidates | 31 to 34 degrees in the integration phase, not yet mended; one hand run at `tt` only |
| switch resistance in the loop-gain runs | not included |
| loop figures of `fc_plain` at `ff_hot_low` | not explained |
| slew-rate enhancement or class-AB candidate | not drawn, not run |
| output boost candidate of the earlier run | not drawn, not run |
| input and output capacitance of the candidates | not extracted, Cp = Cl = 0.2 pF used in the model |
| transient settling of a candidate in the integrator | not run; eps comes from the model with static gm and Io |
| cause of the recycling mirror's ratio of 2.2 | not verified |
| offset, noise, mismatch, layout | not run |
