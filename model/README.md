# Pixel model

The pixel model is the image-sensor model of the reference thesis (High-dynamic-range CMOS image sensors, sections 2.1, 2.2.1 and 2.2.4, with the parameter extraction of sections 3.3.1 and 4.2.1) in the Tcl package `pixelmodel`. It turns the parameters of the pixel into its dynamic range and handover SNR. The params bench's post script `benches/post/params.tcl` runs it on the parameters that the params testbench measures, so the figures of the `dynamic_range` and `handover_snr` rows come from here.

## Running the model

You give the parameters in a file of `name = number` lines, with `#` for comments.

```sh
tclsh model/pixel.tcl --params tests/cases/model/plan_tt.params
tclsh model/pixel.tcl --params tests/cases/model/plan_tt.params --ramp log
```

It prints every figure as `name = number`, the form that signoff reads. It exits with status 1 and a line on stderr that starts with `pixel model:` when the file is missing, a line is not of the form `name = number`, a name is unknown or given twice, a number is not a finite decimal number, a parameter is missing or two forms of one quantity are both given, or a value is past its guard.

From Tcl you load the package and call `pixelmodel::evaluate` with a dict.

```tcl
lappend auto_path model
package require pixelmodel
set figures [pixelmodel::evaluate [pixelmodel::read_parameters my.params] linear]
```

Each equation of the thesis also has a proc of its own, such as `pixelmodel::snr_aps` for equation (8) and `pixelmodel::noise_ts` for equation (23). These take the dict that `pixelmodel::resolve` returns, in which the alternative forms below are already turned into `q_ef`, `t_min` and `sigma_v2`.

## Parameters

Every parameter is in electrons, amperes, seconds, volts, farads or kelvin.

| Name | Unit | Meaning | Guard |
|---|---|---|---|
| `t_int` | s | integration time | above 0 |
| `q_ef` | e | well from the reset level to the trip | above 0 |
| `c_pd`, `v_reset`, `v_trip` | F, V, V | photodiode capacitance, reset level and trip level, in place of `q_ef` (equation (37)) | `c_pd` above 0, `v_trip` below `v_reset` |
| `swing` | V | linear swing of the CDS transfer, optional, with `c_pd` only | above 0 |
| `i_d` | A | dark current of the photodiode net | finite, may be negative |
| `read_noise` | e | read noise of OUT1 at the photodiode, both CDS samples | 0 or more |
| `t_min` | s | ramp time at which VTS leaves Vmax | above 0, below `t_int` |
| `i_max` | A | ramp current in place of `t_min`, as the thesis gives it | above q_ef / t_int |
| `v_min` | V | foot of the ramp, optional, 0 when left out | |
| `dv2` | V | ramp span ΔV2 = Vmax - Vmin | above 0 |
| `sigma_v2` | V | noise of the held output at the node of `dv2` | 0 or more |
| `c_hold`, `gain_sf2`, `sigma_sf2`, `temperature` | F, 1, V, K | hold capacitance, gain and noise of the second follower and temperature, in place of `sigma_v2` (equation (36)) | `c_hold`, `gain_sf2` and `temperature` above 0, `sigma_sf2` 0 or more |
| `calibration_frames` | 1 | frames N averaged by the stored OUT2 calibration, optional; σ_V2 grows by √(1 + 1 / N), also with CHOLD halved | above 0 |

Give exactly one of `q_ef` and the trip triple, one of `t_min` and `i_max`, and one of `sigma_v2` and the hold set.

## Figures

| Figure | Unit | What it is |
|---|---|---|
| `well_e` | e | q_ef |
| `dark_charge_e` | e | i_d · t_int / q |
| `read_noise_e` | e | the read noise as given |
| `dark_floor_e` | e | the noise of a dark pixel, equation (10) in electrons |
| `i_min_a` | A | dimmest current of OUT1, equation (10) |
| `i_low_a` | A | low end of the dynamic range, `i_min_a`, or the 0 dB point of OUT2 when the pixel saturates in the dark |
| `i_handover_a` | A | handover photocurrent q_ef / t_int - i_d |
| `i_max_a` | A | ramp current q_ef / t_min |
| `i_photo_max_a` | A | brightest photocurrent, q_ef / t_min - i_d |
| `t_min_s` | s | ramp time, given or q_ef / i_max |
| `sigma_v2_v` | V | noise of the held output, with the calibration's noise when `calibration_frames` is given |
| `dr1_db` | dB | well over the dark floor, equation (11) |
| `dynamic_range_db` | dB | `i_photo_max_a` over `i_low_a`, equation (25) |
| `handover_snr_db` | dB | equation (23) at the handover, t_sat = t_int |
| `handover_snr_half_hold_db` | dB | the same with CHOLD halved, when `c_hold` is given and the pixel hands over |
| `handover_snr_substitute_db` | dB | printed only when there is no handover, see below |
| `budget_sum_db` | dB | DR1 + 20 log(ΔV2 / σ_V2) |
| `dark_saturated`, `handover_below_floor`, `negative_dark_current`, `trip_outside_swing`, `no_readable_range` | 0 or 1 | flags at the edges of the range |

In decibels SNR_h + DR is about DR1 + 20 log(ΔV2 / σ_V2), less the shot noise at the handover, so `budget_sum_db` shows how much the two rows can share.

The shot term follows the thesis, 2q(iph + i_d) · t (equation (3)). That is twice the Poisson variance q · i · t of the collected charge, so a shot-limited figure is 1.5 dB below what the charge count alone gives. The thesis's reference figures hold only with this term.

## Ramps

The ramp of the specification's rows is equation (35), VTS(t) = Vmin + ΔV2 · t_min / t, held at Vmax = Vmin + ΔV2 before t_min. You set Vmin, ΔV2 and t_min once for every corner, and the model computes imax = q_ef / t_min from each corner's well. With `--ramp log` the ramp falls as log(t_int / t) from Vmax at t_min to Vmin at t_int. That mode is for the datasheet study of the plan, and no row uses it.

## Edges of the range

| Case | What the model does | Flag |
|---|---|---|
| i_d · t_int at or above q_ef | The pixel trips in the dark. The low end is the photocurrent at which OUT2 reaches 0 dB, found by bisection of equation (23). `dr1_db` is 0, `handover_snr_db` is 0 | `dark_saturated` |
| q_ef / t_int - i_d at or below 0 | Same case. `handover_snr_db` is 0, a failing value, because there is no handover. Equation (23) at iph = q_ef / t_int with t_sat = q_ef / (iph + i_d) is printed as `handover_snr_substitute_db`, which no row uses | `dark_saturated` |
| handover SNR below 0 dB | The figures are printed as they are, and the SNR curve has a gap at the handover | `handover_below_floor` |
| i_d below 0 | The mean current is iph + i_d, and the shot noise counts the magnitude of i_d | `negative_dark_current` |
| `swing` below `v_reset` - `v_trip` | The trip lies outside the linear swing, so `handover_snr_db` is 0 | `trip_outside_swing` |
| OUT2 below 0 dB even at imax | `dynamic_range_db` is 0 | `no_readable_range` |

A value of 0 dB for `handover_snr_db` is a stand-in. The true SNR of a zero handover signal has no finite value, and 0 dB fails every SNR row.

## Plan budget

`model/budget.tcl` prints the plan budget of the architecture with one column for each parameter file. The files in `model/budget/` hold the plan's inputs at tt and at ff with low MiM capacitance, both at 27 °C, and at tt, 85 °C with the plan's 2.0 pA of dark current.

```sh
tclsh model/budget.tcl model/budget/plan_tt.params model/budget/plan_ff.params
```

A budget file takes `sigma_out1` (chain noise at OUT1, V) and `gain_sf1` (gain of the first follower) in place of `read_noise`, and the model parameters `t_int`, `temperature`, `v_reset`, `v_trip`, `swing`, `c_pd`, `i_d`, `c_hold`, `gain_sf2`, `sigma_sf2`, `dv2` and `t_min`. The read noise is √2 · `sigma_out1` / `gain_sf1` · `c_pd` / q. Each row of the table names the parameters that move it, and the last lines name the worst column for DR, handover SNR and the sum. `--ramp log` prints the same table with the logarithmic ramp. The page *Plan budget* gives the table, and its section Where the budget differs from the plan gives the differences.

## Tests

`tests/test_model.tcl` runs every case in `tests/cases/model/`. Each case file gives its source and its expected figures on `# expect` lines, and a case whose first line says "must fail" must make the command exit with an error.

| Test | What it compares |
|---|---|
| Thesis cases | Table 1 (73.0, 68.3 and 63.9 dB), Table 2 (116.6 dB), section 4.1 (118.7 dB), Table 8 (106.4 dB and 34.5 dB), Table 11 (110.6 dB and 34.0 dB), equation (36) (740 µV within 2 %), equations (37) and (40) (within 0.2 %) |
| First plan | the first plan's inputs of finding 1 of *Design review table*, 29.45 dB to 29.65 dB |
| Edges | i_d · t_int at 0.99 and 1.01 times q_ef, i_d of 3.4 pA, 2.0 pA at 85 °C, -0.2 fA, a swing 1 mV short of the trip and one that just covers it |
| Equations | each equation at one point against the arithmetic written out in the test |
| Printed figures | every figure of `plan_tt` against a hand calculation, the substitute SNR at 85 °C, and the OUT2 low end against the closed form of the quadratic |
| Second method | the handover SNR of both ramps against a Monte Carlo of the held output with 20,000 draws and a fixed seed, within 0.2 dB |
| Guards | each guard at a value just past it and at one just inside |
| Budget | the plan's figures at tt and ff, the 2.4 dB cost of halving CHOLD at ff, the worst column with the columns in both orders, and garbled or incomplete budget files |

## Rules from the second review

These rules of the second review of the plan concern the model and the params bench.

| Rule | Why | Where it stands |
|---|---|---|
| q_ef is the charge collected from reset release to the actual comparator trip, with one VCOMP rule for every corner, and the linear swing must cover the trip point. | The linear swing can be larger than VRST minus VCOMP, which overstates imax and the dynamic range. | The model takes the well from the trip (`c_pd`, `v_reset`, `v_trip`) and fails the handover when `swing` does not cover it, shown by the cases `trip_past_swing` and `trip_at_swing`. The params testbench gives the model `q_ef` directly, as the photocharge from the reset release to the measured trip, with VCOMP = VDD - 0.70 V at every corner (*Measured pixel budget*, section The testbench). |
| When q_ef / t_int minus i_d is zero or negative, `handover_snr_db` is a failing value, and the substitute SNR is printed under a name that no row uses. | The substitute photocurrent gives about 31 dB at 85 °C, where the pixel has no handover. | Built. The case `hot_handover_85c` shows it, and the case `dark_charge_1p01` shows a substitute of 30.9 dB that would pass the row. |
