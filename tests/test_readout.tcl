# Readout measurement checks

source [file join [file dirname [info script]] lib.tcl]
source benches/post/readout.tcl
source tests/cases/cds_noise/generate.tcl
lappend auto_path [file join $root model]
package require pixelmodel

set cases [file normalize tests/cases/readout]
set output [fresh_folder readout]

# Write the spectra of the CDS noise cases, because the project commits no .raw file
set spectra [file join $output spectra]
spectra::write_cases $spectra
set q 1.602176634e-19
set k 1.380649e-23
set pi [expr {acos(-1.0)}]
set run_files {ramp.txt well.txt dark.txt out1_ac.txt out1_noise.txt hold_sample_ac.txt
    out2_ac.txt out2_noise.txt out2_dc.txt cells.spice}

# Copy the good folder, lay a case's files over it and drop the files named
proc run_folder {name {removed {}}} {
    global cases output
    set folder [file join $output $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $cases/good *] {
        file copy $path $folder
    }
    if {[file isdirectory $cases/$name]} {
        foreach path [glob -nocomplain -directory $cases/$name *] {
            file copy -force $path $folder
        }
    }
    foreach file $removed {
        file delete [file join $folder $file]
    }
    return $folder
}

# Run folder of a post script, with the made-up OUT1 spectrum that noise.tcl reads, less the files named
# The spectrum matches the good folder's noise2 totals.
proc post_folder {script name {removed {}}} {
    set folder [run_folder $name]
    if {$script eq "noise"} {
        file copy -force [file join $::spectra good out1_spectrum.raw] $folder
    }
    foreach file $removed {
        file delete [file join $folder $file]
    }
    return $folder
}

# Name and value pairs of name = number lines, with every other line kept apart
proc printed_figures {text} {
    set pairs {}
    set unparsed {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [measure::is_number $value]} {
            lappend pairs $name $value
        } else {
            lappend unparsed $line
        }
    }
    return [list $pairs $unparsed]
}

# Check printed figures against hand values, in order and to the four decimals printed
proc check_printed {label pairs expected} {
    set names [lmap {name value} $pairs {set name}]
    set wanted [lmap {name value} $expected {set name}]
    check ${label}_names [expr {[lrange $names 0 [llength $wanted]-1] eq $wanted}] "printed [join $names]"
    foreach {name hand} $expected {printed_name printed} [lrange $pairs 0 [llength $expected]-1] {
        if {![measure::is_number $printed]} {
            check ${label}_$name 0 "$name was not printed"
        } else {
            check_near ${label}_$name $printed $hand 0.0001
        }
    }
}

# Names that a list of name and value pairs holds more than once
proc repeated_names {pairs} {
    set names [lmap {name value} $pairs {set name}]
    set repeated {}
    foreach name [lsort -unique $names] {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            lappend repeated $name
        }
    }
    return $repeated
}

# Check a call's result against a hand value, failing where the call stops
proc check_result {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        check $name 0 "stopped: $value"
    } else {
        check_near $name $value $expected $tolerance
    }
}

# Figures of a case folder, or none after a failed check
proc measured {name} {
    if {[catch {readout::figures [run_folder $name]} figures]} {
        check ${name}_measured 0 $figures
        return {}
    }
    return $figures
}

# Check one figure against a hand value
proc check_figure {label figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        check $label 0 "readout::figures gave no $name"
    } else {
        check_near $label [dict get $figures $name] $expected $tolerance
    }
}

# Constants of the kit's pw2nd_05v5 diode model
proc kit_diode {} {
    set text [read_text [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_diodes.spice]]
    if {![regexp -indices {\.subckt\s+sky130_fd_pr__diode_pw2nd_05v5\s} $text start]} {
        error "the kit has no subckt sky130_fd_pr__diode_pw2nd_05v5"
    }
    set end [string first ".ends sky130_fd_pr__diode_pw2nd_05v5" $text [lindex $start 0]]
    set block [string range $text [lindex $start 0] $end]
    set constants [dict create]
    foreach name {js jsw n eg xti tref} {
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)\\s*$" $block -> value] || ![string is double -strict $value]} {
            error "the kit's pw2nd_05v5 model gives no number for $name"
        }
        dict set constants $name [expr {double($value)}]
    }
    dict set constants ns_given [regexp -line {^\+\s*ns\s*=} $block]
    return $constants
}

step "reading name = value files"
if {[catch {measure::read_values $cases/values/good.txt} values]} {
    check values_good 0 $values
    set values {}
}
check values_names [expr {[lsort [dict keys $values]] eq [lsort {frequency v(out1) dark_current gain}]}] \
    "names [dict keys $values]"
check_result values_real {measure::value $values dark_current} 3.660822530638e-15 1e-9%
check_result values_no_spaces {measure::value $values gain} 0.5 1e-12
check_result values_complex_magnitude {measure::value $values v(out1)} [expr {hypot(0.3, -0.4)}] 1e-12
check_result values_frequency {measure::value $values frequency} 10.0 1e-12
check_refused values_garbled_line {measure::read_values $cases/values/garbled.txt} \
    "measure: *line 2: 'print dark_current' is not of the form name = value"
check_refused values_missing_file {measure::read_values $cases/values/nowhere.txt} "measure: *no such readable file"
check_refused values_folder {measure::read_values $cases/values} "measure: *no such readable file"
check_refused values_empty {measure::read_values $cases/values/empty.txt} "measure: *no values"
check_refused values_not_number {measure::read_values $cases/values/not_number.txt} "measure: *'1.0e-3x'*"
check_refused values_nan {measure::read_values $cases/values/nan.txt} "measure: *'nan'*"
check_refused values_three_parts {measure::read_values $cases/values/three_parts.txt} "measure: *more than two parts"
check_refused values_repeated_differs {measure::read_values $cases/values/repeated_differs.txt} \
    "measure: *line 3: dark_current appears twice*"
check_result values_repeated_same {measure::value [measure::read_values $cases/values/repeated_same.txt] dark_current} 3.66e-15 1e-9%
check_refused value_unknown_name {measure::value $values v(out2)} "measure: no value of v(out2)*"

# A noise print names a diode's parts with suffixes of its total, and a MOS part after a dot
step "taking the diodes out of the chain noise"
set diode onoise_total_d.xdut.xd1.dsky130_fd_pr__diode_pw2nd_05v5
set other onoise_total_d.xdut.xd2.dsky130_fd_pr__diode_pw2nd_05v5
set mos onoise_total.m.xdut.xms1.msky130_fd_pr__nfet_01v8
set one [dict create onoise_total 5e-4 $mos 4e-4 $mos.id 3e-4 $diode 3e-4 ${diode}_id 3e-4 ${diode}_rs 1e-14 ${diode}_1overf 0]
check_result chain_one_diode {measure::chain_noise $one} [expr {sqrt(5e-4 * 5e-4 - 3e-4 * 3e-4)}] 1e-9%
set forward [dict create onoise_total 5e-4 $mos 3e-4 $diode 3e-4 ${diode}_id 3e-4 $other 2e-4 ${other}_id 2e-4]
set backward [dict create $other 2e-4 ${other}_id 2e-4 $mos 3e-4 $diode 3e-4 ${diode}_id 3e-4 onoise_total 5e-4]
set hand [expr {sqrt(5e-4 * 5e-4 - 3e-4 * 3e-4 - 2e-4 * 2e-4)}]
check_result chain_two_diodes {measure::chain_noise $forward} $hand 1e-9%
set failed [catch {list [measure::chain_noise $forward] [measure::chain_noise $backward]} both]
check chain_two_diodes_either_order [expr {!$failed && [lindex $both 0] == [lindex $both 1]}] $both
check_refused chain_no_diode {measure::chain_noise [dict create onoise_total 5e-4 $mos 4e-4 $mos.id 3e-4]} \
    "measure: *no diode*"
check_refused chain_diode_above_total {measure::chain_noise [dict create onoise_total 3e-4 $diode 3.1e-4 ${diode}_id 3.1e-4]} \
    "measure: *more noise than the total*"
check_refused chain_no_total {measure::chain_noise [dict create $diode 3e-4 ${diode}_id 3e-4]} "measure: no value of onoise_total*"

# From 0.5 to 3 the ends stand at 1 and 4, so the trapezoids hold 0.75, 2 and 3.
step "integrating by trapezoids"
set times {0 1 2 4}
set samples {0 2 2 6}
set hand [expr {0.5 * (1 + 2) * 0.5 + 0.5 * (2 + 2) * 1 + 0.5 * (2 + 4) * 1}]
check_result integral_ends_between_samples {measure::integral $times $samples 0.5 3} $hand 1e-12
check_result integral_ends_on_samples {measure::integral $times $samples 1 4} [expr {2 + 0.5 * (2 + 6) * 2}] 1e-12
check_result integral_step_at_repeated_time {measure::integral {0 1 1 2} {0 0 1 1} 0.5 1.5} 0.5 1e-12
check_refused integral_starts_before {measure::integral $times $samples -0.1 3} "measure: *outside*"
check_refused integral_ends_after {measure::integral $times $samples 0.5 4.1} "measure: *outside*"
check_refused integral_wholly_outside {measure::integral $times $samples 5 6} "measure: *outside*"
check_refused integral_empty {measure::integral $times $samples 2 2} "measure: *empty"
check_refused integral_reversed {measure::integral $times $samples 3 1} "measure: *empty"
check_refused integral_time_back {measure::integral {0 2 1 4} $samples 0.5 3} "measure: *goes back*"

step "reading the photodiodes from the netlist"
foreach {name folder expected} {diodes_good good {{1 4}} diodes_two_with_continuation two_diodes {{1 4} {2 6}}} {
    set failed [catch {readout::diodes $cases/$folder/cells.spice} sizes]
    check $name [expr {!$failed && $sizes eq $expected}] $sizes
}
check_refused diodes_none {readout::diodes $cases/no_diode/cells.spice} "measure: *no sky130_fd_pr__diode_pw2nd_05v5*"
check_refused diodes_without_perim {readout::diodes $cases/diode_without_perim/cells.spice} "measure: *without area and perim*"
check_refused diodes_missing {readout::diodes $cases/good/nowhere.spice} "measure: *no such netlist"

step "computing the diode current with the kit's constants"
set kit [kit_diode]
foreach name {js jsw n eg xti tref} {
    check_near kit_$name [dict get $readout::diode $name] [dict get $kit $name] 1e-9%
}
check kit_sets_no_ns [expr {![dict get $kit ns_given] && [dict get $readout::diode ns] == 1.0}] \
    "the kit sets ns, or readout takes [dict get $readout::diode ns]"

# Temperature law of ngspice's diode: exp((T/Tref - 1) eg / (n kT/q) + xti / n ln(T/Tref))
proc hand_diode_current {kit sizes celsius} {
    global k q
    set kelvin [expr {$celsius + 273.15}]
    set ratio [expr {$kelvin / ([dict get $kit tref] + 273.15)}]
    set thermal [expr {$k * $kelvin / $q}]
    set current 0.0
    foreach size $sizes {
        lassign $size area perimeter
        foreach {density length n} [list [dict get $kit js] $area [dict get $kit n] [dict get $kit jsw] $perimeter 1.0] {
            set factor [expr {exp(($ratio - 1) * [dict get $kit eg] / ($n * $thermal) + [dict get $kit xti] / $n * log($ratio))}]
            set current [expr {$current + $density * $length * $factor}]
        }
    }
    return $current
}
set hand_dark [hand_diode_current $kit {{1 4}} 27]
check_result diode_current_27 {readout::diode_current {{1 4}} 27} $hand_dark 1e-9%
check_result diode_current_at_tref {readout::diode_current {{1 4}} [dict get $kit tref]} \
    [expr {[dict get $kit js] * 1 + [dict get $kit jsw] * 4}] 1e-9%
check_result diode_current_two {readout::diode_current {{1 4} {2 6}} 27} [hand_diode_current $kit {{1 4} {2 6}} 27] 1e-9%
check_result diode_current_85 {readout::diode_current {{1 4}} 85} [hand_diode_current $kit {{1 4}} 85] 1e-9%

step "simulating the lone diode at 27 C and 85 C"
set folder [file join $output diode]
file mkdir $folder
lassign [run_kit_deck $folder [string map [list PDK_ROOT $env(PDK_ROOT)] [read_text $cases/diode.sp]]] status simulated
foreach celsius {27 85} {
    set leakage ""
    regexp -line "^leakage_$celsius = (\\S+)\$" $simulated -> leakage
    set ran [expr {[string is double -strict $leakage] && [string match "*TEMP = $celsius.000000*" $simulated]}]
    check diode_simulation_${celsius}_ran $ran "ngspice gave no leakage at $celsius C: [string range $simulated end-300 end]"
    if {$ran} {
        puts "note diode at $celsius C: ngspice [format %.4g $leakage] A, the temperature law\
            [format %.4g [hand_diode_current $kit {{1 4}} $celsius]] A"
        check_result diode_simulation_$celsius {readout::diode_current {{1 4}} $celsius} $leakage 3%
    }
}

# Good folder: RST falls through 0.8 V at 1.5 us while the photocurrent climbs from 0 at 1 us to 2 nA
# at 2 us, PD falls 25 mV/us from 1.5 V after 2 us and 20 mV/us from 1.45 V after 4 us, and the
# comparator falls through 0.8 V at 30.5 us.
step "measuring the good folder"
set env(SIGNOFF_TEMP) 27
set figures [measured good]
set hand [dict create]
dict set hand c_pd [expr {2e-9 * ((4e-6 + (0.12 - 0.05) / 0.02e6) - (2e-6 + 0.02 / 0.025e6)) / (0.12 - 0.02)}]
dict set hand well_e [expr {(0.5 * (1e-9 + 2e-9) * (2e-6 - 1.5e-6) + 2e-9 * (30.5e-6 - 2e-6)) / $q}]
dict set hand trip_swing_v [expr {0.05 + 0.02e6 * (30.5e-6 - 4e-6)}]
dict set hand dark_current 4e-15
dict set hand dark_current_ratio [expr {4e-15 / $hand_dark}]
dict set hand gain_sf1 [expr {hypot(3.6e11, 2.7e11) / hypot(3e11, 4e11)}]
dict set hand c_pd_small_signal [expr {1 / (2 * $pi * 10 * hypot(3e11, 4e11))}]
dict set hand out1_chain [expr {sqrt(5e-4 * 5e-4 - 3e-4 * 3e-4)}]
dict set hand read_noise_e [expr {sqrt(2) * [dict get $hand out1_chain] / [dict get $hand gain_sf1] * [dict get $hand c_pd] / $q}]
dict set hand c_hold [expr {1 / (2 * $pi * 10 * hypot(6e10, 8e10))}]
dict set hand gain_sf2 [expr {hypot(8e10, 6e10) / hypot(7.5e10, 1e11)}]
dict set hand out2_chain [expr {sqrt(1.3e-4 * 1.3e-4 - 5e-5 * 5e-5)}]
dict set hand sigma_sf2 [expr {[dict get $hand out2_chain] / [dict get $hand gain_sf2]}]
dict set hand ktc [expr {sqrt($k * 300.15 / [dict get $hand c_hold])}]
dict set hand sigma_v2 [expr {sqrt([dict get $hand ktc] ** 2 + [dict get $hand sigma_sf2] ** 2)}]

# OUT2 is 0.3 + 0.08 (x + c x^2) for x = 0 to 6: with u = x - 3 the line takes all of c x^2 but
# c (u^2 - 4), whose worst is 5c at the ends, over a span of 0.08 (6 + 36c).
set c 0.05
dict set hand out2_inl_pct [expr {100 * 5 * $c / (6 + 36 * $c)}]
dict set hand out2_span_v [expr {0.08 * (6 + 36 * $c)}]
puts "note good folder from arithmetic: c_pd [format %.4g [dict get $hand c_pd]] F, well [format %.6g [dict get $hand well_e]] e,\
    read noise [format %.4g [dict get $hand read_noise_e]] e, c_hold [format %.4g [dict get $hand c_hold]] F"
dict for {name value} $hand {
    check_figure figure_$name $figures $name $value 1e-7%
}
check_figure figure_dark_current_hand $figures dark_current_hand $hand_dark 1e-9%
check_figure figure_trip_level $figures trip_level_v [expr {1.5 - [dict get $hand trip_swing_v]}] 1e-9

step "refusing run folders past a limit"
check_refused figures_starts_tripped {readout::figures [run_folder starts_tripped]} "measure: *tripped already"
check_figure figures_starts_just_high [measured starts_just_high] well_e [dict get $hand well_e] 1e-7%
check_refused figures_trip_at_release {readout::figures [run_folder trip_at_release]} "measure: *before the reset release*"

# The comparator falls from 1.6 V at 1 us to 0.4 V at 2 us, so it passes 0.8 V at 5/3 us.
set after [measured trip_after_release]
set trip_time [expr {1e-6 + 1e-6 * 0.8 / 1.2}]
set current_at_trip [expr {2e-9 * ($trip_time - 1e-6) / 1e-6}]
check_figure figures_trip_after_release $after well_e \
    [expr {0.5 * (1e-9 + $current_at_trip) * ($trip_time - 1.5e-6) / $q}] 1e-7%
check_figure figures_trip_after_release_swing $after trip_swing_v 0.0 1e-12
check_refused figures_wrong_way {readout::figures [run_folder wrong_way]} "measure: *wrong way"
check_refused figures_no_photocurrent {readout::figures [run_folder no_photocurrent]} "measure: *carries 0.0 C*"
check_figure figures_other_frequency [measured other_frequency] c_hold [dict get $hand c_hold] 1e-7%
check_refused figures_zero_hold {readout::figures [run_folder zero_hold]} "measure: node capacitance of v(xdut.hold)*"
check_refused figures_no_diode {readout::figures [run_folder no_diode]} "measure: *no sky130_fd_pr__diode_pw2nd_05v5*"

step "refusing garbled and missing files"
check_refused figures_garbled_well {readout::figures [run_folder garbled_well]} "measure: *well.txt line 7: '1.43O000000000e+00'*"
check_refused figures_garbled_ac {readout::figures [run_folder garbled_ac]} "measure: *out1_ac.txt line 2: *not of the form*"
foreach file $run_files {
    check_refused figures_without_$file {readout::figures [run_folder without_$file $file]} "measure: *$file: no such *"
}
unset env(SIGNOFF_TEMP)
check_refused figures_no_temperature {readout::figures [run_folder good]} "measure: SIGNOFF_TEMP is not set*"
set env(SIGNOFF_TEMP) hot
check_refused figures_temperature_word {readout::figures [run_folder good]} "measure: SIGNOFF_TEMP is not set*"

# The good folder's made-up spectrum is all K/f with K ln(f2/f1) = (4e-4 V)^2, and 36 % of it comes from 1/f parts.
set cds_power [spectra::flicker_cds [expr {1.6e-7 / log(1e13)}] 1e-3 1e10 0.03]
set hand_cds_e [expr {sqrt($cds_power) / [dict get $hand gain_sf1] * [dict get $hand c_pd] / $q}]
step "running noise.tcl on a copy of the good folder"
lassign [run_post noise [post_folder noise noise_good] 27] status text errors
lassign [printed_figures $text] pairs unparsed
check noise_post_ran [expr {$status == 0 && $errors eq "" && [llength $unparsed] == 0}] \
    "status $status, errors '$errors', unparsed '[join $unparsed |]'"
check_printed noise_post $pairs [list read_noise_e [dict get $hand read_noise_e] \
    out1_chain_uv [expr {1e6 * [dict get $hand out1_chain]}] \
    gain_sf1 [dict get $hand gain_sf1] \
    cpd_ff [expr {1e15 * [dict get $hand c_pd]}] \
    cpd_small_signal_ff [expr {1e15 * [dict get $hand c_pd_small_signal]}] \
    out2_chain_uv [expr {1e6 * [dict get $hand out2_chain]}] \
    gain_sf2 [dict get $hand gain_sf2] \
    sigma_sf2_uv [expr {1e6 * [dict get $hand sigma_sf2]}] \
    hold_ff [expr {1e15 * [dict get $hand c_hold]}] \
    ktc_uv [expr {1e6 * [dict get $hand ktc]}] \
    sigma_v2_uv [expr {1e6 * [dict get $hand sigma_v2]}] \
    read_noise_cds_e $hand_cds_e \
    read_noise_flicker_share_pct 36.0]
check noise_post_count [expr {[llength $pairs] / 2 == 13}] "[expr {[llength $pairs] / 2}] figures printed"
check noise_post_names_once [expr {[llength [repeated_names $pairs]] == 0}] \
    "noise.tcl prints [join [repeated_names $pairs] { and }] more than once"

# The good folder holds no OUT1 spectrum, since params.tcl does not read it.
step "running params.tcl on a copy of the good folder"
set folder [run_folder params_good]
lassign [run_post params $folder 27] status text errors
lassign [printed_figures $text] pairs unparsed
check params_post_ran [expr {$status == 0 && $errors eq "" && [llength $unparsed] == 0}] \
    "status $status, errors '$errors', unparsed '[join $unparsed |]'"
check params_post_wrote_parameters [file isfile [file join $folder pixel.params]] "no pixel.params in $folder"
check_printed params_post $pairs [list well_e [dict get $hand well_e] \
    trip_swing_v [dict get $hand trip_swing_v] \
    dark_current_fa [expr {1e15 * [dict get $hand dark_current]}] \
    dark_current_hand_fa [expr {1e15 * $hand_dark}] \
    dark_current_ratio [dict get $hand dark_current_ratio] \
    read_noise_e [dict get $hand read_noise_e] \
    hold_ff [expr {1e15 * [dict get $hand c_hold]}] \
    sigma_v2_uv [expr {1e6 * [dict get $hand sigma_v2]}] \
    dv2_v 0.6 \
    calibration_frames 16 \
    out2_inl_pct [dict get $hand out2_inl_pct]]

# The model prints six digits, so a figure near 100 dB carries up to 0.0005 dB of rounding.
set parameters [dict create t_int 0.03 temperature 300.15 q_ef [dict get $hand well_e] i_d 4e-15 \
    read_noise [dict get $hand read_noise_e] t_min 4.15e-4 v_min 1.0 dv2 0.6 \
    c_hold [dict get $hand c_hold] gain_sf2 1 sigma_sf2 [dict get $hand sigma_sf2] calibration_frames 16]
set model [pixelmodel::evaluate $parameters]
set printed [dict create {*}$pairs]
foreach name {dynamic_range_db handover_snr_db} {
    if {![dict exists $printed $name]} {
        check params_post_$name 0 "params.tcl printed no $name"
    } else {
        puts "note $name: params.tcl [dict get $printed $name], pixelmodel::evaluate [format %.6f [dict get $model $name]]"
        check_near params_post_$name [dict get $printed $name] [dict get $model $name] 0.001
    }
}
check params_post_names_once [expr {[llength [repeated_names $pairs]] == 0}] \
    "params.tcl prints [join [repeated_names $pairs] { and }] more than once"

step "refusing a calibration that is not a whole count of frames"
foreach name {frames_zero frames_fraction frames_missing} {
    lassign [run_post params [run_folder $name] 27] status text errors
    check params_post_$name [expr {$status == 1 && $text eq "" && [string match "params post: measure: *calibration_frames*" $errors]}] \
        "status $status, output '$text', errors '$errors'"
}
lassign [run_post params [run_folder params_frames_one] 27] status text errors
check params_post_frames_one_runs [expr {$status == 0 && $errors eq ""}] "status $status, errors '$errors'"

step "stopping the post scripts on a missing file and without SIGNOFF_TEMP"
foreach script {noise params} {
    foreach file [concat $run_files [expr {$script eq "noise" ? "out1_spectrum.raw" : ""}]] {
        lassign [run_post $script [post_folder $script ${script}_without_$file $file] 27] status text errors
        check ${script}_post_without_$file [expr {$status == 1 && $text eq "" && [llength [split $errors \n]] == 1
            && [string match "$script post: measure: *$file*" $errors]}] "status $status, output '$text', errors '$errors'"
    }
    lassign [run_post $script [post_folder $script ${script}_no_temperature] ""] status text errors
    check ${script}_post_no_temperature [expr {$status == 1 && $text eq "" && [llength [split $errors \n]] == 1
        && [string match "*SIGNOFF_TEMP*" $errors]}] "status $status, output '$text', errors '$errors'"
}
