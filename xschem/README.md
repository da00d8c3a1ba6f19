# Schematics

The pixel, its comparator, the column bias and the 2x2 tile are drawn here in xschem with the SKY130 kit's devices only. Each cell is a schematic `NAME.sch` with its symbol `NAME.sym`. `make` netlists each cell into `build/xschem/NAME.spice`, and `signoff/pixel.toml` reads those netlists.

| Cell | What it holds |
|---|---|
| `comparator` | lvt differential pair with its tail biased from VBN, lvt pfet mirror load, pfet common-source stage loaded from VBN, and an inverter |
| `pixel` | photodiode with its MiM capacitor, complementary reset from VRST, comparator, transmission gate onto the hold MiM capacitor, and two source followers with their row selects |
| `column_bias` | two res_xhigh_po resistor strings of eight segments from VDD, each into a diode-connected nfet, one for the comparators and one for the sinks, each reaching its bias line through a low-pass of ten res_xhigh_po segments and a MiM capacitor, and four long nfet sinks |
| `tile2x2` | four pixels in two rows and two columns, and one column bias whose sinks load the four column lines |

## How the pixel works

RST high and RST_B low reset PD to VRST through the complementary reset pair. When you release the reset, RST falls to the anti-blooming level of 0.6 V and the photocurrent discharges PD. While PD is above VCOMP, CMP is high and the transmission gate passes the global ramp VTS onto HOLD. When PD falls below VCOMP, the comparator turns the gate off and HOLD keeps the ramp voltage of that moment. With SEL high, OUT1 follows PD through the first source follower and OUT2 follows HOLD through the second. A tripped pixel keeps integrating, and in bright light MRN, its gate at the anti-blooming level, carries the photocurrent from VRST and holds PD above ground.

## Ports

The tables list the ports in the order of the `.subckt` line.

### comparator

| Port | Direction | Meaning |
|---|---|---|
| `PD` | in | comparator input from the photodiode |
| `VCOMP` | in | comparator threshold |
| `CMP` | out | comparator output, high while PD is above VCOMP |
| `CMP_B` | out | inverse of CMP |
| `VBN` | in | tail and load bias from the column bias |
| `VDD` | inout | supply |
| `VSS` | inout | ground |

### pixel

| Port | Direction | Meaning |
|---|---|---|
| `VDD` | inout | supply |
| `VSS` | inout | ground |
| `VRST` | in | reset rail, 0.15 V below VDD |
| `RST` | in | gate of the nfet reset, VDD in reset and the anti-blooming level of 0.6 V between resets |
| `RST_B` | in | gate of the pfet reset |
| `SEL` | in | row select |
| `VCOMP` | in | comparator threshold |
| `VTS` | in | global ramp |
| `VBN` | in | comparator bias from the column bias |
| `OUT1` | out | column line of the integrating output. The read noise row holds with 2 pF on each column line, and a much lighter line without a band-limiting sampler fails it |
| `OUT2` | out | column line of the held output |

### column_bias

| Port | Direction | Meaning |
|---|---|---|
| `VDD` | inout | supply |
| `VSS` | inout | ground |
| `VBN` | out | comparator bias, filtered |
| `SINK0` to `SINK3` | inout | column sinks |

### tile2x2

| Port | Direction | Meaning |
|---|---|---|
| `VDD` | inout | supply |
| `VSS` | inout | ground |
| `VRST` | in | reset rail, 0.15 V below VDD |
| `RST` | in | gate of the nfet resets, VDD in reset and the anti-blooming level of 0.6 V between resets |
| `RST_B` | in | gate of the pfet resets |
| `SEL0` | in | select of row 0 |
| `SEL1` | in | select of row 1 |
| `VCOMP` | in | comparator threshold |
| `VTS` | in | global ramp |
| `OUT1_0` | out | OUT1 column line of column 0, with the load that the pixel's `OUT1` needs |
| `OUT2_0` | out | OUT2 column line of column 0 |
| `OUT1_1` | out | OUT1 column line of column 1, with the load that the pixel's `OUT1` needs |
| `OUT2_1` | out | OUT2 column line of column 1 |

VBN is an inner net of the tile. The column bias drives it and every pixel takes it.

## Building the netlists

Run `make` for every netlist, or name one.

```
make build/xschem/pixel.spice
```

Each netlist holds its cell as a `.subckt` with the cells below it. make runs xschem in batch with `HOME` set to `build/xschem_home`, so it needs no set-up in your home folder. Because xschem exits 0 after many faults, make fails on any message that xschem prints, on a missing symbol, on a repeated instance name, on a netlist with no device and on a netlist without its `.subckt`, and it then removes the netlist.

`tclsh tests/run.tcl tests/test_xschem.tcl` builds the four cells in a copy, checks their ports and device counts, and plants faults in further copies to show that make refuses them. An opening brace without its closing brace in an attribute still reaches the netlist, and the test lists that case as a known miss.

## Drawing conventions

Use only the kit's symbols under `sky130_fd_pr/`, such as `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_lvt`, `cap_mim_m3_1`, `res_xhigh_po_0p35` and `diode`. Place no ideal element in a cell. Keep `mult=1` on every kit device, and put no `m=` on an instance of a project cell. Where you need more of a cell, repeat the instance as the tile does.

| Item | Convention |
|---|---|
| Layout of the sheet | devices in rows, signal flowing from left to right, supply ports at the top and bottom |
| Title | one `T` text of a few words naming the cell's role |
| Nets | a short wire and a `lab_pin` on every device terminal, since only labels and ports name a net |
| Ports | `ipin` for inputs, `opin` for outputs, `iopin` for supplies and sinks |
| Kit device names | `name=MTAIL` netlists as `XMTAIL`, because the kit symbols add the X prefix |
| Cell instance names | begin with X, such as `XCMP`, `XPIX00` and `XBIAS` |
| Symbols | a rectangle body with inputs on the left, outputs on the right and supplies at the top and bottom, the pin names inside and `@symname` and `@name` above |
| Port order | the order of the `B 5` pin lines in the `.sym` |
| Diode | always set `area` and `perim`, because the kit template defaults are far too large |
| Braces in attributes | escape them as `\{` and `\}` |

The lowercased net names reach a testbench through the hierarchy. With the tile placed as `xdut`, the photodiode node of pixel `XPIX00` is `xdut.xpix00.pd` and the bias net is `xdut.vbn`.
