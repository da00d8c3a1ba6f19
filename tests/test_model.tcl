# Pixel model checks

source [file join [file dirname [info script]] lib.tcl]
lappend auto_path [file join $root model]
package require pixelmodel
source model/budget.tcl

set q 1.602176634e-19

# Run the command on a file and return its exit status, figures and message
proc run_model {path args} {
    set status [catch {exec tclsh model/pixel.tcl --params $path {*}$args 2>@1} output]
    set figures [dict create]
    set unparsed {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value] && [string is double -strict $value]
                && ![catch {expr {abs($value) < Inf}} finite] && $finite} {
            dict set figures $name $value
        } else {
            lappend unparsed $line
        }
    }
    return [list $status $figures [join $unparsed \n]]
}

# Judge one expect line of a case
proc judge {case figures expectation} {
    lassign $expectation name relation value tolerance
    set label ${case}_$name
    switch $relation {
        present {
            check $label [dict exists $figures $name] "$name was not printed"
        }
        absent {
            check $label [expr {![dict exists $figures $name]}] "$name was printed"
        }
        below - above {
            if {![dict exists $figures $name]} {
                check $label 0 "$name was not printed"
            } elseif {$relation eq "below"} {
                check $label [expr {[dict get $figures $name] < $value}] "$name = [dict get $figures $name], not below $value"
            } else {
                check $label [expr {[dict get $figures $name] > $value}] "$name = [dict get $figures $name], not above $value"
            }
        }
        default {
            if {![dict exists $figures $name]} {
                check $label 0 "$name was not printed"
            } else {
                check_near $label [dict get $figures $name] $relation $value
            }
        }
    }
}

# Cases with their expected figures and sources
step "running the model cases in tests/cases/model"
set cases [lsort [glob tests/cases/model/*.params]]
check model_cases_found [expr {[llength $cases] >= 20}] "found [llength $cases] cases"
foreach path $cases {
    set case [file rootname [file tail $path]]
    set lines [split [read_text $path] \n]
    set expectations {}
    set options {}
    foreach line $lines {
        if {[regexp {^# expect (.*)$} $line -> text]} {
            lappend expectations $text
        } elseif {[regexp {^# option (.*)$} $line -> text]} {
            lappend options {*}$text
        }
    }
    lassign [run_model $path {*}$options] status figures message
    if {[string match "*must fail*" [lindex $lines 0]]} {
        check ${case}_refused [expr {$status != 0 && [string match "pixel model: *" $message]}] \
            "exit status $status, output '$message'"
        continue
    }
    check ${case}_runs [expr {$status == 0 && $message eq ""}] "exit status $status, output '$message'"
    check ${case}_has_expectations [expr {[llength $expectations] > 0}] "no expect lines"
    foreach expectation $expectations {
        judge $case $figures $expectation
    }
}

step "refusing a missing file, an unknown option and a missing --params"
lassign [run_model tests/cases/model/nowhere.params] status figures message
check model_missing_file [expr {$status != 0 && [string match "*not readable*" $message]}] $message
lassign [run_model tests/cases/model/plan_tt.params --kit nokit] status figures message
check model_unknown_option [expr {$status != 0 && [dict size $figures] == 0}] $message
lassign [run_model tests/cases/model/plan_tt.params --ramp steps] status figures message
check model_unknown_ramp [expr {$status != 0 && [dict size $figures] == 0}] $message
set status [catch {exec tclsh model/pixel.tcl 2>@1} message]
check model_no_params [expr {$status != 0 && [string match "*usage*" $message]}] $message

# Each equation at one point, with the arithmetic written out
step "comparing each equation with a hand calculation"
set given {t_int 0.03 q_ef 125000 i_d 1e-15 read_noise 20 i_max 100e-12 dv2 2 sigma_v2 20e-6}
set reference [pixelmodel::resolve $given]

# eq (8) at 10 fA: signal 1e-14 x 0.03 / q = 1872.45 e, shot 2 x 1.1e-14 x 0.03 / q = 4119.40 e^2,
# noise sqrt(4119.40 + 20^2) = 67.226 e, SNR 20 log(1872.45 / 67.226) = 28.897 dB
check_near equation_8_snr [pixelmodel::snr_aps $reference 1e-14] 28.897 0.002

# eq (9): 125000 x q / 0.03 - 1e-15 = 6.6657e-13 A
check_near equation_9_i_max [pixelmodel::i_max_aps $reference] 6.66574e-13 0.01%

# eq (10): dark 187.245 e, floor sqrt(2 x 187.245 + 400) = 27.8297 e, x q / 0.03 = 1.48627e-16 A
check_near equation_10_i_min [pixelmodel::i_min $reference] 1.48627e-16 0.01%

# eq (11): 20 log((125000 - 187.245) / 27.8297) = 73.035 dB
check_near equation_11_dynamic_range [pixelmodel::dynamic_range_aps $reference] 73.035 0.002

# eq (16) at 1 pA: 125000 x q / 1.001e-12 = 20.0072 ms
check_near equation_16_saturation_time [pixelmodel::saturation_time $reference 1e-12] 0.0200072 0.01%

# eq (35): Vmax before t_min, v_min + dv2 / 2 at twice t_min, v_min + dv2 x t_min / t_int at t_int
set ramp {t_int 0.03 t_min 465e-6 v_min 0.3 dv2 0.6 q_ef 85800 i_d 0.0}
check_near equation_35_before_foot [pixelmodel::ramp $ramp 200e-6] 0.9 1e-12
check_near equation_35_twice_foot [pixelmodel::ramp $ramp 930e-6] 0.6 1e-12
check_near equation_35_at_t_int [pixelmodel::ramp $ramp 0.03] 0.3093 1e-9
check_near log_ramp_midpoint [pixelmodel::ramp $ramp [expr {sqrt(465e-6 * 0.03)}] log] 0.6 1e-9
check_near log_ramp_at_t_int [pixelmodel::ramp $ramp 0.03 log] 0.3 1e-12

# eq (18): a quarter of the ramp current holds a quarter of dv2 above v_min
set quarter [expr {85800 * $q / 465e-6 / 4.0}]
check_near equation_18_vout2 [pixelmodel::vout2 $ramp $quarter] 0.45 1e-9
check_near equation_22_slope [pixelmodel::vout2_slope $ramp $quarter] [expr {0.6 / (4 * $quarter)}] 1e-9%

# eq (23) at the first plan's handover: 4.53223e-13 A of signal,
# shot and read sqrt(2 x 85800 + 35^2) = 415.722 e, x q / 0.03 = 2.22020e-15 A,
# held 35e-12 x 258e-6 / 0.6 = 1.50500e-14 A, total 1.52129e-14 A, SNR 29.482 dB
set first [pixelmodel::resolve {t_int 0.03 q_ef 85800 i_d 5e-15 read_noise 35 i_max 35e-12 dv2 0.6 sigma_v2 258e-6}]
check_near equation_23_noise [pixelmodel::noise_ts $first 4.53223e-13] 1.52129e-14 0.01%
check_near equation_23_snr [pixelmodel::snr_ts $first 4.53223e-13] 29.482 0.002

# eq (24): below the handover the integrating output reads, above it the held one
check_near equation_24_dim [pixelmodel::snr $first 1e-13] [pixelmodel::snr_aps $first 1e-13] 1e-9
check_near equation_24_bright [pixelmodel::snr $first 1e-12] [pixelmodel::snr_ts $first 1e-12] 1e-9

# eq (25): 20 log((100e-12 - 1e-15) / 1.48627e-16) = 116.558 dB
check_near equation_25_dynamic_range [dict get [pixelmodel::evaluate $given] dynamic_range_db] 116.558 0.002

# eq (36): kT/C = 1.380649e-23 x 300.15 / 17.7e-15 = 2.34125e-7 V^2,
# sqrt(0.86^2 x 2.34125e-7 + 612e-6^2) = 740.07 uV
check_near equation_36_vout2_noise [pixelmodel::vout2_noise 0.86 17.7e-15 300.15 612e-6] 740.07e-6 0.01%
check_near equation_36_temperature [pixelmodel::vout2_noise 1 90e-15 358.15 0] \
    [expr {sqrt(1.380649e-23 * 358.15 / 90e-15)}] 1e-9%

# eq (37): 25 fF x (1.47 - 0.92) V / q = 85820.7 e
check_near equation_37_effective_charge [pixelmodel::effective_charge 25e-15 1.47 0.92] 85820.7 0.001%

# read noise: sqrt(2) x 105 uV / 0.85 x 25 fF / q = 27.2593 e
check_near read_noise_from_chain [pixelmodel::read_noise 105e-6 0.85 25e-15] 27.2593 0.001%

# Every printed figure of the plan's tt column against a hand calculation
step "comparing every printed figure of plan_tt with a hand calculation"
lassign [run_model tests/cases/model/plan_tt.params] status figures message
set hand {
    well_e 85820.75
    dark_charge_e 692.808
    read_noise_e 27.26
    dark_floor_e 46.1381
    i_min_a 2.46405e-16
    i_low_a 2.46405e-16
    i_handover_a 4.54633e-13
    i_max_a 2.95699e-11
    i_photo_max_a 2.95662e-11
    t_min_s 465e-6
    sigma_v2_v 247.832e-6
    dr1_db 65.3203
    dynamic_range_db 101.5829
    handover_snr_db 31.2753
    handover_snr_half_hold_db 28.9055
    budget_sum_db 133.0001
    dark_saturated 0
    handover_below_floor 0
    negative_dark_current 0
    trip_outside_swing 0
    no_readable_range 0
}
check plan_tt_figure_names [expr {[lsort [dict keys $figures]] eq [lsort [dict keys $hand]]}] \
    "printed [lsort [dict keys $figures]]"
dict for {name value} $hand {
    if {[dict exists $figures $name]} {
        check_near plan_tt_$name [dict get $figures $name] $value [expr {$value == 0 ? 0 : "0.01%"}]
    }
}

# Substitute at 85 C with 2 pA: t_sat = 1.375e-14 / 2.45833e-12 = 5.59322 ms,
# shot and read sqrt(2 x 2.45833e-12 x 5.59322e-3 / q + 27.26^2) x q / t_sat = 1.18932e-14 A,
# held 2.95699e-11 x 265.176e-6 / 0.6 = 1.30687e-14 A, SNR 28.279 dB
lassign [run_model tests/cases/model/hot_handover_85c.params] status figures message
if {[dict exists $figures handover_snr_substitute_db]} {
    check_near hot_substitute_hand [dict get $figures handover_snr_substitute_db] 28.279 0.002
} else {
    check hot_substitute_hand 0 "no substitute printed"
}

# Low end on OUT2 against the closed form of SNR = 1 with the linear ramp
# (x - i_d)^2 = x^2 (2q / Q + (read q / Q)^2) + a^2, with x = iph + i_d and a = imax sigma_v2 / dv2
step "comparing the OUT2 low end with the closed form"
lassign [run_model tests/cases/model/dark_current_3p4pa.params] status figures message
set well [expr {25e-15 * 0.55}]
set i_d 3.4e-12
set a [expr {$well / 465e-6 * 247.832e-6 / 0.6}]
set b [expr {2 * $q / $well + pow(27.26 * $q / $well, 2)}]
set x [expr {($i_d + sqrt($i_d * $i_d - (1 - $b) * ($i_d * $i_d - $a * $a))) / (1 - $b)}]
set closed [expr {$x - $i_d}]
if {[dict exists $figures i_low_a]} {
    check_near out2_low_end_closed_form [dict get $figures i_low_a] $closed 0.01%
    check_near out2_dynamic_range_closed_form [dict get $figures dynamic_range_db] \
        [expr {20 * log10(($well / 465e-6 - $i_d) / $closed)}] 0.001
} else {
    check out2_low_end_closed_form 0 "no i_low_a printed"
}

# Input guards, each at a value just past it and at one just inside
step "checking the input guards"
set base {t_int 0.03 c_pd 25e-15 v_reset 1.47 v_trip 0.92 swing 0.55 i_d 3.7e-15 read_noise 27.26
    t_min 465e-6 dv2 0.6 c_hold 90e-15 gain_sf2 1 sigma_sf2 124e-6 temperature 300.15}
proc guard_case {name expect changes {removals {}}} {
    set parameters [dict merge $::base $changes]
    foreach removal $removals {
        set parameters [dict remove $parameters $removal]
    }
    set failed [catch {pixelmodel::evaluate $parameters} message]
    if {$expect eq "refused"} {
        check guard_$name [expr {$failed && [string match "parameter *" $message]}] "not refused: $message"
    } else {
        check guard_$name [expr {!$failed}] $message
    }
}
guard_case c_pd_zero refused {c_pd 0}
guard_case c_pd_negative refused {c_pd -25e-15}
guard_case c_pd_tiny built {c_pd 1e-18 swing 0.55}
guard_case c_hold_zero refused {c_hold 0}
guard_case c_hold_negative refused {c_hold -1e-15}
guard_case c_hold_tiny built {c_hold 1e-18}
guard_case t_int_zero refused {t_int 0}
guard_case t_int_negative refused {t_int -0.03}
guard_case t_min_at_t_int refused {t_min 0.03}
guard_case t_min_below_t_int built {t_min 0.0299}
guard_case t_min_zero refused {t_min 0}
guard_case i_max_at_handover refused {i_max 4.58333e-13} t_min
guard_case i_max_above_handover built {i_max 4.6e-13} t_min
guard_case trip_at_reset refused {v_trip 1.47}
guard_case trip_below_reset built {v_trip 1.469 swing 0.001}
guard_case read_noise_negative refused {read_noise -0.001}
guard_case read_noise_zero built {read_noise 0}
guard_case sigma_sf2_negative refused {sigma_sf2 -1e-9}
guard_case dv2_zero refused {dv2 0}
guard_case temperature_zero refused {temperature 0}
guard_case gain_zero refused {gain_sf2 0}
guard_case swing_zero refused {swing 0}
guard_case both_ramps refused {i_max 30e-12}
guard_case no_ramp refused {} t_min
guard_case half_hold_set refused {sigma_v2 250e-6}
guard_case hold_set_incomplete refused {} temperature
guard_case swing_without_trip refused {q_ef 85800} {c_pd v_reset v_trip}
guard_case unknown_name refused {kit 1}
guard_case garbled_value refused {i_d 3.7fA}
guard_case calibration_frames_zero refused {calibration_frames 0}
guard_case calibration_frames_negative refused {calibration_frames -16}
guard_case calibration_frames_small built {calibration_frames 0.001}
guard_case calibration_frames_garbled refused {calibration_frames 16frames}

# The stored calibration against its hand factor
# Averaging over N frames adds sigma_v2 / sqrt(N), so sigma_v2 grows by sqrt(1 + 1 / N).
step "checking the stored calibration's noise"
set plain [pixelmodel::evaluate $base]
foreach frames {1 4 16} {
    set calibrated [pixelmodel::evaluate [dict merge $base [list calibration_frames $frames]]]
    check_near calibration_sigma_$frames [dict get $calibrated sigma_v2_v] \
        [expr {[dict get $plain sigma_v2_v] * sqrt(1.0 + 1.0 / $frames)}] 1e-12%
    check_near calibration_sum_$frames [dict get $calibrated budget_sum_db] \
        [expr {[dict get $plain budget_sum_db] - 10.0 * log10(1.0 + 1.0 / $frames)}] 1e-9
    check calibration_half_hold_lower_$frames \
        [expr {[dict get $calibrated handover_snr_half_hold_db] < [dict get $plain handover_snr_half_hold_db]}] \
        "[dict get $calibrated handover_snr_half_hold_db] dB against [dict get $plain handover_snr_half_hold_db] dB"
}
set one [pixelmodel::evaluate [dict merge $base {calibration_frames 1}]]
set sixteen [pixelmodel::evaluate [dict merge $base {calibration_frames 16}]]
check calibration_more_frames_less_noise \
    [expr {[dict get $sixteen sigma_v2_v] < [dict get $one sigma_v2_v]}] \
    "[dict get $sixteen sigma_v2_v] V with 16 frames against [dict get $one sigma_v2_v] V with one"
set doubled [pixelmodel::evaluate [dict merge [dict remove $base c_hold gain_sf2 sigma_sf2 temperature] \
    [list sigma_v2 [expr {sqrt(2.0) * [dict get $plain sigma_v2_v]}]]]]
check_near calibration_one_frame_as_doubled_power [dict get $one handover_snr_db] [dict get $doubled handover_snr_db] 1e-9
set direct [pixelmodel::evaluate {t_int 0.03 q_ef 85800 i_d 3.7e-15 read_noise 27.26 t_min 465e-6 dv2 0.6
    sigma_v2 250e-6 calibration_frames 4}]
check_near calibration_given_sigma [dict get $direct sigma_v2_v] [expr {250e-6 * sqrt(1.25)}] 1e-12%

# The two ramps against a Monte Carlo of the held output
# Draw the charge noise and the held noise, invert the ramp and take the spread of the estimate.
step "comparing the handover SNR with a Monte Carlo of the held output"
proc monte_carlo {parameters shape draws} {
    set q 1.602176634e-19
    dict with parameters {}
    set well [expr {$c_pd * ($v_reset - $v_trip)}]
    set sigma_v2 [pixelmodel::vout2_noise $gain_sf2 $c_hold $temperature $sigma_sf2]
    set total [expr {$well / $t_int}]
    set i_h [expr {$total - $i_d}]
    set span [expr {log($t_int / $t_min)}]
    expr {srand(20261222)}
    set sum 0.0
    set squares 0.0
    for {set draw 0} {$draw < $draws} {incr draw} {
        set g1 [expr {sqrt(-2 * log(1 - rand())) * cos(6.283185307179586 * rand())}]
        set g2 [expr {sqrt(-2 * log(1 - rand())) * cos(6.283185307179586 * rand())}]
        set charge [expr {sqrt(2 * $q * $total * $t_int + pow($read_noise * $q, 2)) * $g1}]
        set current [expr {$total + $charge / $t_int}]
        set time [expr {$well / $current}]
        if {$shape eq "linear"} {
            set held [expr {$dv2 * $t_min / $time + $sigma_v2 * $g2}]
            set estimate [expr {$well * $held / ($dv2 * $t_min)}]
        } else {
            set held [expr {$dv2 * log($t_int / $time) / $span + $sigma_v2 * $g2}]
            set estimate [expr {$well / ($t_int * exp(-$held * $span / $dv2))}]
        }
        set sum [expr {$sum + $estimate}]
        set squares [expr {$squares + $estimate * $estimate}]
    }
    set mean [expr {$sum / $draws}]
    set spread [expr {sqrt($squares / $draws - $mean * $mean)}]
    return [expr {20 * log10($i_h / $spread)}]
}
foreach shape {linear log} {
    set model [dict get [pixelmodel::evaluate $base $shape] handover_snr_db]
    set sampled [monte_carlo $base $shape 20000]
    check_near handover_monte_carlo_$shape $model $sampled 0.2
    puts "note handover SNR with the $shape ramp: model [format %.3f $model] dB, Monte Carlo [format %.3f $sampled] dB"
}

# Log ramp at the plan's tt: the held term alone gives the plan's 55 dB,
# dv2 / (sigma_v2 ln(imax / i_h)) = 0.6 / (247.832e-6 x 4.16692) = 55.28 dB,
# and the shot and read term of 2.21737e-15 A against 7.88864e-16 A of held noise brings it to 45.72 dB
set log_figures [pixelmodel::evaluate $base log]
check_near log_ramp_handover [dict get $log_figures handover_snr_db] 45.719 0.002

# The sum stands above SNR_h + DR by the shot noise at the handover
set figures [pixelmodel::evaluate $base]
set gap [expr {[dict get $figures budget_sum_db] - [dict get $figures handover_snr_db] - [dict get $figures dynamic_range_db]}]
check budget_sum_above_rows [expr {$gap > 0 && $gap < 0.3}] "sum minus SNR_h and DR is $gap dB"

# The plan budget from its parameter files
step "printing the plan budget"
set tt [budget::column model/budget/plan_tt.params]
set ff [budget::column model/budget/plan_ff.params]
# Plan figures at tt and ff, within the plan's last digit
foreach {figure plan_tt plan_ff tolerance} {
    dr1_db 65.3 64.7 0.05
    dynamic_range_db 101.6 101.0 0.05
    handover_snr_db 31.3 30.9 0.05
    sigma_v2_v 248e-6 259e-6 0.5%
    i_max_a 29.6e-12 26.6e-12 0.5%
    dark_floor_e 46 45 0.5
} {
    check_near budget_tt_$figure [dict get $tt $figure] $plan_tt $tolerance
    check_near budget_ff_$figure [dict get $ff $figure] $plan_ff $tolerance
}
check_near budget_ff_half_hold [dict get $ff handover_snr_half_hold_db] 28.5 0.05
check_near budget_ff_sum [dict get $ff budget_sum_db] 132 0.05
check_near budget_ff_half_hold_cost \
    [expr {[dict get $ff handover_snr_db] - [dict get $ff handover_snr_half_hold_db]}] 2.4 0.05

step "picking the worst column in both orders"
set forward [budget::table {model/budget/plan_tt.params model/budget/plan_ff.params}]
set backward [budget::table {model/budget/plan_ff.params model/budget/plan_tt.params}]
foreach {name text} [list forward $forward backward $backward] {
    check budget_worst_dr_$name [string match "*Worst column for DR: plan_ff,*" $text] $text
    check budget_worst_sum_$name [string match "*Worst column for Sum: plan_ff,*" $text] $text
}
set hot [budget::table {model/budget/plan_tt.params model/budget/plan_tt_85c.params}]
check budget_worst_hot [string match "*Worst column for DR: plan_tt_85c,*" $hot] $hot
check budget_flags_hot [string match "*| Flags | none | dark_saturated |*" $hot] $hot

step "refusing garbled budget files"
set status [catch {exec tclsh model/budget.tcl model/budget/plan_tt.params tests/cases/budget/garbled_capacitance.params 2>@1} message]
check budget_garbled_file [expr {$status != 0 && [string match "budget: *c_pd*" $message]}] $message
set status [catch {exec tclsh model/budget.tcl tests/cases/budget/missing_dark_current.params 2>@1} message]
check budget_missing_parameter [expr {$status != 0 && [string match "*'i_d' missing*" $message]}] $message
set status [catch {exec tclsh model/budget.tcl tests/cases/model/first_plan.params 2>@1} message]
check budget_model_file [expr {$status != 0 && [string match "*unknown parameter*" $message]}] $message
set status [catch {exec tclsh model/budget.tcl 2>@1} message]
check budget_no_files [expr {$status != 0}] $message
set status [catch {exec tclsh model/budget.tcl model/budget/plan_tt.params model/budget/plan_ff.params} message]
check budget_command_runs [expr {$status == 0 && [string match "*| DR | 101.58 | 100.97 |*" $message]}] $message
