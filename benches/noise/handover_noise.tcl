# Handover noise run

# Usage: tclsh benches/noise/handover_noise.tcl ?--reread? FOLDER SEEDS
# FOLDER is a name under build/handover_noise/ and SEEDS a comma-separated list of whole numbers.
# With --reread the script reads back the folders of an earlier run without running ngspice.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tests lib.tcl]
source benches/post/readback.tcl
source benches/post/trnoise.tcl
lappend auto_path [file normalize model]
package require pixelmodel

namespace eval handover_noise {
    # Multiple of each pixel's handover current at every point
    variable multiple 1.05

    # Corner of the runs, V and C
    variable supply 1.62
    variable temperature 27

    # Frames of each run
    variable frames 2

    # Sample step of every trnoise source, s
    # The photodiode integrates for about 29 ms, so only the noise far below 1 / step counts.
    variable step 20e-6

    # Half width and share of the fine steps around each trip, s and 1
    # Shot noise spreads the trip by about 0.34 %, 97 us, so the window holds five spreads.
    variable trip_half 500e-6
    variable trip_share 0.02

    # Photocurrent of a noise node's volt, A
    variable current_scale 1e-12

    # Variance at a random time of a trnoise source over its variance at a sample point
    # trnoise joins its samples by straight lines, which keep (1 - f)^2 + f^2 of the variance at a share f
    # of the step, 2/3 on average, and the trips fall at random shares because they spread over many steps.
    variable between_samples [expr {2.0 / 3.0}]

    # Step of the even times at which the VTS source is checked, s
    variable source_step 3.7e-6

    # Runs that ngspice may carry at once
    variable parallel 3

    # Largest distance of the transient SNR from the model's, dB
    variable tolerance 1.5

    # Cells of the handover deck
    variable cells {column_bias comparator pixel tile2x2}

    # Figures of the params run that the noise run needs
    variable needed {handover_snr_db hold_ff well_e dark_current_fa i_handover_fa sigma_v2_uv}

    # Boltzmann constant, J/K
    variable boltzmann 1.380649e-23
}

proc handover_noise::fail {reason} {
    error "handover noise: $reason"
}

# Seeds from a comma-separated list, each a distinct whole number above zero
proc handover_noise::seeds {text} {
    set seeds {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![regexp {^[0-9]+$} $item] || $item == 0} {
            fail "seed '$item' is not a whole number above zero"
        }
        set item [scan $item %d]
        if {$item in $seeds} {
            fail "seed $item is given twice"
        }
        lappend seeds $item
    }
    if {[llength $seeds] == 0} {
        fail "the seed list is empty"
    }
    return $seeds
}

# Figures that the params post script printed, each needed one a finite number
proc handover_noise::params_figures {text} {
    variable needed
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S*)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $needed {
        if {![dict exists $figures $name]} {
            fail "the params run printed no $name"
        }
        dict set figures $name [trnoise::number "the params figure $name" [dict get $figures $name]]
    }
    foreach name {hold_ff well_e i_handover_fa} {
        if {[dict get $figures $name] <= 0} {
            fail "the params figure $name is [dict get $figures $name], not above zero"
        }
    }
    return $figures
}

# Photocurrent, shot density and trnoise amplitudes of the run, from the params figures
proc handover_noise::sizing {figures} {
    variable multiple
    variable step
    variable temperature
    variable boltzmann
    variable between_samples
    set photocurrent [expr {$multiple * 1e-15 * [dict get $figures i_handover_fa]}]
    set dark_current [expr {1e-15 * [dict get $figures dark_current_fa]}]
    set hold [expr {1e-15 * [dict get $figures hold_ff]}]
    set density [trnoise::shot_density [expr {$photocurrent + abs($dark_current)}]]
    set ktc [expr {$boltzmann * ($temperature + 273.15) / $hold}]
    dict create photocurrent $photocurrent dark_current $dark_current hold $hold \
        shot_density $density shot_amplitude [trnoise::amplitude $density $step] \
        ktc_v [expr {sqrt($ktc)}] hold_amplitude [expr {sqrt($ktc / $between_samples)}]
}

# Replace one pattern of a netlist exactly once
proc handover_noise::patch {body pattern replacement what} {
    set count [regsub -all -line -- $pattern $body $replacement patched]
    if {$count != 1} {
        fail "the handover netlist has $count places for $what, not one"
    }
    return $patched
}

# Handover bench body with every point at the multiple, wider trip windows and the noise added
# The noise gate opens only for the frames, so the calibration times the wells without noise.
proc handover_noise::noisy_body {body} {
    variable multiple
    variable trip_half
    variable trip_share
    set multiples [lrepeat 8 $multiple]
    set body [patch $body {^compose multiples values .*$} "compose multiples values [join $multiples]" "the multiples"]
    set body [patch $body {^compose early values .*$} "compose early values [join [lrepeat 8 1]]" "the trip shares"]
    set body [patch $body {trip_half=[0-9.]+[a-z]*} "trip_half=$trip_half" "trip_half"]
    set body [patch $body {trip_share=[0-9.]+[a-z]*} "trip_share=$trip_share" "trip_share"]
    set body [patch $body {^(bramp vts 0 v = .*)$} {\1 + v(noise_gate) * v(ramp_weight) * v(hold_noise)} "the VTS source"]
    set body [patch $body {^(tran \$&max_step \$&frames_stop .*)$} "alter vnoise_gate dc = 1\n\\1" "the frames run"]
    return $body
}

# Noise sources, a shot current on each PD and kT/C added to VTS while the pixels integrate
proc handover_noise::noise_lines {sizing} {
    variable step
    variable current_scale
    set shot [format "trnoise(%.6g %.6g 0 0)" [expr {[dict get $sizing shot_amplitude] / $current_scale}] $step]
    set hold [format "trnoise(%.6g %.6g 0 0)" [dict get $sizing hold_amplitude] $step]
    set lines [list "* Noise sources of the handover noise run" "vnoise_gate noise_gate 0 dc 0" "vhold_noise hold_noise 0 dc 0 $hold"]
    foreach pixel $readback::pixels {
        lappend lines "vshot$pixel shot$pixel 0 dc 0 $shot"
        lappend lines "bshot$pixel xdut.xpix$pixel.pd 0 i = $current_scale * v(noise_gate) * v(shot$pixel)"
    }
    return [join $lines \n]
}

# Deck of one seed, with the cells written into its folder
proc handover_noise::deck {folder seed sizing blocks body} {
    variable frames
    variable supply
    set cells [file join $folder cells.spice]
    set channel [open $cells w]
    puts $channel "* Cells of the handover noise deck\n[join [dict values $blocks] \n]"
    close $channel
    set head ".include $cells\n.param frames=$frames\n.option seed=$seed\n[noise_lines $sizing]\n"
    deck_at_tt "Handover noise testbench, seed $seed" "$head[noisy_body $body]\n.end" $supply
}

# Start ngspice on one thread in the background
proc handover_noise::start {folder deck} {
    write_kit_deck $folder $deck
    open |[list sh -c "cd $folder && ngspice -b deck.sp > ngspice.log 2>&1"] r
}

# Wait for a run and return an empty text, or why it failed
proc handover_noise::finish {channel folder} {
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set log [file join $folder ngspice.log]
    set text [expr {[file isfile $log] ? [read_text $log] : ""}]
    set reasons {}
    if {$status != 0} {
        lappend reasons "ngspice status $status"
    }
    if {[string match {*simulation(s) aborted*} $text]} {
        lappend reasons "the log says 'simulation(s) aborted'"
    }
    foreach file {setting.txt calibration.txt sweep.txt frames.txt} {
        if {![file isfile [file join $folder $file]]} {
            lappend reasons "no $file"
        }
    }
    join $reasons {, }
}

# Run the seeds, at most parallel at once, and return each seed's folder and failure text
proc handover_noise::run_seeds {top seeds sizing} {
    variable parallel
    variable cells
    set blocks [cell_blocks [lmap cell $cells {file join build xschem $cell.spice}]]
    set body [bench_body build/benches/handover.spice]
    set waiting $seeds
    set running {}
    set outcomes [dict create]
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $parallel} {
            set seed [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set folder [file join $top seed_$seed]
            file delete -force $folder
            file mkdir $folder
            dict set running $seed [list [start $folder [deck $folder $seed $sizing $blocks $body]] $folder [clock seconds]]
            puts "step seed $seed started in $folder"
            flush stdout
        }

        # Wait for the oldest run, since the runs take about the same time
        set seed [lindex [dict keys $running] 0]
        lassign [dict get $running $seed] channel folder started
        set trouble [finish $channel $folder]
        dict unset running $seed
        dict set outcomes $seed [list $folder $trouble]
        puts "step seed $seed [expr {$trouble eq "" ? "finished" : "failed: $trouble"}] after [expr {[clock seconds] - $started}] s"
        flush stdout
    }
    return $outcomes
}

# Samples of one run folder, each a dict of seed, pixel, frame, photocurrent, readback and held level
proc handover_noise::samples {folder seed} {
    set setting [readback::setting [measure::read_values [file join $folder setting.txt]]]
    set calibration [readback::calibration [measure::read_table [file join $folder calibration.txt]] $setting]
    set sweep [readback::sweep [measure::read_table [file join $folder sweep.txt]] $setting]
    set table [measure::read_table [file join $folder frames.txt]]
    set points [readback::points $table $setting $calibration $sweep]
    set samples {}
    foreach point $points {
        foreach name {readback_out2 held} {
            if {![dict exists $point $name]} {
                fail "seed $seed pixel [dict get $point pixel] frame [dict get $point frame] has no $name"
            }
        }
        set ramp [dict with setting {expr {$v_min + $dv2 * $t_min / [dict get $point trip_time]}}]
        lappend samples [dict create seed $seed pixel [dict get $point pixel] frame [dict get $point frame] \
            photocurrent [dict get $point photocurrent] readback [dict get $point readback_out2] \
            held [dict get $point held] trip_time [dict get $point trip_time] \
            vts_noise [expr {[dict get $point trip_level] - $ramp}]]
    }
    list $samples [vts_source $table $setting]
}

# Sum of squares and count of VTS less the ramp, at even times over each frame's integration
# The times start 1 ms after the release and end 100 us before the freeze, and their step is no
# multiple of the source's, so they fall at every share of its steps alike.
proc handover_noise::vts_source {table setting} {
    variable source_step
    dict with setting {}
    set sum 0.0
    set count 0
    for {set frame 0} {$frame < $frames} {incr frame} {
        set release [expr {$frame * $t_frame + $t_reset}]
        for {set time [expr {$release + 1e-3}]} {$time < $release + $t_int - 1e-4} {set time [expr {$time + $source_step}]} {
            set ramp [expr {$v_min + $dv2 * $t_min / ($time - $release)}]
            set sum [expr {$sum + ([frames::at $table vts $time] - $ramp) ** 2}]
            incr count
        }
    }
    list $sum $count
}

# Spread of one figure of the samples and its degrees of freedom
# With by point, each sample is taken from the mean of its pixel and frame over the seeds, which
# removes each point's fixed offset, and with by all from the mean of every sample.
proc handover_noise::figure_spread {samples by figure} {
    if {$by ni {point all}} {
        fail "spread by '$by', not point or all"
    }
    set groups [dict create]
    foreach sample $samples {
        set key [expr {$by eq "point" ? "[dict get $sample pixel]_[dict get $sample frame]" : "all"}]
        dict lappend groups $key [{*}$figure $sample]
    }
    set sum 0.0
    set freedom 0
    dict for {key values} $groups {
        if {[llength $values] < 2} {
            fail "point $key has [llength $values] sample, at least 2 needed for its spread"
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        foreach value $values {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        incr freedom [expr {[llength $values] - 1}]
    }
    if {$sum <= 0} {
        fail "the samples do not spread at all"
    }
    list [expr {sqrt($sum / $freedom)}] $freedom
}

# Relative error of a sample's read-back
proc handover_noise::readback_error {sample} {
    expr {[dict get $sample readback] / [dict get $sample photocurrent] - 1.0}
}

# Relative spread of the read-backs and its degrees of freedom
proc handover_noise::spread {samples by} {
    figure_spread $samples $by handover_noise::readback_error
}

# Natural logarithm of the gamma function at a whole or half-whole number
proc handover_noise::log_gamma {value} {
    if {$value <= 0 || 2 * $value != round(2 * $value)} {
        fail "log gamma of $value, not a whole or half-whole number above zero"
    }
    set result [expr {2 * $value == 2 * round($value) ? 0.0 : 0.5 * log(acos(-1))}]
    for {set base [expr {$value - 1.0}]} {$base > 0.25} {set base [expr {$base - 1.0}]} {
        set result [expr {$result + log($base)}]
    }
    return $result
}

# Chance that a chi-square variable of the given degrees of freedom lies below a value
proc handover_noise::chi_square_below {value freedom} {
    if {$value <= 0} {
        return 0.0
    }
    set a [expr {$freedom / 2.0}]
    set x [expr {$value / 2.0}]
    set term [expr {exp(-$x + $a * log($x) - [log_gamma [expr {$a + 1.0}]])}]
    set sum $term
    for {set n 1} {$n < 10000 && $term > 1e-17 * $sum} {incr n} {
        set term [expr {$term * $x / ($a + $n)}]
        set sum [expr {$sum + $term}]
    }
    expr {min($sum, 1.0)}
}

# Value below which a chi-square variable lies with the given chance, by bisection
proc handover_noise::chi_square_quantile {chance freedom} {
    if {!($chance > 0 && $chance < 1)} {
        fail "chance $chance, not between 0 and 1"
    }
    set low 0.0
    set high [expr {10.0 * $freedom + 200.0}]
    for {set count 0} {$count < 200} {incr count} {
        set middle [expr {($low + $high) / 2.0}]
        if {[chi_square_below $middle $freedom] < $chance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# Chance of a normal variable beyond the given number of spreads on one side
proc handover_noise::tail {spreads} {
    expr {0.5 * [erfc [expr {$spreads / sqrt(2.0)}]]}
}

# Complementary error function, from the Chebyshev fit of Numerical Recipes in C, section 6.2, within 1.2e-7 relative
proc handover_noise::erfc {x} {
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set result [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418
        + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587
        + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    expr {$x >= 0 ? $result : 2.0 - $result}
}

# Band of the measured SNR about the true one for a spread of the given degrees of freedom, dB, as {below above}
# The measured variance over the true one is chi-square over its degrees of freedom.
proc handover_noise::band {freedom spreads} {
    set chance [tail $spreads]
    set high [expr {[chi_square_quantile [expr {1.0 - $chance}] $freedom] / $freedom}]
    set low [expr {[chi_square_quantile $chance $freedom] / $freedom}]
    list [expr {10.0 * log10($high)}] [expr {-10.0 * log10($low)}]
}

# SNR of the samples from their relative spread, dB
proc handover_noise::snr {spread} {
    expr {-20.0 * log10($spread)}
}

# Model SNR at the multiple of the handover current on the params run's parameters, dB
# Kinds: printed keeps every term, simulated keeps only the terms the transient carries (shot and kT/C of CHOLD,
# no SF2 noise, no calibration, no read noise), and poisson is simulated with the shot variance halved to q i t.
proc handover_noise::model_snr {path kind {multiple ""}} {
    if {$multiple eq ""} {
        set multiple $handover_noise::multiple
    }
    if {$kind ni {printed simulated poisson}} {
        fail "model kind '$kind', not printed, simulated or poisson"
    }
    set parameters [pixelmodel::read_parameters $path]
    if {$kind ne "printed"} {
        dict set parameters sigma_sf2 0
        dict set parameters read_noise 0
        dict unset parameters calibration_frames
    }
    set parameters [pixelmodel::resolve $parameters]
    set handover [expr {[dict get $parameters q_ef] * $pixelmodel::charge / [dict get $parameters t_int] - [dict get $parameters i_d]}]
    set current [expr {$multiple * $handover}]
    if {$kind ne "poisson"} {
        return [pixelmodel::snr_ts $parameters $current]
    }

    # Halve the shot variance, which the model's 2 q i t sets at twice the Poisson figure
    set t_sat [pixelmodel::saturation_time $parameters $current]
    set shot [expr {[pixelmodel::shot_variance [expr {$current + abs([dict get $parameters i_d])}] $t_sat] / 2.0}]
    set held [expr {[dict get $parameters sigma_v2] / [pixelmodel::vout2_slope $parameters $current]}]
    pixelmodel::db [expr {$current / sqrt($shot / ($t_sat * $t_sat) + $held * $held)}]
}

# Whether the transient SNR lies within the tolerance of the model's
proc handover_noise::within {transient model} {
    variable tolerance
    expr {abs($transient - $model) <= $tolerance}
}

# Run the params testbench at the corner and return its folder and printed figures
proc handover_noise::params_run {name} {
    variable temperature
    set bench build/benches/params.spice
    if {![file isfile $bench]} {
        fail "no $bench, run make"
    }
    lassign [run_params_at_tt $name $bench] folder status simulated
    if {$status} {
        fail "the params run in $folder ended with status $status: [string range $simulated end-300 end]"
    }
    lassign [run_post params $folder $temperature] status printed errors
    if {$status} {
        fail "the params post script failed on $folder: $errors"
    }
    list $folder [params_figures $printed]
}

# Table of the samples, a row a sample
proc handover_noise::sample_table {samples} {
    set lines [list "seed pixel frame photocurrent_a readback_out2_a held_v trip_time_s vts_noise_v"]
    foreach sample $samples {
        lappend lines [format "%d %s %d %.6e %.6e %.6e %.6e %.6e" [dict get $sample seed] [dict get $sample pixel] \
            [dict get $sample frame] [dict get $sample photocurrent] [dict get $sample readback] \
            [dict get $sample held] [dict get $sample trip_time] [dict get $sample vts_noise]]
    }
    join $lines \n
}

# Run the params bench and the seeds and return every figure of the comparison
proc handover_noise::run {name seeds} {
    set seeds [seeds $seeds]
    set top [file normalize [file join build handover_noise $name]]
    file mkdir $top

    puts "step running the params testbench at tt, 27 C, 1.62 V"
    flush stdout
    lassign [params_run handover_noise_$name] params_folder figures
    set sizing [sizing $figures]
    puts "note shot source [format %.4g [dict get $sizing shot_amplitude]] A rms, kT/C source\
        [format %.4g [dict get $sizing hold_amplitude]] V rms on VTS"

    puts "step running [llength $seeds] seeds"
    flush stdout
    dict for {seed outcome} [run_seeds $top $seeds $sizing] {
        lassign $outcome folder trouble
        if {$trouble ne ""} {
            fail "seed $seed failed in $folder: $trouble"
        }
    }
    analyse $top $seeds $params_folder $figures
}

# Read back every seed's folder and compare the samples' SNR with the model's
proc handover_noise::analyse {top seeds params_folder figures} {
    puts "step reading back [llength $seeds] runs"
    flush stdout
    set samples {}
    set squares 0.0
    set count 0
    foreach seed $seeds {
        lassign [samples [file join $top seed_$seed] $seed] more source
        lappend samples {*}$more
        set squares [expr {$squares + [lindex $source 0]}]
        incr count [lindex $source 1]
    }
    set channel [open [file join $top samples.txt] w]
    puts $channel [sample_table $samples]
    close $channel

    set by [expr {[llength $seeds] > 1 ? "point" : "all"}]
    lassign [spread $samples $by] spread freedom
    set snr [snr $spread]
    lassign [band $freedom 1] below above
    set mean [expr {[tcl::mathop::+ {*}[lmap sample $samples {dict get $sample photocurrent}]] / [llength $samples]}]
    set trip [expr {[tcl::mathop::+ {*}[lmap sample $samples {dict get $sample trip_time}]] / [llength $samples]}]
    set pixel_params [file join $params_folder pixel.params]
    set simulated [model_snr $pixel_params simulated]
    set sizing [sizing $figures]
    dict create samples [llength $samples] seeds [llength $seeds] spread_by $by freedom $freedom \
        mean_photocurrent_fa [expr {1e15 * $mean}] spread_pct [expr {100.0 * $spread}] \
        transient_snr_db $snr band_low_db [expr {$snr - $above}] band_high_db [expr {$snr + $below}] \
        model_printed_db [dict get $figures handover_snr_db] model_at_multiple_db [model_snr $pixel_params printed] \
        model_simulated_db $simulated model_poisson_db [model_snr $pixel_params poisson] \
        difference_db [expr {$snr - $simulated}] within_tolerance [within $snr $simulated] \
        trip_spread_pct [expr {100.0 * [lindex [figure_spread $samples $by {handover_noise::sample_figure trip_time}] 0] / $trip}] \
        poisson_trip_spread_pct [expr {100.0 / sqrt([dict get $figures well_e])}] \
        vts_noise_uv [expr {1e6 * [lindex [figure_spread $samples $by {handover_noise::sample_figure vts_noise}] 0]}] \
        vts_source_uv [expr {1e6 * sqrt($squares / $count)}] ktc_uv [expr {1e6 * [dict get $sizing ktc_v]}] \
        params_folder $params_folder folder $top
}

# One figure of a sample
proc handover_noise::sample_figure {name sample} {
    dict get $sample $name
}

# Read back the folders of an earlier run again, with the params run's figures printed anew
proc handover_noise::reread {name seeds} {
    variable temperature
    set seeds [seeds $seeds]
    set params_folder [file normalize [file join build tests handover_noise_$name]]
    lassign [run_post params $params_folder $temperature] status printed errors
    if {$status} {
        fail "the params post script failed on $params_folder: $errors"
    }
    analyse [file normalize [file join build handover_noise $name]] $seeds $params_folder [params_figures $printed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set action run
    if {[lindex $argv 0] eq "--reread"} {
        set action reread
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/noise/handover_noise.tcl ?--reread? FOLDER SEEDS"
        exit 2
    }
    if {[catch {handover_noise::$action {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}
