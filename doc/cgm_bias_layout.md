<!-- ---------------------------------------------------------------------------
     cgm_bias_layout.md : drawn constant-gm bias cell
---------------------------------------------------------------------------- -->

# Constant-gm bias cell layout (`cgm_bias`)

The layout of `cgm_bias` is drawn by `blocks/cgm_bias/layout.tcl` from the library's generators and matches the schematic `blocks/cgm_bias/cgm_bias.spice` of `doc/bias_study.md`. Matched groups are drawn with `mirror`, the resistor `XR1` with `polyres` as one 1.41/10 segment between two dummies, and the three lone devices `XS1`, `XN3` and `XS3` as single fingers from the row primitive with a ring from `wigsettle::guard`. Every part sits in its own closed tap ring. `make layouts` writes `build/mag/cgm_bias.mag` and `build/gds/cgm_bias.gds`, and `make check-rings` checks the cell with the samples.

The cell is 33.09 um wide and 61.52 um high, 2039.8 um² as reported by signoff (`cgm_bias.area_um2`).

## 1 Layout

### 1.1 Parts

The parts are stacked from the bottom up in the order below, each centred on one vertical axis, 2 um apart from ring to ring. Sizes are those of the outer ring edge.

| part | devices | generator | fingers | ring | ring size (um) |
|---|---|---|---|---|---|
| `r` | `XR1` | `polyres` | one 1.41/10 segment, a dummy each side | p+ on `vss` | 6.91 x 15.84 |
| `pb` | `XP2a` to `XP2d` | `mirror`, ratio 8 | 16 x 1/1, a dummy each end | n+ on `nres`, own n-well | 24.69 x 4.59 |
| `pa` | `XP1`, `XP3` | `mirror`, ratio 1:1 | 4 x 1/1 each, ABBA, a dummy each end | n+ on `vdda` | 14.45 x 5.09 |
| `pc` | `XP4` | `mirror`, ratio 1 | 2 x 0.5/1, a dummy each end | n+ on `vdda` | 6.77 x 4.09 |
| `ps` | `XS1` | single finger | 1 x 0.42/20 | n+ on `vdda` | 21.93 x 4.01 |
| `na` | `XN1`, `XN2`, `XN4`, `XS2` | `mirror`, ratio 1:1:1:1 | 4 x 0.5/1 each, a dummy each end | p+ on `vss` | 24.69 x 5.59 |
| `nc` | `XN3` | single finger | 1 x 0.5/1 | p+ on `vss` | 2.93 x 3.59 |
| `ns` | `XS3` | single finger | 1 x 1/0.5 | p+ on `vss` | 2.43 x 4.59 |

The wide side `XP2a` to `XP2d` and the reference device `XP1` use the same 1/1 finger, so K = 4 holds finger for finger. They cannot share a row, because the wide side has its own n-well on `nres`. The `mirror` generator draws each device of a group with more than one odd count as two units of two fingers, so the 2/1 nfets of `na` are four 0.5/1 fingers each. The gates of `XP1`, `XP4` and `XN2` are joined to their drains on the trunks of Section 1.2, because `mirror` does not accept a gate net equal to a drain. `XN3` has its gate and drain on one track of its row.

### 1.2 Wiring

Every net leaves its row on the metal2 track that the generator draws and is carried to a vertical metal1 trunk outside the stack. The trunks of `vss`, `vdda` and `nres` stand on the left at a pitch of 1 um, those of `vbp_tail`, `vbn_fold`, `vbn_casc`, `vbp_casc` and `nstart` on the right. Each ring is joined to its trunk by a via1 at the left end of its bottom side, and the resistor heads by a via1 at their centres. Metal2 crosses the rings' metal1 sides. Metal3 and above are not used.

### 1.3 Pins

The pins are labelled on their trunks in metal1, in the order of the schematic's subcircuit line, as listed below. `nres` and `nstart` carry plain labels, so that the testbench can probe them.

| pin | kind | trunk |
|---|---|---|
| `vdda` | supply | left |
| `vss` | supply, substrate | left |
| `vbp_tail` | output | right |
| `vbn_fold` | output | right |
| `vbn_casc` | output | right |
| `vbp_casc` | output | right |

## 2 Verification

`signoff run signoff/integrator.toml` gave the results below for the cell. The run ends `SIGNOFF OPEN`, with only the rows of `sc_integrator` and `fc_ota` open that `signoff/pending` lists.

| check | result |
|---|---|
| drc | pass, the kit's full rules in Magic and the KLayout deck, antenna rules not run |
| lvs | pass, device kinds and sizes, 56 extracted devices (dummies included) against the 17 devices of the schematic (the two dummies of XR1 included) |
| pex | pass, capacitance only |
| ring check (`make check-rings`) | pass, 56 devices in p+ and n+ rings |

LVS merges the parallel fingers and drops the shorted dummies, so the schematic keeps its single transistors and carries no `m=`. It lists the two resistor dummies, because `make check-resistors` compares every resistor body of the extracted cell with the schematic (`doc/res_bench.md`).

## 3 Bench

### 3.1 Method

The `bias` bench (`benches/bias.sp`) ramps the supply from 0 V to vdd in 100 ns with no `.nodeset` and no `.ic`, runs 20 us further and takes its figures 10 ns before the end. signoff runs it on the extracted netlist at the four locked corners, on the combined library. The devices of the extracted netlist are renumbered, so the bench reads `XP1` from a replica: one 1/1 pfet finger outside the cell, driven from copies of `vdda` and `vbp_tail`, whose current and gm are multiplied by the four fingers of `XP1`. `XS3` is read the same way from one 1/0.5 finger. On the extracted netlist, the replica's current and gm agreed with the sum of the four `XP1` fingers within 0.001 % at all four corners. The replica sizes must be written as numbers, because `w={...}` gave a finger 1.4 % less current at `ss_cold_low` than the same finger in the cell.

`make study-bias` runs the same deck on the schematic and reads `XP1` and `XS3` by name in place of the replicas.

### 3.2 Figures

The figures of the extracted cell are listed below. The branch current was within 0.001 % of its value 5 us earlier at every corner, and the start-up injector `XS3` carried at most 0.029 nA.

| corner | I branch (uA) | gm of `XP1` (uS) | supply (uA) | `vbp_tail` (V) | `vbn_fold` (V) | `vbn_casc` (V) | `vbp_casc` (V) | drop on `XR1` (V) | `nstart` (mV) |
|---|---|---|---|---|---|---|---|---|---|
| `tt` | 9.424 | 69.02 | 38.04 | 0.604 | 0.789 | 1.002 | 0.385 | 0.142 | 6.6 |
| `ss_cold_low` | 5.329 | 57.58 | 21.69 | 0.382 | 0.796 | 0.934 | 0.233 | 0.096 | 4.7 |
| `ff_hot_high` | 17.087 | 81.93 | 68.39 | 0.825 | 0.809 | 1.157 | 0.501 | 0.214 | 8.3 |
| `ff_hot_low` | 9.738 | 61.05 | 39.02 | 0.568 | 0.731 | 0.979 | 0.334 | 0.168 | 5.7 |

### 3.3 Against the schematic

The schematic figures of `make study-bias` on the combined library (runs `combined_P_100n`) are listed below beside the extracted ones. The combined library keeps `res_xhigh_po` at its 27 C value, so neither column holds the resistor's temperature coefficient (`doc/bias_study.md` Section 3).

| corner | I schematic (uA) | I extracted (uA) | gm schematic (uS) | gm extracted (uS) |
|---|---|---|---|---|
| `tt` | 9.138 | 9.424 | 68.73 | 69.02 |
| `ss_cold_low` | 5.259 | 5.329 | 57.45 | 57.58 |
| `ff_hot_high` | 16.489 | 17.087 | 81.40 | 81.93 |
| `ff_hot_low` | 9.359 | 9.738 | 60.32 | 61.05 |

At `tt` the remaining figures compare as listed below.

| figure | schematic | extracted |
|---|---|---|
| supply current (uA) | 36.89 | 38.04 |
| `vbp_tail` (V) | 0.555 | 0.604 |
| `vbn_fold` (V) | 0.777 | 0.789 |
| `vbn_casc` (V) | 0.994 | 1.002 |
| `vbp_casc` (V) | 0.347 | 0.385 |
| drop on `XR1` (V) | 0.138 | 0.142 |

The branch current is 1.3 % to 4.1 % above the schematic's, and gm stays within 1.2 %. The gate voltages move more, because the drawn fingers are narrower than the schematic's single devices. A 1/1 pfet finger carries more current per width than one 4/1 finger at the same gate voltage, so `vbp_tail` rises by 49 mV at `tt`. At that `vbp_tail`, a single 4/1 pfet carries 6.10 uA where the four 1/1 fingers of `XP1` carry 9.42 uA (tt, extracted netlist, one added 4/1 device on the same gate and source). A device that mirrors `vbp_tail` must therefore be drawn in 1/1 fingers to carry its intended multiple of the branch current, and the devices on `vbn_fold` in 0.5/1 fingers. The OTA study assumed single 4/1 tail units.

## 4 Resistor temperature

`signoff` loads the combined library, whose `res_xhigh_po` keeps its 27 C value in ngspice-45, so the bench of Section 3 sees neither the cold loss of gm nor the hot rise of current. This stays open as row `tool:res_xhigh_temperature` of `signoff/pending`. `make check-bias-temperature` (`tools/check_bias_temperature.tcl`, run by `tests/test_bias_temperature.tcl` in `make test`) stands in. It extracts the cell with `signoff extract`, runs the bench of Section 3 on the kit's `libs.tech/ngspice` files at four corners, and holds the measured branch current and cell supply to what the settling and current rows of the OTA need.

### 4.1 Method

The tail of `fc_sre_cgm` is drawn as repeats of the 10/1 finger of `XP1`, so the check takes the OTA tail current as t x I_branch. The ratio t is the number of `Xtail` fingers in `blocks/fc_ota/candidates/fc_sre_cgm.spice` over the number of `XP1` fingers in `blocks/cgm_bias/cgm_bias.spice`, both parsed from the netlists, 52 / 4 = 13 today. Every finger of both devices and the replica `Xref` of the bench must be the same pfet with the same W and L and no other parameter, the fingers of one device must share gate, source and body, and `ref_fingers` of the bench must equal the count of `XP1`. The figures of the sizing come from `model/size.tcl`.

- The gm need is `size::need`, the least tail current at `ss_cold_low` for which the chosen input devices (30/0.25) meet the settling target of 0.09 % on both eps_g and eps_o with the OTA's own capacitance. gm and Io follow the tail current through the calibrated model of `doc/ota_sizing.md` (Section 3.2), and a bisection of 40 steps in log current between 1 uA and 400 uA finds the current. The need is a tail of 38.33 uA, where the OTA gm is 0.5097 mS.
- k_ota is the sizing's ratio of OTA supply current to tail current, 1.5464. It is calibrated at `ff_hot_high` on the old study of `make study-ota` (tail of 8 x 4/1, input devices 40/0.25), and a later sizing recalibrates it.

The limits of each corner are listed below. The corners are those of `signoff/integrator.limits.toml`. Every fixed-width resistor is mapped as described in Section 4.2.

| corner | fets, vdd, temperature, R and C | held |
|---|---|---|
| `ss_cold_low` | ss, 1.62 V, -40 C, res_high, cap_high | OTA gm at a tail of t x I_branch at least the gm need |
| `ss_hot_high` | ss, 1.98 V, 125 C, res_low, cap_low | k_ota x t x I_branch + I_supply at most 400 uA |
| `sf_hot_high` | sf, 1.98 V, 125 C, res_low, cap_low | k_ota x t x I_branch + I_supply at most 400 uA |
| `ff_hot_high` | ff, 1.98 V, 125 C, res_low, cap_low | k_ota x t x I_branch + I_supply at most 400 uA |

With t = 13 the need asks for a branch current of at least 2.949 uA at `ss_cold_low`. The gm of `XP1` is read and reported but not held. At each hot corner the check also reports the largest branch current that the budget allows, 400 uA x I_branch / (k_ota t I_branch + I_supply), which takes the cell supply to scale with the branch current. A missing netlist, bench or figure, a garbled finger line, unequal fingers, a failed run, a gm below the need or a total above the budget fails the check.

### 4.2 Resistor mapping

In `libs.tech/ngspice` the fixed-width subcircuit that Magic extracts (`sky130_fd_pr__res_xhigh_po_1p41`) keeps the typical sheet resistance at every resistor corner. A lone 1.41/10 um resistor at ss, -40 C and the high resistor corner reads 16344 Ohm in that form and 18907 Ohm as the generic `sky130_fd_pr__res_xhigh_po` with w = 1.41 um. The check therefore writes every fixed-width `res_xhigh_po` of the extracted netlist as the generic device with its width. A netlist that already holds the generic device, such as the schematic, is run unchanged, and one with another form of `res_xhigh_po` fails.

### 4.3 Figures

The layout is being redrawn for the 10/1 fingers. Until it is, `signoff extract signoff/integrator.toml cgm_bias` stops because the drawn cell does not match the schematic, so `make check-bias-temperature` stops before its runs and the extracted cell has not been run. The figures below were run by the same tool with the schematic in place of the extracted netlist (`tclsh tools/check_bias_temperature.tcl blocks/cgm_bias/cgm_bias.spice RUN_FOLDER blocks/cgm_bias/cgm_bias.spice blocks/fc_ota/candidates/fc_sre_cgm.spice`), which passes. The need at `ss_cold_low` is compared below.

| corner | I branch (uA) | gm of `XP1` (uS) | tail, 13 I (uA) | tail need (uA) | OTA gm (mS) | gm need (mS) | gm margin |
|---|---|---|---|---|---|---|---|
| `ss_cold_low` | 3.292 | 69.30 | 42.80 | 38.33 | 0.5660 | 0.5097 | +11.1 % |

The current at the hot corners is listed below.

| corner | I branch (uA) | gm of `XP1` (uS) | cell supply (uA) | OTA, k_ota x 13 I (uA) | total (uA) | budget (uA) | largest I branch (uA) |
|---|---|---|---|---|---|---|---|
| `ss_hot_high` | 8.893 | 114.62 | 31.34 | 178.8 | 210.1 | 400 | 16.929 |
| `sf_hot_high` | 8.746 | 114.64 | 30.85 | 175.8 | 206.7 | 400 | 16.927 |
| `ff_hot_high` | 9.542 | 119.34 | 34.04 | 191.8 | 225.9 | 400 | 16.898 |

### 4.4 Against the loaded cell

Operating-point runs of the schematic cell with `fc_sre_cgm` attached were made on the same files, outside the check. The OTA kept its committed input devices of 40/0.25, its inputs sat at 0.3 V and its output was held at 0.9 V, with the OTA and the cell on separate supplies as in `benches/study/ota/ota_static.cir`. The tail current is the sum of the four input devices. The figures are listed below beside the check's prediction.

| corner | I branch (uA) | tail, 13 I (uA) | tail, loaded (uA) | OTA, loaded (uA) | cell (uA) | total, loaded (uA) | total, predicted (uA) |
|---|---|---|---|---|---|---|---|
| `ss_cold_low` | 3.292 | 42.80 | 41.05 | 65.07 | 11.70 | 76.77 | 77.89 |
| `ss_hot_high` | 8.893 | 115.61 | 115.48 | 206.81 | 31.34 | 238.15 | 210.1 |
| `sf_hot_high` | 8.746 | 113.70 | 113.47 | 199.69 | 30.85 | 230.54 | 206.7 |
| `ff_hot_high` | 9.542 | 124.05 | 124.59 | 215.50 | 34.04 | 249.54 | 225.9 |

At fs, 125 C, 1.98 V and the low resistor corner, which the check does not run, the loaded total is 254.79 uA. At the hot corners the predicted total lies 9.5 % to 11.8 % below the loaded one. k_ota relates the OTA current to the table tail current of the old study, which lies 14 % above that study's simulated bias current at `ff_hot_high` (21.82 uA against 19.16 uA), and an understatement of that size is expected from it. The largest loaded total, 254.79 uA at fs, leaves 145 uA of the budget. At `ss_cold_low` the loaded tail carries 4.1 % less than 13 x I_branch, so the check's tail there is optimistic by that much. The loaded 41.05 uA is still 7.1 % above the 38.33 uA need.

## 5 Not done

The following was not done for the drawn cell:

- a start-up run from the 100 us ramp and the crossings of `doc/bias_study.md` on the extracted cell
- resistance extraction (`parasitics = "rc"`), mismatch and supply rejection
- a placement that interleaves `XP1` with the wide side, which their separate n-wells prevent in one row
- a denser floorplan, since the rings of the parts cover less than a third of the bounding box
