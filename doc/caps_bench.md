# caps bench: capacitance ratio of the MIM array sample

## 1 Design

The sample `caps_14` is a `caparray` of ten by ten micrometre `sky130_fd_pr__cap_mim_m3_1` units in the ratio 1:4. The five units sit on a 3 x 3 grid with capacitor A in the centre and the four B units around it, so both centroids fall on the centre of the array. One ring of dummy units surrounds the grid, and the cell measures 66.24 um by 98.20 um. Its ports are listed below, in the order of the schematic.

| port | plate | layer of the terminal |
|---|---|---|
| `ta` | top of A (1 unit) | metal4 trunk, left |
| `ba` | bottom of A | metal3 trunk, right |
| `tb` | top of B (4 units) | metal4 trunk, left |
| `bb` | bottom of B | metal3 trunk, right |
| `shield` | shield lines, shield trunks and both plates of the 20 dummies | metal4 trunk, left |

The figure is `caps.ratio_err_pct`, the error of the extracted B/A ratio from 4, which the stretch row `cap_ratio` of `signoff/primitives.limits.toml` limits to plus or minus 0.05 %.

## 2 Method

The deck `benches/caps.sp` holds two instances of `caps_14`. Every plate sits on one DC level of half the supply, which is ramped from 0 V over 1 us in a transient run before the AC run. In the first instance a 1 V AC source drives `ba`, and in the second it drives `bb`. All other plates and the shield stay on the DC level, and each top plate is held there through its own 0 V source. At 1 MHz the current in the source of `ta` (first instance) and of `tb` (second instance) gives the capacitance from that top plate to its own bottom plate alone, as C = |I| / (2 pi f x 1 V). Coupling to the shield, to the other capacitor and to the substrate returns through other sources and is not counted.

The deck prints three figures.

| figure | meaning | unit |
|---|---|---|
| `c1_ff` | capacitance of A, `ta` to `ba` | fF |
| `c4_ff` | capacitance of B, `tb` to `bb` | fF |
| `ratio_err_pct` | (c4 / (4 c1) - 1) x 100 | % |
| `c1_142_ff` | capacitance of C1 in `caps_142`, `t1` to `b1` | fF |
| `b1_to_sum_af` | coupling from C1's bottom plate `b1` to the summing node `to` in `caps_142` | aF |
| `vo_to_t1_af` | coupling from `vo` (`bo`) to C1's top plate `t1` in `caps_142` | aF |

## 3 Results

The figures below were printed by `signoff sim signoff/primitives.toml caps` on the extracted netlist of `caps_14` (Magic, parasitics `c`), at every corner of `signoff/primitives.limits.toml`. The same figures were first taken with a scratch copy of that configuration before the cells joined it, and `signoff run signoff/primitives.toml` judges the row at -2.648e-6 % (ff_hot_high).

| corner | MIM parameters | c1_ff | c4_ff | ratio_err_pct |
|---|---|---|---|---|
| `tt` | cap nominal | 214.891 | 859.565 | -2.3e-6 |
| `ss_cold_low` | cap high | 242.907 | 971.628 | -2.1e-6 |
| `ff_hot_high` | cap low | 188.810 | 755.238 | -2.6e-6 |
| `ff_hot_low` | cap high | 242.907 | 971.628 | -2.1e-6 |

The `cap_ratio` row is met at every corner, with its worst value at `ff_hot_high`. The ratio holds because every unit has the same stubs, and because the wiring capacitance that Magic extracts between a capacitor's plates is 8.84618 fF for A and 35.3847 fF for B, four times as much to the last printed digit. The remaining error of a few 1e-6 % comes from that rounding in the netlist.

## 4 Hand calculation

The simulation loads `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice`, where the unit is a single capacitor of `sw_cap_mim_ca*wc*lc` with `wc = w+sw_cap_mim_dw*1e6` and `lc = l+sw_cap_mim_dw*1e6`, w and l in micrometres. The parameters come from `combined/continuous/parameters_cap_nom.spice` at `tt` (`sw_cap_mim_ca` = 2e-15 F/um2, `sw_cap_mim_dw` = 1.5e-7 m) and from `parameters_cap_high.spice` and `parameters_cap_low.spice` at the other corners, with `corner_factor` = 1. The model has no perimeter term.

The hand values for one 10 x 10 um unit are set against the simulated `c1_ff` in the table below. The schematic figures were printed by `signoff sim caps --schematic` on the same configuration.

| corner | ca (fF/um2) | dw (um) | hand, ca (w + dw)(l + dw) (fF) | schematic c1_ff | extracted c1_ff |
|---|---|---|---|---|---|
| `tt` | 2.00 | 0.150 | 206.045 | 206.045 | 214.891 |
| `ss_cold_low`, `ff_hot_low` | 2.23 | 0.245 | 234.061 | 234.061 | 242.907 |
| `ff_hot_high` | 1.78 | 0.055 | 179.963 | 179.963 | 188.810 |

The schematic matches the hand calculation exactly. The extracted value is higher by 8.846 fF at every corner, which is the wiring capacitance `ba` to `ta` in the extracted netlist. Most of it is Magic's metal4-to-metal3 area term (84.03 aF/um2 in the kit's technology file) under the 9.61 x 9.61 um metal4 top plate, 7.76 fF, and the rest is fringe. In silicon the capm plate lies between these two metals, so this term is likely an overestimate by the extractor. It does not change the ratio, because it grows with the unit count.

## 5 Integrator array

The sample `caps_142` uses units of 15.66 x 15.66 um, which give 0.500 pF each by the same formula at `tt` (2 fF/um2 x 15.81 um x 15.81 um). It holds C1, Co and Cn as 1, 4 and 2 units with 18 dummies and measures 97.74 um by 142.50 um. Both samples pass DRC (Magic full rules and the kit's KLayout deck), LVS and PEX in `signoff run signoff/primitives.toml`.

## 6 Coupling onto C1

In the integrator, charge coupled from C1's bottom plate straight onto the summing node, or from `vo` onto C1's top plate while it is joined to the summing node, adds to the gain like a change of C1 or Co. Two more pairs of instances in `benches/caps.sp` drive `b1` and `bo` of `caps_142` with 1 V AC and read the current in `to` and in `t1`, with every other plate and the shield held on the DC level. The figures printed by `signoff sim signoff/primitives.toml caps` on the extracted netlist are listed below, with the limit that the settling budget allows for coupling onto C1 (0.29 fF, 0.057 % of gain).

| figure | extracted, every corner | schematic | budget |
|---|---|---|---|
| `c1_142_ff` | 521.19 fF at tt | 499.91 fF at tt | |
| `b1_to_sum_af` | 97.78 aF | 0 | 290 aF |
| `vo_to_t1_af` | 97.78 aF | 0 | 290 aF |

Each coupling equals the single coupling capacitor of 9.778e-17 F that the extracted netlist `build/signoff/primitives/netlists/caps_142.spice` holds between those nets, so the simulation and the netlist agree. The shield slots keep the leads of C1 apart from those of Co and Cn, and 97.78 aF is 0.020 % of C1.

The same netlist holds larger couplings between like plates of neighbouring units, 1.434 fF from `t1` to `to` and 1.779 fF from `b1` to `bo`, across the 1.2 um gaps between the plates of the centre unit and its Co neighbours. Neither moves charge onto the summing node in this integrator. In p2 `t1` and `to` are joined through S5, and in p1 both sit near `vicm`. `b1` and `bo` are both driven from low impedances (the input or a reference, and the OTA's output). They load `vo` and the references, which the settle bench will see.
