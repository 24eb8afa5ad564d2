<!-- ---------------------------------------------------------------------------
     pair_bench.md : offset of the pair_p44 sample and its hand calculation
---------------------------------------------------------------------------- -->

# pair_p44 offset bench

The pair_p44 sample is the common-centroid PMOS input pair of the folded-cascode OTA. Each side has 16 fingers of `sky130_fd_pr__pfet_01v8` with W = 2.5 um and L = 0.5 um, and the n-well is tied to the tail. The OTA runs it from a tail current of about 40 uA at an input common mode near 0.3 V, from 1.62 V to 1.98 V. Row `pair_offset` (stretch) asks for a 3-sigma offset of at most 6 mV over 40 fixed-seed mismatch samples. Sections 2 to 4 were run on the schematic `samples/pair_p44.spice` before the layout was drawn, and Section 5 gives the figures of the extracted layout.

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

The loop is an integrator with a DC loop gain of about 3e4 around the pair. With equal loads, equal drain voltages mean equal drain currents. The residual drain imbalance `balance_uv` stayed within 0.4 uV in all 200 samples of section 3, which is below 0.2 uV at the input. The signed-off deck prints node figures only (`vos_mv`, `balance_uv`, `id_side_ua`, `vsg_mv`, `tail_room_mv`), because the devices of an extracted netlist are renumbered. The operating point of Section 2 was read with the deck as of commit c87bcb4, which also probed one finger of each side (`xa1`, `xb1`) through `@m` vectors and so ran on the schematic only. Saturation was checked there as vsd less vsd,sat of those fingers.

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

The row judges mean plus 3 sigma against its lone maximum, 3.885 mV for the 40 samples. The smallest saturation margin over the 200 samples was 991 mV.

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

The nominal offset of the extracted layout is zero to the printed digits, so the layout adds no systematic offset at DC. Capacitance alone cannot shift a DC balance, and the row runs without wire resistance. The 40 extracted samples give a mean of 0.583 mV and a sigma of 1.716 mV. The extracted netlist lists the fingers in another order, so the same seeds give other draws than on the schematic. That sigma is 0.93 of the hand value of Section 4, and the mean lies within two standard errors (0.29 mV) of zero. The row is met at 5.732 mV against 6 mV, close to the 5.56 mV expected from the hand calculation.

## 6 Left open

The row is met with 0.27 mV to spare. With an expected 3 sigma of 5.56 mV, 0.45 mV of systematic offset (for example from source-bus resistance, which the `c` extraction leaves out) would reach the 6 mV limit.

The row has a lone maximum, so only mean plus 3 sigma is judged. Mean minus 3 sigma was -4.685 mV for the 40 samples, larger in magnitude than the 3.885 mV judged.

At ss_cold_low the tail sits 186 mV below vdd. The tail current source of the OTA has that much vsd at an input common mode of 0.3 V, which leaves little room for a saturated tail device.

The loads are ideal, so the offset of the folding current sinks of the OTA is not included. Mismatch was sampled at tt only, as the row specifies.
