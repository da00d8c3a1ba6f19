# TowPixel Layout Kit

TowPixel Layout Kit is a Magic primitive library in Tcl for SKY130, and the high-dynamic-range pixel tile that will be built from it. The pixel is a time-to-saturation (TS) pixel that works from 1.62 V to 1.98 V. Every layout is drawn from Tcl source by Magic, and the `signoff` command judges what is built against the locked specification in `signoff/pixel.limits.toml`.

This release has the first primitives, which are nfet and pfet current mirrors and substrate and n-well guard rings. The pixel, its comparator, the column bias and the 2x2 tile are not built yet. `signoff/pending` lists everything that is not built or not met.

## Set-up

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), Magic, netgen, ngspice, KLayout, tclsh and make, and the `signoff` command.

| Command | What it does |
|---|---|
| `make` | Draws every swept primitive into `build/layout/`, one `.mag` and one `.spice` for each cell |
| `make test` | Runs the Tcl tests, then `signoff run` on `signoff/primitives.toml` and `signoff/pixel.toml` |

`signoff` is a required tool. Its last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which is not signed off either. `make test` fails on `SIGNOFF FAIL` and `SIGNOFF ERROR`. The test runner ends with the line `N passed, N failed`.

CI runs `bash .ci/run`, which installs the system packages it uses, prints `signoff/pending` and runs `make` and `make test`.

## Drawing a primitive

Each primitive is a Tcl proc in the namespace `prim`, run by Magic in batch with the kit's magicrc. Each call writes exactly one cell to `FOLDER/NAME.mag` and its subcircuit to `FOLDER/NAME.spice`. The netlist is written from the parameters, never from the drawn shapes, so LVS compares two independent descriptions. Every port is labelled on met1 in the cell.

```tcl
source layout/prims.tcl
prim::mirror -name my_sink -device nfet_01v8 -w 1 -l 2 -fingers 2 -ratios {1 1 1 1} -folder build/mine
prim::substrate_ring -name my_ring -inner {0 0 14 14} -width 0.34 -folder build/mine
```

Run such a script with `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc SCRIPT.tcl`. Lengths are in um on the 0.005 um grid.

### Mirror

`prim::mirror` draws a diode-connected reference and its outputs in one row with a shared gate. The sources are strapped to the guard ring, which is also the body tap. A shorted dummy gate stands at each end of the row. The reference drains tie to the gate bar below the row, and each device has its own met1 track above the row.

| Parameter | Default | Meaning | Limit |
|---|---|---|---|
| `-name` | required | cell name | lower case letters, digits and underscores |
| `-device` | `nfet_01v8` | `nfet_01v8` or `pfet_01v8` | |
| `-w` | required | width of one finger, um | 0.42 or more |
| `-l` | required | gate length, um | 0.15 or more |
| `-fingers` | 2 | fingers of the reference | even, 2 or more |
| `-ratios` | `{1}` | output currents as whole multiples of the reference | at least one, each 1 or more |
| `-ring` | 0.17 | width of the guard ring, um | 0.17 or more |
| `-ring_size` | tight | width and height of the ring's opening, um | at least what the row needs |
| `-folder` | `build/layout` | output folder | must exist |

Output k has `fingers` times its ratio fingers. Each device has an even number of fingers, so that every drain lies between two fingers of its own device and the row shares its sources.

| Port | nfet mirror | pfet mirror |
|---|---|---|
| `IREF` | reference drain and shared gate | reference drain and shared gate |
| `OUT1` to `OUTn` | output drains | output drains |
| rail | `VSS`, sources, substrate ring and dummy gates | `VDD`, sources, n-well ring and dummy gates |

### Guard rings

`prim::substrate_ring` draws a closed p+ tap ring and `prim::nwell_ring` a closed n+ tap ring in n-well, around a given inner box. The n-well of an n-well ring covers its opening too. Each ring carries li and a met1 strap over its whole length.

| Parameter | Default | Meaning | Limit |
|---|---|---|---|
| `-name` | required | cell name | lower case letters, digits and underscores |
| `-inner` | required | opening as `{x1 y1 x2 y2}`, um | 0.79 or more on each side |
| `-width` | 0.17 | ring width, um | 0.17 or more |
| `-folder` | `build/layout` | output folder | must exist |

| Port | Substrate ring | N-well ring |
|---|---|---|
| rail | `VSS` | `VDD` |

A proc refuses an illegal parameter with an error that names the cell and the limit, and then writes no file.

## The sweep

`layout/sweep.tcl` draws the cells that `signoff/primitives.toml` signs off. Each must pass drc, lvs and pex there, and each mirror output has a row for its ratio error at tt, ss and ff, -40 °C and 85 °C, 1.62 V and 1.98 V.

| Cell | Proc | Parameters |
|---|---|---|
| `nmirror_min` | mirror | nfet_01v8, W 0.42, L 0.15, 2 fingers, ratios 1 |
| `nmirror_multi` | mirror | nfet_01v8, W 1, L 0.5, 4 fingers, ratios 1 2 |
| `nmirror_sink` | mirror | nfet_01v8, W 1, L 2, 2 fingers, ratios 1 1 1 1, ring 0.5 |
| `nmirror_wide` | mirror | nfet_01v8, W 5, L 0.15, 2 fingers, ratios 1 4 |
| `pmirror_min` | mirror | pfet_01v8, W 0.42, L 0.15, 2 fingers, ratios 1 |
| `pmirror_multi` | mirror | pfet_01v8, W 1, L 0.5, 4 fingers, ratios 1 2 |
| `pmirror_load` | mirror | pfet_01v8, W 2, L 1, 2 fingers, ratios 3 1, ring 0.34 in a 20 x 6 opening |
| `pmirror_odd` | mirror | pfet_01v8, W 0.655, L 0.185, 6 fingers, ratios 1, ring 0.175 |
| `subring_min`, `nwring_min` | rings | opening 0.79 x 0.79, width 0.17 |
| `subring_wide`, `nwring_wide` | rings | opening 5 x 3, width 0.5 |
| `subring_pixel`, `nwring_pixel` | rings | opening 14 x 14, width 0.34 |
| `subring_odd`, `nwring_odd` | rings | opening 1.235 x 2.005, width 0.175 |

The mirror bench `benches/mirror.sp` holds every output at the voltage of its reference, so the ratio error at equal drain voltage is a check of the drawn ratio. Its limit is ±1 %. `tests/test_mirror_ratio.tcl` runs the same bench on the extracted netlists of `nmirror_multi` and `pmirror_load` at tt, 27 °C, and compares each output current with the hand figure from the drawn fingers (2 and 3 times the reference) within 2 %.

The same bench gives the spread of each ratio over 40 mismatch samples at tt, ss and ff. These rows are stretch rows for the datasheet, so they gate nothing. Each limit is the Pelgrom bound `gm/I · Avt · sqrt(1/A_ref + 1/A_out)` with the weak-inversion `gm/I` of 29.7 /V (n = 1.3 at 27 °C) and the kit's Vth constants of 3.36 mV·um (nfet_01v8) and 5.86 mV·um (pfet_01v8). The figures below are the worst corner of the run of `signoff run signoff/primitives.toml` on the commit that added them.

| Cell | Output | Sigma of the ratio error | Bound |
|---|---|---|---|
| `nmirror_min` | OUT1 | 69.7 % | 40 % |
| `nmirror_multi` | OUT1, OUT2 | 5.8 %, 4.7 % | 10 %, 9 % |
| `nmirror_sink` | OUT1 to OUT4 | 4.6 % to 5.1 % | 8 % |
| `nmirror_wide` | OUT1, OUT2 | 9.5 %, 6.6 % | 12 %, 10 % |
| `pmirror_min` | OUT1 | 17.1 % | 70 % |
| `pmirror_multi` | OUT1, OUT2 | 4.8 %, 4.2 % | 18 %, 16 % |
| `pmirror_load` | OUT1, OUT2 | 4.1 %, 4.4 % | 11 %, 13 % |
| `pmirror_odd` | OUT1 | 9.1 % | 29 % |

A sample's mismatch follows its place in the deck, so a change of the bench moves these figures by about the spread of a 40-sample sigma, about 11 %.

`nmirror_min` misses its bound by 1.7 times. The kit's nfet_01v8 model bin for W 0.42 um and L 0.15 um adds voff mismatch of 7 mV·um and toxe mismatch to the Vth term of 3.356 mV·um. For one finger that is 28 mV of voff spread against 13.4 mV of Vth spread. The Vth constant alone therefore understates the spread of minimum nfets. Size matched nfets from a mismatch run, never from that constant.

signoff's lvs fails a cell whose schematic holds no device, and a guard ring is only wires. The eight ring cells therefore stand on `signoff/pending` with a reason that starts with `tool:`, and `layout/checks/ring_net.tcl` stands in. It extracts a ring with Magic and passes only when the ring is one net, its port, with no device.

```sh
tclsh layout/checks/ring_net.tcl build/layout/subring_min.mag VSS
```

## Layout of the repository

| Folder | What it holds |
|---|---|
| `layout/prims/` | primitive procs |
| `layout/checks/` | the project's own layout checks |
| `layout/cells/` | pixel cells, not built yet |
| `xschem/` | schematics, not built yet |
| `benches/` | testbenches for signoff |
| `model/` | the pixel model, not built yet |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | Tcl tests, with `cases/` for inputs of the project, `fixtures/` for files from elsewhere and `faults/` for deliberate-bug patches |
| `doc/` | the design review table |
