# wigsettle-cells

wigsettle-cells is a library of Magic Tcl layout generators for switched-capacitor front ends on SKY130A, and the blocks built from them. The generators draw matched devices from the kit's own layers (an interdigitated current mirror and p+ and n-well guard rings so far; a common-centroid pair, a MIM capacitor array, a transmission gate and a bootstrapped switch follow), and each call returns its terminals and bounding box. The blocks to come are a single-ended SC integrator, whose folded-cascode OTA is sized by a two-phase settling model, and a four-channel analog input mux. Every layout is built from source, checked for DRC and LVS against a schematic written apart from it, extracted, and simulated on the extracted netlist at the locked corners.

## 1 Tools

The project needs the tools below on PATH. `.ci/run` installs the Debian packages where a command is missing, and stops with a message where `signoff` or the PDK is missing.

| tool | use | source |
|---|---|---|
| `signoff` | sign-off: DRC, LVS, PEX, LEF, benches against the specification, faults | installed on the chip machine, not a Debian package |
| Magic 8.3 | generators, ring check, extraction | chip machine, or Debian `magic` |
| Netgen | LVS, driven by `signoff` | chip machine, or Debian `netgen-lvs` |
| ngspice | benches | chip machine, or Debian `ngspice` |
| tclsh 8.6, tcllib | tests, scripts | Debian `tcl`, `tcllib` |
| sky130A PDK | models, rules, Magic technology | `$PDK_ROOT` (default `/opt/pdk`) |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and no release is cut while that list holds a row.

## 2 Use

The two set-up commands are listed below.

| command | action |
|---|---|
| `make` | builds every layout (`build/mag`, `build/gds`, `build/lef`) from the generators |
| `make check` | `make`, `make test` and `make signoff`, which is what `.ci/run` calls |

The other targets are `make test` (unit tests and the ring check tests, ending with `N passed, N failed`), `make check-rings` (ring continuity of every sample layout), `make signoff` (`signoff run signoff/primitives.toml`), `make bench-generators` (seconds and peak memory to draw the sample cells) and `make study-summing-node` (charge lost through the off summing-node switches, `doc/summing_node_study.md`).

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
| `samples/` | sample cells of the generators and their schematics |
| `benches/` | ngspice decks (`mirror.sp`) and studies |
| `signoff/` | `signoff` configurations, locked limits and the pending list |
| `tools/` | Magic batch wrapper, ring check, generator benchmark |
| `tests/` | test runner, cases, fault patches |
| `doc/` | design review table and reports |
