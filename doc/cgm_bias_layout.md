<!-- ---------------------------------------------------------------------------
     cgm_bias_layout.md : drawn constant-gm bias cell
---------------------------------------------------------------------------- -->

# Constant-gm bias cell layout (`cgm_bias`)

The layout of `cgm_bias` is drawn by `blocks/cgm_bias/layout.tcl` from the library's generators and matches the schematic `blocks/cgm_bias/cgm_bias.spice`, a beta multiplier whose K = 4 pfet pair runs in 10/1 um fingers near weak inversion. The pair and the `vbp_tail` decoupling share three matched rows on one vertical axis. The other matched groups are drawn with `mirror`, the MOS capacitors with `decap`, the resistor `XR1` with `polyres` as one 1.41/10 segment between two dummies, and the few-finger devices `XN3`, `XP4`, `XS1`, `XS2` and `XS3` as plain rows from the row primitive with a ring from `wigsettle::guard`. Every part sits in its own closed tap ring. `make` writes `build/mag/cgm_bias.mag` and `build/gds/cgm_bias.gds`, and `make check-rings` checks the cell with the samples.

The cell is 56.27 um wide and 66.18 um high, 3723.9 um² as reported by signoff (`cgm_bias.area_um2`). The earlier cell of 1/1 fingers without decoupling took 2039.8 um². The growth comes from the decoupling and from the 10 um fingers of the pair. The decoupling takes about 1110 um² of ring area, counting the two `cap_p` and three `cap_n` rows and the share of the `XC1` fingers in the pfet rows by their count. The rings of all parts cover 65 % of the cell.

## 1 Layout

### 1.1 Parts

The parts are listed below with the outer size of their rings. Every ring is 0.34 um wide and stands 0.34 um clear of its row (0.50 um from the resistor). Rows drawn by `mirror` end in one dummy finger at each end, on the source.

| part | devices | generator | fingers, left to right | ring | ring size (um) |
|---|---|---|---|---|---|
| `top` | `XP1` (2 of 4), `XC1` (14) | `mirror`, ratio 1, fill 7 | dummy, 7 `XC1`, 2 `XP1`, 7 `XC1`, dummy, all 10/1 | n+ on `vdda` | 24.69 x 13.59 |
| `middle` | `XP2` | `mirror`, ratio 8 | dummy, 16 `XP2`, dummy, all 10/1 | n+ on `nres`, own n-well | 24.69 x 13.59 |
| `bottom` | `XP1` (2 of 4), `XC1` (14) | `mirror`, ratio 1, fill 7 | as `top` | n+ on `vdda` | 24.69 x 13.59 |
| `casc_p` | `XP3`, `XC1` (4) | `mirror`, ratio 1, fill 2 | dummy, 2 `XC1`, 2 `XP3`, 2 `XC1`, dummy, all 10/1 | n+ on `vdda` | 11.89 x 13.59 |
| `fold` | `XN1`, `XN2` | `mirror`, ratio 1:1 | dummy, 4 + 4 of 1/4 in ABBA, dummy | p+ on `vss` | 44.45 x 5.09 |
| `casc_n` | `XN4` | `mirror`, ratio 2 | dummy, 4 of 1/4, dummy | p+ on `vss` | 27.33 x 4.59 |
| `diode_n` | `XN3` | plain row | 2 of 0.42/5, gate on the drain track | p+ on `vss` | 12.21 x 3.51 |
| `diode_p` | `XP4` | plain row | 2 of 0.7/2, gate on the drain track | n+ on `vdda` | 6.21 x 3.79 |
| `start_p` | `XS1` | plain row | 1 of 0.42/20 | n+ on `vdda` | 21.93 x 4.59 |
| `start_n` | `XS2` | plain row | 4 of 1/4, vss shield track | p+ on `vss` | 18.77 x 5.09 |
| `inject` | `XS3` | plain row | 1 of 1/0.5, vss shield track | p+ on `vss` | 2.43 x 5.09 |
| `cap_pa`, `cap_pb` | `XC3` (6 each) | `decap` | 6 of 5/2 | n+ on `vdda` | 15.33 x 8.09 |
| `cap_na`, `cap_nb`, `cap_nc` | `XC2` (4 each) | `decap` | 4 of 5/2 | p+ on `vss` | 10.77 x 8.09 |
| `res` | `XR1`, `XD1`, `XD2` | `polyres` | dummy, one 1.41/10 segment, dummy | p+ on `vss` | 6.91 x 15.84 |

The `XC1` fingers beside `XP1` and `XP3` are the `fill` fingers of `mirror`, gate on the mirror's gate and both diffusions on its source, so the decoupling also gives the pair's fingers regular neighbours. `mirror` takes no gate net equal to a drain, so the diode-connected `XP1` and `XN2` are drawn with their own gate nets (`top_gate`, `bottom_gate`, `fold_gate`), which the trunks of Section 1.3 join to their drains.

### 1.2 Floorplan

The matched rows `top`, `middle` and `bottom` stand one above the other on one vertical axis, with equal lengths, the same 1.28 um finger pitch and their centres aligned. They stand 1.63 um apart from ring to ring, the least space at which the `vdda` wells of the outer rows keep the 1.27 um of nwell.2a from the `nres` well of the middle row, each well reaching 0.18 um beyond its ring. The row pitch, centre to centre, is therefore 15.22 um. The centroids of the four `XP1` fingers and of the sixteen `XP2` fingers were computed from the gate shapes of `build/mag/cgm_bias.mag` and are listed below, in the cell's coordinates.

| devices | centroid x (um) | centroid y (um) |
|---|---|---|
| `XP1` (two fingers in `top` at y = 57.69, two in `bottom` at y = 27.25) | 29.675 | 42.470 |
| `XP2` (sixteen fingers in `middle`) | 29.675 | 42.470 |

The two centroids coincide, because the outer rows are drawn alike and the middle row lies halfway between them.

The left column holds `cap_pb` level with `bottom`, the resistor beside the middle row, `diode_p` above it and `cap_pa` level with `top`. The right column holds `casc_p` level with `top` and the three `cap_n` rows below it. Three tiers below the matched rows hold `fold`, then `casc_n` and `diode_n`, then the start-up tier `start_p`, `inject` and `start_n`. Parts of different kinds stand 2 um apart from ring to ring, and the `cap_n` rows 1 um apart.

### 1.3 Wiring

Every output and supply runs on a vertical metal3 trunk 0.40 um wide, which is joined by a via2 to each metal2 track it crosses on its own net, and by a via1 and via2 to the top or bottom side of each ring on its own net. The trunks are listed below, at their x positions in the cell.

| trunk | x (um) | taps |
|---|---|---|
| `vdda` | 1.50 | rings of `cap_pa`, `diode_p`, `cap_pb` and `start_p` |
| `vbp_casc` | 4.50 | gate tracks of `cap_pa` and `cap_pb`, the track of `diode_p`, the drain track of `casc_n` |
| `vss` (left) | 14.73 | rings of `res`, `fold` and `casc_n` |
| `vbp_tail` | 25.15 | gate and drain tracks of `top` and `bottom`, gate track of `middle`, drain track of `XN1` in `fold`, drain track of `inject` |
| `vbn_fold` | 29.46 | drain track of `middle`, gate and `XN2` drain tracks of `fold`, gate tracks of `casc_n` and `start_n` |
| `vbn_casc` | 47.34 | drain track of `casc_p`, gate tracks of the three `cap_n` rows, track of `diode_n` |
| `vss` (right) | 54.41 | rings of the three `cap_n` rows and `diode_n` |

The remaining joins are local. Metal1 straps across the 2 um spaces join the ring of `bottom` to `cap_pb`, `top` to `cap_pa` and `casc_p`, and the rings of `inject` and `start_n` to `casc_n` and `diode_n`, so that both `vss` trunks meet through the rings of the lower tiers. The gate track of `top` continues in metal2 into the gate track of `casc_p`, which lies at the same height. The resistor's `vdda` head drops in metal2 to the top side of the ring of `cap_pb`.

The inner nets stay short and away from the trunks. `nres` runs 5.6 um in metal2 from the resistor's upper head to the left side of the middle row's ring, which carries the sources of `XP2` and the well, and crosses no trunk. `nstart` is one metal2 line through the lowest tracks of the start-up tier (`XS1` drain, `XS3` gate, `XS2` drain). A `vss` line, the gate track of `XS1` continued through shield tracks of `XS3` and `XS2` and tied to the ring of `inject`, runs between it and the `vbp_tail` and `vbn_fold` tracks above, which the trunks reach without crossing `nstart`.

### 1.4 Pins

The pins are metal3 squares of 0.40 um at the top ends of the trunks, made with `wigsettle::pin` in the order of the schematic's subcircuit line, so all six leave the cell on its top edge. `nres` and `nstart` carry plain labels on their metal2 wires, so that the testbench can probe them.

| pin | kind | layer | x on the top edge (um) |
|---|---|---|---|
| `vdda` | supply | metal3 | 1.50 |
| `vss` | supply, substrate | metal3 | 54.41 |
| `vbp_tail` | output | metal3 | 25.15 |
| `vbn_fold` | output | metal3 | 29.46 |
| `vbn_casc` | output | metal3 | 47.34 |
| `vbp_casc` | output | metal3 | 4.50 |

## 2 Verification

`signoff run signoff/integrator.toml` gave the results below for the cell. The run ends `SIGNOFF OPEN`, with only the spec rows of `sc_integrator` and `fc_ota` open that `signoff/pending` lists.

| check | result |
|---|---|
| drc | pass, the kit's full rules in Magic and the KLayout deck, antenna rules not run |
| lvs | pass, 103 devices and 6 ports; 115 extracted devices, of which the 12 end dummies are shorted |
| pex | pass, capacitance only |
| ring check (`make check-rings`) | pass, 115 devices in p+ and n+ rings |
| resistor bodies (`make check-resistors`) | pass, 3 x `res_xhigh_po` w = 1.41 l = 10 |

LVS merges the parallel fingers and drops the shorted dummies, so the schematic lists each finger as one device and carries no `m=`.

The wiring capacitance of the extracted netlist (`signoff extract signoff/integrator.toml cgm_bias`, `build/extracted/cgm_bias.spice`) is listed below for each output, the sum of every capacitor on the net, beside its coupling to `nstart`. The netlist holds no capacitor between `nstart` and `vbn_casc` or `vbp_casc`. The gate capacitance of the decoupling fingers belongs to their device models and is not included.

| output | coupling to `nstart` (fF) | total wiring capacitance (fF) |
|---|---|---|
| `vbp_tail` | 0.151 | 113.39 |
| `vbn_fold` | 0.886 | 76.12 |
| `vbn_casc` | none | 35.18 |
| `vbp_casc` | none | 33.75 |

Before the shield track was added to `XS2`, its `nstart` and `vbn_fold` tracks were neighbours and the coupling to `vbn_fold` was 2.54 fF. `nres` is the source net of the middle row, whose sources lie beside its drains and under its gates, and couples 15.85 fF to `vbp_tail` and 13.57 fF to `vbn_fold`.

## 3 Bench

### 3.1 Method

The `bias` bench (`benches/bias.sp`) ramps the supply from 0 V to vdd in 100 ns with no `.nodeset` and no `.ic`, runs 20 us further and takes its figures 10 ns before the end. signoff runs it on the extracted netlist at the six corners of `signoff/integrator.limits.toml`, on the combined library. The devices of the extracted netlist are renumbered, so the bench reads `XP1` from a replica, one 10/1 pfet finger outside the cell driven from copies of `vdda` and `vbp_tail`, whose current and gm are multiplied by the four fingers of `XP1`. `XS3` is read the same way from one 1/0.5 finger.

### 3.2 Figures

The figures of the extracted cell are listed below (`signoff run signoff/integrator.toml`, `build/signoff/integrator/spec/values.csv`, with the start-up current and `nstart` from `signoff sim signoff/integrator.toml bias`). At every corner the branch current equalled its value 5 us earlier to five digits, and the start-up injector `XS3` carried at most 0.044 nA.

| corner | I branch (uA) | gm of `XP1` (uS) | supply (uA) | `vbp_tail` (V) | `vbn_fold` (V) | `vbn_casc` (V) | `vbp_casc` (V) | drop on `XR1` (V) | `nstart` (mV) |
|---|---|---|---|---|---|---|---|---|---|
| `tt` | 5.468 | 90.16 | 19.57 | 0.777 | 0.774 | 0.946 | 0.386 | 0.081 | 11.6 |
| `ss_cold_low` | 3.654 | 77.35 | 13.02 | 0.487 | 0.784 | 0.916 | 0.210 | 0.063 | 7.1 |
| `ff_hot_high` | 8.080 | 104.72 | 28.92 | 1.108 | 0.775 | 1.016 | 0.565 | 0.101 | 17.1 |
| `ff_hot_low` | 5.680 | 76.92 | 20.11 | 0.775 | 0.725 | 0.914 | 0.317 | 0.096 | 10.4 |
| `ss_hot_high` | 8.057 | 103.95 | 28.60 | 1.082 | 0.831 | 1.128 | 0.501 | 0.101 | 13.1 |
| `sf_hot_high` | 8.072 | 104.27 | 28.69 | 1.052 | 0.769 | 1.024 | 0.480 | 0.101 | 13.6 |

### 3.3 Against the schematic

The schematic figures below come from `signoff sim signoff/integrator.toml bias --schematic`, on the same library and bench. The combined library keeps `res_xhigh_po` at its 27 C value, so neither column holds the resistor's temperature coefficient (Section 4).

| corner | I schematic (uA) | I extracted (uA) | gm schematic (uS) | gm extracted (uS) | `vbp_tail` schematic (V) | `vbp_tail` extracted (V) |
|---|---|---|---|---|---|---|
| `tt` | 5.468 | 5.468 | 90.16 | 90.16 | 0.777 | 0.777 |
| `ss_cold_low` | 3.654 | 3.654 | 77.34 | 77.35 | 0.487 | 0.487 |
| `ff_hot_high` | 8.079 | 8.080 | 104.71 | 104.72 | 1.108 | 1.108 |
| `ff_hot_low` | 5.680 | 5.680 | 76.92 | 76.92 | 0.775 | 0.775 |
| `ss_hot_high` | 8.057 | 8.057 | 103.95 | 103.95 | 1.082 | 1.082 |
| `sf_hot_high` | 8.071 | 8.072 | 104.26 | 104.27 | 1.052 | 1.052 |

The extracted cell agrees with the schematic within 0.01 % in current and gm and within 0.1 mV on every output at all six corners, because the schematic lists the drawn fingers one by one and the wiring adds only capacitance.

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

The figures of `make check-bias-temperature` on the extracted cell are listed below. A run of the same tool with the schematic in place of the extracted netlist (`tclsh tools/check_bias_temperature.tcl blocks/cgm_bias/cgm_bias.spice RUN_FOLDER blocks/cgm_bias/cgm_bias.spice blocks/fc_ota/candidates/fc_sre_cgm.spice`) gave the same figures within 0.001 uA. The need at `ss_cold_low` is compared below.

| corner | I branch (uA) | gm of `XP1` (uS) | tail, 13 I (uA) | tail need (uA) | OTA gm (mS) | gm need (mS) | gm margin |
|---|---|---|---|---|---|---|---|
| `ss_cold_low` | 3.292 | 69.30 | 42.80 | 38.33 | 0.5660 | 0.5097 | +11.1 % |

The current at the hot corners is listed below.

| corner | I branch (uA) | gm of `XP1` (uS) | cell supply (uA) | OTA, k_ota x 13 I (uA) | total (uA) | budget (uA) | largest I branch (uA) |
|---|---|---|---|---|---|---|---|
| `ss_hot_high` | 8.893 | 114.62 | 31.34 | 178.8 | 210.1 | 400 | 16.929 |
| `sf_hot_high` | 8.746 | 114.64 | 30.85 | 175.8 | 206.7 | 400 | 16.927 |
| `ff_hot_high` | 9.543 | 119.34 | 34.04 | 191.8 | 225.9 | 400 | 16.899 |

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
- resistance extraction (`parasitics = "rc"`) and supply rejection (mismatch of the extracted cell is in `doc/bias_mismatch.md`)
- a bench figure that reads the decoupling, such as the settling of the outputs after a step on the supply
- a shorter `nstart`, whose line also runs the full length of the `XS1` row although only its right column is a drain
