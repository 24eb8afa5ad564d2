<!-- ---------------------------------------------------------------------------
     mirror_bench.md : ratio error and output compliance of mirror_n14
---------------------------------------------------------------------------- -->

# mirror_n14 ratio and compliance bench

## 1 Design

The mirror_n14 sample is a 1:4 current mirror of `sky130_fd_pr__nfet_01v8` with W = 2 um and L = 1 um a finger, drawn by `mirror type sky130_fd_pr__nfet_01v8 w 2.0 l 1.0 ratio {1 4} gate g source vss drains {da db}`. The reference side has 2 fingers and the output side 8. Each unit is two fingers around one drain, and the row runs dummy, B, B, A, B, B, dummy, so the reference unit sits in the middle. Every source column goes down to a metal1 bus below the row, and the p+ guard ring on `vss` is strapped to that bus. The ports are listed below in the order of `samples/mirror_n14.spice`.

| port  | function                                      |
|-------|-----------------------------------------------|
| `vss` | sources, dummies, p+ ring and substrate       |
| `g`   | gates of all ten active fingers               |
| `da`  | reference drain (2 fingers)                   |
| `db`  | output drain (8 fingers)                      |

Row `mirror_ratio` of `signoff/primitives.limits.toml` asks for a ratio error between -1 % and 1 % at every corner, with both drains at the same voltage. `signoff/primitives.toml` extracts this cell with parasitics `rc`, so the wire resistance of the layout is in the netlist that the row judges. The output compliance, the drain range over which the ratio error stays within 1 %, is printed as well and is judged by no row.

## 2 Method

The deck `benches/mirror.sp` drives the extracted cell as a diode-connected mirror from an ideal reference. Its conditions are listed below.

| item                        | setting                                                                                    |
|-----------------------------|--------------------------------------------------------------------------------------------|
| supply                      | `{vdd}` from signoff, ramped from 0 V over 1 us in the transient, DC in the sweeps         |
| reference                   | ideal 20 uA from `vdd` into `da`, ramped with the supply, read by `Vref`                   |
| gate                        | `g` tied to `da` at the instance                                                           |
| output drain                | `Ecopy` copies v(da), and `Vout` lies between the copy and `db`, so v(db) = v(da) - Vout   |
| equal drains                | transient of 3 us with 10 ns steps and Vout = 0, values taken at 2.9 us                    |
| sweep down                  | DC sweep of Vout from 0 in 5 mV steps until v(db) reaches 0.1 V                            |
| sweep up                    | DC sweep of Vout from 0 in 5 mV steps until v(db) reaches the supply                       |

The figures are listed below. The ratio error at any point is i(Vout) / (4 x i(Vref)) - 1, in percent.

| figure                | definition                                                                   | judged by              |
|-----------------------|------------------------------------------------------------------------------|------------------------|
| `ratio_err_pct`       | ratio error at equal drains, from the transient                              | row `mirror_ratio`     |
| `compliance_low_v`    | v(db) at the first crossing of -1 % in the sweep down                        | none                   |
| `compliance_high_v`   | v(db) at the first crossing of +1 % in the sweep up                          | none                   |
| `compliance_width_mv` | `compliance_high_v` less `compliance_low_v`                                  | none                   |
| `slope_pct_per_v`     | ratio error at v(da) + 20 mV less that at v(da) - 20 mV, over 40 mV          | none                   |

The deck also prints `i_ref`, `i_out`, `v_gate` (v(da) at equal drains), `v_supply`, and the two errors used for the slope (`err_below_pct`, `err_above_pct`). Both sweeps start at equal drains, so the first crossing in each is the edge next to the operating point, whatever the curve does further out. An edge that is not crossed inside its sweep fails its measure, and the lines that use the edge then fail, which voids the run. The row `mirror_ratio` then has no value at that corner and fails, so no edge is ever printed from outside the sweep. This was checked with a scratch deck whose sweep down stopped 50 mV below v(da). `signoff run build/scratch/prim_short.toml --only spec -j 2` ended in SIGNOFF FAIL with `mirror_ratio: 4 of 4 runs gave no value`.

The bench does not test start-up of a bias loop, because the reference is an ideal current source. The supply ramp only brings that source up with it. Every run log carries the ngspice notes `dc value used for op instead of transient time=0 value` for `Vdd` and `Iref`, which belong to the DC values added for the sweeps. The initial transient solution in the log still has `vdd` at 0 V, and `ratio_err_pct` is the same at every corner as with the deck before the sweeps were added.

## 3 Results

The figures below were printed by `signoff run -j 2 -v signoff/primitives.toml` on the extracted netlist (parasitics `rc`), at each corner of `signoff/primitives.limits.toml`, and read from `build/signoff/primitives/spec/mirror/CORNER/run.log`.

| corner      | process, vdd, temp | v_gate (mV) | ratio_err_pct | compliance_low_v | compliance_high_v | compliance_width_mv | slope_pct_per_v |
|-------------|--------------------|-------------|---------------|------------------|-------------------|---------------------|-----------------|
| tt          | tt, 1.80 V, 27 C   | 785.49      | 0.1041        | 0.6650           | 0.8955            | 230.5               | 8.568           |
| ss_cold_low | ss, 1.62 V, -40 C  | 826.94      | 0.1217        | 0.7033           | 0.9330            | 229.7               | 8.602           |
| ff_hot_high | ff, 1.98 V, 125 C  | 739.53      | 0.0886        | 0.6281           | 0.8481            | 220.0               | 8.978           |
| ff_hot_low  | ff, 1.62 V, 125 C  | 739.53      | 0.0886        | 0.6281           | 0.8481            | 220.0               | 8.978           |

Row `mirror_ratio` is met at 0.1217 % (ss_cold_low) against 1 %. The compliance range reaches 106 mV to 124 mV either side of the gate voltage at every corner, because the ratio error moves 8.6 % to 9.0 % per volt of drain difference. The range shifts with v_gate, so the drain range that holds 1 % at all four corners is only 0.7033 V to 0.8481 V (145 mV). The two ff corners agree to every digit, because the supply reaches the mirror only through the ideal reference and the extracted wire resistance does not follow the `res` setting of the corner.

The curve is not a straight line far from the operating point. A scratch copy of the schematic deck at tt with three more measures gave the ratio errors below.

| v(db) (V) | ratio error (%) |
|-----------|-----------------|
| 0.7       | -0.759          |
| 0.9       | 0.940           |
| 1.2       | 3.052           |

At 1.2 V the error is 3.05 %, against 3.56 % from the slope at the operating point.

## 4 Wire resistance

The same deck was run on the schematic and on the layout extracted with parasitics `c`, the latter through `build/scratch/prim_c.toml`, a copy of `signoff/primitives.toml` with `parasitics = "c"` for mirror_n14. The figures are listed below.

| netlist             | corner      | ratio_err_pct | compliance_low_v | compliance_high_v | slope_pct_per_v |
|---------------------|-------------|---------------|------------------|-------------------|-----------------|
| layout, `rc`        | tt          | 0.1041        | 0.6650           | 0.8955            | 8.568           |
| layout, `c`         | tt          | 0             | 0.6748           | 0.9078            | 8.579           |
| schematic           | tt          | 0             | 0.6748           | 0.9078            | 8.579           |
| layout, `rc`        | ss_cold_low | 0.1217        | 0.7033           | 0.9330            | 8.602           |
| layout, `c`         | ss_cold_low | 0             | 0.7153           | 0.9471            | 8.618           |
| schematic           | ss_cold_low | 0             | 0.7153           | 0.9471            | 8.618           |
| layout, `rc`        | ff_hot_high | 0.0886        | 0.6281           | 0.8481            | 8.978           |
| layout, `c`         | ff_hot_high | 0             | 0.6355           | 0.8583            | 8.984           |
| schematic           | ff_hot_high | 0             | 0.6355           | 0.8583            | 8.984           |

With `c` the layout reads exactly as its schematic, because every finger has the same size and junction areas and capacitance cannot move a DC ratio. All of the error at equal drains comes from wire resistance, which also moves the compliance range down by 7 mV to 14 mV.

The extracted netlist holds 502 wiring resistors: 433 on `vss`, 52 on `g`, 14 on `db` and 3 on `da`. To find which of them matter, scratch copies of the `rc` netlist were run with one group of resistors set to 0.1 mOhm. The ratio errors at equal drains are listed below in percent.

| resistors kept        | tt       | ss_cold_low | ff_hot_high |
|-----------------------|----------|-------------|-------------|
| all                   | 0.1041   | 0.1217      | 0.0886      |
| `vss` only            | 0.1044   | 0.1218      | 0.0892      |
| all but `vss`         | -0.0006  | -0.0006     | -0.0006     |

The source bus is therefore the whole of the figure that the row judges. The drain wiring contributes -0.0006 %, and the gate wiring carries no DC current. In a circuit the source bus is the smaller term, since 10 mV to 14 mV of drain difference moves the ratio as much as the whole bus does.

The `rc` extraction costs time but not much. Three runs each of `signoff sim` for the mirror bench at the four corners took 3.6 s to 3.9 s with `rc` and 2.0 s to 2.3 s with `c`, most of the difference being the resistance extraction. The deck alone at tt took 0.53 s to 0.60 s on the `rc` netlist and 0.71 s to 0.84 s on the `c` netlist in three runs each, so the simulation time is within the spread of a shared machine.

## 5 Hand check

With the reference current and so the gate voltage fixed, a change of v(db) changes only the output current, which is shared equally by eight fingers. The slope of the ratio error is then

    d(ratio error) / d v(db) = 8 gds / (4 x 2 Id) = gds / Id

where gds and Id belong to one output finger at v(db) = v(da). In percent per volt it is 100 gds / Id. A scratch deck held one `sky130_fd_pr__nfet_01v8` with w = 2 and l = 1 (um, because the kit's libraries set `scale=1.0u`) with gate and drain on an ideal source at the `v_gate` of the schematic run, and source and body at 0 V. It used the model includes of the signoff deck at the same corner, ran an operating point, and read `@m.x1.msky130_fd_pr__nfet_01v8[id]` and `[gds]`. The comparison is listed below.

| corner      | Vgs = Vds (mV) | Id (uA) | gds (uS) | hand gds / Id (%/V) | bench, schematic (%/V) | bench, layout `rc` (%/V) | schematic / hand |
|-------------|----------------|---------|----------|---------------------|------------------------|--------------------------|------------------|
| tt          | 784.53         | 10.000  | 0.8612   | 8.612               | 8.579                  | 8.568                    | 0.996            |
| ss_cold_low | 825.98         | 10.009  | 0.8750   | 8.743               | 8.618                  | 8.602                    | 0.986            |
| ff_hot_high | 738.56         | 10.023  | 0.8933   | 8.912               | 8.984                  | 8.978                    | 1.008            |

The bench agrees with the model within 1.4 %. The bench takes a difference over 40 mV, while the hand value is the derivative at the point. A factor of 2 would read 4.3 %/V or 17.2 %/V at tt, and a swapped sense would give a negative slope. The width of the compliance range follows too, since 2 % / 8.579 %/V is 233.1 mV against the 232.98 mV of the schematic run at tt.

## 6 Runs

Every figure of this report was made by one of the runs listed below.

| figures                                | command                                                                                                                      | corners             | wall time          |
|----------------------------------------|------------------------------------------------------------------------------------------------------------------------------|---------------------|--------------------|
| Section 3, row verdict                 | `signoff run -j 2 -v signoff/primitives.toml`                                                                                | all four            | 69.2 s, whole configuration (spec check 52 s) |
| Section 4, layout `rc`                 | `signoff sim signoff/primitives.toml mirror --corner tt,ss_cold_low,ff_hot_high,ff_hot_low -j 2 --out build/scratch/all_rc`   | all four            | 5.3 s              |
| Section 4, layout `c`                  | `signoff sim build/scratch/prim_c.toml mirror --corner tt,ss_cold_low,ff_hot_high,ff_hot_low -j 2 --out build/scratch/all_c`  | all four            | 2.3 s              |
| Sections 4 and 5, schematic            | `signoff sim signoff/primitives.toml mirror --schematic --corner tt,ss_cold_low,ff_hot_high,ff_hot_low -j 2 --out build/scratch/all_sch` | all four | 1.6 s              |
| Section 3, points on the curve         | `ngspice -b run.sp` on a copy of `build/scratch/all_sch/spec/mirror/tt/` with three more measures                             | tt                  |                    |
| Section 4, resistor groups             | `ngspice -b run.sp` on copies of `build/scratch/all_rc/spec/mirror/CORNER/` with edited `cells.spice`                         | tt, ss_cold_low, ff_hot_high |           |
| Section 4, extraction cost             | `signoff sim signoff/primitives.toml mirror -j 2` and the same with `build/scratch/prim_c.toml`, three runs each             | all four            | 3.6 s to 3.9 s, 2.0 s to 2.3 s |
| Section 5, hand values                 | `ngspice -b build/scratch/hand/gds_CORNER.sp`                                                                                | tt, ss_cold_low, ff_hot_high, ff_hot_low |   |
| Section 2, missing edge                | `signoff run build/scratch/prim_short.toml --only spec -j 2`                                                                 | all four            | 34.1 s             |

The signed-off deck alone, run by `ngspice -b` in `build/signoff/primitives/spec/mirror/CORNER/`, took 0.65 s to 1.18 s a corner in three runs at each corner. The deck before the sweeps were added took 0.52 s to 0.92 s at tt and ss_cold_low, and `signoff sim` over the four corners took 3.7 s with it against 4.9 s and 5.5 s with the present deck. The hand deck at ff_hot_low gave the values of ff_hot_high. Wall times vary with the load of the shared machine, which explains the spread between runs of the same command.

## 7 Left open

Start-up was not tested. The reference is an ideal current source, so a bias loop that fails to start would not show here. That needs the bias cell, which is not drawn yet.

Mismatch was not sampled, because row `mirror_ratio` has no samples. The random ratio error of the ten fingers is not in these figures.

Only mirror_n14 and a 20 uA reference were run. The samples mirror_n12 and mirror_p11 have no bench. At another current the gate voltage, and with it the compliance range, moves.

The compliance figures are printed and judged by no row. A plain mirror of this size holds 1 % only within about 110 mV either side of its gate voltage, so a user whose drains differ by more needs a cascode or a longer device.

Only the four locked corners were run.
