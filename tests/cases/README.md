# Test cases

Inputs that the project writes for its own tests go here.

`measure/` holds small wrdata tables for `tests/test_measure.tcl`. `measure/tables/` has one table for each reading case, and each other folder stands for one run folder of a post script, holding the file that script reads.

`limits/` holds small limits files for `tests/test_limits.tcl`: a good one, one with other INL and swing limits for a copy of the integration post script, and one for each refusal, a missing row, garbled bounds, a value over two lines, a repeated row, a repeated bound, a row without a name and an empty file.

`cpd/` holds the deck of `tests/test_cpd_hand.tcl`, the pixel's diode and CPD alone, discharged as in the cpd testbench.

`trnoise/` holds the decks of `tests/test_trnoise.tcl`, a shot-noise current source integrating on a capacitor and a resistor's thermal noise on a capacitor. The test fills in each trnoise source.

`readout/` holds run folders of the params testbench for `tests/test_readout.tcl`, each with the files that `benches/post/readout.tcl` reads.

`readout/` also holds the ramp files of the calibration cases, `frames_zero`, `frames_fraction` and `frames_missing`, which params.tcl must refuse, and `params_frames_one`, which it must accept.

`cds_noise/generate.tcl` writes the ascii raw spectra of `tests/test_cds_noise.tcl` and `tests/test_readout.tcl` into each test's build folder when the test runs, because the project commits no .raw file. Each spectrum says in its title line that the generator wrote it.

`mim_pitch/` holds pixel netlists that `layout/checks/mim_pitch.tcl` must refuse, for `tests/test_mim_pitch.tcl`.

`ramp/` holds patches of the testbench netlists for `tests/test_ramp.tcl`, each a deliberate test bug applied to a copy: a flat VTS, another t_min, a ramp started 1 µs late, offsets just inside and just past 0.1 mV, no source on VTS, a garbled setting and RST falling to ground.

`transfer_plot/` holds point tables in the form of the photocurrent testbench's `transfer.txt` for `tests/test_transfer_plot.tcl`: two good runs, the same points in another order, and one table for each refusal.

`droop/hold_leakage.sp` is the body of the deck of `tests/test_droop_hand.tcl`, a tripped pixel with PD and HOLD held at DC by inductors. It takes C at HOLD and C at PD from AC currents and the leakage out of HOLD at a table of HOLD levels. The test puts the models and the levels in front of it and the cells after it.

`tests/test_frames.tcl`, `tests/test_reset_post.tcl` and `tests/test_droop_post.tcl` write their synthetic photocurrent, reset and droop runs into their build folders when they run, so no case folder holds them.
