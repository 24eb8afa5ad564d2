<!-- ---------------------------------------------------------------------------
     caps_bench.md : ratio and coupling of the MIM array samples
---------------------------------------------------------------------------- -->

# MIM capacitor array benches

## 1 Design

The sample `caps_14` is a `caparray` of 10 x 10 um `sky130_fd_pr__cap_mim_m3_1` units in the ratio 1:4. The five units sit on a 3 x 3 grid with capacitor A in the centre and the four B units around it, so both centroids fall on the centre of the array. One ring of dummy units surrounds the grid, and the cell measures 66.24 um by 98.20 um. Its ports are listed below in the order of the schematic.

| port     | plate                                                         | terminal layer      |
|----------|---------------------------------------------------------------|---------------------|
| `ta`     | top of A (1 unit)                                             | metal4 trunk, left  |
| `ba`     | bottom of A                                                   | metal3 trunk, right |
| `tb`     | top of B (4 units)                                            | metal4 trunk, left  |
| `bb`     | bottom of B                                                   | metal3 trunk, right |
| `shield` | shield lines, shield trunks and both plates of the 20 dummies | metal4 trunk, left  |

The sample `caps_142` is the integrator's array. Its units are 15.66 x 15.66 um, which is 0.500 pF each at `tt` (Section 4). It holds C1, Co and Cn as 1, 4 and 2 units with 18 dummies and measures 97.74 um by 142.50 um. Its ports are listed below in the order of the schematic.

| port     | plate                                  |
|----------|----------------------------------------|
| `t1`     | top of C1 (1 unit)                     |
| `b1`     | bottom of C1                           |
| `to`     | top of Co (4 units), the summing node  |
| `bo`     | bottom of Co, the OTA output `vo`      |
| `tn`     | top of Cn (2 units)                    |
| `bn`     | bottom of Cn                           |
| `shield` | shield lines and the 18 dummies        |

Both samples pass DRC (Magic full rules and the kit's KLayout deck), LVS and PEX in `signoff run signoff/primitives.toml`.

The rows that judge the two benches are listed below. Both are stretch rows.

| row                | figure                        | limit                             | runs                                 |
|--------------------|-------------------------------|-----------------------------------|--------------------------------------|
| `cap_ratio`        | `caps.ratio_err_pct`          | -0.05 to 0.05 %                   | every corner, no mismatch            |
| `cap_ratio_random` | `caps_mismatch.c1_co_err_pct` | -0.15 to 0.15 %, mean +/- 3 sigma | `tt`, 40 fixed-seed mismatch samples |

Row `cap_ratio` measures the systematic error of the extracted `caps_14` layout only. It runs without mismatch, so every unit takes the same model value, and the ratio can move away from 4 only through the wiring capacitance that Magic extracts. The random error of 10 um units is about 0.05 % at one sigma (Section 6.3), far above what this row reads, and is not part of it. The random error of the integrator's C1/Co is judged by `cap_ratio_random` on `caps_142`.

## 2 Method

The deck `benches/caps.sp` holds two instances of `caps_14` and two of `caps_142`. Every plate sits on one DC level of half the supply, which is ramped from 0 V over 1 us in a transient run before the AC run. In the first `caps_14` instance a 1 V AC source drives `ba`, and in the second it drives `bb`. All other plates and the shield stay on the DC level, and each top plate is held there through its own 0 V source. At 1 MHz the current in the source of `ta` (first instance) and of `tb` (second instance) gives the capacitance from that top plate to its own bottom plate alone, as C = |I| / (2 pi f x 1 V). Coupling to the shield, to the other capacitor and to the substrate returns through other sources and is not counted. The two `caps_142` instances are driven in the same way for Section 5.

The deck prints the six figures below.

| figure          | meaning                                                        | unit |
|-----------------|----------------------------------------------------------------|------|
| `c1_ff`         | capacitance of A, `ta` to `ba`                                 | fF   |
| `c4_ff`         | capacitance of B, `tb` to `bb`                                 | fF   |
| `ratio_err_pct` | (c4 / (4 c1) - 1) x 100                                        | %    |
| `c1_142_ff`     | capacitance of C1 in `caps_142`, `t1` to `b1`                  | fF   |
| `b1_to_sum_af`  | coupling from `b1` to the summing node `to` in `caps_142`      | aF   |
| `vo_to_t1_af`   | coupling from `vo` (`bo`) to `t1` in `caps_142`                | aF   |

## 3 Results

The figures below were printed by `signoff sim signoff/primitives.toml caps` on the extracted netlist of `caps_14` (Magic, parasitics `c`) at every corner of `signoff/primitives.limits.toml`. `signoff run signoff/primitives.toml` judges the row at -2.648e-6 % (`ff_hot_high`).

| corner        | MIM parameters | c1_ff   | c4_ff   | ratio_err_pct |
|---------------|----------------|---------|---------|---------------|
| `tt`          | cap nominal    | 214.891 | 859.565 | -2.3e-6       |
| `ss_cold_low` | cap high       | 242.907 | 971.628 | -2.1e-6       |
| `ff_hot_high` | cap low        | 188.810 | 755.238 | -2.6e-6       |
| `ff_hot_low`  | cap high       | 242.907 | 971.628 | -2.1e-6       |

The `cap_ratio` row is met at every corner, with its worst value at `ff_hot_high`. The ratio holds because every unit has the same stubs, and because the wiring capacitance that Magic extracts between the plates of a capacitor is 8.84618 fF for A and 35.3847 fF for B, four times as much to the last printed digit. The remaining error of a few 1e-6 % comes from that rounding in the netlist.

## 4 Hand calculation

The simulation loads `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice`, where the unit is a single capacitor of `sw_cap_mim_ca*wc*lc` with `wc = w+sw_cap_mim_dw*1e6` and `lc = l+sw_cap_mim_dw*1e6`, w and l in micrometres. The parameters come from `combined/continuous/parameters_cap_nom.spice` at `tt` (`sw_cap_mim_ca` = 2e-15 F/um2, `sw_cap_mim_dw` = 1.5e-7 m) and from `parameters_cap_high.spice` and `parameters_cap_low.spice` at the other corners, with `corner_factor` = 1. The model has no perimeter term.

The hand values for one 10 x 10 um unit are compared with the simulated `c1_ff` in the table below. The schematic figures were printed by `signoff sim signoff/primitives.toml caps --schematic`.

| corner                      | ca (fF/um2) | dw (um) | hand, ca (w + dw)(l + dw) (fF) | schematic c1_ff | extracted c1_ff |
|-----------------------------|-------------|---------|--------------------------------|-----------------|-----------------|
| `tt`                        | 2.00        | 0.150   | 206.045                        | 206.045         | 214.891         |
| `ss_cold_low`, `ff_hot_low` | 2.23        | 0.245   | 234.061                        | 234.061         | 242.907         |
| `ff_hot_high`               | 1.78        | 0.055   | 179.963                        | 179.963         | 188.810         |

The schematic matches the hand calculation exactly. The extracted value is higher by 8.846 fF at every corner, which is the wiring capacitance from `ba` to `ta` in the extracted netlist. Most of it is Magic's metal4-to-metal3 area term (84.03 aF/um2 in the kit's technology file) under the 9.61 x 9.61 um metal4 top plate, 7.76 fF, and the rest is fringe. In silicon the capm plate lies between these two metals, so the extractor likely overestimates this term. It does not change the ratio, because it grows with the unit count. The same formula gives 2 fF/um2 x 15.81 um x 15.81 um = 499.91 fF for a unit of `caps_142` at `tt`.

## 5 Coupling onto C1

In the integrator, charge coupled from C1's bottom plate straight onto the summing node, or from `vo` onto C1's top plate while it is joined to the summing node, adds to the gain like a change of C1 or Co. Two instances of `caps_142` in `benches/caps.sp` drive `b1` and `bo` with 1 V AC and read the current in `to` and in `t1`, with every other plate and the shield held on the DC level. The figures printed by `signoff sim signoff/primitives.toml caps` on the extracted netlist are listed below, with the limit that the settling budget allows for coupling onto C1 (0.29 fF, 0.057 % of gain).

| figure         | extracted, every corner | schematic         | budget |
|----------------|-------------------------|-------------------|--------|
| `c1_142_ff`    | 521.19 fF at `tt`       | 499.91 fF at `tt` |        |
| `b1_to_sum_af` | 97.78 aF                | 0                 | 290 aF |
| `vo_to_t1_af`  | 97.78 aF                | 0                 | 290 aF |

Each coupling equals the single coupling capacitor of 9.778e-17 F that the extracted netlist `build/signoff/primitives/netlists/caps_142.spice` holds between those nets, so the simulation and the netlist agree. The shield slots keep the leads of C1 apart from those of Co and Cn, and 97.78 aF is 0.020 % of C1.

The same netlist holds larger couplings between like plates of neighbouring units, 1.434 fF from `t1` to `to` and 1.779 fF from `b1` to `bo`, across the 1.2 um gaps between the plates of the centre unit and its Co neighbours. Neither moves charge onto the summing node in this integrator. In p2 `t1` and `to` are joined through S5, and in p1 both sit near `vicm`. `b1` and `bo` are both driven from low impedances (the input or a reference, and the OTA's output). They load `vo` and the references, which the settle bench will see.

## 6 Random ratio error

### 6.1 Method

The deck `benches/caps_mismatch.sp` holds one extracted instance of `caps_142` with every plate on the ramped DC level, as in Section 2. A first AC run at 1 MHz drives `b1` with 1 V and reads C1 from the current in `t1`. The deck then moves the AC source to `bo` with `alter` and reads Co from the current in `to` in a second AC run. Both capacitors come from the same instance, so C1 and Co of a sample belong to one array. The deck prints the three figures below.

| figure          | meaning                                   | unit |
|-----------------|-------------------------------------------|------|
| `c1_ff`         | capacitance of C1, `t1` to `b1`           | fF   |
| `co_ff`         | capacitance of Co, `to` to `bo`           | fF   |
| `c1_co_err_pct` | (4 c1 / co - 1) x 100                     | %    |

The figure is the error of C1/Co against the drawn ratio 1/4, not against the nominal ratio of the extracted sample. A sample run keeps its mismatch across `alter` and `reset`, so the nominal ratio cannot be taken inside it. Here the two references agree within 3e-14 %, because the extracted wiring between the plates is 21.2766 fF for C1 and 85.1064 fF for Co, a ratio of 4 to the printed digits (Section 6.2, nominal run). A systematic error in another layout would show as the mean of the samples, which the `3sigma` statistic includes.

For row `cap_ratio_random`, `signoff` runs the deck at `tt` once for each sample N from 1 to 40, with `MC_MM_SWITCH=1` and `.option seed=N`. The row figure is the mean plus and minus 3 sigma of `c1_co_err_pct` over the samples, and both values are judged.

### 6.2 Results

Every run of the deck is listed below. The `signoff sim` runs were made outside CI and are not a sign-off. Mean and sigma (sample standard deviation) were computed from the `c1_co_err_pct` values in each sample's `run.log`, and they reproduce the two values that `signoff` writes to `spec/values.csv`.

| run                    | command                                                                                                             | corner   |
|------------------------|---------------------------------------------------------------------------------------------------------------------|----------|
| nominal                | `signoff sim signoff/primitives.toml caps_mismatch --samples 0 -j 2`                                                | all four |
| 40 samples, extracted  | `signoff run -j 2 signoff/primitives.toml`                                                                          | `tt`     |
| 300 samples, extracted | `signoff sim signoff/primitives.toml caps_mismatch --samples 300 -j 2 --out build/caps-mc300`                       | `tt`     |
| 300 samples, schematic | `signoff sim signoff/primitives.toml caps_mismatch --schematic --samples 300 -j 2 --out build/caps-mc300-schematic` | `tt`     |

The nominal run printed the figures below.

| corner        | c1_ff  | co_ff  | c1_co_err_pct |
|---------------|--------|--------|---------------|
| `tt`          | 521.19 | 2084.8 | 0             |
| `ss_cold_low` | 585.40 | 2341.6 | 0             |
| `ff_hot_high` | 460.87 | 1843.5 | -2.2e-14      |
| `ff_hot_low`  | 585.40 | 2341.6 | 0             |

The mismatch runs gave the ratio errors below, in percent.

| run                    | mean     | sigma   | mean - 3 sigma | mean + 3 sigma | least, greatest | row                  |
|------------------------|----------|---------|----------------|----------------|-----------------|----------------------|
| 40 samples, extracted  | -0.00565 | 0.03065 | -0.09759       | 0.08630        | -0.0824, 0.0615 | met, stretch         |
| 300 samples, extracted | -0.00313 | 0.03313 | -0.10253       | 0.09626        | -0.0989, 0.0827 | met, stretch         |
| 300 samples, schematic | -0.00216 | 0.03561 | -0.10898       | 0.10465        | -0.1299, 0.0938 | met on the schematic |

The first 40 samples of the 300-sample extracted run repeat the 40-sample run value for value, because the seeds are the same. The schematic lists the units in another order, so the same seeds give other draws there. The spread of the single capacitors was 0.1560 fF for C1 and 0.3162 fF for Co over the 300 extracted samples (0.1395 fF and 0.2965 fF over the 40).

### 6.3 Hand calculation

The unit model of Section 4 scales its capacitance by a random factor drawn once for each instance.

    carea = sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))

`combined/continuous/models_global.spice` sets `sw_mm_cmim = 4.700e-03` ("MIM capacitor Ca CBCM data"), and `signoff` sets `mismatch_factor = 1`. The kit's libraries set `scale=1.0u`, and the instance sizes and the model constants are in micrometres (`sw_cap_mim_ca` in F/um2), so the area under the root is in um2. It is the area after the `dw` correction, 15.81 x 15.81 = 249.96 um2, and not the drawn 245.24 um2. Each unit is its own instance with `mult = 1` in both the schematic and the extracted netlist.

The relative sigma of one unit is s_u = 4.7e-3 / sqrt(249.96) = 2.973e-4. Co is the sum of four units with independent draws, so its relative sigma is s_u / sqrt(4) = s_u / 2. The relative errors of C1 and Co add in quadrature in the ratio C1/Co.

    s(C1/Co) = sqrt(s_u^2 + s_u^2 / 4) = s_u x sqrt(5) / 2 = 1.118 x 2.973e-4 = 3.324e-4

The extracted netlist adds wiring capacitance between the plates that carries no mismatch (Section 6.1). This dilutes the random part by 499.91 / 521.19 = 0.9592 in both C1 and Co, so the sigma of the extracted ratio is 0.9592 x 0.03324 % = 0.03188 %. The steps are listed below.

| quantity                   | schematic            | extracted            |
|----------------------------|----------------------|----------------------|
| sigma of one unit          | 0.02973 %, 0.1486 fF | 0.02973 %, 0.1486 fF |
| sigma of Co (4 units)      | 0.2972 fF            | 0.2972 fF            |
| share of model capacitance | 1                    | 0.9592               |
| sigma of C1/Co             | 0.03324 %            | 0.03188 %            |
| 3 sigma of C1/Co           | 0.0997 %             | 0.0956 %             |

The same steps for the 10 um units of `caps_14` give s_u = 4.7e-3 / 10.15 = 0.0463 % and a ratio sigma of 0.0518 % on the schematic (0.0496 % extracted, with a model share of 206.045 / 214.891). Its 3 sigma of about 0.15 % is three times the limit of `cap_ratio`.

The simulated sigmas are compared with the hand values below. The 95 % intervals of the true sigma come from the chi-square distribution of the sample variance, in the Wilson-Hilferty approximation.

| run                    | sigma (%) | hand (%) | ratio to hand | 95 % interval of sigma (%) |
|------------------------|-----------|----------|---------------|----------------------------|
| 40 samples, extracted  | 0.03065   | 0.03188  | 0.96          | 0.0251 to 0.0394           |
| 300 samples, extracted | 0.03313   | 0.03188  | 1.04          | 0.0307 to 0.0360           |
| 300 samples, schematic | 0.03561   | 0.03324  | 1.07          | 0.0330 to 0.0387           |

Every hand value lies inside the interval of its run, and half or twice the hand value (0.0159 % or 0.0638 % extracted) lies far outside each interval, so the check catches a factor of 2. The spread of the single capacitors agrees as well, 0.1560 fF for C1 against 0.1486 fF and 0.3162 fF for Co against 0.2972 fF. A draw shared by the four Co units would have given 0.594 fF for Co. The means of the extracted runs lie within two standard errors of zero (0.0048 % for 40 samples, 0.0019 % for 300), and the row value of -0.0976 % is close to the 3 sigma of 0.0956 % expected for the extracted array.

### 6.4 Run time

The 40 samples of `cap_ratio_random` add 40 ngspice runs to the spec check of `signoff run`. In two runs of `signoff run -j 2 signoff/primitives.toml` they took 0.32 s and 0.36 s each, 12.8 s and 14.4 s of processor time, and 7.2 s and 8.1 s from the first start to the last end on two cores. The whole spec check took 55.1 s and 58.7 s in those runs, and 36.9 s and 45.4 s in two runs of a scratch copy of the configuration without the row. That difference is larger than the bench's own time because the other benches ran slower under the load of the shared machine. The deck of sample 1, run alone by `ngspice -b`, took 0.23 s to 0.29 s in three runs.
