# Bench measurement checks

source [file join [file dirname [info script]] lib.tcl]
source benches/post/measure.tcl

set cases [file normalize tests/cases/measure]
set output [fresh_folder measure]

# Put the points of a transfer in another order
proc reorder {order args} {
    set lists {}
    foreach values $args {
        lappend lists [lmap position $order {lindex $values $position}]
    }
    return $lists
}


step "reading wrdata tables"
set table [measure::read_table $cases/tables/good.txt]
check table_names [expr {[dict keys $table] eq {charge pd_swing out1_cds}}] "names [dict keys $table]"
check table_values [expr {[dict get $table out1_cds] eq {4.20000000e-02 8.40000000e-02 1.26000000e-01}
    && [llength [dict get $table charge]] == 3}] "out1_cds [dict get $table out1_cds]"
set chosen [measure::read_table $cases/tables/good.txt {out1_cds charge}]
check table_chosen_names [expr {[dict keys $chosen] eq {out1_cds charge}}] "names [dict keys $chosen]"
set scale [measure::read_table $cases/tables/repeated_scale.txt {time v(out)}]
check table_repeated_scale [expr {[lindex [dict get $scale time] end] == 2e-6}] "time [dict get $scale time]"

step "refusing missing and garbled tables"
check_refused table_missing_file {measure::read_table $cases/tables/nowhere.txt}
check_refused table_folder {measure::read_table $cases/tables}
check_refused table_empty {measure::read_table $cases/tables/empty.txt} "measure: *empty"
check_refused table_garbled_number {measure::read_table $cases/tables/garbled.txt} "measure: *8.4O000000e-02*"
check_refused table_short_row {measure::read_table $cases/tables/short_row.txt} "measure: *line 3: 2 values under 3 names"
check_refused table_nan {measure::read_table $cases/tables/nan.txt} "measure: *'nan'*"
check_refused table_inf {measure::read_table $cases/tables/inf.txt} "measure: *'-inf'*"
check_refused table_no_header {measure::read_table $cases/tables/no_header.txt} "measure: *header*"
check_refused table_one_row {measure::read_table $cases/tables/one_row.txt} "measure: *1 rows*"
check_refused table_blank_between {measure::read_table $cases/tables/blank_between.txt} "measure: *blank*"
check_refused table_repeated_differs {measure::read_table $cases/tables/repeated_differs.txt} "measure: *twice*"
check_refused table_unknown_name {measure::read_table $cases/tables/good.txt {charge out2}} "measure: *out2*"

step "fitting a line through four points of known slope and intercept"
lassign [measure::line_fit {1e-15 2e-15 3e-15 4e-15} {0.13 0.21 0.29 0.37}] slope intercept
check_near line_fit_slope $slope 8e13 1e-6%
check_near line_fit_intercept $intercept 0.05 1e-9
check_refused line_fit_two_points {measure::line_fit {1 2} {1 2}}
check_refused line_fit_unequal {measure::line_fit {1 2 3} {1 2 3 4}}
check_refused line_fit_equal_x {measure::line_fit {0.1 0.1 0.1} {1 2 3}}
check_refused line_fit_garbled {measure::line_fit {1 2 x} {1 2 3}}
check_refused line_fit_overflow {measure::line_fit {1 2 3} {1 2 1e999}}
check figure_no_negative_zero [expr {[measure::figure -0.00004] eq "0.0000" && [measure::figure -0.00006] eq "-0.0001"}] \
    "[measure::figure -0.00004] and [measure::figure -0.00006]"

# A straight line with a bump d at the middle of five points keeps its slope and lifts by d / 5,
# so the bump stands 4d / 5 off the line over a span of four steps, and the INL is 20 d percent.
# The first three points alone, with d on the last, leave d / 3 over a span of 2 + d, within 2 %.
# The first four leave 0.7 d over three steps, past 2 % for either bump.
step "judging a bump just inside and just past 2 % INL"
set charges {1e-15 2e-15 3e-15 4e-15 5e-15}
set swings {0.1 0.2 0.3 0.4 0.5}
foreach {name bump} {inside 0.0975 past 0.1025} {
    set hand [expr {100 * (4 * $bump / 5) / 4}]
    set outputs [list 0.0 0.085 [expr {0.085 * (2 + $bump)}] 0.255 0.34]
    set inl [measure::inl_pct $charges $outputs]
    check_near bump_${name}_hand $inl $hand 0.01%
    check bump_${name}_against_limit [expr {$name eq "inside" ? $inl <= 2 : $inl > 2}] "INL $inl %"
    set expected [expr {$name eq "inside" ? 0.5 : 0.3}]
    foreach {order label} {{0 1 2 3 4} sorted {3 0 4 2 1} shuffled} {
        set swing [measure::swing {*}[reorder $order $charges $swings $outputs] 2]
        check_near bump_${name}_swing_$label $swing $expected 1e-12
    }
}

# y = x + c x^2 at x = 0 to 4: with u = x - 2 the square is u^2 + 4u + 4, the line takes all but
# u^2 - 2, the residuals are c (u^2 - 2) and the span is 4 + 16c.
step "comparing the INL of a curve with a hand calculation"
set c 0.05
set residuals [lmap u {-2 -1 0 1 2} {expr {$c * ($u * $u - 2)}}]
set worst [tcl::mathfunc::max {*}[lmap residual $residuals {expr {abs($residual)}}]]
set hand [expr {100 * $worst / (4 + 16 * $c)}]
check_near curve_hand_arithmetic $hand [expr {100 * 0.1 / 4.8}] 1e-9%
set xs [lmap x {0 1 2 3 4} {expr {2e-15 + 1e-15 * $x}}]
set ys [lmap x {0 1 2 3 4} {expr {0.2 + 0.1 * ($x + $c * $x * $x)}}]
check_near curve_inl_pct [measure::inl_pct $xs $ys] $hand 0.1%

step "refusing a flat output and too few points"
check_refused inl_flat {measure::inl_pct {1 2 3} {0.5 0.5 0.5}} "measure: *never moved"
check_refused inl_just_flat {measure::inl_pct {1 2 3} {0.5 0.5000009 0.5}} "measure: *never moved"
check just_moved [expr {![catch {measure::inl_pct {1 2 3} {0.5 0.5000011 0.5}}]}] "a 1.1 uV span was refused"
check_refused inl_two_points {measure::inl_pct {1 2} {0.1 0.2}}
check_refused swing_flat {measure::swing {1e-15 2e-15 3e-15} {0.1 0.2 0.3} {0.2 0.2 0.2} 2} "measure: *never moved"

# Transfers linear to a knee and then compressed to a fifth of their slope
step "picking the largest swing before a knee in each order"
proc knee_transfer {knee} {
    set charges {}
    set swings {}
    set outputs {}
    for {set point 1} {$point <= 10} {incr point} {
        lappend charges [expr {$point * 1e-15}]
        lappend swings [expr {$point * 0.1}]
        lappend outputs [expr {$point <= $knee ? 0.08 * $point : 0.08 * $knee + 0.016 * ($point - $knee)}]
    }
    return [list $charges $swings $outputs]
}
set orders {
    sorted {0 1 2 3 4 5 6 7 8 9}
    reversed {9 8 7 6 5 4 3 2 1 0}
    shuffled {4 9 0 7 2 5 8 1 6 3}
}
foreach knee {6 8} {
    set transfer [knee_transfer $knee]
    foreach {label order} $orders {
        set swing [measure::swing {*}[reorder $order {*}$transfer] 2]
        check_near knee_${knee}_$label $swing [expr {0.1 * $knee}] 1e-12
    }
}

# A bump on the third point fails the first prefixes, and longer ones pass again
step "taking the largest qualifying swing, not the first"
set charges [lmap point {1 2 3 4 5 6 7 8 9 10} {expr {$point * 1e-15}}]
set swings [lmap point {1 2 3 4 5 6 7 8 9 10} {expr {$point * 0.1}}]
set outputs [lmap point {1 2 3 4 5 6 7 8 9 10} {expr {$point == 3 ? 0.215 : 0.1 * ($point - 1)}}]
check early_prefix_fails [expr {[measure::inl_pct [lrange $charges 0 2] [lrange $outputs 0 2]] > 2}] \
    "the first three points are within 2 %"
foreach {label order} $orders {
    set swing [measure::swing {*}[reorder $order $charges $swings $outputs] 2]
    check_near late_prefix_$label $swing 1.0 1e-12
}

step "refusing garbled transfers"
check_refused swing_two_points {measure::swing {1e-15 2e-15} {0.1 0.2} {0.1 0.2} 2}
check_refused swing_unequal {measure::swing {1e-15 2e-15 3e-15} {0.1 0.2 0.3} {0.1 0.2} 2}
check_refused swing_repeated_charge {measure::swing {1e-15 2e-15 2e-15} {0.1 0.2 0.3} {0.1 0.2 0.3} 2} \
    "measure: *appears twice"
check_refused swing_not_increasing {measure::swing {3e-15 1e-15 2e-15} {0.2 0.1 0.3} {0.3 0.1 0.2} 2} \
    "measure: *does not increase*"
check_refused swing_nan {measure::swing {1e-15 2e-15 3e-15} {0.1 nan 0.3} {0.1 0.2 0.3} 2}
check_refused swing_no_limit {measure::swing {1e-15 2e-15 3e-15} {0.1 0.2 0.3} {0.1 0.2 0.3} 0}

step "judging INL over the range"
set charges {1e-15 2e-15 3e-15 4e-15 5e-15 6e-15 7e-15}
set swings {0.1 0.2 0.3 0.4 0.5 0.6 0.7}
set outputs [list 0.085 0.17 [expr {0.255 + 0.085 * 0.0975}] 0.34 0.425 0.45 0.46]
foreach {label order} {sorted {0 1 2 3 4 5 6} shuffled {6 2 4 0 5 1 3}} {
    set inl [measure::inl_over {*}[reorder $order $charges $swings $outputs] 0.5]
    check_near range_$label $inl 1.95 0.01%
}
check_near range_between_points [measure::inl_over $charges $swings $outputs 0.45] 1.95 0.01%
check_refused range_just_missed {measure::inl_over $charges $swings $outputs 0.7000001} "measure: *no point reaches*"
check_refused range_two_points {measure::inl_over $charges $swings $outputs 0.2} "measure: *2 points*"

# The line through the first and the last of the five bumped points misses the bump by all of d,
# so over a span of four steps the end-point INL is 25 d percent against the least-squares 20 d.
step "comparing the end-point INL of a bump with a hand calculation"
set charges {1e-15 2e-15 3e-15 4e-15 5e-15}
set bump 0.1
set outputs [list 0.0 0.085 [expr {0.085 * (2 + $bump)}] 0.255 0.34]
set endpoint [measure::inl_endpoint_pct $charges $outputs]
set least_squares [measure::inl_pct $charges $outputs]
check_near endpoint_bump_hand $endpoint [expr {25 * $bump}] 1e-9%
check_near endpoint_bump_least_squares $least_squares [expr {20 * $bump}] 1e-9%
check endpoint_differs_from_least_squares [expr {$endpoint - $least_squares > 0.4}] \
    "end-point $endpoint %, least-squares $least_squares %"
check_near endpoint_ends_on_line [measure::inl_endpoint_pct {1 2 3} {0.2 0.4 0.6}] 0.0 1e-12

step "judging a bump just inside and just past 2 % end-point INL"
foreach {name bump} {inside 0.0796 past 0.0804} {
    set outputs [list 0.0 0.085 [expr {0.085 * (2 + $bump)}] 0.255 0.34]
    set inl [measure::inl_endpoint_pct $charges $outputs]
    check_near endpoint_${name}_hand $inl [expr {25 * $bump}] 1e-9%
    check endpoint_${name}_against_limit [expr {$name eq "inside" ? $inl <= 2 : $inl > 2}] "end-point INL $inl %"
}

# Bumps of 4 and 6 mV stand on the second and the fourth of the points up to 0.5 V, one way and
# then the other, and the points past the range bend away, so only the 6 mV bump over 0.34 V counts.
step "taking the worst bump of the end-point INL over the range in each order"
set charges {1e-15 2e-15 3e-15 4e-15 5e-15 6e-15 7e-15}
set swings {0.1 0.2 0.3 0.4 0.5 0.6 0.7}
set hand [expr {100 * 0.006 / 0.34}]
foreach {placement second fourth} {small_first 0.004 0.006 large_first 0.006 0.004} {
    set outputs [list 0.085 [expr {0.17 + $second}] 0.255 [expr {0.34 + $fourth}] 0.425 0.45 0.46]
    foreach {label order} {sorted {0 1 2 3 4 5 6} reversed {6 5 4 3 2 1 0} shuffled {6 2 4 0 5 1 3}} {
        set inl [measure::inl_endpoint_over {*}[reorder $order $charges $swings $outputs] 0.5]
        check_near endpoint_range_${placement}_$label $inl $hand 1e-9%
    }
}

step "refusing missing, garbled and short end-point inputs"
check_refused endpoint_missing {measure::inl_endpoint_pct {} {}} "measure: *0 points*"
check_refused endpoint_two_points {measure::inl_endpoint_pct {1 2} {0.1 0.2}} "measure: *2 points*"
check_refused endpoint_unequal {measure::inl_endpoint_pct {1 2 3} {0.1 0.2}} "measure: *unequal length*"
check_refused endpoint_garbled {measure::inl_endpoint_pct {1 2 x} {0.1 0.2 0.3}} "measure: *'x'*"
check_refused endpoint_nan {measure::inl_endpoint_pct {1 2 3} {0.1 nan 0.3}} "measure: *'nan'*"
check_refused endpoint_equal_ends {measure::inl_endpoint_pct {1 2 1} {0.1 0.2 0.3}} "measure: *first and the last x*"
check_refused endpoint_flat {measure::inl_endpoint_pct {1 2 3} {0.5 0.5000009 0.5}} "measure: *never moved"
check_refused endpoint_range_missing_outputs {measure::inl_endpoint_over $charges $swings {} 0.5} \
    "measure: *unequal length*"
check_refused endpoint_range_garbled {measure::inl_endpoint_over $charges $swings [lreplace $outputs 2 2 0.2S5] 0.5} \
    "measure: *'0.2S5'*"
check_refused endpoint_range_no_range {measure::inl_endpoint_over $charges $swings $outputs 0} "measure: *not a positive*"
check_refused endpoint_range_just_missed {measure::inl_endpoint_over $charges $swings $outputs 0.7000001} \
    "measure: *no point reaches*"
check_refused endpoint_range_two_points {measure::inl_endpoint_over $charges $swings $outputs 0.2} "measure: *2 points*"
check_refused endpoint_range_repeated_charge \
    {measure::inl_endpoint_over [lreplace $charges 1 1 1e-15] $swings $outputs 0.5} "measure: *appears twice"

# PD falls 30 mV/us from 1.5 V against 1.2 V, and the comparator output drops from 1.8 V at 10 us
# to 0.3 V at 11 us, so it passes 0.9 V at 10.6 us where PD stands at 1.182 V, 18 mV below VCOMP.
step "timing the trip against a hand value"
set times {0 2e-6 4e-6 6e-6 8e-6 10e-6 11e-6 12e-6 14e-6 16e-6 20e-6}
set pd [lmap time $times {expr {1.5 - 0.03e6 * $time}}]
set vcomp [lrepeat 11 1.2]
set cmp {1.8 1.8 1.8 1.8 1.8 1.8 0.3 0 0 0 0}
check_near trip_falling_time [measure::crossing $times $cmp 0.9 falling] 10.6e-6 0.01%
check_near trip_error_hand [measure::trip_error $times $pd $vcomp $cmp 0.9] -0.018 1%
set bounce {1.8 1.8 1.8 1.8 1.8 1.8 0.3 0 0 1.8 1.8}
set falling [measure::crossing $times $bounce 0.9 falling]
set rising [measure::crossing $times $bounce 0.9 rising]
check crossing_edge_sense [expr {[near $falling 10.6e-6 0.01%] && [near $rising 15e-6 0.01%]}] \
    "falling at $falling s, rising at $rising s"
check_refused trip_wrong_sense {measure::trip_error $times $pd $vcomp [lreverse $cmp] 0.9} "measure: *tripped already"
check_refused trip_never_falls {measure::trip_error $times $pd $vcomp [lrepeat 11 1.8] 0.9} "measure: *never fall*"
check_refused trip_shallow_dip {measure::trip_error $times $pd $vcomp {1.8 1.8 1.8 1.8 1.8 1.0 0.95 1.8 1.8 1.8 1.8} 0.9}
check_refused trip_unequal {measure::trip_error $times $pd $vcomp [lrange $cmp 0 end-1] 0.9}

step "crossing at repeated times and refusing bad waveforms"
check_near crossing_repeated_time [measure::crossing {0 1e-3 1e-3 1e-3 2e-3} {1.8 1.8 1.2 0.4 0} 0.9 falling] 1e-3 1e-12
check_refused crossing_never {measure::crossing {0 1 2} {0 0.1 0.2} 0.9 rising} "measure: *never rise*"
check_refused crossing_unequal {measure::crossing {0 1 2} {1.8 0} 0.9 falling}
check_refused crossing_time_back {measure::crossing {0 2 1} {1.8 1.8 0} 0.9 falling} "measure: *goes back*"
check_refused crossing_direction {measure::crossing {0 1 2} {1.8 0.9 0} 0.9 down} "measure: *unknown direction*"
check_near value_at_middle [measure::value_at {0 1e-6 2e-6} {1.0 1.4 1.2} 1.5e-6] 1.3 1e-12
check_near value_at_end [measure::value_at {0 1e-6 2e-6} {1.0 1.4 1.2} 2e-6] 1.2 1e-12
check_refused value_at_outside {measure::value_at {0 1e-6 2e-6} {1.0 1.4 1.2} 2.1e-6} "measure: *outside*"

# The output rises 200 V/V through 0.9 V at 1.003 V, 3 mV above a 1 V reference
step "measuring the comparator offset against a hand value"
set inputs {0.99 0.994 0.998 1.0 1.002 1.004 1.006 1.008 1.01}
set reference [lrepeat 9 1.0]
set output_rising [lmap input $inputs {expr {min(1.8, max(0.0, 0.9 + 200 * ($input - 1.003)))}}]
set output_falling [lmap value $output_rising {expr {1.8 - $value}}]
check_near offset_rising [measure::offset $inputs $reference $output_rising 0.9] 0.003 1e-5
check_near offset_falling [measure::offset $inputs $reference $output_falling 0.9] 0.003 1e-5
check_near offset_downward_sweep [measure::offset [lreverse $inputs] $reference [lreverse $output_rising] 0.9] 0.003 1e-5
set moving [lmap input $inputs {expr {1.0 + 0.1 * ($input - 0.99)}}]
check_near offset_moving_reference [measure::offset $inputs $moving $output_rising 0.9] 0.0017 1e-5
check_near offset_sample_on_level [measure::offset {0.99 1.0 1.01} {1.0 1.0 1.0} {0 0.9 1.8} 0.9] 0.0 1e-12
check_refused offset_no_crossing {measure::offset $inputs $reference [lrepeat 9 0.0] 0.9} "measure: *never crosses*"
check_refused offset_two_crossings {measure::offset $inputs $reference {0 0 0 0.3 1.1 1.5 0.7 0.3 0} 0.9} \
    "measure: *2 times*"
check_refused offset_touch {measure::offset $inputs $reference {0 0 0 0.3 0.9 0.3 0 0 0} 0.9} "measure: *never crosses*"
check_refused offset_not_monotonic {measure::offset {0.99 1.0 0.995} {1 1 1} {0 1.8 1.8} 0.9} "measure: *monotonic*"

step "taking the value of the largest size in each order and sign"
check largest_positive_last [expr {[measure::largest {-0.2 0.1 0.3}] == 0.3}]
check largest_negative_first [expr {[measure::largest {-0.4 0.1 0.3}] == -0.4}]
check largest_negative_last [expr {[measure::largest {0.3 0.1 -0.4}] == -0.4}]
check_refused largest_empty {measure::largest {}} "measure: *no values*"
check_refused largest_garbled {measure::largest {0.1 x}} "measure: *not a finite number*"

step "running the post scripts"
lassign [run_post integration $cases/integration_good] status text errors
check integration_good [expr {$status == 0 && $text eq "swing_v = 0.6000\ninl_pct = 0.4000\ninl_endpoint_pct = 0.5000\nfreeze_step_mv = -1.0000"
    && $errors eq ""}] \
    "status $status, output '$text', errors '$errors'"
lassign [run_post integration $cases/integration_negative_step] status text errors
check integration_negative_step [expr {$status == 0 && [string match "*\nfreeze_step_mv = -7.5000" $text]}] \
    "status $status, output '$text', errors '$errors'"
foreach {script folder} [list \
    integration $cases/integration_nan \
    integration $cases/integration_short_range \
    integration $cases/integration_no_freeze \
    integration [file join $output nowhere] \
    integration "" \
    trip $cases/trip_rising \
    comparator $cases/comparator_chatter] {
    set name [expr {$folder eq "" ? "no_folder" : [file tail $folder]}]
    lassign [run_post $script $folder] status text errors
    check ${script}_${name}_fails [expr {$status == 1 && $text eq "" && [llength [split $errors \n]] == 1
        && [string match "$script post: *" $errors]}] "status $status, output '$text', errors '$errors'"
}
lassign [run_post trip $cases/trip_good] status text errors
check trip_good [expr {$status == 0 && $text eq "trip_error_mv = -18.0000" && $errors eq ""}] \
    "status $status, output '$text', errors '$errors'"
lassign [run_post comparator $cases/comparator_good] status text errors
check comparator_good [expr {$status == 0 && $text eq "offset_mv = 3.0000" && $errors eq ""}] \
    "status $status, output '$text', errors '$errors'"
