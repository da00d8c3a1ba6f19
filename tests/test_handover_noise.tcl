# Handover noise short form

source [file join [file dirname [info script]] lib.tcl]
source benches/noise/handover_noise.tcl

# Seed of the short form
set seed 1

# Spreads of a normal variable whose one-sided chance sets the short form's chi-square band
# Eight samples leave 7 degrees of freedom, and five spreads put the SNR of one seed between
# 7.9 dB below and 21.1 dB above the model's, and a spread of noise between 0.089 and 2.49 times its own.
set band_spreads 5

# Samples of one run, four pixels in two frames
set run_samples 8

# Tolerance of the VTS source's rms at even times against kT/C
# One run gives about 2900 independent source steps, whose rms spreads by about 1.3 %. A source
# sized without the factor for the straight lines between its samples comes out 18 % low.
set source_tolerance 10%

set charge 1.602176634e-19
set boltzmann 1.380649e-23
set start [clock milliseconds]

step "sizing the sources by hand"
set figures [handover_noise::params_figures "handover_snr_db = 31.7\nhold_ff = 146.0\nwell_e = 87790\ndark_current_fa = 3.66\ni_handover_fa = 465.2\nsigma_v2_uv = 197.8"]
set sizing [handover_noise::sizing $figures]
set photocurrent [expr {1.05 * 465.2e-15}]
set hand_shot [expr {sqrt(2.0 * $charge * ($photocurrent + 3.66e-15) / (2.0 * 20e-6))}]
check_near sizing_photocurrent [dict get $sizing photocurrent] $photocurrent 1e-9%
check_near sizing_shot_amplitude [dict get $sizing shot_amplitude] $hand_shot 1e-9%
check_near sizing_shot_against_trnoise [dict get $sizing shot_amplitude] \
    [trnoise::amplitude [trnoise::shot_density [expr {$photocurrent + 3.66e-15}]] 20e-6] 1e-9%
set hand_ktc [expr {sqrt($boltzmann * 300.15 / 146.0e-15)}]
check_near sizing_ktc [dict get $sizing ktc_v] $hand_ktc 1e-9%
check_near sizing_hold_amplitude [dict get $sizing hold_amplitude] [expr {$hand_ktc * sqrt(1.5)}] 1e-9%
set lines [handover_noise::noise_lines $sizing]
set shot_text [format "trnoise(%.6g 2e-05 0 0)" [expr {$hand_shot / 1e-12}]]
check noise_lines_shot [expr {[regexp -all -- [string map {( \\( ) \\) . \\.} $shot_text] $lines] == 4}] "no four '$shot_text' in '$lines'"
set hold_text [format "trnoise(%.6g 2e-05 0 0)" [expr {$hand_ktc * sqrt(1.5)}]]
check noise_lines_hold [expr {[string first "vhold_noise hold_noise 0 dc 0 $hold_text" $lines] >= 0}] "no '$hold_text' in '$lines'"

step "refusing missing and garbled inputs"
set good "handover_snr_db = 31.7\nhold_ff = 146.0\nwell_e = 87790\ndark_current_fa = 3.66\ni_handover_fa = 465.2\nsigma_v2_uv = 197.8"
check_refused refuses_missing_snr {handover_noise::params_figures [string map {"handover_snr_db = 31.7\n" ""} $good]} \
    "handover noise: *no handover_snr_db*"
check_refused refuses_missing_hold {handover_noise::params_figures [string map {"hold_ff = 146.0\n" ""} $good]} \
    "handover noise: *no hold_ff*"
check_refused refuses_garbled_hold {handover_noise::params_figures [string map {146.0 146.0x} $good]} "trnoise: *"
check_refused refuses_zero_hold {handover_noise::params_figures [string map {146.0 0} $good]} "handover noise: *not above zero*"
check_refused refuses_nan_snr {handover_noise::params_figures [string map {31.7 nan} $good]} "trnoise: *"
check_refused refuses_empty_seeds {handover_noise::seeds ""} "handover noise: *empty*"
check_refused refuses_garbled_seed {handover_noise::seeds "1,x"} "handover noise: *not a whole number*"
check_refused refuses_zero_seed {handover_noise::seeds "0"} "handover noise: *not a whole number*"
check_refused refuses_twice_seed {handover_noise::seeds "3,4,3"} "handover noise: *twice*"
check accepts_seeds [expr {[handover_noise::seeds " 2, 5,11"] eq {2 5 11}}] "got [handover_noise::seeds " 2, 5,11"]"
check_refused refuses_body_without_multiples {handover_noise::noisy_body "bramp vts 0 v = 1\ntran \$&max_step \$&frames_stop 0 \$&max_step"} \
    "handover noise: *0 places for the multiples*"
check_refused refuses_body_with_two_vts {handover_noise::noisy_body \
    "compose multiples values 1\ncompose early values 1\n.param trip_half=80u trip_share=2.7m\nbramp vts 0 v = 1\nbramp vts 0 v = 2"} \
    "handover noise: *2 places for the VTS source*"
check_refused refuses_model_kind {handover_noise::model_snr nofile.params other} "handover noise: *model kind*"

step "checking the statistics"
check_near log_gamma_half [handover_noise::log_gamma 0.5] [expr {0.5 * log(acos(-1))}] 1e-9%
check_near log_gamma_five [handover_noise::log_gamma 5] [expr {log(24.0)}] 1e-9%
check_refused refuses_log_gamma_third {handover_noise::log_gamma 0.3} "handover noise: *"
check_near tail_one [handover_noise::tail 1] 0.1586552539 1e-5%
check_near tail_five [handover_noise::tail 5] 2.8665e-7 0.1%
check_near chi_square_7_high [handover_noise::chi_square_quantile 0.95 7] 14.067 0.01%
check_near chi_square_7_low [handover_noise::chi_square_quantile 0.05 7] 2.1673 0.01%
check_near chi_square_1_high [handover_noise::chi_square_quantile 0.95 1] 3.8415 0.01%
check_near chi_square_96_high [handover_noise::chi_square_quantile 0.95 96] 119.871 0.01%

# Build two points with offsets of +10 % and -10 % and a spread of 1 % about each
set planted {}
foreach pixel {00 01} offset {0.1 -0.1} {
    foreach noise {0.01 -0.01} {
        lappend planted [dict create pixel $pixel frame 0 photocurrent 1e-12 readback [expr {1e-12 * (1 + $offset + $noise)}]]
    }
}
lassign [handover_noise::spread $planted point] by_point point_freedom
check_near spread_by_point $by_point [expr {sqrt(4 * 1e-4 / 2)}] 1e-6%
check spread_by_point_freedom [expr {$point_freedom == 2}] "$point_freedom degrees of freedom"
lassign [handover_noise::spread $planted all] by_all all_freedom
check_near spread_by_all $by_all [expr {sqrt((2 * 0.11 ** 2 + 2 * 0.09 ** 2) / 3)}] 1e-6%
check_refused refuses_single_sample_point {handover_noise::spread [lrange $planted 0 2] point} "handover noise: *at least 2*"
check_refused refuses_flat_samples {handover_noise::spread [lrepeat 3 [lindex $planted 0]] all} "handover noise: *do not spread*"
check within_just_inside_above [handover_noise::within 34.99 33.5] "34.99 dB against 33.5 dB"
check within_just_inside_below [handover_noise::within 32.01 33.5] "32.01 dB against 33.5 dB"
check within_just_past_above [expr {![handover_noise::within 35.01 33.5]}] "35.01 dB against 33.5 dB"
check within_just_past_below [expr {![handover_noise::within 31.99 33.5]}] "31.99 dB against 33.5 dB"

# Run one seed, whose SNR is a random draw that only a wide band gates
step "running seed $seed at tt, 27 C, 1.62 V"
set run_start [clock milliseconds]
set names {short_form_completes short_form_samples short_form_deck short_form_model short_form_vts_source
    short_form_vts_noise short_form_trip_spread short_form_in_band}
if {[guarded $names {set result [handover_noise::run short_form $seed]}]} {
    puts "note the short form ran in [format %.0f [expr {([clock milliseconds] - $run_start) / 1000.0}]] s"
    check short_form_completes 1
    dict with result {}
    check short_form_samples [expr {$samples == $run_samples && $freedom == $run_samples - 1}] \
        "$samples samples with $freedom degrees of freedom"
    puts "note short form SNR [format %.2f $transient_snr_db] dB from $samples samples, spread [format %.3f $spread_pct] %"
    puts "note model [format %.2f $model_simulated_db] dB with the simulated terms, [format %.2f $model_at_multiple_db] dB\
        with every term, [format %.2f $model_printed_db] dB printed at the handover"

    # Check that the deck that ran carries the sources as sized and opens their gate for the frames
    if {[guarded short_form_deck {
        set deck [read_text [file join $folder seed_$seed deck.sp]]
        lassign [run_post params $params_folder 27] status printed errors
        set lines [handover_noise::noise_lines [handover_noise::sizing [handover_noise::params_figures $printed]]]
    }]} {
        check short_form_deck [expr {[string first $lines $deck] >= 0 && [regexp -all -line {^alter vnoise_gate dc = 1$} $deck] == 1}] \
            "the deck in $folder lacks the sized sources or the gate"
    }

    # Check that the model read back from the params run gives the printed figure at the handover
    if {[guarded short_form_model {set at_handover [handover_noise::model_snr [file join $params_folder pixel.params] printed 1.0]}]} {
        check_near short_form_model $at_handover $model_printed_db 0.001
    }

    # Check the VTS source over the whole integration, a figure of thousands of steps
    puts "note VTS source at even times [format %.1f $vts_source_uv] uV against kT/C [format %.1f $ktc_uv] uV"
    check_near short_form_vts_source $vts_source_uv $ktc_uv $source_tolerance

    # Check the sampled VTS noise against kT/C and the trip spread against the Poisson figure in the same band
    lassign [handover_noise::band $freedom $band_spreads] below above
    set least_ratio [expr {10 ** (-$above / 20.0)}]
    set most_ratio [expr {10 ** ($below / 20.0)}]
    puts "note VTS noise at the trips [format %.1f $vts_noise_uv] uV against kT/C [format %.1f $ktc_uv] uV,\
        trip spread [format %.3f $trip_spread_pct] % against [format %.3f $poisson_trip_spread_pct] %"
    check short_form_vts_noise [expr {$vts_noise_uv >= $least_ratio * $ktc_uv && $vts_noise_uv <= $most_ratio * $ktc_uv}] \
        "[format %.1f $vts_noise_uv] uV outside [format %.3f $least_ratio] to [format %.3f $most_ratio] times [format %.1f $ktc_uv] uV"
    check short_form_trip_spread [expr {$trip_spread_pct >= $least_ratio * $poisson_trip_spread_pct
        && $trip_spread_pct <= $most_ratio * $poisson_trip_spread_pct}] \
        "[format %.3f $trip_spread_pct] % outside [format %.3f $least_ratio] to [format %.3f $most_ratio] times\
        [format %.3f $poisson_trip_spread_pct] %"

    set low [expr {$model_simulated_db - $below}]
    set high [expr {$model_simulated_db + $above}]
    puts "note band of $band_spreads spreads for $freedom degrees of freedom [format %.2f $low] dB to [format %.2f $high] dB"
    check short_form_in_band [expr {$transient_snr_db >= $low && $transient_snr_db <= $high}] \
        "[format %.2f $transient_snr_db] dB outside [format %.2f $low] dB to [format %.2f $high] dB"
}

puts "note the test ran in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
