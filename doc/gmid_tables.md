<!-- ---------------------------------------------------------------------------
     gmid_tables.md : gm/Id tables of the 1.8 V devices
---------------------------------------------------------------------------- -->

# gm/Id tables

The OTA and bias devices are sized from gm/Id tables of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`. `model/gmid.tcl` (plain Tcl) writes the tables from ngspice DC sweeps at the locked corners of `signoff/primitives.limits.toml` and reads them back with linear interpolation. The tables are committed in `model/gmid/` and are generated files, so they are changed only by `make gmid-tables`.

## 1 Sweep conditions

Each device is swept under the conditions below. The five lengths sit side by side in one deck, so one ngspice run covers one device at one corner.

| item | value |
|---|---|
| library | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, as loaded by `signoff` |
| width, fingers | 5 um, 1 |
| lengths | 0.15, 0.25, 0.5, 1, 2 um |
| \|Vgs\| | 0 to 1.8 V in 20 mV steps (91 points) |
| \|Vds\| | 0.9 V |
| source, body | both at the rail (0 V, the pfet drain and gate driven negative) |
| simulator | ngspice 45, `ngbehavior=hsa`, `ng_nomodcheck`, one thread, one folder per run |

The device figures are read from the instance vectors `@m.xN.msky130_fd_pr__nfet_01v8[id]`, `[gm]`, `[gds]`, `[cgg]` and `[vdsat]` (and the pfet equivalents) during the DC sweep.

The four locked corners map onto three tables per device, as listed below. The corners `ff_hot_high` and `ff_hot_low` differ only in vdd, which a sweep at fixed Vds does not see, so both read the one table `ff_hot`. Resistor and capacitor corners do not enter a fet table.

| corner | process | temperature | table |
|---|---|---|---|
| `tt` | tt | 27 C | `DEVICE_tt.tbl` |
| `ss_cold_low` | ss | -40 C | `DEVICE_ss_cold_low.tbl` |
| `ff_hot_high` | ff | 125 C | `DEVICE_ff_hot.tbl` |
| `ff_hot_low` | ff | 125 C | `DEVICE_ff_hot.tbl` |

`DEVICE` is `nfet_01v8` or `pfet_01v8`. A test holds the corner list of `model/gmid.tcl` against the corners of `signoff/primitives.limits.toml`.

## 2 Table format

A table starts with comment lines (`#`) that give the model, the command line that generated it, the library and process section with `PDK_ROOT`, the temperature, the corners it serves and the sweep conditions. The column line follows, then one row per length and Vgs point, lengths rising and Vgs rising within each length. Every column is listed below. Pfet values are magnitudes.

| column | quantity | unit |
|---|---|---|
| `l` | drawn length | um |
| `vgs` | \|Vgs\| | V |
| `gm_id` | gm/Id | 1/V |
| `id_w` | \|Id\|/W | A/um |
| `gm_gds` | intrinsic gain gm/gds | V/V |
| `cgg_w` | Cgg/W | F/um |
| `vdsat` | \|Vdsat\| | V |

The values are printed to five significant digits. Id/W and Cgg/W are taken at W = 5 um. The binned models change with width, so a device far from 5 um should be confirmed by its own simulation.

## 3 Lookup

The procedures are listed below. `KEY` is `vgs`, `gm_id` or `id_w`, and `FIELD` is `vgs` or any column from `gm_id` to `vdsat`.

| procedure | returns |
|---|---|
| `gmid::lookup DEVICE CORNER L KEY VALUE FIELD` | FIELD at KEY = VALUE and length L |
| `gmid::least DEVICE CORNERS L KEY VALUE FIELD` | `{corner value}` of the corner with the least FIELD; the first listed wins a tie |
| `gmid::load DEVICE CORNER` | the parsed table, `{lengths vgs data}` |

The lookup is linear along the key between table points, then linear in L between the two neighbouring lengths. A table point is returned exactly. By `vgs` the whole sweep can be used. By `gm_id` only the top of the sweep is used, from the highest Vgs down to the point where gm/Id stops falling strictly. Below that point gm/Id is flat to the printed digits in weak inversion, and the pfet curves dip and rise again in deep subthreshold (near \|Vgs\| = 0.9 V at tt, l = 2 um), so one value would have several answers. By `id_w` the top of the sweep is used in the same way, down to the point where Id/W stops rising strictly.

A lookup stops with an error that names the input for an unknown device or corner (for example `nokit`), a missing table file, an unknown key or field, an L or VALUE outside the table, and any garbled table line. The table is checked whole when it is first read: every value must be a finite number, every length must have the same rising Vgs points, and the lengths must rise.

The highest gm/Id that a `gm_id` lookup accepts is given below for each table and length (1/V).

| table | 0.15 um | 0.25 um | 0.5 um | 1 um | 2 um |
|---|---|---|---|---|---|
| `nfet_01v8_tt` | 24.4 | 26.2 | 27.0 | 27.4 | 26.9 |
| `nfet_01v8_ss_cold_low` | 31.5 | 33.9 | 34.8 | 35.3 | 34.6 |
| `nfet_01v8_ff_hot` | 18.4 | 19.7 | 20.3 | 20.6 | 20.1 |
| `pfet_01v8_tt` | 15.3 | 29.2 | 30.5 | 30.1 | 17.6 |
| `pfet_01v8_ss_cold_low` | 19.7 | 20.1 | 21.6 | 21.4 | 22.3 |
| `pfet_01v8_ff_hot` | 11.7 | 21.8 | 23.0 | 22.7 | 23.9 |

## 4 Figures at gm/Id = 15

The committed tables give the values below at gm/Id = 15 1/V and L = 0.5 um, read with `gmid::lookup DEVICE CORNER 0.5 gm_id 15 FIELD`.

| device | corner | \|Vgs\| (V) | Id/W (uA/um) | gm/gds | Cgg/W (fF/um) | \|Vdsat\| (V) |
|---|---|---|---|---|---|---|
| nfet | tt | 0.711 | 3.01 | 130 | 2.53 | 0.104 |
| nfet | ss_cold_low | 0.793 | 4.68 | 141 | 2.69 | 0.098 |
| nfet | ff_hot | 0.590 | 1.34 | 116 | 2.31 | 0.103 |
| pfet | tt | 1.019 | 0.538 | 135 | 2.29 | 0.099 |
| pfet | ss_cold_low | 1.197 | 1.07 | 142 | 2.60 | 0.114 |
| pfet | ff_hot | 0.678 | 0.0711 | 127 | 1.67 | 0.070 |

## 5 Regeneration

`make gmid-tables` runs `tclsh model/gmid.tcl generate build/gmid`. It writes one deck per device and table into its own folder under `build/gmid` (with the `.spiceinit` that the kit needs), runs at most three ngspice processes at a time, and rewrites the six tables in `model/gmid/`. On this machine the six runs took 14 s in all, and a second run gave byte-identical tables. The target is not part of CI, because the tables are committed.

The generator writes no table unless all six runs have passed. It stops on a non-zero ngspice exit, an error line in the listing, a listing without its closing `end of sweep` line, a missing sweep file, a wrong column or point count, a Vgs point off the grid, a value that is not a finite number, and a zero or negative Id or gds.

## 6 Checks

`tests/test_gmid.tcl` is part of `make test` and takes about 6 s, nearly all of it one ngspice run. It checks the lookup on a small hand-written table (a point returned exactly, linear values between two gm/Id points, between two Id/W points and between two lengths, points just outside in Vgs, gm/Id, Id/W and L, an unknown key, a missing table, and the names `nokit` for device and corner), garbled tables (a word, a NaN, a short line, lengths on different Vgs points, gm/Id that does not fall and Id/W that does not rise at the end of the sweep), `gmid::least` with the lower value in either corner and the corners in both orders, the generator's handling of a sweep file with a NaN, a missing value or no file, the corner list against the locked corners, and that all eight device and corner pairs load from the committed tables.

The committed tt tables are also compared with a second simulation. One nfet and one pfet of the table size (W = 5 um, L = 0.5 um, \|Vds\| = 0.9 V, tt, 27 C) are run in a separate deck at the table point and 5 mV either side. Id is read from the drain source and gm from the central difference, not from the device vectors that the tables are built from. The test fails beyond 0.5 % in Id/W or 2 % in gm/Id. The figures below are from `tclsh tests/all.tcl test_gmid.tcl`.

| device | \|Vgs\| (V) | Id/W, second run (A/um) | Id/W, table (A/um) | gm/Id, second run (1/V) | gm/Id, table (1/V) |
|---|---|---|---|---|---|
| nfet | 0.70 | 2.539e-6 | 2.539e-6 | 15.64 | 15.68 (-0.29 %) |
| pfet | 0.90 | 7.477e-8 | 7.477e-8 | 17.29 | 17.28 (+0.08 %) |

The ss and ff tables have no second simulation of their own. They come from the same deck with only the process section and temperature changed.
