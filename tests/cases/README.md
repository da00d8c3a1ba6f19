# Test cases

Inputs that the project writes for its own tests go here.

`measure/` holds small wrdata tables for `tests/test_measure.tcl`. `measure/tables/` has one table for each reading case, and each other folder stands for one run folder of a post script, holding the file that script reads.

`cpd/` holds the deck of `tests/test_cpd_hand.tcl`, the pixel's diode and CPD alone, discharged as in the cpd testbench.

`trnoise/` holds the decks of `tests/test_trnoise.tcl`, a shot-noise current source integrating on a capacitor and a resistor's thermal noise on a capacitor. The test fills in each trnoise source.

`readout/` holds run folders of the params testbench for `tests/test_readout.tcl`, each with the files that `benches/post/readout.tcl` reads.

`readout/` also holds the ramp files of the calibration cases, `frames_zero`, `frames_fraction` and `frames_missing`, which params.tcl must refuse, and `params_frames_one`, which it must accept.

`cds_noise/generate.tcl` writes the ascii raw spectra of `tests/test_cds_noise.tcl` and `tests/test_readout.tcl` into each test's build folder when the test runs, because the project commits no .raw file. Each spectrum says in its title line that the generator wrote it.

`mim_pitch/` holds pixel netlists that `layout/checks/mim_pitch.tcl` must refuse, for `tests/test_mim_pitch.tcl`.
