# wigsettle-cells

wigsettle-cells is a library of Magic Tcl layout generators for switched-capacitor front ends on SKY130A, and the blocks built from them. The generators draw matched devices from the kit's own layers (an interdigitated current mirror, a common-centroid differential pair, a common-centroid MIM capacitor array, a transmission gate with a half-size dummy, a row of MOS decoupling fingers, a p+ poly resistor of segments in series, and p+ and n-well guard rings; a bootstrapped switch follows), and each call returns its terminals and bounding box. The blocks to come are a single-ended SC integrator, whose folded-cascode OTA is sized by a two-phase settling model, and a four-channel analog input mux. The settling model (`model/settle.tcl`, plain Tcl) is written and checked against ngspice in all nine evolutions of the reference analysis (`doc/settling_model.md`). Every layout is built from source, checked for DRC and LVS against a schematic written apart from it, and extracted. Ten of the nineteen sample cells are also simulated on their extracted netlists at the locked corners, by the benches of `signoff/primitives.toml`: `mirror_n14`, `pair_p44`, `caps_14`, `caps_142`, `tgate_small`, `tgate_large` and the four `polyres` samples. The other samples are drawn, checked and extracted only.

## 1 Tools

The project needs the tools below on PATH. `.ci/run` installs the Debian packages where a command is missing, and stops with a message where `signoff` or the PDK is missing.

| tool | use | source |
|---|---|---|
| `signoff` | sign-off: DRC, LVS, PEX, LEF, benches against the specification, faults | installed on the chip machine, not a Debian package |
| Magic 8.3 | generators, ring check, extraction | chip machine, or Debian `magic` |
| Netgen | LVS, driven by `signoff` | chip machine, or Debian `netgen-lvs` |
| ngspice | benches | chip machine, or Debian `ngspice` |
| tclsh 8.6 | tests, scripts | Debian `tcl` |
| sky130A PDK | models, rules, Magic technology | `$PDK_ROOT` (default `/opt/pdk`) |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and no release is cut while that list holds a row.

## 2 Use

The two set-up commands are listed below.

| command | action |
|---|---|
| `make` | builds every layout (`build/mag`, `build/gds`, `build/lef`) from the generators |
| `make check` | `make`, `make test` and `make signoff`, which is what `.ci/run` calls |

The other targets are listed below.

| target | action |
|---|---|
| `make test` | unit tests, the settling model against ngspice, the ring check tests, `make check-resistors` and `make check-bias-temperature`, ending with `N passed, N failed` |
| `make test-model` | the nine evolution cases of the settling model against ngspice, one line each; fails on a miss that `signoff/pending` does not list |
| `make check-rings` | ring continuity around every MOS device and poly resistor of every sample and block layout |
| `make check-resistors` | resistor bodies (type, w, l) of the extracted `polyres` samples and `cgm_bias` against their schematics, dummies included, within 2.5 nm (run by `make test`). Signoff's LVS merges series segments and drops shorted dummies, so it judges only the merged resistance (`doc/res_bench.md`) |
| `make check-bias-temperature` | extracted `cgm_bias` on the kit's `libs.tech/ngspice` library, whose resistor follows temperature, with the OTA tail taken as `Xtail` over `XP1` fingers times the branch current: the OTA gm at `ss_cold_low` held to the sizing's need, and OTA and bias current held within 400 uA at `ss_hot_high`, `sf_hot_high` and `ff_hot_high` (run by `make test`, `doc/cgm_bias_layout.md` Section 4) |
| `make signoff` | `signoff run` on `signoff/primitives.toml`, then on `signoff/integrator.toml` |
| `make bench-generators` | seconds and peak memory to draw the sample cells |
| `make bench-model` | time of one `settle::cycle` against one ngspice run of the same case |
| `make model-errors CASE=FILE` | fitted and compact eps_o, eps_g and eps_off of a case's OTA and loads |
| `make gmid-tables` | rewrites the gm/Id tables `model/gmid/*.tbl` from ngspice sweeps at the locked corners, `doc/gmid_tables.md` (outside CI) |
| `make ota-sizing` | tail and input devices of `fc_sre_cgm` from the gm/Id tables and the settling model, rewrites `doc/ota_sizing.md` (outside CI) |
| `make ota-sizing-check TAIL=N WIDTH=W` | one size of `fc_sre_cgm` (tail N x 4/1, input devices W/0.25) simulated at the locked corners beside the sizing's prediction (outside CI); it refuses the committed candidate, whose tail repeats the 10/1 finger of the redrawn bias cell, until the sizing models that finger |
| `make study-summing-node` | charge lost through the off summing-node switches, `doc/summing_node_study.md` |
| `make study-clamp` | pad clamp diode currents at ff, 125 C on the kit's `libs.tech/ngspice` library, `doc/design_review.rst` Section 2 |
| `make study-ota` | OTA candidates at the locked corners, on the bias stand-in and on `cgm_bias`, `doc/ota_study.md` (whose tables belong to the former bias cell) |
| `make study-ota-tran` | one candidate in the integrator's transient at `ss_cold_low`, fitted against the settling model, after `make study-ota`, `doc/ota_study.md` |
| `make study-bias` | `cgm_bias` start-up on both ramps over the grid of process, supply, temperature and resistor corner, on both kit libraries and with the chosen OTA attached, `BIAS_PARALLEL` runs at a time (3 unless set), `doc/bias_study.md` |
| `make study-bias-impedance` | impedance of `vbp_tail`, `vbn_casc` and `vbp_casc` at 20 MHz with and without the MOS decoupling, tt on `libs.tech/ngspice`, `doc/bias_study.md` |
| `make bias-mismatch` | branch current of `cgm_bias` over `RUNS` mismatch samples at tt (default 40, seeds 1 to `RUNS`), on `NETLIST` (default the extracted cell), `doc/bias_mismatch.md` (outside CI) |
| `make bias-mismatch-hand` | expected sigma of that current from the kit's mismatch constants and the loop's sensitivities, on the schematic (outside CI) |

`signoff/integrator.toml` lists `sc_integrator` and `fc_ota`, which are not drawn yet, so their rows stand in `signoff/pending` and its run ends in `SIGNOFF OPEN`. It also lists the drawn bias cell `cgm_bias` with its `bias` bench (`doc/cgm_bias_layout.md`). It already carries the fault `drop_sampling_jump`, which removes the sampling-phase jump from the model and must make `make test-model` fail.

A generator is called from Magic after `package require wigsettle`, with `lib/` on `auto_path`. The call below draws the 1:4 mirror sample.

```tcl
wigsettle::mirror type sky130_fd_pr__nfet_01v8 w 2.0 l 1.0 ratio {1 4} \
    gate g source vss drains {da db}
```

## 3 Layout

The repository is laid out as follows.

| folder | contents |
|---|---|
| `lib/` | generators and the rules table (`rules.tcl`) |
| `blocks/` | schematics of the blocks and the layout scripts of those drawn (`cgm_bias/cgm_bias.spice`, `cgm_bias/layout.tcl`) |
| `model/` | settling model (`settle.tcl`), its case runner (`cases.tcl`), the OTA sizing (`size.tcl`), and the gm/Id tables (`gmid/`) with their generator and lookup (`gmid.tcl`), plain Tcl |
| `samples/` | sample cells of the generators and their schematics |
| `benches/` | ngspice decks (`mirror.sp`, `pair.sp`, `caps.sp`, `caps_mismatch.sp`, `tgate.sp`, `res.sp`, `bias.sp`), the model's ideal integrator (`model/`) and studies |
| `signoff/` | `signoff` configurations, locked limits and the pending list |
| `tools/` | Magic batch wrapper, ring check, model case runner, sizing check, benchmarks |
| `tests/` | test runner, cases, fault patches |
| `doc/` | design review table and reports |

## 4 Generators

Every generator checks all of its parameters before it draws, and stops with an error that names the parameter. Sizes are checked against the least width and length of each device in the device table of `lib/wigsettle.tcl`, and a poly resistor's width against the widths listed there, rings against the least ring width of 0.29 um, and the nets of a call must differ. Every guard ring is drawn by `wigsettle::guard`, 0.34 um clear of what it encloses (0.50 um from a poly resistor). Every ring declares its net by a label on `space` at its lower-left corner, which names no node in extraction. `make check-rings` passes a device only when the ring around it declares one net and its own tap, li and metal reach a port of that net (or, for a net that is no port of the cell, a label of that net off the ring), because Magic joins every p+ tap through the substrate and neither LVS nor extraction sees an untied p+ ring. It also refuses an nfet or poly resistor on n-well, which its p+ ring cannot tie. The generators and their sample cells are listed below.

| generator | layout | sample cells |
|---|---|---|
| `mirror` | one row of two-finger units, ABBA for 1:1 and spread evenly for other ratios, shared source bus, dummy at each end, optional `fill` fingers at each side between the units and the dummies (gate on the mirror's gate, source and drain on its source), guard ring on the body net (a pfet's well on its source or a supply, an nfet's ring on the substrate net `vss`) | `mirror_n14`, `mirror_n12`, `mirror_p11` |
| `decap` | one row of MOS capacitor fingers, gate on one net, source, drain and body on the rail, guard ring on the rail | none; drawn in `cgm_bias` |
| `diffpair` | rows of two-finger units, ABBA over BAAB, a dummy row above and below and a dummy finger at each row end, tail bus, guard ring with the well tied to the tail or to a supply, tap strips between the rows where the pair is wider than the side rings reach (LU.2, LU.3) | `pair_p44`, `pair_p212`, `pair_p22`, `pair_n24` |
| `caparray` | common-centroid grid of `cap_mim_m3_1` units with a dummy ring, bottom plates on metal3, top plates on metal4, equal stubs per unit, shield lines between the leads of different capacitors | `caps_14`, `caps_142` |
| `tgate` | nfet and pfet rows in their own rings with shared metal2 tracks, each ending in a dummy of half the switch on the `b` side, drain and source shorted, gate on the opposite clock | `tgate_small`, `tgate_large` |
| `polyres` | `res_xhigh_po` or `res_high_po` segments of one of the five widths that Magic extracts, joined in series by metal1, dummies at each end on the bulk net, p+ guard ring on the bulk net (`doc/res_bench.md`) | `res_xhigh_1`, `res_xhigh_4`, `res_high_2`, `res_high_3` |
| `ring` | closed p+ tap ring in the substrate or n+ tap ring in an n-well, local interconnect and metal1 over its whole length | `ring_p_small`, `ring_p_large`, `ring_n_small`, `ring_n_large` |

The call below draws the pair sample of the size the OTA is expected to use, 16 fingers a side of 2.5/0.5 um in four rows, with its well tied to the tail.

```tcl
wigsettle::diffpair type sky130_fd_pr__pfet_01v8 w 2.5 l 0.5 fingers 16 rows 4 \
    tail tail gates {ga gb} drains {da db} well source
```

## 5 Settling model

The settling model is plain Tcl and needs no Magic. The call below fits the errors of equation (18) of the reference analysis for the plan's sizing point, over the model's default grid of input, DAC level, next-stage level and previous output. Voltages are in volts and every other value is in SI units.

```tcl
source model/settle.tcl
settle::errors {C 0.5e-12 V1 0.9 V2 0.4 Cp 0.2e-12 Cl 0.2e-12 Co 2e-12 Cn 1e-12 Vn2 0.4
                gm 0.6e-3 Io 80e-6 window_i 22e-9 window_s 22e-9}
```

It returns `eps_o` and `eps_g` of -0.072 % each, with `eps_off`, the fit residual and the count of grid points in each evolution. `settle::cycle` gives one cycle with every jump and phase, and `settle::compact` gives equations (19) and (20). The parameters, the testbench and the nine cases are described in `doc/settling_model.md`.
