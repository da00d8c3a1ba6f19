# Stress cases

`cases.tcl` writes the small flat layouts and extractions that `tests/test_stress.tcl` reads, into a build folder at run time. Each holds one nfet gate of 0.15 um by 0.42 um on a diffusion that ends 0.2 um before the gate and 0.15 um after it. The cases that the finger reader must refuse change one thing each.

| Case | Change |
|---|---|
| along_x | none, channel along x |
| along_y | none, channel along y |
| l_shaped | a diffusion that is no rectangle |
| wrong_length | an extracted l that does not fit the gate |
| no_gate | a device box on no gate |
| garbled_ext | a line that can't be read |
| with_subcell | a layout with a subcell |
| no_transistor | an extraction without devices |
