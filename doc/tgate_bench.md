<!-- ---------------------------------------------------------------------------
     tgate_bench.md : charge injection of the transmission gate samples
---------------------------------------------------------------------------- -->

# tgate charge injection bench

## 1 Design

The `tgate` generator draws a CMOS transmission gate whose nfet and pfet rows sit side by side in their own guard rings. Each row ends in a dummy with half the switch's fingers on the `b` (capacitor) side, with drain and source on `b` and the gate on the opposite clock. When the switch turns off, the dummy turns on and takes back from `b` the charge that the switch leaves there. The two samples are listed below.

| sample | nfet fingers, W, L (um) | pfet fingers, W, L (um) | dummy fingers per row |
|---|---|---|---|
| `tgate_small` | 2 x 1.0, 0.15 | 2 x 2.0, 0.15 | 1 |
| `tgate_large` | 4 x 2.0, 0.15 | 4 x 4.0, 0.15 | 2 |

The ports are listed below in the order of the schematics `samples/tgate_small.spice` and `samples/tgate_large.spice`.

| port | function |
|---|---|
| `a` | signal or reference side |
| `b` | capacitor side, carries the dummies |
| `clk` | nfet switch gate and pfet dummy gate, high while on |
| `clkb` | pfet switch gate and nfet dummy gate, low while on |
| `vss` | p+ ring, substrate |
| `vdd` | n+ ring, n-well |

Both rows share four metal2 tracks above the devices. The gate of each finger is brought up in poly to its own clock track, and every source and drain column goes up in metal1 to its `a` or `b` track. The track order, from the devices upwards, was `a b clk clkb`, which left `b` next to `clk` and one track away from `clkb`. It is now `b a clk clkb`, so that `a` lies between `b` and both clocks.

Row `q_inj` of `signoff/primitives.toml` limits the largest charge left on a 0.5 pF load on `b` to 0.25 fC at every corner of `signoff/primitives.limits.toml`. That is 0.05 % of a 0.5 pC step, the charge of a 1 V step on the integrator's 0.5 pF C1.

## 2 Method

The deck `benches/tgate.sp` holds both extracted samples at three levels of `a`, six instances in all, and six copies of the bare switch devices. Its conditions are listed below.

| item | setting |
|---|---|
| supply | `{vdd}` from signoff, DC |
| `a` | ideal sources at 0.4 V, 0.9 V and 1.4 V |
| load | 0.5 pF from each `b` to ground |
| clocks | `clk` falls from `{vdd}` to 0 V and `clkb` rises from 0 V to `{vdd}`, both in 100 ps starting at 1 ns |
| start | transient from the operating point with the switches on, so every `b` starts on its `a` |
| transient | 2 ns with 1 ps steps, `reltol=1e-7`, `vntol=1e-10`, `abstol=1e-14`, one thread |
| read-out | v(b) - v(a) at 0.99 ns and at 1.6 ns |
| charge | 0.5 pF times the change of v(b) - v(a), in fC |
| no-dummy copies | subcircuits `bare_small` and `bare_large`, the switch nfets and pfets of each sample as kit devices with the schematic sizes, no dummy and no wiring |

The deck prints one figure for each case (`q_small_400_fc` to `q_large_1400_fc` for the drawn cells, `q_bare_small_400_fc` to `q_bare_large_1400_fc` for the no-dummy copies), the largest magnitude of the six drawn cases as `q_inj_fc`, and that of the six no-dummy cases as `q_bare_fc`. The no-dummy figure `q_bare_fc` is 3.2 fC to 7.0 fC at the corners of Section 3, so a lost dummy or a clock swapped inside a sample would show as a drawn figure of that size. Neither fault was planted to confirm this. signoff notes the no-dummy copies as kit devices that are in no layout.

The figures did not move by more than 0.0003 fC when reltol was set between 1e-6 and 1e-8, vntol to 1e-11, abstol to 1e-12, the step limit to 0.5 ps or the method to gear. Reading the second value at 1.2 ns or 1.3 ns, or at 2.9 ns, in place of 1.6 ns changed them by at most 0.0001 fC, also at ff_hot_low (125 C), so leakage does not enter. These checks were run by `ngspice -b` on edited copies of the run decks that signoff wrote, at tt on the layout before the reorder and at ff_hot_low after it. An abstol of 1e-15 or less stops the transient at its first step.

## 3 Results

The row figure `q_inj_fc` is listed below for each corner, before and after the reorder, with the no-dummy figure `q_bare_fc` beside it. The schematic column is the same deck run on the sample schematics, which have the devices and dummies but no wiring.

| corner | drawn, before (fC) | drawn, after (fC) | schematic (fC) | no dummy (fC) | row |
|---|---|---|---|---|---|
| `tt` | 1.554 | 0.157 | 0.180 | 4.299 | met |
| `ss_cold_low` | 1.342 | 0.085 | 0.070 | 3.160 | met |
| `ff_hot_high` | 1.824 | 0.300 | 0.300 | 6.017 | missed |
| `ff_hot_low` | 1.612 | 0.389 | 0.405 | 6.977 | missed |

`signoff run signoff/primitives.toml` judges the row missed at 0.3893 fC (ff_hot_low), with 0.3000 fC at ff_hot_high. The same run passes DRC, LVS, PEX and LEF for both samples after the reorder, and `make check-rings` passes. The reorder removes about 1 fC from every drawn case at every corner, and the drawn cell is now within 0.05 fC of the schematic. The cases of each corner are listed in the tables below. The no-dummy figures do not depend on the layout and were the same in both runs.

At `tt` the cases were as follows.

| sample | a (V) | drawn, before (fC) | drawn, after (fC) | schematic (fC) | no dummy (fC) |
|---|---|---|---|---|---|
| `tgate_small` | 0.4 | -0.999 | 0.001 | 0.011 | -1.056 |
| `tgate_small` | 0.9 | -1.013 | -0.009 | 0.000 | -0.212 |
| `tgate_small` | 1.4 | -1.019 | -0.019 | -0.010 | 1.155 |
| `tgate_large` | 0.4 | -1.253 | 0.140 | 0.180 | -4.132 |
| `tgate_large` | 0.9 | -1.442 | -0.025 | -0.001 | -1.049 |
| `tgate_large` | 1.4 | -1.554 | -0.157 | -0.147 | 4.299 |

At `ss_cold_low` the cases were as follows.

| sample | a (V) | drawn, before (fC) | drawn, after (fC) | schematic (fC) | no dummy (fC) |
|---|---|---|---|---|---|
| `tgate_small` | 0.4 | -0.909 | -0.006 | 0.003 | -0.770 |
| `tgate_small` | 0.9 | -0.914 | -0.008 | 0.000 | -0.242 |
| `tgate_small` | 1.4 | -0.913 | -0.013 | -0.005 | 0.849 |
| `tgate_large` | 0.4 | -1.248 | 0.025 | 0.052 | -3.098 |
| `tgate_large` | 0.9 | -1.306 | -0.022 | 0.000 | -1.041 |
| `tgate_large` | 1.4 | -1.342 | -0.085 | -0.070 | 3.160 |

At `ff_hot_high` the cases were as follows.

| sample | a (V) | drawn, before (fC) | drawn, after (fC) | schematic (fC) | no dummy (fC) |
|---|---|---|---|---|---|
| `tgate_small` | 0.4 | -1.087 | 0.007 | 0.017 | -1.277 |
| `tgate_small` | 0.9 | -1.115 | -0.012 | -0.002 | -0.008 |
| `tgate_small` | 1.4 | -1.129 | -0.030 | -0.021 | 1.620 |
| `tgate_large` | 0.4 | -1.266 | 0.233 | 0.283 | -4.963 |
| `tgate_large` | 0.9 | -1.605 | -0.055 | -0.031 | -0.320 |
| `tgate_large` | 1.4 | -1.824 | -0.300 | -0.300 | 6.017 |

At `ff_hot_low` the cases were as follows.

| sample | a (V) | drawn, before (fC) | drawn, after (fC) | schematic (fC) | no dummy (fC) |
|---|---|---|---|---|---|
| `tgate_small` | 0.4 | -0.907 | -0.005 | 0.003 | -0.838 |
| `tgate_small` | 0.9 | -0.912 | -0.009 | -0.001 | 0.439 |
| `tgate_small` | 1.4 | -0.929 | -0.035 | -0.028 | 1.884 |
| `tgate_large` | 0.4 | -1.227 | 0.037 | 0.064 | -3.448 |
| `tgate_large` | 0.9 | -1.307 | -0.037 | -0.017 | 1.508 |
| `tgate_large` | 1.4 | -1.612 | -0.389 | -0.405 | 6.977 |

## 4 Track coupling

The wiring capacitances from `b` to the clocks in the netlists written by `signoff extract signoff/primitives.toml tgate_small tgate_large` are listed below. The clock edge moves the difference of the two times the clock swing onto `b`, because `clk` falls and `clkb` rises by the same amount.

| sample | order | b to clk (fF) | b to clkb (fF) | residual at 1.8 V (fC) |
|---|---|---|---|---|
| `tgate_small` | `a b clk clkb` | 0.741 | 0.161 | -1.045 |
| `tgate_small` | `b a clk clkb` | 0.151 | 0.145 | -0.009 |
| `tgate_large` | `a b clk clkb` | 1.385 | 0.504 | -1.585 |
| `tgate_large` | `b a clk clkb` | 0.494 | 0.479 | -0.027 |

Most of what is left does not come from the clock tracks, because a grounded track between `a` and the clocks (attempt 3 of Section 5) lowered it by only 4 % to 5 %. It is likely the gate poly of both clocks, which passes under the `b` track on its way up. Over both rows there are as many `clk` gates as `clkb` gates, so this part is nearly balanced.

## 5 Miss at the fast corners

The remaining charge is set by the devices, not by the wiring. At ff_hot_high and ff_hot_low the schematic gives the same figure as the drawn cell (0.300 fC and 0.405 fC), and the large sample alone misses. Its dummies take back more than the switch leaves. At ff_hot_high the drawn cell removes 104.7 % of the no-dummy charge at a = 0.4 V (nfet) and 105.0 % at a = 1.4 V (pfet), against 100.5 % and 101.9 % in the small sample.

A half-size dummy cancels exactly only when the switch sends half of its channel charge to `b`. The large sample has four times the width of the small one, and at the fast corners its on-resistance is low enough that part of the charge released during the 100 ps edge still flows back to the source on `a` before the channel is gone. `b` then receives less than half, and the dummy over-compensates. This was checked by changing the edge in an edited copy of the ff_hot_low run deck (after the reorder). The large sample at a = 1.4 V gave -0.208 fC with a 50 ps edge, -0.389 fC with 100 ps and -0.722 fC with 200 ps.

The residual changes sign with the dominant device, positive where the nfet carries the charge (a = 0.4 V) and negative where the pfet does (a = 1.4 V). Coupling from the clock tracks adds the same charge at every level of `a`. At ff_hot_high the two ends are +0.233 fC and -0.300 fC, so no track order or spacing can bring both below 0.25 fC. The best that a uniform offset can reach there is half their spread, 0.267 fC.

Three changes of the track line of `lib/tgate.tcl` were tried. Each was drawn by `make layouts`, extracted, and run with `signoff sim signoff/primitives.toml tgate --corner C` at every corner. The results are listed below, with the kept order for comparison.

| attempt | order | b to clk, b to clkb, small (fF) | same, large (fF) | tt | ss_cold_low | ff_hot_high | ff_hot_low |
|---|---|---|---|---|---|---|---|
| kept | `b a clk clkb` | 0.151, 0.145 | 0.494, 0.479 | 0.157 | 0.085 | 0.300 | 0.389 |
| 1 | `b a clkb clk` | 0.143, 0.153 | 0.475, 0.498 | 0.200 | 0.081 | 0.298 | 0.336 |
| 2 | `clk clkb a b` | not drawable | not drawable | | | | |
| 3 | `b a vss clk clkb` | 0.143, 0.142 | 0.476, 0.471 | 0.148 | 0.077 | 0.290 | 0.382 |

Attempt 1 moves a little charge of the other sign onto `b`, which helps the pfet case at ff_hot_low and costs the nfet case at tt. Attempt 2 shorts `a`, `b` and the clocks, and LVS fails. The row generator places the gate contact of a group of fingers over the column between them, so the clock tracks must lie above the `a` and `b` tracks. Attempt 3 adds a `vss` track between `a` and the clocks. It lowers the imbalance to 0.005 fF (large) and 0.001 fF (small) but leaves the rest of the coupling, and gains 0.01 fC. No attempt meets the row at ff_hot_high or ff_hot_low, and the order `b a clk clkb` is kept. DRC and LVS were not run on attempts 1 and 3.

## 6 Hand calculation

The no-dummy figure `q_bare_small_400_fc` at tt was checked by hand. At a = 0.4 V the nfet is well on (Vgs = 1.4 V) and the pfet is off (Vsg = 0.4 V). At a = 0.9 V both devices sit at their threshold at tt (0.897 V and 0.915 V), so the strong-inversion channel charge would say nothing there. Little charge flows back to `a` during the edge, as an edge sweep of the no-dummy small sample shows (-1.068 fC at 10 ps, -1.056 fC at 100 ps), so half of the channel charge and the whole overlap swing are taken to go to `b`.

The parameters and steps are listed below. Model values are those of the bins that ngspice chose (`nshort_model.32` and `pshort_model.32`) in the tt run deck, read by `showmod`, and the thresholds come from an operating point with drain and source at 0.4 V.

| quantity | value | source |
|---|---|---|
| toxe, nfet | 4.148 nm | model |
| Cox | 3.9 x 8.854e-12 / 4.148e-9 = 8.325 fF/um2 | calculation |
| L for charge, L - 2 dlc | 0.15 - 2 x 0.00988 = 0.1302 um | model dlc |
| W of the nfet | 2 x 1 um | schematic |
| vth of the nfet at Vsb = 0.4 V | 0.837 V | operating point |
| channel charge | 2 x 0.1302 x 8.325 x (1.4 - 0.837) = 1.220 fC | calculation |
| half to `b` | -0.610 fC | calculation |
| cgdo, nfet | 0.2449 fF/um | model |
| nfet overlap, 2 um x 0.2449 x 1.8 V | -0.882 fC | calculation |
| vth of the pfet at Vbs = 1.4 V | -0.945 V, so off | operating point |
| cgdo, pfet | 0.0525 fF/um | model |
| pfet overlap, 4 um x 0.0525 x 1.8 V | +0.378 fC | calculation |
| total | -1.114 fC | calculation |

The hand value is set against the simulation below. The nfet and pfet columns come from a scratch copy of the tt run deck in which two of the no-dummy slots held the nfets or the pfets of `bare_small` alone.

| source | nfet (fC) | pfet (fC) | total (fC) |
|---|---|---|---|
| hand calculation | -1.492 | +0.378 | -1.114 |
| simulation | -1.566 | +0.512 | -1.056 |

The total agrees within 6 %, and each device within 5 % (nfet) and 26 % (pfet). The pfet's bias-dependent overlap (cgdl = 0.0095 fF/um, up to +0.069 fC) accounts for half of the pfet's gap. A factor of 2 (-0.53 fC or -2.11 fC) or a swapped sense (+1.06 fC) would stand well apart.

The coupling residual of Section 4 was checked against the difference between the drawn and the schematic figure at tt, which holds the wiring alone. For `tgate_small` after the reorder, (0.1507 - 0.1454) fF x 1.8 V gives -0.0094 fC against a simulated -0.0095 fC at a = 0.4 V. Before the reorder the hand value is -1.045 fC against -1.009 fC to -1.013 fC at the three levels. For `tgate_large` before the reorder the hand value is -1.585 fC against -1.407 fC to -1.441 fC. The large sample drains part of that charge back to `a` during the edge, as in Section 5.

## 7 Runs

The runs that gave the figures of this report are listed below, each with its own output folder. The before runs used the layout built with the track line of the previous commit (`git stash` of `lib/tgate.tcl`, then `make layouts`).

| figures | command | corners | wall time |
|---|---|---|---|
| row, after | `signoff run signoff/primitives.toml -j 2 --out build/signoff-after`, repeated with `--out build/signoff-final` on the committed files | all four | 29.7 s and 38.9 s for the whole run |
| after | `signoff sim signoff/primitives.toml tgate --corner C -j 1 --out build/tgate-after-C` | each | 4.4, 3.5, 3.4, 3.7 s |
| before | `signoff sim signoff/primitives.toml tgate --corner C -j 1 --out build/tgate-before-C` | each | 3.3, 3.2, 3.0, 3.4 s |
| schematic | `signoff sim signoff/primitives.toml tgate --schematic --corner C -j 1 --out build/tgate-schematic-C` | each | not timed |
| attempts | `signoff sim signoff/primitives.toml tgate --corner C -j 1 --out build/attemptN-C` | each | not timed |
| deck alone | `ngspice -b run.sp` in a copy of each run folder of `build/signoff-after` | each | 1.6, 1.6, 1.5, 1.5 s |
| tolerances, edge time, device split, hand values | `ngspice -b` on edited copies of the tt and ff_hot_low run decks | tt, ff_hot_low | not timed |

Wall times are given in the order tt, ss_cold_low, ff_hot_high, ff_hot_low. A `signoff sim` run includes the extraction and match of both samples.

## 8 Left open

Row `q_inj` is missed at ff_hot_high (0.300 fC) and ff_hot_low (0.389 fC) by the large sample, and the schematic misses by the same amount. A fix has to change how much charge the dummy takes back, or the edge that the switch sees, which the track drawing cannot do.

The bench drives the clocks from ideal sources with 100 ps edges. In the integrator the clock drivers set the edge, and Section 5 shows that a slower edge raises the large sample's residual. The row has no mismatch samples, and the dummy-to-switch matching was not simulated.
