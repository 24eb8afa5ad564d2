<!-- ---------------------------------------------------------------------------
     pair_bench.md : offset and wiring balance of the pair_p44 sample
---------------------------------------------------------------------------- -->

# pair_p44 offset and wiring bench

The pair_p44 sample is the common-centroid PMOS input pair of the folded-cascode OTA. Each side has 16 fingers of `sky130_fd_pr__pfet_01v8` with W = 2.5 um and L = 0.5 um, and the n-well is tied to the tail. The OTA runs it from a tail current of about 40 uA at an input common mode near 0.3 V, from 1.62 V to 1.98 V. Row `pair_offset` (stretch) asks for a 3-sigma offset of at most 6 mV over 40 fixed-seed mismatch samples. Row `pair_wiring` asks that the coupling between each net of one side and the other nets differ from that of its twin on the other side by at most 5 %. Sections 2 to 4 were run on the schematic `samples/pair_p44.spice` before the layout was drawn, Section 5 gives the offset of the extracted layout, and Section 6 the wiring balance.

## 1 Method

The bench `benches/pair.sp` holds the pair in a balanced load and lets a loop find the gate voltage that balances it. Its conditions are listed below.

| item          | setting                                                                  |
|---------------|--------------------------------------------------------------------------|
| supply        | `{vdd}` from signoff, ramped from 0 V over 1 us                          |
| tail          | ideal 40 uA from vdd into `tail`, ramped with the supply                 |
| gate `gb`     | 0.3 V                                                                    |
| loads         | 10 kOhm from each drain to ground, so both drains sit at 0.2 V           |
| loop          | 10 uS transconductor from v(da) - v(db) into 1 pF on `ga`, 1 GOhm leak   |
| read-out      | transient of 3 us with 10 ns steps, values taken at 2.9 us               |
| figure        | `vos_mv` = v(ga) - v(gb) in mV                                           |

The loop is an integrator with a DC loop gain of about 3e4 around the pair. With equal loads, equal drain voltages mean equal drain currents. The residual drain imbalance `balance_uv` stayed within 0.4 uV in all 200 samples of section 3, which is below 0.2 uV at the input. The signed-off deck prints node and source figures only (`vos_mv`, `balance_uv`, `id_side_ua`, `vsg_mv`, `tail_room_mv` and the couplings of Section 6), because the devices of an extracted netlist are renumbered. The operating point of Section 2 was read with the deck as of commit c87bcb4, which also probed one finger of each side (`xa1`, `xb1`) through `@m` vectors and so ran on the schematic only. Saturation was checked there as vsd less vsd,sat of those fingers.

The bench was run with the scratch configuration `build/scratch.toml`. It is `signoff/primitives.toml` with `pair_p44` added to `library.cells` and a `[[bench]]` entry `pair` with `deck = "benches/pair.sp"`. The runs are listed below, each with two cores and its own output folder.

| run                   | command                                                                                           | wall time |
|-----------------------|---------------------------------------------------------------------------------------------------|-----------|
| nominal, four corners | `signoff sim build/scratch.toml pair --schematic --samples 0 -j 2 --out build/pair-nominal`       | 1.8 s     |
| 40 samples at tt      | `signoff sim build/scratch.toml pair --schematic --samples 40 -j 2 --out build/pair-mc40`         | 10.3 s    |
| 200 samples at tt     | `signoff sim build/scratch.toml pair --schematic --samples 200 -j 2 --out build/pair-mc200`       | 50.8 s    |

Without `--samples`, `signoff sim` runs only the rows that use the bench, which for `pair` is the 40-sample row at tt. The option `--samples 0` leaves that row out and runs the bench once at each corner with `MC_MM_SWITCH=0`. Sample N runs at tt with `MC_MM_SWITCH=1` and `.option seed=N`, so the 200-sample run repeats the 40 samples and adds 160 more. The 40-sample run took 19.7 s of processor time, which is 0.49 s a sample, and the 200-sample run 0.48 s a sample. The deck of sample 1 run alone by `ngspice -b` took 0.35 s to 0.49 s in five runs.

## 2 Operating point and nominal offset

The nominal runs at the four corners of `signoff/primitives.limits.toml` gave the values below. Each side carries 20 uA at every corner, and voltages are in mV.

| corner      | process, vdd, temp | vos_mv | v(tail) | vsg    | \|vth\| | gm/Id (1/V) | vsd - vsd,sat | highest saturated drain | vdd - v(tail) |
|-------------|--------------------|--------|---------|--------|---------|-------------|---------------|-------------------------|---------------|
| tt          | tt, 1.80 V, 27 C   | 0      | 1297.7  | 997.7  | 961.6   | 15.13       | 999.9         | 1200.2                  | 502.3         |
| ss_cold_low | ss, 1.62 V, -40 C  | 0      | 1433.9  | 1133.9 | 1089.0  | 18.24       | 1148.4        | 1348.6                  | 186.1         |
| ff_hot_high | ff, 1.98 V, 125 C  | 0      | 1100.8  | 800.8  | 781.1   | 12.39       | 787.1         | 987.3                   | 879.2         |
| ff_hot_low  | ff, 1.62 V, 125 C  | 0      | 1100.8  | 800.8  | 781.1   | 12.39       | 787.1         | 987.3                   | 519.2         |

Both sides are saturated at every corner with at least 787 mV to spare at drains of 0.2 V. The highest saturated drain column is v(tail) less vsd,sat, the highest folding-node voltage at which the pair stays saturated. The pair runs in moderate inversion, with vsg only 20 mV to 45 mV above |vth|. The nominal offset is zero because the schematic and the loads are symmetric. Systematic offset from gradients and wiring will show only on the extracted layout.

## 3 Mismatch at tt

The mismatch runs gave the offsets below. Mean and sigma are taken from the two 3sigma figures (mean minus and plus 3 sigma) that signoff writes to `spec/values.csv`.

| samples | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | least, greatest (mV) | row status                     |
|---------|-----------|------------|---------------------|---------------------|----------------------|--------------------------------|
| 40      | -0.400    | 1.428      | -4.685              | 3.885               | -4.309, 2.316        | met on the schematic, stretch  |
| 200     | 0.007     | 1.828      | -5.478              | 5.492               | -4.404, 4.508        | met on the schematic, stretch  |

These schematic runs were made when the row had a maximum only, so mean plus 3 sigma (3.885 mV for the 40 samples) was judged alone. The row now has a minimum of -6 mV as well, and both figures are judged. The smallest saturation margin over the 200 samples was 991 mV.

## 4 Hand calculation

Each sample deck (`build/pair-mc40/spec/pair/tt_sample_N/run.sp`) includes the continuous models of `$PDK_ROOT/sky130A/libs.tech/combined/`, namely `continuous/parameters_fet_tt.spice`, `continuous/models_global.spice`, `continuous/models_fet.spice` and `corners/tt.spice`. It sets `MC_MM_SWITCH=1` and `mismatch_factor=1`. In `continuous/models_fet.spice` the subcircuit `sky130_fd_pr__pfet_01v8` (line 31455) adds a random threshold shift to each instance in its `delvto` (line 31462).

    sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)

The `mulu0` and `deltox` mismatch lines next to it are commented out, so the kit has no current-factor mismatch for this device. The operating point would enter only through such a term, so the expected sigma does not depend on gm/Id (15.13 /V at tt). The parameters read and the steps of the calculation are listed below. Lengths are in um because the models set `scale=1.0u`, and each finger is its own instance with `mult = 1` and its own draw.

| quantity                        | value                                  | source                                   |
|---------------------------------|----------------------------------------|------------------------------------------|
| `sw_mm_vth0_..._pfet_01v8`      | 5.856 mV um                            | `continuous/models_global.spice` line 68 |
| W, L of a finger                | 2.5 um, 0.5 um                         | `samples/pair_p44.spice`                 |
| fingers a side                  | 16                                     | `samples/pair_p44.spice`                 |
| sigma of vth, one finger        | 5.856 / sqrt(1.25) = 5.238 mV          | calculation                              |
| sigma of vth, one side          | 5.238 / sqrt(16) = 1.309 mV            | calculation                              |
| sigma of vos                    | sqrt(2) x 1.309 = 1.852 mV             | calculation                              |
| 3 sigma of vos                  | 5.555 mV                               | calculation                              |

The same constant written for the pair is 5.856 mV x sqrt(2 / (16 x 1.25 um2)) = 1.852 mV, which matches the note in `models_global.spice` that the mismatch between two devices is the matching constant times sqrt(2 / area). The |vth| of finger `xa1` over the samples had a sigma of 5.98 mV in 40 samples and 5.45 mV in 200, against 5.24 mV expected.

The comparison with the simulation is below. The 95 % intervals of the true sigma come from the chi-square distribution of the sample variance, in the Wilson-Hilferty approximation.

| source           | sigma of vos (mV) | ratio to hand | 95 % interval of sigma (mV) |
|------------------|-------------------|---------------|-----------------------------|
| hand calculation | 1.852             | 1.00          |                             |
| 40 samples       | 1.428             | 0.77          | 1.17 to 1.83                |
| 200 samples      | 1.828             | 0.99          | 1.67 to 2.03                |

The check catches a factor of 2, since 0.93 mV and 3.70 mV lie well outside both intervals. The 40 fixed seeds draw low. If the true sigma is 1.852 mV, a 40-sample sigma of 1.428 mV or less has a probability of about 2 %. The 200 samples agree with the hand calculation within 2 %, so the expected row figure is about 5.56 mV, and the 3.885 mV of the row is 30 % below it.

## 5 Extracted layout

The layout drawn by `diffpair` (sample `pair_p44`, four rows of ABBA and BAAB with a dummy row above and below) was extracted by `signoff` with parasitics `c` and run with the same deck. The figures are listed below.

| run | command | figure |
|---|---|---|
| nominal, four corners | `signoff sim signoff/primitives.toml pair --samples 0 -j 2` | vos_mv = 0 at every corner, vsg and tail room as in Section 2 |
| 40 samples at tt | `signoff run signoff/primitives.toml` | mean + 3 sigma 5.732 mV, mean - 3 sigma -4.565 mV |

The nominal offset of the extracted layout is zero to the printed digits. That shows no systematic offset only for what the extraction holds. The row runs with capacitance alone (parasitics "c"), and capacitance cannot shift a DC balance, so offset from source-bus or tail-bus resistance and from gradients across the array is not measured by this bench. The 40 extracted samples give a mean of 0.583 mV and a sigma of 1.716 mV. The extracted netlist lists the fingers in another order, so the same seeds give other draws than on the schematic. That sigma is 0.93 of the hand value of Section 4, and the mean lies within two standard errors (0.29 mV) of zero. The row is met at 5.732 mV against 6 mV, close to the 5.56 mV expected from the hand calculation. After the rewiring of Section 6, `signoff run -j 2 signoff/primitives.toml` gave the same 5.732 mV and -4.565 mV, and the nominal runs the same vos_mv of 0 at every corner.

## 6 Wiring balance

### 6.1 Wiring

Each row carries four metal2 tracks above its units, one for each drain and gate, at a pitch of 0.5 um. A unit's gate contact pad sits over its own drain column, so a drain track must lie below the gate track of the same device. Odd rows are the A/B swap of even rows in their units, and they swap their tracks in the same way, as listed below from the lowest track up.

| row of `diffpair_order` | units | tracks, lowest first |
|-------------------------|-------|----------------------|
| even                    | ABBA  | da db ga gb          |
| odd                     | BAAB  | db da gb ga          |

On the right of the rows the tracks meet six metal1 verticals at a pitch of 0.5 um, in the order tail, ga, da, db, gb, tail. The order is mirrored about its centre, so each gate or drain vertical has the neighbours of its twin. Every track runs across all six verticals and has its via at its own vertical only, so each pair of nets crosses twice in every row whatever the order. The gate and drain verticals all span the same height, one track pitch past the outermost tracks. The two tail verticals are fed from the bus of the lower dummy row. Each tail bus, those of the dummy rows included, carries a metal2 strap with a via at each end, which keeps the top track of a row from coupling to the metal2 tracks of the row above.

The order of the first layout, `da db ga gb` in every row with the verticals in the same order, put the `ga` track beside `db` in every row and gave the couplings in the before rows of Section 6.3. The steps towards the present wiring were checked on the extracted wiring capacitance alone. Each step was a scratch edit of `lib/diffpair.tcl`, extracted by `signoff extract signoff/primitives.toml pair_p44`, and the capacitors between each pair of nets in `build/extracted/pair_p44.spice` were summed. The extracted capacitors do not depend on the corner. The sums are listed below in fF.

| wiring of pair_p44                                                  | ga-db | gb-da | ga-tail | gb-tail | ga-da | gb-db | da-tail | db-tail |
|---------------------------------------------------------------------|-------|-------|---------|---------|-------|-------|---------|---------|
| first layout (commit 91cf3b0)                                       | 5.439 | 0.881 | 7.434   | 11.446  | 2.258 | 2.214 | 6.573   | 5.453   |
| swapped tracks in odd rows, verticals tail ga da db gb tail         | 2.179 | 2.322 | 10.577  | 10.527  | 3.918 | 4.144 | 5.863   | 5.827   |
| and tracks across all verticals, verticals of equal height          | 2.695 | 2.697 | 10.916  | 10.742  | 4.258 | 4.417 | 6.016   | 5.942   |
| and bus straps, verticals one pitch past the outer tracks (present) | 2.699 | 2.695 | 11.960  | 11.934  | 4.273 | 4.319 | 6.223   | 6.192   |

The rows alone are exactly symmetric. An AB row and a BA row of the pair_p22 size, drawn by `fingers` and extracted on their own, gave the same capacitors with A and B exchanged. What remains comes from the ends of the stack, because the lowest row is ABBA and the top row is BAAB, so the lowest track is `da` and the topmost is `ga`. With the wiring of the third row of the table, beginning the stack with a BAAB row reversed the sign of every remaining difference.

The rewiring costs area and wiring capacitance, as listed below. The figures were reported by `signoff run -j 2 signoff/primitives.toml` on this branch and by `signoff run -j 2 --only lvs,pex signoff/primitives.toml` in a scratch copy of commit 91cf3b0.

| sample   | area before (um2) | area after (um2) | wiring before (fF) | wiring after (fF) |
|----------|-------------------|------------------|--------------------|-------------------|
| pair_p44 | 414.81            | 446.82           | 104.94             | 116.47            |
| pair_p22 | 109.81            | 124.30           | 32.27              | 40.52             |
| pair_n24 | 234.62            | 252.89           | 33.44              | 40.99             |

### 6.2 Method

The deck measures the couplings on a second instance of the cell, which is held at rest by its own sources, after the transient of the offset measurement. The loop capacitor, the loads and the balance loop of `Xdut` stay out of the AC solution this way. The conditions are listed below.

| item      | setting                                                                                           |
|-----------|---------------------------------------------------------------------------------------------------|
| instance  | `Xrest`, placed after `Xdut`, so that the mismatch draws of `Xdut` are unchanged                   |
| bias      | every pin on its own voltage source at `vhold` = 0.9 V, so Vgs = Vds = 0 and the devices are off   |
| analysis  | `ac` at 1 MHz, three runs with 1 V of AC on `ga`, then `gb`, then `tail`                           |
| read-out  | C = Im(I) / (2 pi f x 1 V) in the source of each undriven pin                                      |
| figure    | `coupling_imbalance_pct`, the greatest of \|x - y\| / mean(x, y) x 100 over the four pairs        |

The deck prints the couplings below, each in fF.

| pair              | figures                    | driven pin | includes                                     |
|-------------------|----------------------------|------------|----------------------------------------------|
| gate to far drain | `ga_db_ff`, `gb_da_ff`     | gate       | wiring only                                  |
| gate to tail      | `ga_tail_ff`, `gb_tail_ff` | gate       | wiring and the devices' Cgs                  |
| gate to own drain | `ga_da_ff`, `gb_db_ff`     | gate       | wiring and the devices' Cgd                  |
| drain to tail     | `da_tail_ff`, `db_tail_ff` | tail       | wiring and the drain junctions to the n-well |

The device part of a coupling is the same on both sides, so it dilutes the wiring imbalance of that pair. The 40 mismatch samples of `pair_offset` gave the same vos_mv with and without `Xrest`, on the first layout (samples 1, 2, 3, 17 and 40 compared, and both 3-sigma figures equal).

The runs and their wall time, with two cores, are listed below.

| run                               | command                                                                             | wall time |
|-----------------------------------|-------------------------------------------------------------------------------------|-----------|
| nominal, four corners             | `signoff sim signoff/primitives.toml pair --samples 0 -j 2 --out build/pair-after`  | 3.3 s     |
| 40 samples at tt and four corners | `signoff sim -j 2 signoff/primitives.toml pair --out build/pair-mc40`               | 19.6 s    |
| whole configuration, two runs     | `signoff run -j 2 -v signoff/primitives.toml`                                       | 37.7 s, 41.9 s |

The deck of sample 1 run alone by `ngspice -b` took 1.26 s to 1.43 s in six runs, against 0.70 s to 1.06 s for the deck without `Xrest`. Most of the added time goes to setting up the second set of 60 devices. The same deck with an `op` in place of the transient and the AC runs took 1.12 s at best of five runs, against 1.29 s for the whole deck.

### 6.3 Results

The bench gave the couplings below on pair_p44, in fF. The before rows ran the present deck on the layout of commit 91cf3b0, in a scratch copy of that commit, and the after rows ran it on this branch. Both used `signoff sim signoff/primitives.toml pair --samples 0 -j 2` at each corner of `signoff/primitives.limits.toml`.

| layout | corner      | ga_db | gb_da | ga_tail | gb_tail | ga_da | gb_db | da_tail | db_tail | imbalance (%) |
|--------|-------------|-------|-------|---------|---------|-------|-------|---------|---------|---------------|
| before | tt          | 5.439 | 0.881 | 66.270  | 70.282  | 5.254 | 5.210 | 20.816  | 19.696  | 144.26        |
| before | ss_cold_low | 5.439 | 0.881 | 81.335  | 85.347  | 5.089 | 5.044 | 21.262  | 20.142  | 144.26        |
| before | ff_hot_high | 5.439 | 0.881 | 55.653  | 59.665  | 6.340 | 6.296 | 21.397  | 20.277  | 144.26        |
| before | ff_hot_low  | 5.439 | 0.881 | 55.653  | 59.665  | 6.340 | 6.296 | 21.397  | 20.277  | 144.26        |
| after  | tt          | 2.699 | 2.695 | 70.797  | 70.770  | 7.269 | 7.315 | 20.466  | 20.434  | 0.626         |
| after  | ss_cold_low | 2.699 | 2.695 | 85.862  | 85.835  | 7.104 | 7.150 | 20.913  | 20.881  | 0.640         |
| after  | ff_hot_high | 2.699 | 2.695 | 60.180  | 60.153  | 8.355 | 8.401 | 21.047  | 21.015  | 0.545         |
| after  | ff_hot_low  | 2.699 | 2.695 | 60.180  | 60.153  | 8.355 | 8.401 | 21.047  | 21.015  | 0.545         |

Before the change the gate to far drain pair set the figure, and after it the gate to own drain pair does. `signoff run -j 2 -v signoff/primitives.toml` judged row `pair_wiring` as met at 0.640 % (ss_cold_low) against 5 %. The two ff corners agree to every digit, because the pins are held at a fixed 0.9 V and the extracted capacitors do not follow the supply.

The pair_n24 sample was measured by a scratch deck, `build/scratch/pair_n24.sp`, which holds the coupling part of `benches/pair.sp` with a sixth source on `vss` at the same 0.9 V. It ran under a scratch copy of `signoff/primitives.toml` with one more bench, by `signoff sim -j 2 build/scratch/scratch.toml pairn --samples 0`, on both layouts. The figures at tt are listed below in fF.

| layout | ga_db | gb_da | ga_tail | gb_tail | ga_da | gb_db | da_tail | db_tail | imbalance (%) |
|--------|-------|-------|---------|---------|-------|-------|---------|---------|---------------|
| before | 2.378 | 0.348 | 5.546   | 6.315   | 5.384 | 5.367 | 2.292   | 1.954   | 148.94        |
| after  | 1.340 | 1.335 | 7.408   | 7.332   | 6.206 | 6.256 | 2.323   | 2.317   | 1.023         |

The after imbalance of pair_n24 was 1.101 % at ss_cold_low and 0.825 % at both ff corners, and the before imbalance 148.94 % at every corner. With only two rows, one of the two row interfaces is the one to the upper dummy row, so the gate to tail pair of pair_n24 keeps 2.6 % of wiring imbalance (2.978 fF against 2.903 fF extracted), against 0.2 % in pair_p44.

### 6.4 Check against the extracted netlist

The gate to far drain coupling has no device in it, so the bench must read exactly the sum of the extracted capacitors between the two nets. `signoff extract signoff/primitives.toml pair_p44` wrote `build/extracted/pair_p44.spice`, which is the netlist that the bench ran. With parasitics `c` every net is in one piece, so no `NET__` pieces occur. The comparison is listed below.

| layout | pair  | capacitors in the netlist | sum (fF) | bench, every corner (fF) | ratio |
|--------|-------|---------------------------|----------|--------------------------|-------|
| before | ga-db | `Cw4 db ga 5.43857e-15`   | 5.43857  | 5.43857                  | 1.000 |
| after  | ga-db | `Cw4 db ga 2.69908e-15`   | 2.69908  | 2.69908                  | 1.000 |
| after  | gb-da | `Cw2 da gb 2.69452e-15`   | 2.69452  | 2.69452                  | 1.000 |

A factor of 2 in the read-out or a swapped net would show plainly. Reading `da` in place of `db` would give 7.269 fF after the change (tt), and reading `gb` the 5.798 fF of the extracted ga-gb capacitor.

## 7 Left open

The row is met with 0.27 mV to spare. With an expected 3 sigma of 5.56 mV, 0.45 mV of systematic offset (for example from source-bus resistance, which the `c` extraction leaves out) would reach the 6 mV limit.

Both sides of the spread are judged, because the row has a minimum of -6 mV and a maximum of 6 mV. On the extracted layout the 40 samples give -4.565 mV and 5.732 mV.

At ss_cold_low the tail sits 186 mV below vdd. The tail current source of the OTA has that much vsd at an input common mode of 0.3 V, which leaves little room for a saturated tail device.

The loads are ideal, so the offset of the folding current sinks of the OTA is not included. Mismatch was sampled at tt only, as the row specifies.

The couplings are taken with the devices off. At the operating point the devices' Cgs and Cgd differ from their values at rest, but equally on both sides. The residual wiring imbalance comes from the ends of the row stack (Section 6.1), and it is largest in samples with two rows.
