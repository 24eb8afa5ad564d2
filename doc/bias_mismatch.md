<!-- ---------------------------------------------------------------------------
     bias_mismatch.md : mismatch spread of the cgm_bias branch current
---------------------------------------------------------------------------- -->

# Mismatch spread of the cgm_bias branch current

`cgm_bias` is a beta multiplier whose branch current sets every bias of the folded-cascode OTA. The reference side `XP1` and the wide side `XP2` are `pfet_01v8` fingers of 10/1 um in a ratio of K = 4, near weak inversion, and `XR1` degenerates the wide side. An nfet mirror returns the wide side's current to the reference side. At tt the branch current is 5.468 uA and the drop on `XR1` is 80.9 mV. Device mismatch moves that current by a sigma of 2.68 % (0.147 uA, 3 sigma 8.0 %) in 40 fixed-seed samples of the extracted cell and 2.92 % in 200 samples of the schematic, against 2.92 % from the kit's mismatch constants by hand. The nfet mirror carries 60 % of the variance.

## 1 Case

The devices of the loop are listed below, from `blocks/cgm_bias/cgm_bias.spice`. The cascode branches, the start-up devices and the decoupling fingers carry no current of the loop and leave the branch current unchanged.

| group | fingers | W/L (um) | gate | diffusions | role |
|---|---|---|---|---|---|
| `XP1` | 4 | 10/1 | `vbp_tail` | `vbp_tail`, `vdda` | reference side, diode |
| `XP2` | 16 | 10/1 | `vbp_tail` | `vbn_fold`, `nres` | wide side, own n-well on `nres` |
| `XR1` | 1 | 1.41/10 | | `vdda`, `nres` | `res_xhigh_po`, degeneration |
| `XN1` | 4 | 1/4 | `vbn_fold` | `vbp_tail`, `vss` | mirror output into `XP1` |
| `XN2` | 4 | 1/4 | `vbn_fold` | `vbn_fold`, `vss` | mirror input, diode |

The operating point at tt, 1.8 V, 27 C with mismatch off is listed below (`make bias-mismatch-hand`, `build/mismatch/hand/summary.txt`).

| quantity | value |
|---|---|
| current of `XP1`, I1 | 5.4676 uA |
| current of `XP2`, I2 | 5.4669 uA |
| drop on `XR1` | 80.946 mV |
| R = drop / I2 | 14807 Ohm |
| gm1 of `XP1`, gm1/I1 | 90.16 uS, 16.49 /V |
| gm2 of `XP2`, gm2/I2 | 95.16 uS, 17.41 /V |
| 1/gm1, 1/gm2 | 11091 Ohm, 10509 Ohm |
| gm/Id of `XN1` and of `XN2` | 8.70 /V |

Both pfet groups sit in moderate inversion, so the wide side has a slightly higher gm/Id than the reference side.

## 2 Method

### 2.1 Samples

`tools/bias_mismatch.tcl` runs N samples of one netlist of the cell at tt, one folder per sample, and sample N takes seed N. Each deck holds the model header that `signoff sim` writes for its mismatch samples (`build/signoff/primitives.sim.pair/spec/pair/tt_sample_N/run.sp` after `signoff sim signoff/primitives.toml pair --samples 2`). It is the same list of files of `$PDK_ROOT/sky130A/libs.tech/combined`, with the settings below.

| item | setting |
|---|---|
| switches | `MC_MM_SWITCH=1`, `MC_PR_SWITCH=0`, `mismatch_factor=1`, `corner_factor=1`, `process_mc_factor=1` |
| seed | `.option seed=N` for sample N, N = 1 to RUNS |
| corner | `parameters_fet_tt`, `parameters_res_nom`, `parameters_cap_nom`, `corners/tt.spice`, `rescap/res_typical__cap_typical`, 27 C, 1.8 V |
| `.spiceinit` | `num_threads=1`, `ng_nomodcheck`, `norefvalue`, `numdgt=10`, `ngbehavior=hsa`, as signoff writes it |
| bench | supply ramped from 0 V to 1.8 V in 100 ns, 20 us further, no `.nodeset` and no `.ic`, as in `benches/bias.sp` |
| figure | sum of `id` of the fingers of `XP1`, 10 ns before the end |

The deck holds the cell, the supply and nothing else. The replica finger of `benches/bias.sp` would draw its own mismatch, so the current is read from the cell's own fingers. The fingers of `XP1` are found by their connections, as listed below, because an extracted netlist renumbers its devices and may write either diffusion first.

| device | gate | diffusions | counted |
|---|---|---|---|
| `XP1` | `vbp_tail` | `vbp_tail` and `vdda`, either order | yes |
| `XP2` | `vbp_tail` | `vbn_fold`, `nres` | no |
| `XP3` | `vbp_tail` | `vbn_casc`, `vdda` | no |
| `XC1` (decoupling) | `vbp_tail` | `vdda`, `vdda` | no |

Only `pfet_01v8` instances inside `.subckt cgm_bias` are read, and a net piece of an "rc" extraction (`vbp_tail__label2xt0`) counts as its net. The cell's ports are joined to nodes of their own names, in the netlist's order. A scratch run with the diffusions of one `XP1` finger swapped gave the same `id` to ten digits, so either order reads the finger's current.

The tool fails when it finds other than four fingers of `XP1`, when the cell holds an instance of anything but a kit device, and when any sample fails. A sample fails when ngspice exits with an error status or prints an error line, when a figure is missing, printed twice or not a number, when the listing stops before its end, when the branch current is below 1 uA or moved by more than 1 % in the last 5 us, or when a finger of `XP1` carries no current. Listings are read by `study::read_figures` of `tools/study_runs.tcl`.

The tool prints each sample's current, then the mean, the sample sigma (N - 1 in the denominator), mean - 3 sigma and mean + 3 sigma, the least and greatest sample, and the 95 % interval of the true sigma, in uA and in % of the mean. The interval is s sqrt(k / chi2) at the 97.5 % and 2.5 % quantiles of chi-square with k = N - 1 degrees of freedom, taken from the regularized incomplete gamma function. The summary is also written to `summary.txt` in the run folder.

### 2.2 Runs

The runs are listed below. `PARALLEL` (default 2) sets how many samples run at a time, one thread each. The default netlist is `build/extracted/cgm_bias.spice`, which the target extracts first by `signoff extract signoff/integrator.toml cgm_bias`.

| run | command | netlist | wall time |
|---|---|---|---|
| schematic, 40 samples | `make bias-mismatch NETLIST=blocks/cgm_bias/cgm_bias.spice` | `blocks/cgm_bias/cgm_bias.spice` | 31.5 s |
| schematic, 200 samples | `make bias-mismatch NETLIST=blocks/cgm_bias/cgm_bias.spice RUNS=200` | `blocks/cgm_bias/cgm_bias.spice` | 2 min 41 s |
| extracted form, 40 samples | `make bias-mismatch NETLIST=tests/cases/bias_mismatch/extracted_form.spice` | the schematic in the form of a Magic extraction | 30.3 s |
| extracted cell, 40 samples | `make bias-mismatch PARALLEL=4` | `build/extracted/cgm_bias.spice` | 17.6 s |
| extracted cell, 200 samples | `make bias-mismatch PARALLEL=4 RUNS=200` | `build/extracted/cgm_bias.spice` | 1 min 29 s |
| hand check | `make bias-mismatch-hand` | `blocks/cgm_bias/cgm_bias.spice` | 5.5 s |

The runs used ngspice 45 on a shared 8-core machine with two samples at a time. ngspice draws the mismatch of the devices in the order of their instances, so a netlist that lists the devices in another order takes other draws from the same seeds. The 200-sample run repeats the 40 samples of the first run and adds 160.

## 3 Results

### 3.1 Schematic

The schematic gave the figures below, in uA and in % of the mean (`build/mismatch/blocks_cgm_bias_cgm_bias_40/summary.txt` and `..._200/summary.txt`).

| samples | mean (uA) | sigma (uA) | sigma (%) | mean - 3 sigma (uA) | mean + 3 sigma (uA) | least, greatest (uA) | 95 % interval of sigma (uA) |
|---|---|---|---|---|---|---|---|
| 40 | 5.4967 | 0.16534 | 3.008 | 5.0006 (-9.02 %) | 5.9927 (+9.02 %) | 5.1016, 5.9698 | 0.13544 to 0.21230 |
| 200 | 5.4804 | 0.15998 | 2.919 | 5.0004 (-8.76 %) | 5.9603 (+8.76 %) | 5.0812, 5.9698 | 0.14569 to 0.17741 |

The means lie 0.53 % and 0.23 % above the nominal 5.4676 uA, which is 1.1 standard errors of the mean in both runs. Every sample started on the ramp and settled within 1 %.

### 3.2 Extracted form

`tests/cases/bias_mismatch/extracted_form.spice` is the schematic written as Magic writes an extracted cell. Its devices are renumbered `X0` to `X110` in another order, with mirror dummies added, half the fingers with their diffusions swapped, `nstart` as an unlabelled net, `XR1` and its dummies as the fixed-width `res_xhigh_po_1p41`, and wiring capacitors. The tool found `XP1` as `x4`, `x20`, `x22` and `x57`, three of them with `vdda` written first. The 40 samples gave the figures below.

| samples | mean (uA) | sigma (uA) | sigma (%) | mean - 3 sigma (uA) | mean + 3 sigma (uA) | 95 % interval of sigma (uA) |
|---|---|---|---|---|---|---|
| 40 | 5.4353 | 0.17263 | 3.176 | 4.9175 (-9.53 %) | 5.9532 (+9.53 %) | 0.14141 to 0.22166 |

With mismatch off the same netlist gives 5.4678 uA, against 5.4676 uA for the schematic. The draws differ from those of Section 3.1 because the instances come in another order.

### 3.3 Extracted cell

The extracted cell (`build/extracted/cgm_bias.spice`, written by `signoff extract signoff/integrator.toml cgm_bias` from the drawn layout of `doc/cgm_bias_layout.md`) gave the figures below (`build/mismatch/build_extracted_cgm_bias_40/summary.txt` and `..._200/summary.txt`). With mismatch off the extracted cell carries the schematic's current within 0.01 % (`doc/cgm_bias_layout.md`, Section 3.3).

| samples | command | mean (uA) | sigma (uA) | sigma (%) | mean - 3 sigma (uA) | mean + 3 sigma (uA) | least, greatest (uA) | 95 % interval of sigma (uA) |
|---|---|---|---|---|---|---|---|---|
| 40 | `make bias-mismatch PARALLEL=4` | 5.4838 | 0.14675 | 2.676 | 5.0435 (-8.03 %) | 5.9240 (+8.03 %) | 5.0616, 5.8888 | 0.12021 to 0.18843 |
| 200 | `make bias-mismatch PARALLEL=4 RUNS=200` | 5.4640 | 0.14636 | 2.679 | 5.0249 (-8.04 %) | 5.9031 (+8.04 %) | 5.0616, 5.8888 | 0.13329 to 0.16230 |

The 3-sigma spread of the branch current on the extracted cell is therefore 8.0 % on either side of the mean over 40 samples. The extracted netlist lists its devices in another order, so the same seeds give other draws than on the schematic.

## 4 Hand check

### 4.1 Loop

The loop holds when the gate voltages of both sides and the drop on `XR1` close, and when the mirror returns I2 to the reference side. A threshold shift d1 of `XP1`, d2 of `XP2`, a relative change r of R and a mirror error e enter as below.

    Vsg1(I1) + d1 = Vsg2(I2) + d2 + I2 R (1 + r),    I1 = I2 (1 + e)

To first order, with Rd = R + 1/gm2 - 1/gm1, the branch current moves by

    dI1 / I1 = (d1 - d2) / (I1 Rd) - r R / Rd + e (R + 1/gm2) / Rd

The pair's threshold difference acts over I1 R, corrected for the inversion level by 1/gm2 - 1/gm1, which shortens Rd to 14224 Ohm, 3.9 % below R. In weak inversion both gm equal I/(n UT) and Rd would equal R. The mirror error is multiplied by (R + 1/gm2) / Rd = 1.78, because the loop gain of the beta multiplier, 1/(gm1 (R + 1/gm2)) = 0.44, feeds each error back. A threshold shift of the mirror devices gives e = (gm/Id) dvth, with gm/Id = 8.70 /V.

The sensitivities were checked by a second set of runs of the schematic with mismatch off, each with one change. A 1 mV source in series with the gates of one group raises them above their net, which acts as a 1 mV larger threshold magnitude for a pfet and a 1 mV smaller one for an nfet. An ideal resistor of 1 % of R in series with `XR1` stands for a 1 % larger R. The sensitivities of both are listed below, in % of I1 (`make bias-mismatch-hand`).

| change | hand | simulated | simulated / hand |
|---|---|---|---|
| 1 mV on the gates of `XP1` | +1.2859 | +1.2552 | 0.976 |
| 1 mV on the gates of `XP2` | -1.2859 | -1.2635 | 0.983 |
| 1 mV on the gates of `XN1` | +1.5480 | +1.5321 | 0.990 |
| 1 mV on the gates of `XN2` | -1.5480 | -1.5199 | 0.982 |
| R + 1 % | -1.0410 | -1.0145 | 0.975 |

The hand values lie 1 % to 2.6 % above the simulation, whose devices also have output conductance. Without the correction for the inversion level, the pair's sensitivity would be 1.235 % per mV (1 mV over the 80.95 mV drop) and the resistor's -1 %.

### 4.2 Mismatch constants

The constants read from the kit are listed below. Lengths are in um, because the models set `scale=1.0u`, and each finger is its own instance with its own draw and `mult = 1`. The kit has no current-factor mismatch for these devices (the `mulu0` lines are commented out), so only thresholds and the resistor vary.

| quantity | value | source |
|---|---|---|
| `sw_mm_vth0_sky130_fd_pr__pfet_01v8` | 5.856 mV um | `continuous/models_global.spice` line 68 |
| `sw_mm_vth0_sky130_fd_pr__nfet_01v8` | 3.356 mV um | `continuous/models_global.spice` line 63 |
| nfet geometry factor | (0.008 x 8/L + 0.992)(0.035 x 7/W + 0.965)(0.001 x 56/(W L) + 0.999) = 1.2355 at 1/4 | `continuous/models_fet.spice` lines 10041 and 10047 |
| pfet | the constant over sqrt(W L), outside the geometry factor | `continuous/models_fet.spice` line 31462 |
| `sw_mm_sky130_fd_pr__res_xhigh_po` | 4.64 % um, on the body over sqrt(W L) | `continuous/models_global.spice` line 82, `continuous/models_resistors.spice` line 184 |
| `sw_mm_sky130_fd_pr__res_generic_po_head` | 6.3 % um^0.5, on both heads with one draw, over sqrt(W) | `continuous/models_global.spice` line 83, `continuous/models_resistors.spice` line 183 |
| sheet resistance of `res_xhigh_po` | 2000 Ohm | `continuous/parameters_res_nom.spice` line 18 |

For `XR1` of 1.41/10 the body is 2000 x (10 - 0.0592) / (1.41 - 0.056) = 14684 Ohm and each head 188.2 / (1.354 + 1.41) = 68.09 Ohm. The body varies by 181.4 Ohm (1.236 %) and the two heads together by 7.2 Ohm, so R = 14820 Ohm varies by 1.2253 %. `tools/bias_mismatch_hand.tcl` reads the constants and checks that the kit files still hold these expressions word for word.

### 4.3 Budget

Each group's threshold sigma is that of one finger over the square root of its finger count. The contributions to the sigma of I1 are listed below in % of I1, with the hand and the simulated sensitivities of Section 4.1.

| source | fingers | sigma of one finger | sigma of the group | hand (%) | simulated (%) |
|---|---|---|---|---|---|
| `XP1` | 4 | 1.852 mV | 0.926 mV | 1.191 | 1.162 |
| `XP2` | 16 | 1.852 mV | 0.463 mV | 0.595 | 0.585 |
| `XN1` | 4 | 2.073 mV | 1.037 mV | 1.605 | 1.588 |
| `XN2` | 4 | 2.073 mV | 1.037 mV | 1.605 | 1.576 |
| `XR1` | 1 | | 1.2253 % of R | 1.276 | 1.243 |
| total, in quadrature | | | | 2.924 | 2.871 |

The hand value is 2.924 % of 5.4676 uA, a sigma of 0.1599 uA. The mirror gives 2.27 % of it, the pair 1.33 % and the resistor 1.28 %.

### 4.4 Comparison

The comparison with the samples is listed below.

| source | sigma (uA) | ratio to hand | 95 % interval of sigma (uA) |
|---|---|---|---|
| hand, kit constants and hand sensitivities | 0.15986 | 1.00 | |
| kit constants and simulated sensitivities | 0.15698 | 0.98 | |
| schematic, 40 samples | 0.16534 | 1.03 | 0.13544 to 0.21230 |
| schematic, 200 samples | 0.15998 | 1.00 | 0.14569 to 0.17741 |
| extracted form, 40 samples | 0.17263 | 1.08 | 0.14141 to 0.22166 |
| extracted cell, 40 samples | 0.14675 | 0.92 | 0.12021 to 0.18843 |
| extracted cell, 200 samples | 0.14636 | 0.92 | 0.13329 to 0.16230 |

The hand value lies inside every interval. Half of it (0.080 uA) and twice it (0.320 uA) lie outside the 40-sample interval, so a factor of 2 in the spread or in the hand value shows plainly. Leaving out the mirror would give 1.84 % (0.101 uA), outside both schematic intervals, and leaving out the resistor 2.63 % (0.144 uA), just below the lower edge of the 200-sample interval.

## 5 Left open

The extracted cell is extracted as capacitance only, so a drop along the source buses of `XP1`, `XN1` and `XN2` would not show.

Mismatch was sampled at tt only. The process spread (`MC_PR_SWITCH`) moves the current of every sample together and is not included.

The mirror `XN1` and `XN2` sets most of the spread, because its 1/4 fingers run at a gm/Id of 8.70 /V and the loop raises its error by 1.78. Four times the area there, at the same W/L, would bring the total from 2.92 % to about 2.2 %.
