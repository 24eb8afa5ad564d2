<!-- ---------------------------------------------------------------------------
     res_bench.md : resistance of the polyres samples
---------------------------------------------------------------------------- -->

# Poly resistor samples and resistance bench

## 1 Design

The `polyres` generator draws `sky130_fd_pr__res_xhigh_po` (2 kOhm/sq) or `sky130_fd_pr__res_high_po` (325 Ohm/sq) as a row of equal vertical segments. Each segment is a p+ poly body (Magic layer `uhrpoly` or `xhrpoly`) with a 2.16 um `xpc` head at each end, which is the least head length of the kit's deck (licon.1c + li.5). Metal1 covers every head, and the segments are joined in metal1 at alternate ends, so that they are in series from `a` to `b`. The dummies at each end have metal1 from head to head and out to the ring, so that both their ends sit on the bulk net. A p+ guard ring on the bulk net is drawn by `wigsettle::guard` 0.50 um from every body and head, which is above the 0.48 um of poly.9. The parameters are listed below.

| parameter  | meaning                                                  | default |
|------------|----------------------------------------------------------|---------|
| `kind`     | `res_xhigh_po` or `res_high_po`                          |         |
| `w`        | segment width, um: 0.35, 0.69, 1.41, 2.85 or 5.73        |         |
| `l`        | segment length as extracted, um, at least 0.51           |         |
| `segments` | segments in series                                       | 1       |
| `dummies`  | dummy segments at each end                               | 1       |
| `a`, `b`   | nets of the two ends                                     | `a`, `b`|
| `bulk`     | net of the ring and the dummies                          | `vss`   |
| `ring`     | ring width, um                                           | 0.34    |

Magic's `sky130A.tech` extracts a segment as the fixed-width subcircuit of its width, with the drawn body length plus 0.16 um as `l` and no `w`. A segment of W = 1.41 um and L = 10 um therefore has a body of 9.84 um and is extracted as the line below.

    X1 b a vss sky130_fd_pr__res_xhigh_po_1p41 l=10

The generator refuses any other width. The deck would extract one as the generic device with its own w, but its DRC section notes that these resistors need discrete widths, and the kit's own resistor cells use only these five. `l` must leave a body of at least 0.35 um (P+ poly.1a), which makes the least `l` 0.51 um. The `signoff` LVS compares such a device with a schematic line of either form, `sky130_fd_pr__res_xhigh_po_1p41 l=10` or `sky130_fd_pr__res_xhigh_po w=1.41 l=10`, and reports a difference in size, as a schematic with l=9 against the drawn 10 showed.

The four samples of `signoff/primitives.toml` are listed below. Their ports are `a`, `b` and `vss`, in that order.

| sample        | call                                                                 | size (LEF), um  |
|---------------|----------------------------------------------------------------------|-----------------|
| `res_xhigh_1` | `polyres kind res_xhigh_po w 1.41 l 10 segments 1`                   | 6.91 x 15.84    |
| `res_xhigh_4` | `polyres kind res_xhigh_po w 0.69 l 8 segments 4`                    | 8.32 x 13.84    |
| `res_high_2`  | `polyres kind res_high_po w 0.69 l 4 segments 2`                     | 5.94 x 9.84     |
| `res_high_3`  | `polyres kind res_high_po w 2.85 l 6 segments 3 dummies 2 ring 0.5`  | 24.95 x 12.16   |

`res_xhigh_1` is the resistor of the constant-gm bias cell. All four pass DRC (Magic full rules and the kit's KLayout deck), LVS with device sizes, PEX and LEF in `signoff run signoff/primitives.toml`, `make check-rings` and `make check-resistors`.

The `signoff` LVS merges segments in series into one resistor of their summed length and drops dummies whose three terminals are on one net, as `signoff help drawn` documents. It therefore judges the merged resistance, which is electrically the same as that of the segments. By the hand calculation of Section 4 at `tt`, four 0.69/8 um segments of `res_xhigh_po` give 100.936 kOhm and two 0.69/16 um segments give 100.941 kOhm, because each segment adds two heads and loses the model's 0.0592 um of length. A schematic of two 16 um segments therefore matches `res_xhigh_4` in LVS, and so does one with a dummy left out.

The segments are judged by `make check-resistors` (`tools/check_resistors.tcl`, run by `make test`). It compares the resistor bodies of the extracted netlist of each sample and of `cgm_bias` (`build/extracted/CELL.spice` from `signoff extract`) with those of its schematic, by device type, w and l, dummies included. Both forms of a schematic line are read. The two lists must hold the same number of bodies, and every extracted body must pair with a schematic body of the same type whose w and l lie within 0.0025 um of its own, which is half the 5 nm grid that the generator snaps to. Any other difference fails the cell, as do a missing or empty netlist, a resistor line that cannot be read, and an extracted netlist without a resistor. The schematics below are cases of `tests/test_resistors.tcl`, and each fails against the extracted `res_xhigh_4`.

| schematic of `res_xhigh_4`          | difference reported                                              |
|-------------------------------------|------------------------------------------------------------------|
| two 16 um segments, same total      | 6 bodies against 4, four of l = 8 against two of l = 16          |
| one dummy left out                  | 6 bodies against 5, one of l = 8 left over                       |
| `XR3` 1 % longer (l = 8.08)         | one body of l = 8 against one of l = 8.08                        |
| `XR2` of the next width (1.41 um)   | one body of w = 0.69 against one of w = 1.41                     |

The segment that the check pairs in `res_xhigh_4` is 25.234 kOhm by the hand calculation of Section 4 at `tt` (25049.8 Ohm of body and 184.1 Ohm of heads), and a quarter of the extracted 100.84 kOhm lies 0.095 % below it.

Four calls at the limits of the table passed DRC and LVS in a scratch `signoff` configuration that is not part of the repository. They are listed below.

| kind           | w, um | l, um | segments | dummies |
|----------------|-------|-------|----------|---------|
| `res_xhigh_po` | 0.35  | 0.51  | 3        | 1       |
| `res_high_po`  | 5.73  | 0.51  | 2        | 1       |
| `res_high_po`  | 0.35  | 20    | 1        | 0       |
| `res_xhigh_po` | 5.73  | 3     | 2        | 2       |

## 2 Method

The deck `benches/res.sp` holds one extracted instance of each sample. The `a` end of each sits at `{vdd}` and the `b` end 0.1 V below it, while the ring and `vss` are at ground, which is how the bias cell's resistor hangs from its supply. One operating point gives the four figures below, each the voltage across the sample divided by the current in its source.

| figure           | sample        | unit |
|------------------|---------------|------|
| `r_xhigh_1_kohm` | `res_xhigh_1` | kOhm |
| `r_xhigh_4_kohm` | `res_xhigh_4` | kOhm |
| `r_high_2_kohm`  | `res_high_2`  | kOhm |
| `r_high_3_kohm`  | `res_high_3`  | kOhm |

Each figure has a stretch row of its own in `signoff/primitives.toml` (`res_xhigh_1`, `res_xhigh_4`, `res_high_2`, `res_high_3`) with no bound, so `signoff run` runs the deck, prints the figures and records them at every corner, and they gate nothing. The cells are extracted with parasitics `c`, so the metal between the segments adds no resistance to the netlist.

## 3 Results

The figures below were printed by `signoff sim signoff/primitives.toml res` on the extracted netlists at each locked corner. The schematic run (`--schematic`) gave the same `res_high_po` figures to all printed digits and `res_xhigh_po` figures up to 0.005 % higher. That difference comes from the substrate term of the model, which reads the voltage at terminal `r1`, and Magic lists the two ends of the extracted device in the other order.

| corner        | resistor parameters | temperature | r_xhigh_1_kohm | r_xhigh_4_kohm | r_high_2_kohm | r_high_3_kohm |
|---------------|---------------------|-------------|----------------|----------------|---------------|---------------|
| `tt`          | nominal             | 27 C        | 14.805         | 100.84         | 4.8192        | 2.4799        |
| `ss_cold_low` | high                | -40 C       | 17.021         | 115.94         | 5.2642        | 2.7388        |
| `ff_hot_high` | low                 | 125 C       | 12.566         | 85.615         | 4.4038        | 2.2419        |
| `ff_hot_low`  | high                | 125 C       | 16.998         | 115.82         | 5.8460        | 2.9794        |

## 4 Hand calculation

The models are the subcircuits `sky130_fd_pr__res_xhigh_po` and `sky130_fd_pr__res_high_po` of `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice`, which the fixed-width subcircuits of `combined/rescap/sky130_fd_pr__model__res.model.spice` call with their own w. The sheet resistance `rs` and the head factor `sw_poly_head_res` come from `combined/continuous/parameters_res_nom.spice`, `parameters_res_high.spice` and `parameters_res_low.spice`, and `sw_polycd` from `parameters_fet_tt.spice`, `_ss` and `_ff`. The values used are listed below.

| quantity                    | nominal | high  | low   |
|-----------------------------|---------|-------|-------|
| `res_xhigh_po` rs, Ohm/sq   | 2000    | 2300  | 1700  |
| `res_high_po` rs, Ohm/sq    | 325     | 370   | 277   |
| `sw_poly_head_res`          | 1.000   | 1.125 | 0.875 |

`sw_polycd` is 0 at `tt`, 5.5e-9 at `ss` and -5.5e-9 at `ff`.

For `res_xhigh_po` (w >= 0.69 um) one segment is two heads and a body, with weff = w - 0.056 um.

    R = 2 x 188.2 x sw_poly_head_res / (weff + 1.41) + rs x (l - 0.0592) / weff

The model adds 2 x `sw_polycd` to weff without the factor of 1e6 that converts it to micrometres, so the process corner moves weff by 1e-8 um and has no visible effect.

For `res_high_po` one segment is a single head resistor, which the model holds for both ends, and a body, with weff = w - 0.001 um + 2e6 x `sw_polycd` (0.011 um at `ss`, -0.011 um at `ff`).

    R = 345.8312 x sw_poly_head_res / (weff + 0.1558) + rs x (l + 0.247) / weff

At w = 0.69 um and nominal parameters the `res_high_po` head term is 409.4 Ohm, and it is 115.1 Ohm at w = 2.85 um.

The temperature terms sit on `.model` cards. The `res_high_po` body has tc1 = 0.514e-3 and tc2 = 0.122e-5 about 30 C, and its head has none. The `res_xhigh_po` head card has tc1 = -4.3e-4 and tc2 = -1.3e-5 about 25 C, and these take effect. The body card has tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about 25 C, but ngspice-45 ignores it, because the body is a resistor whose value is an expression of its own voltage (Section 5).

The hand values are compared with the extracted figures below, per sample and corner. "Sheet and head" uses the resistor parameters of the corner and no temperature term. "With temperature" adds the terms that ngspice-45 applies. Body and head are given for one segment in Ohm, the totals in kOhm for the whole sample.

| sample        | corner        | body, Ohm | heads, Ohm | sheet and head | with temperature | extracted | difference |
|---------------|---------------|-----------|------------|----------------|------------------|-----------|------------|
| `res_xhigh_1` | `tt`          | 14683.6   | 136.2      | 14.820         | 14.820           | 14.805    | -0.096 %   |
| `res_xhigh_1` | `ss_cold_low` | 16886.1   | 153.2      | 17.039         | 17.035           | 17.021    | -0.086 %   |
| `res_xhigh_1` | `ff_hot_high` | 12481.1   | 119.2      | 12.600         | 12.580           | 12.566    | -0.105 %   |
| `res_xhigh_1` | `ff_hot_low`  | 16886.1   | 153.2      | 17.039         | 17.013           | 16.998    | -0.086 %   |
| `res_xhigh_4` | `tt`          | 25049.8   | 184.1      | 100.94         | 100.94           | 100.84    | -0.092 %   |
| `res_xhigh_4` | `ss_cold_low` | 28807.3   | 207.2      | 116.06         | 116.04           | 115.94    | -0.083 %   |
| `res_xhigh_4` | `ff_hot_high` | 21292.4   | 161.1      | 85.814         | 85.703           | 85.615    | -0.102 %   |
| `res_xhigh_4` | `ff_hot_low`  | 28807.3   | 207.2      | 116.06         | 115.91           | 115.82    | -0.083 %   |
| `res_high_2`  | `tt`          | 2003.3    | 409.4      | 4.8253         | 4.8192           | 4.8192    | 0.000 %    |
| `res_high_2`  | `ss_cold_low` | 2244.8    | 454.6      | 5.3989         | 5.2642           | 5.2642    | 0.000 %    |
| `res_high_2`  | `ff_hot_high` | 1735.1    | 362.9      | 4.1961         | 4.4038           | 4.4038    | 0.000 %    |
| `res_high_2`  | `ff_hot_low`  | 2317.7    | 466.6      | 5.5686         | 5.8460           | 5.8460    | 0.000 %    |
| `res_high_3`  | `tt`          | 712.6     | 115.1      | 2.4832         | 2.4799           | 2.4799    | 0.000 %    |
| `res_high_3`  | `ss_cold_low` | 808.2     | 129.0      | 2.8116         | 2.7388           | 2.7388    | 0.000 %    |
| `res_high_3`  | `ff_hot_high` | 609.7     | 101.1      | 2.1324         | 2.2419           | 2.2419    | 0.000 %    |
| `res_high_3`  | `ff_hot_low`  | 814.4     | 130.0      | 2.8332         | 2.9794           | 2.9794    | 0.000 %    |

The `res_high_po` figures equal the hand values with temperature to the printed digits. The `res_xhigh_po` figures lie 0.08 % to 0.11 % below them. Nearly all of this is the substrate term of the model, which lowers the body by 0.096 % when its `r1` end is 1.8 V above the substrate, as in this bench. The voltage coefficient at 0.1 V across the sample accounts for about 0.001 %. The body of the bias resistor sits near the supply in the same way, so the bias cell will see this term too.

## 5 Temperature hazard

In ngspice-45 the combined library's `res_xhigh_po` body keeps its value without a temperature coefficient at every temperature, and only its heads follow temperature. The `res_xhigh_po` figures therefore differ between the corners almost only through the resistor corner. `ss_cold_low` and `ff_hot_low` both use the high resistor parameters and the same 1.62 V, and their figures differ by 0.13 % for `res_xhigh_1` and 0.10 % for `res_xhigh_4`, which is the heads' temperature term alone. `tt` (nominal) and `ff_hot_high` (low) differ from them by the sheet resistance and the head factor. The `res_high_po` figures follow both the resistor corner and temperature, and `ss_cold_low` and `ff_hot_low` differ by 9 % to 11 % there.

With the body card applied, the hand calculation gives the `res_xhigh_po` values below. They are not what `signoff` simulates, and they show the size of the missing term.

| sample        | `tt`   | `ss_cold_low` | `ff_hot_high` | `ff_hot_low` |
|---------------|--------|---------------|---------------|--------------|
| `res_xhigh_1` | 14.747 | 20.104        | 10.021        | 13.045       |
| `res_xhigh_4` | 100.44 | 136.97        | 68.243        | 88.836       |

At the high parameters the `res_xhigh_1` value spans 20.10 kOhm at -40 C to 13.05 kOhm at 125 C with the body card, against 17.02 and 17.00 kOhm in the bench.

## 6 Run time

One corner of the deck is a single operating point of four extracted cells. The `tt` deck that `signoff run` wrote took 0.22 s to 0.24 s in three runs of `ngspice -b`, and `signoff sim signoff/primitives.toml res` ran the four corners in 4.9 s of wall time.
