# TowPixel Layout Kit

TowPixel Layout Kit is a Magic primitive library in Tcl for SKY130, and the high-dynamic-range pixel tile that will be built from it. The pixel is a time-to-saturation (TS) pixel that works from 1.62 V to 1.98 V. Every layout is drawn from Tcl source by Magic, and the `signoff` command judges what is built against the locked specification in `signoff/pixel.limits.toml`.

This release has the primitive library, the pixel model and the pixel's schematic. The library has nfet and pfet current mirrors, common-centroid differential pairs, res_xhigh_po resistor arrays, cap_mim_m3_1 capacitor arrays, substrate and n-well guard rings, a geometry check for pairs, mirrors and rings, and a stress testbench that gives every finger of the swept pairs and mirrors its drawn diffusion ends. The pixel model computes the dynamic range and handover SNR of the pixel from its parameters, and a budget script prints the plan budget from it. The pixel, its comparator, the column bias and the 2x2 tile are drawn in xschem. Nine testbenches measure the swing, INL, comparator offset, trip error, photodiode capacitance, read noise, dark current, the parameters of the pixel model, the transfer curve of both outputs over 30 ms frames from 0.5 fA to 100 pA, the lag after bright light, the reset error, the read-back of both outputs across the handover with the OUT2 reference and the droop of HOLD on the schematic, and the model turns the parameters into the dynamic range and handover SNR. Their layouts are not built yet. `signoff/pending` lists everything that is not built or not met.

## Set-up

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), Magic, netgen, ngspice, KLayout, xschem, tclsh and make, and the `signoff` command.

| Command | What it does |
|---|---|
| `make` | Draws every swept primitive into `build/layout/`, one `.mag` and one `.spice` for each cell, writes the stress testbenches into `build/stress/`, and has xschem write the netlists of the pixel cells into `build/xschem/` and of the testbenches into `build/benches/` |
| `make test` | Runs the Tcl tests, then `signoff run` on `signoff/primitives.toml` and `signoff/pixel.toml` |

`signoff` is a required tool. Its last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which is not signed off either. `make test` fails on `SIGNOFF FAIL` and `SIGNOFF ERROR`. The test runner ends with the line `N passed, N failed`.

CI runs `bash .ci/run`, which stops with a message when `PDK_ROOT` is not set, installs the system packages it uses, prints `signoff/pending` and runs `make` and `make test`.

## Drawing a primitive

Each primitive is a Tcl proc in the namespace `prim`, run by Magic in batch with the kit's magicrc. Each call writes exactly one cell to `FOLDER/NAME.mag` and its subcircuit to `FOLDER/NAME.spice`. The netlist is written from the parameters, never from the drawn shapes, so LVS compares two independent descriptions. Every port is labelled on metal in the cell, on met1 except for the MiM array.

```tcl
source layout/prims.tcl
prim::mirror -name my_sink -device nfet_01v8 -w 1 -l 2 -fingers 2 -ratios {1 1 1 1} -folder build/mine
prim::pair -name my_pair -device nfet_01v8_lvt -w 1 -l 1 -fingers 4 -folder build/mine
prim::res_array -name my_bias -w 0.35 -l 17 -segments 8 -folder build/mine
prim::mim_array -name my_hold -w 3.2 -l 3.2 -rows 2 -columns 2 -folder build/mine
prim::substrate_ring -name my_ring -inner {0 0 14 14} -width 0.34 -folder build/mine
```

Run such a script with `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc SCRIPT.tcl`. Lengths are in um on the 0.005 um grid.

The rules live once in the dict `prim::rules` in `layout/prims/common.tcl`, in um, each with the kit's rule name beside it, followed by the margins that the layout keeps over them. The procs read a rule in grid steps with `prim::rule NAME`, and after sourcing `layout/prims.tcl` you can read one the same way, or in um with `prim::rule_um NAME`. To widen a rule, set it in your own Magic session before you draw, for example `dict set prim::rules contact_gate_spacing 0.07`, and every offset derived from it follows. A rule off the 0.005 um grid stops the drawing with an error.

### Mirror

`prim::mirror` draws a diode-connected reference and its outputs in one row with a shared gate. With the default pattern `centroid`, every finger has a diffusion of its own with its source on the side away from the row's centre, and the fingers of each device stand in pairs about the centre. Every finger therefore sees the same diffusion ends, and every device has its centroid at the row's centre. A poly dummy on the field at each end, tied to the rail, gives the outer fingers the same poly neighbours as the inner ones. With `grouped`, the row is one diffusion with the reference first and a shorted dummy gate at each end. It is shorter, but the reference and the outputs then see different diffusion ends and different positions, which shows up as ratio error. The sources are strapped to the guard ring, which is also the body tap. The reference drains tie to the gate bar below the row, and each device has its own met1 track above the row.

| Parameter | Default | Meaning | Limit |
|---|---|---|---|
| `-name` | required | cell name | lower case letters, digits and underscores |
| `-device` | `nfet_01v8` | `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` or `pfet_01v8_lvt` | |
| `-w` | required | width of one finger, um | 0.42 or more |
| `-l` | required | gate length, um | 0.15 or more, 0.35 or more for `pfet_01v8_lvt` |
| `-fingers` | 2 | fingers of the reference | even, 2 or more |
| `-ratios` | `{1}` | output currents as whole multiples of the reference | at least one, each 1 or more |
| `-pattern` | `centroid` | `centroid` or `grouped` | |
| `-ring` | 0.17 | width of the guard ring, um | 0.17 or more |
| `-ring_size` | tight | width and height of the ring's opening, um | at least what the row needs |
| `-folder` | `build/layout` | output folder | must exist |

Output k has `fingers` times its ratio fingers. Each device has an even number of fingers, so that its fingers pair about the centre in `centroid`, and every drain lies between two fingers of its own device in `grouped`.

| Port | nfet mirror | pfet mirror |
|---|---|---|
| `IREF` | reference drain and shared gate | reference drain and shared gate |
| `OUT1` to `OUTn` | output drains | output drains |
| rail | `VSS`, sources, substrate ring and dummy gates | `VDD`, sources, n-well ring and dummy gates |

### Common-centroid pair

`prim::pair` draws a differential pair whose halves A and B are interleaved in two rows, the second holding B wherever the first holds A (`AB/BA` and `ABBA/BAAB`), or in one row as `ABBA`. In two rows the halves see the same diffusion ends and the same positions, so neither diffusion-end stress nor a gradient in x separates them, and the second row's gate and drain tracks stand in the opposite order to the first's, so that each half has one inner and one outer track of each kind. One row of `ABBA` puts half A at the diffusion ends, which `tests/test_stress.tcl` shows as an offset of about 1 mV. Each letter is a unit of two fingers that share their drain, so the sources of neighbouring units are shared and every drain lies inside its own unit. A dummy gate stands at each end of each row, tied to the rail, with its outer diffusion on the rail too. The gates of each unit join under the row and run down to the gate tracks, the drains run up to the drain tracks, and the sources run down to the source track. Every gate strap crosses both gate tracks and every drain strap crosses both drain tracks, so the two halves see the same wiring. In two rows the second row is the mirror image of the first, and li risers at the left end join the tracks of the two rows.

| Parameter | Default | Meaning | Limit |
|---|---|---|---|
| `-name` | required | cell name | lower case letters, digits and underscores |
| `-device` | `nfet_01v8` | `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` or `pfet_01v8_lvt` | |
| `-w` | required | width of one finger, um | 0.42 or more |
| `-l` | required | gate length, um | 0.15 or more, 0.35 or more for `pfet_01v8_lvt` |
| `-fingers` | 4 | fingers of each half | a multiple of 4 for `AB/BA` and `ABBA`, of 8 for `ABBA/BAAB` |
| `-pattern` | `AB/BA` | `AB/BA`, `ABBA/BAAB` or `ABBA` | |
| `-ring` | 0.17 | width of the guard ring, um | 0.17 or more |
| `-folder` | `build/layout` | output folder | must exist |

| Port | nfet pair | pfet pair |
|---|---|---|
| `GA`, `GB` | gates of halves A and B | gates of halves A and B |
| `DA`, `DB` | drains of halves A and B | drains of halves A and B |
| `S` | common source | common source |
| rail | `VSS`, substrate ring and dummy gates | `VDD`, n-well ring and dummy gates |

The cell carries two Magic properties for the geometry check. `centroid_halves` names the gate nets of the two halves and `guard_ring` names the kind of its ring. The mirror writes `guard_ring` too, and with `centroid` it writes `centroid_drains`, the drain nets of its devices.

### Resistor array

`prim::res_array` draws res_xhigh_po segments side by side, 0.21 um apart, joined in series by li at alternate ends. A dummy segment tied to the ring stands at each end, and a substrate tap ring surrounds the row.

| Parameter | Default | Meaning | Limit |
|---|---|---|---|
| `-name` | required | cell name | lower case letters, digits and underscores |
| `-w` | required | segment width, um | 0.35, 0.69, 1.41, 2.85 or 5.73 |
| `-l` | required | segment length L of the kit's model, um | 0.51 or more |
| `-segments` | 1 | segments in series | whole, 1 or more |
| `-dummies` | 1 | a dummy segment at each end | 0 or 1 |
| `-ring` | 0.17 | width of the guard ring, um | 0.17 or more |
| `-folder` | `build/layout` | output folder | must exist |

| Port | Meaning |
|---|---|
| `R1`, `R2` | ends of the series chain |
| `VSS` | substrate ring, resistor body terminal and dummies |

The least L is 0.51 um because at 0.50 um the drawn body is 0.34 um long, under the 0.35 um width rule of Magic's full DRC (P+ poly.1a).

### MiM array

`prim::mim_array` draws cap_mim_m3_1 units in rows and columns on one met3 bottom plate, with the top plates joined on met4. With `-dummies 1` a ring of dummy units surrounds the array, each with both plates tied to BOT. The netlist lists the active units only, because signoff's lvs drops shorted dummies. Keep unrelated met3 at least 1.34 um from the outer units.

| Parameter | Default | Meaning | Limit |
|---|---|---|---|
| `-name` | required | cell name | lower case letters, digits and underscores |
| `-w` | required | unit width, um | 2 to 30 |
| `-l` | required | unit length, um | 2 to 30 |
| `-rows` | 1 | rows of active units | whole, 1 or more |
| `-columns` | 1 | columns of active units | whole, 1 or more |
| `-dummies` | 0 | ring of dummy units | 0 or 1 |
| `-folder` | `build/layout` | output folder | must exist |

| Port | Layer | Meaning |
|---|---|---|
| `TOP` | met4 | top plates |
| `BOT` | met3 | bottom plate and dummies |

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

`layout/sweep.tcl` draws the cells that `signoff/primitives.toml` signs off. Each must pass drc, lvs and pex there. Each mirror output has a row for its ratio error and one for it with diffusion-end stress, each pair a row for its systematic offset, one for it with stress and one for its offset spread, each resistor array a row for its resistance and each MiM array a row for its capacitance.

| Cell | Proc | Parameters |
|---|---|---|
| `nmirror_min` | mirror | nfet_01v8, W 0.42, L 0.15, 2 fingers, ratios 1, every mirror centroid |
| `nmirror_multi` | mirror | nfet_01v8, W 1, L 0.5, 4 fingers, ratios 1 2 |
| `nmirror_sink` | mirror | nfet_01v8, W 1, L 2, 2 fingers, ratios 1 1 1 1, ring 0.5 |
| `nmirror_wide` | mirror | nfet_01v8, W 5, L 0.15, 2 fingers, ratios 1 4 |
| `pmirror_min` | mirror | pfet_01v8, W 0.42, L 0.15, 2 fingers, ratios 1 |
| `pmirror_multi` | mirror | pfet_01v8, W 1, L 0.5, 4 fingers, ratios 1 2 |
| `pmirror_load` | mirror | pfet_01v8, W 2, L 1, 2 fingers, ratios 3 1, ring 0.34 in a 24 x 6 opening |
| `pmirror_odd` | mirror | pfet_01v8, W 0.655, L 0.185, 6 fingers, ratios 1, ring 0.175 |
| `npair_min` | pair | nfet_01v8, W 0.42, L 0.15, 4 fingers a side, AB/BA |
| `npair_lvt` | pair | nfet_01v8_lvt, W 1, L 1, 4 fingers a side, AB/BA |
| `npair_grid` | pair | nfet_01v8_lvt, W 1, L 0.5, 8 fingers a side, ABBA/BAAB |
| `ppair_load` | pair | pfet_01v8, W 1, L 0.5, 4 fingers a side, AB/BA, ring 0.34 |
| `ppair_odd` | pair | pfet_01v8, W 0.655, L 0.185, 8 fingers a side, ABBA/BAAB, ring 0.175 |
| `res_min` | res_array | W 0.35, L 0.51, 1 segment |
| `res_bias` | res_array | W 0.35, L 17, 8 segments |
| `res_wide` | res_array | W 0.69, L 5, 4 segments |
| `res_odd` | res_array | W 1.41, L 2.345, 3 segments, no dummies, ring 0.175 |
| `mim_min` | mim_array | W 2, L 2, 1 by 1 |
| `mim_pixel` | mim_array | W 3.5, L 3.5, 1 by 1 |
| `mim_hold` | mim_array | W 3.2, L 3.2, 2 by 2 |
| `mim_matched` | mim_array | W 4, L 3, 2 by 3, dummy ring |
| `subring_min`, `nwring_min` | rings | opening 0.79 x 0.79, width 0.17 |
| `subring_wide`, `nwring_wide` | rings | opening 5 x 3, width 0.5 |
| `subring_pixel`, `nwring_pixel` | rings | opening 14 x 14, width 0.34 |
| `subring_odd`, `nwring_odd` | rings | opening 1.235 x 2.005, width 0.175 |

The mirror bench `benches/mirror.sp` holds every output at the voltage of its reference, so the ratio error at equal drain voltage is a check of the drawn ratio. Its limit is ±1 %. `tests/test_mirror_ratio.tcl` runs the same bench on the extracted netlists of `nmirror_multi` and `pmirror_load` at tt, 27 °C, and compares each output current with the hand figure from the drawn fingers (2 and 3 times the reference) within 2 %.

The same bench gives the spread of each ratio over 40 mismatch samples at tt, ss and ff. These rows are stretch rows for the datasheet, so they gate nothing. Each limit is the Pelgrom bound `gm/I · Avt · sqrt(1/A_ref + 1/A_out)` with the weak-inversion `gm/I` of 29.7 /V (n = 1.3 at 27 °C) and the kit's Vth constants of 3.36 mV·um (nfet_01v8) and 5.86 mV·um (pfet_01v8). The figures below are the worst corner of `signoff run signoff/primitives.toml` on commit 02e2696, with the centroid mirrors.

| Cell | Output | Sigma of the ratio error | Bound |
|---|---|---|---|
| `nmirror_min` | OUT1 | 95.2 % | 40 % |
| `nmirror_multi` | OUT1, OUT2 | 6.4 %, 4.4 % | 10 %, 9 % |
| `nmirror_sink` | OUT1 to OUT4 | 4.7 % to 5.3 % | 8 % |
| `nmirror_wide` | OUT1, OUT2 | 10.1 %, 7.4 % | 12 %, 10 % |
| `pmirror_min` | OUT1 | 19.7 % | 70 % |
| `pmirror_multi` | OUT1, OUT2 | 5.0 %, 4.4 % | 18 %, 16 % |
| `pmirror_load` | OUT1, OUT2 | 5.0 %, 6.6 % | 11 %, 13 % |
| `pmirror_odd` | OUT1 | 9.1 % | 29 % |

A sample's mismatch follows its place in the deck, so a change of the bench moves these figures by about the spread of a 40-sample sigma, about 11 %.

`nmirror_min` misses its bound by 2.4 times. The kit's nfet_01v8 model bin for W 0.42 um and L 0.15 um adds voff mismatch of 7 mV·um and toxe mismatch to the Vth term of 3.356 mV·um. For one finger that is 28 mV of voff spread against 13.4 mV of Vth spread. The Vth constant alone therefore understates the spread of minimum nfets. Size matched nfets from a mismatch run, never from that constant.

### Pair offset

The pair bench `benches/pair.sp` diode-connects each half and feeds both halves 0.5 uA, so the difference of the gate voltages is the input offset. A positive offset means that half A needs more gate drive. The systematic offset must stay within ±0.1 mV at tt, ss and ff, -40 °C and 85 °C, 1.62 V and 1.98 V. The spread rows take 40 mismatch samples at tt, ss and ff, and each limit is 1.25 times the Pelgrom figure `sqrt(2) · Avt / sqrt(n · W · L)` for n fingers a side, with the kit's Vth constants of 3.36 mV·um (nfet_01v8), 5.46 mV·um (nfet_01v8_lvt) and 5.86 mV·um (pfet_01v8). The figures below are the worst corner of `signoff run signoff/primitives.toml` on commit 02e2696, with the pairs in two complementary rows.

| Cell | Offset sigma | Pelgrom figure | Limit |
|---|---|---|---|
| `npair_min` | 43.98 mV | 9.47 mV | 11.8 mV, stretch row |
| `npair_lvt` | 3.66 mV | 3.86 mV | 4.8 mV |
| `npair_grid` | 4.09 mV | 3.86 mV | 4.8 mV |
| `ppair_load` | 6.18 mV | 5.86 mV | 7.3 mV |
| `ppair_odd` | 8.53 mV | 8.42 mV | 10.5 mV |

`npair_min` misses its figure by 4.6 times for the reason given for `nmirror_min` above, so its row is a stretch row. The lvt model has only the Vth term, and `npair_lvt` and `npair_grid` lie within 6 % of the Pelgrom figure, inside the spread of a 40-sample sigma. `tests/test_pair.tcl` compares the figure of `npair_lvt` and `ppair_load` with the Pelgrom figure within 35 %, and checks the sense and scale of the offset by feeding half A 10 % more current and comparing with the gate step of one half for the same current step.

### Diffusion-end stress

The kit's models carry the length-of-diffusion effect, which each finger's sa and sb switch on, but Magic's extraction writes neither, so the mirror and pair benches run without it. `make` runs `benches/stress/stress.tcl`. It extracts every swept pair and mirror with signoff and with Magic, measures each finger's distance from its gate to both ends of its diffusion in the drawn layout, gives each extracted finger its sa and sb, and writes `build/stress/pair.sp` and `build/stress/mirror.sp`. Each runs its bench twice, on the cells with sa and sb and on the cells as extracted, and prints the second run's figures with `_off` before the unit. The `_stress` rows of `signoff/primitives.toml` hold every offset and ratio row with the effect on, at the same corners. In `signoff run signoff/primitives.toml` on commit 02e2696 every `_stress` row is met, the worst offset is 3.8e-7 mV (`ppair_odd`) and the worst ratio error 4.5e-10 % (`nmirror_sink`), because every finger of a centroid mirror and both halves of a two-row pair see the same diffusion ends.

The figures below come from `tclsh tests/run.tcl tests/test_stress.tcl` on commit 02e2696, at tt, 27 °C, 1.8 V.

| Figure | Simulated | Hand or other figure |
|---|---|---|
| threshold shift of one nfet_01v8_lvt finger, W 1.5, L 1.5, sa 0.31, sb 0.8 | 6.945 mV | 6.947 mV from the kit's kvth0, wkvth0 and saref |
| offset of `npair_lvt` drawn in one row of ABBA, effect on | 0.954 mV, a listed miss | 0.000 mV with the effect off |
| OUT2 ratio error of `nmirror_wide` drawn grouped, effect on | 5.729 %, a listed miss | 0.000 % with the effect off |

The test also puts a gate source of 0.1 mV/um times each finger's distance from the row's centre in series with every finger, which a linear gradient of threshold would do.

| Cell | Centroid order | Grouped order | Hand figure for the grouped order |
|---|---|---|---|
| `nmirror_sink`, worst ratio error | 0.0166 % | 3.0758 % | 3.044 % for OUT4, gm/Id of 16.33 /V times the step between the centroids of OUT4 and the reference |
| `npair_lvt`, offset | 0.0000 mV | 0.2615 mV, the same fingers with half A on the left | 0.2660 mV, the step between the centroids of the halves |

`benches/stress/wiring.tcl` sums the extracted capacitance on each half's gate and drain nets and passes a pair whose halves differ by at most 5 % of their mean. It runs on the swept pairs in `build/extracted/` by default.

```sh
tclsh benches/stress/wiring.tcl
```

| Cell | Gate, A against B | Drain, A against B |
|---|---|---|
| `npair_min` | -2.87 % | -2.32 % |
| `npair_lvt` | -1.11 % | -1.33 % |
| `npair_grid` | -0.91 % | -1.03 % |
| `ppair_load` | -1.52 % | -1.67 % |
| `ppair_odd` | -1.54 % | -1.37 % |

Half A is the lighter side of every swept pair, so the comparator puts PD on GA. The remaining difference comes from the li risers at the left end, where GA's riser stands nearest the rows. `tests/test_stress.tcl` applies `tests/faults/pair_tracks_unswapped.patch` to a copy, which keeps the first row's track order in the second row, and the check fails the copy's `npair_grid` with -20.28 % on the gates and +21.33 % on the drains.

### Resistor and MiM figures

The resistor bench `benches/resistor.sp` applies 0.1 V across each array at 27 °C. Its limits come from the kit's body and head terms at 1.7 kohm/sq (ff) and 2.3 kohm/sq (ss), with 3 % margin. The MiM bench `benches/mim.sp` drives TOP at 1 MHz and reads the current into BOT. Its limits run from the cap_mim_m3_1 model at low capacitance less 2 % to the model at high capacitance plus 10 %. The figures are from `signoff run signoff/primitives.toml` on commit ef16ea5.

| Cell | tt | ss | ff | Limits |
|---|---|---|---|---|
| `res_min` | 3.548 kohm | 4.075 kohm | 3.022 kohm | 2.93 to 4.2 kohm |
| `res_bias` | 1001 kohm | 1152 kohm | 851.2 kohm | 825 to 1187 kohm |
| `res_wide` | 63.08 kohm | 72.52 kohm | 53.64 kohm | 52 to 74.7 kohm |
| `res_odd` | 10.54 kohm | 12.11 kohm | 8.967 kohm | 8.69 to 12.48 kohm |
| `mim_min` | 9.68 fF | 11.68 fF | 7.96 fF | 7.3 to 12.4 fF |
| `mim_pixel` | 27.86 fF | 32.49 fF | 23.71 fF | 22 to 34.4 fF |
| `mim_hold` | 95.35 fF | 111.43 fF | 81.01 fF | 73.9 to 116.4 fF |
| `mim_matched` | 169.72 fF | 197.16 fF | 145.16 fF | 129.6 to 202.7 fF |

`tests/test_resistor.tcl` compares each extracted array at tt, 27 °C with the hand figure from the kit's effective length and width and two heads, within 10 %. The plain count × 2 kohm/sq × L/W reads 22 % low at W 0.35 um. `tests/test_mim.tcl` compares each array at tt with 2 fF/um² times the drawn area plus the perimeter term, within 5 %.

Magic's extraction with the kit's rules counts met4 over met3 coupling straight through the MiM top plate, which shields it, so each MiM figure reads high by 0.44 fF (`mim_min`) to 12.9 fF (`mim_matched`), 4.6 % to 8.2 %. The test lists this as a miss for each array. The +10 % of the upper limits covers it.

### Guard rings alone

signoff's lvs fails a cell whose schematic holds no device, and a guard ring is only wires. The eight ring cells therefore stand on `signoff/pending` with a reason that starts with `tool:`, and `layout/checks/ring_net.tcl` stands in. It extracts a ring with Magic and passes only when the ring is one net, its port, with no device.

```sh
tclsh layout/checks/ring_net.tcl build/layout/subring_min.mag VSS
```

## Geometry check

`layout/checks/geometry.tcl` checks the drawn geometry of the cells that carry its marks. You run it on one layout from the project's root.

```sh
tclsh layout/checks/geometry.tcl build/layout/npair_min.mag
```

It reads every cell in the layout's hierarchy and checks each marked cell with everything below it. Magic flattens and extracts each such cell in `build/checks/geometry/CELL/`, so a `guard_ring` mark on a block such as the comparator judges every device of the block, its pairs' and mirrors' too. A cell that holds a marked pair or mirror must carry a `guard_ring` mark itself, so a block without a mark fails instead of passing on its children's checks.

| Property | Value | What the check confirms |
|---|---|---|
| `centroid_halves` | the two gate nets, such as `GA GB` | The area-weighted centroids of the gates of the two halves differ by less than half the 0.005 um grid in x and in y |
| `centroid_drains` | the drain nets of a mirror, such as `IREF OUT1` | The centroid of the gates of each drain net's devices differs from the first net's by less than half the 0.005 um grid in x and in y |
| `guard_ring` | `substrate` or `nwell` | One connected piece of p+ tap (`substrate`) or n+ tap (`nwell`) closes off every device of the cell from the outside |

It prints each pair and mirror with its centroids in um, and each ring with its piece of tap and the devices that piece encloses. The last line is the result, and the exit status is 0 only on a pass.

| Last line | Meaning |
|---|---|
| `geometry: pass, 1 pair and 1 ring` | Every marked cell passed, and a cell with a marked mirror adds its count, as in `geometry: pass, 0 pairs, 1 mirror and 1 ring` |
| `geometry: FAIL, 1 failure in 0 pairs and 1 ring, the first: ...` | A pair, a mirror, a ring or an unmarked block failed, and the lines above name each failure |
| `geometry: FAIL ...` | The layout is missing or garbled, Magic stopped, a line was unparsed, or no cell carries a mark |

A device is a transistor gate or the body of a resistor, capacitor or diode. Tap that meets only at a corner counts as open. The ring check reads tap diffusion only, so a cut in the li or met1 strap over a closed tap passes it. The centroid check compares positions only, so halves of unequal area with one centroid pass it, and lvs is what catches unequal halves. Metal over the gates of one half is not judged here either, and the wiring check of the extraction (Diffusion-end stress above) covers the pairs' own tracks. Until the comparator exists, the ring check runs on the swept mirrors, pairs and resistor arrays. `tests/test_geometry.tcl` tests the check on pairs drawn by `tests/cases/geometry_pairs.tcl`, with halves A and B in both orders and each half moved by one grid step, and on grouped mirrors given the `centroid_drains` mark, which must fail. It also draws the layout review's case of a comparator without a mark, one `npair_min` in its ring with a bare nfet outside any ring and a met2 wire over one A gate, which fails for the missing mark and, with a `guard_ring` mark, for the nfet outside the ring, and a ring whose tap is cut and bridged only by li and met1, which fails.

## Faults

Each planted fault is a deliberate-bug patch in `tests/faults/`, which signoff applies to a copy of the project, rebuilds with `make`, and must see caught.

| Fault | Patch | Must fail |
|---|---|---|
| `resistor_spacing` | moves the last res_xhigh_po segment of every array 0.01 um towards its neighbour, 0.20 um against the 0.21 um rule | drc of `res_bias` |
| `open_guard_ring` | leaves out the right side of every ring that `prim::draw_ring` draws | the geometry check on `nmirror_min` |
| `delete_pfet_reset` | removes the reset pfet MRP from the pixel schematic | `spec:swing` of `signoff/pixel.toml` |
| `half_hold_cap` | halves the area of the hold capacitor CHOLD in the pixel schematic | `spec:handover_snr` of `signoff/pixel.toml` |

## Pixel model

The pixel model in `model/` is the image-sensor model of the reference thesis (High-dynamic-range CMOS image sensors, sections 2.1 to 2.2.4). You run it on a file of `name = number` parameters, in electrons, amperes, seconds, volts, farads and kelvin.

```sh
tclsh model/pixel.tcl --params tests/cases/model/plan_tt.params
```

It prints `dynamic_range_db`, `handover_snr_db` and every intermediate figure in signoff's `name = number` form, and exits non-zero on a missing, unknown or garbled parameter. The params bench runs it on the parameters that it measures. At the edges of the range, where the pixel trips in the dark, there is no handover or the dark current is negative, it prints finite figures with a flag. The page *Pixel model* beside the model lists the parameters, the figures and the edges.

The budget script prints the plan budget of the architecture, one column for each parameter file, and names the worst column.

```sh
tclsh model/budget.tcl model/budget/plan_tt.params model/budget/plan_ff.params
```

| Figure, from the budget script on the plan's inputs | tt, 27 °C | ff (low C), 27 °C |
|---|---|---|
| DR | 101.58 dB | 100.97 dB |
| Handover SNR | 31.28 dB | 30.88 dB |
| Handover SNR with CHOLD halved | 28.91 dB | 28.46 dB |
| DR1 + 20 log(ΔV2 / σ_V2) | 133.00 dB | 131.99 dB |

These figures come from the plan's estimates, not from a simulation of the pixel. The page *Plan budget* gives the whole table, and its section Where the budget differs from the plan gives the differences. `tests/test_model.tcl` reproduces the thesis's reference sensor (73.0 dB) and Vout2 noise (740 µV), and the other cases in `tests/cases/model/`.

## Pixel schematic

The pixel follows the architecture plan with changes that measurement forced. The comparator's PD-side device sits on the diode side of its load, the row selects sit on the source side of the followers, and the first follower is an lvt device whose column sink has a filtered reference of its own (*Measured pixel budget*, section Choosing the read chain). The page *Pixel schematic* gives every device, the candidates that were measured and the figures of each run. The page *Schematics* beside the schematics gives the ports of each cell.

| Cell | What it is |
|---|---|
| `comparator` | lvt input pair with a 16 um² lvt pfet mirror load, a pfet common-source stage loaded from VBN, and an inverter giving CMP and CMP_B |
| `pixel` | photodiode with CPD, complementary reset from VRST, two source followers with row selects, a bias on each follower's source, the comparator, and the transmission gate onto CHOLD |
| `column_bias` | two res_xhigh_po references into diode-connected nfets, each filtered by res_xhigh_po segments and a MiM, giving VBN for the comparators and the gate of four long column sinks |
| `tile2x2` | four pixels in two rows and two columns, and the column bias |

Each testbench is an xschem schematic in `benches/`. After each run, signoff starts the testbench's post script, which reads the data that the control block wrote with `wrdata` and prints its figures. The measurements live in `benches/post/measure.tcl`, and a script that cannot measure prints one line on stderr and exits 1. The integration post script takes the INL limit from the row inl and the range of the INL from the least swing of the row swing, both read from `signoff/pixel.limits.toml` by `benches/post/limits.tcl`, and fails when the file, a row or a bound is missing or garbled.

| Testbench | Post script | Rows of `signoff/pixel.toml` |
|---|---|---|
| `integration` | `benches/post/integration.tcl` | swing, inl, mc_swing |
| `comparator` | `benches/post/comparator.tcl` | comparator_offset_sigma, comparator_supply |
| `trip` | `benches/post/trip.tcl` | mc_trip_error |
| `cpd` | none | cpd_reset, cpd_trip |
| `params`, run as the `noise` bench | `benches/post/noise.tcl` | read_noise |
| `params`, run as the `params` bench | `benches/post/params.tcl` | dynamic_range, handover_snr, their hot rows, dark_current_check, antibloom_leakage |
| `photocurrent` | `benches/post/photocurrent.tcl` | lag, pd_above_ground, recovery_overload |
| `reset` | `benches/post/reset.tcl` | reset_error |
| `handover` | `benches/post/handover.tcl` | out2_transfer_error, out2_transfer_error_mc, out2_transfer_error_hot, handover_step, sel_untrip |
| `droop` | `benches/post/droop.tcl` | hold_droop_imax, hold_droop_handover |

| Row | Limit | Worst on the schematic, from `signoff run signoff/pixel.toml` on commit 97bbbb1 |
|---|---|---|
| swing | at least 0.5 V | 0.7696 V at tt, -40 °C, 1.62 V |
| inl | at most 2 % | 0.3182 % at ff, -40 °C, 1.62 V |
| comparator_offset_sigma | at most 12 mV | 5.3712 mV at ss, 85 °C, 1.62 V |
| mc_trip_error | within ±50 mV | 16.342 mV at ff, -40 °C, 1.62 V |
| mc_swing | at least 0.4 V | 0.768 V at tt, -40 °C, 1.62 V |
| read_noise | at most 50 e | 28.863 e at ss, 85 °C, 1.62 V, with 2 pF on each column line. A much lighter line without a band-limiting sampler fails this row |
| dynamic_range | at least 100 dB | 103.546 dB at ff, 27 °C, 1.98 V |
| handover_snr | at least 30 dB | 31.241 dB at ff, 27 °C, 1.98 V |
| dynamic_range_hot | at least 100 dB | 66.276 dB at ff, 85 °C, 1.98 V, missed |
| handover_snr_hot | at least 30 dB | 0 dB at 85 °C, missed |
| dark_current_check | 0.9 to 1.1 | 1.0286 at every corner, 27 °C |
| lag (own) | at most 50 e | 2.4632 e at ss, -40 °C, 1.62 V |
| reset_error (own) | at most 5 mV | 0.429 mV at tt, 27 °C, 1.62 V |
| pd_above_ground (own) | at least 0 V | 0.0296 V at ss, -40 °C, 1.98 V |
| recovery_overload (own) | at least 100 | 107.96 at ss, 27 °C, 1.62 V |
| antibloom_leakage (own) | at most 0.1 | 4.8e-6 at ff, 85 °C, 1.62 V |
| out2_transfer_error (own) | within ±3 % | -1.934 % at tt, 27 °C, 1.98 V (*Handover from OUT1 to OUT2*, section Figures) |
| out2_transfer_error_mc (own) | within ±3 % | -0.7543 % at tt, 27 °C, 1.62 V, 40 samples, each read back with its own well |
| handover_step (own) | within ±3 % | -1.8576 % at tt, 27 °C, 1.98 V |
| sel_untrip (own) | within ±166 µV | 69.155 µV at ff, -40 °C, 1.98 V |
| hold_droop_imax (own, stretch) | within ±3 % | -5.0688 % at ff, 85 °C, 1.62 V, missed (*Hold droop*) |

Every pixel testbench drives VTS with the ramp of the reference thesis, equation (35), and RST falls from VDD to the anti-blooming level of 0.6 V, at which MRN holds PD above ground in bright light. The photocurrent testbench runs five 30 ms frames of the tile at real time and gives the transfer curve, the lag and the lowest PD, and the reset testbench gives the reset error from the clamp. The page *Photocurrent, reset and bright-light recovery* gives the frame, the measurements, the transfer curve at three corners, the reset time, the two halves of the reset and what they show about the readout. The reset pfet fault no longer fails the swing row, so `delete_pfet_reset_error` stands in with the reset error row and `signoff/pending` lists the first.

The handover testbench runs full 30 ms frames of the tile with the freeze that VCOMP applies from t_int, three slow OUT2 references in every reset and a point set around the handover current, and reads the photocurrent back from OUT1 after CDS and from OUT2 through the references. The droop testbench holds Vmax on HOLD for a whole frame. MB1 and MB2 bias the followers' sources, so that a read does not depend on how long a source floated. The page *Handover from OUT1 to OUT2* gives the frame, the choice of a stored OUT2 reference over one in every frame, its drift with temperature and the figures, *Handover noise* the second method for the handover SNR with trnoise sources, and *Hold droop* the droop.

The params testbench measures C_pd, the well from the reset release to the trip, the dark current at DC, and the noise of both readout chains with PD and HOLD floating, and `benches/post/params.tcl` feeds them to the pixel model with one ramp for every corner (Vmin 0.9 V, ΔV2 0.7 V, t_min 345 µs) and an OUT2 calibration averaged over 16 frames. The first follower is an lvt device, the column sinks are long devices on a filtered reference of their own, and CHOLD is 8 x 8 µm, so the schematic keeps the design's margins of 3 dB on DR and 1 dB on the handover SNR, with read noise under 30 e. The page *Measured pixel budget* gives the method, the sizing runs, the chain's noise by device, the figures at every corner and the cost of the half_hold_cap fault. The noise bench also prints the read noise weighted by the CDS transfer. The hot rows miss from 40 °C up for DR and from 55 °C up for the handover SNR, so they stay on `signoff/pending`.

`tests/test_measure.tcl`, `tests/test_readout.tcl` and `tests/test_cds_noise.tcl` check the measurements on synthetic data, `tests/test_limits.tcl` checks the limits file reader and the integration post script on other, missing and garbled limits, `tests/test_noise_hand.tcl` compares the OUT1 noise density with a hand calculation from the PDK's noise parameters, `tests/test_column_filter.tcl` checks the bias filters' corners and settling, `tests/test_resistor_noise.tcl` lists the resistor noise that ngspice leaves out, `tests/test_mim_pitch.tcl` checks that CHOLD and CPD fit the 15 µm pitch, `tests/test_params_hand.tcl` compares the params testbench's figures at tt, 27 °C with hand figures, `tests/test_trnoise.tcl` checks the trnoise sources that `benches/post/trnoise.tcl` sizes for the full-length testbenches, `tests/test_cpd_hand.tcl` compares the capacitance of the diode and CPD with the PDK's junction and MiM figures, and `tests/test_offset_hand.tcl` compares the offset spread with the PDK's mismatch constants. `tests/test_xschem.tcl` checks that `make` stops on a broken schematic. `tests/test_ramp.tcl` checks the ramp and the RST level of every pixel testbench but the handover testbench, whose VTS holds the reference levels in the reset and the handover level after t_int, `tests/test_frames.tcl` and `tests/test_reset_post.tcl` check the photocurrent and reset measurements on synthetic runs, `tests/test_photocurrent_hand.tcl` compares the PD drop and the trip time with the params and cpd testbenches' figures, `tests/test_reset_hand.tcl` compares the reset error and the clamp with a DC simulation, `tests/test_reset_halves.tcl` runs the photocurrent testbench without MRP and without MRN, and `tests/test_transfer_plot.tcl` checks the generator of the transfer plot. `tests/test_readback.tcl` checks the handover testbench's read-back on synthetic runs, `tests/test_droop_post.tcl` and `tests/test_droop_hand.tcl` check the droop measurement and compare it with the leakage into HOLD at DC, and `tests/test_handover_noise.tcl` runs the short form of the handover SNR's second method.

## Layout of the repository

| Folder | What it holds |
|---|---|
| `layout/prims/` | primitive procs |
| `layout/checks/` | the project's own layout checks |
| `layout/cells/` | pixel cell layouts, not built yet |
| `xschem/` | schematics and symbols of the pixel cells |
| `benches/` | testbenches for signoff, with their post scripts in `benches/post/` |
| `model/` | the pixel model, the budget script and the plan's budget inputs |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | Tcl tests, with `cases/` for inputs of the project, `fixtures/` for files from elsewhere and `faults/` for deliberate-bug patches |
| `doc/` | the design review table, the plan budget and the pixel schematic's choices and figures |
