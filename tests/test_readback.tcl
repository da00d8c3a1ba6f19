# Read-back measurement checks

source [file join [file dirname [info script]] lib.tcl]
source benches/post/readback.tcl

set output [fresh_folder test_readback]

# Synthetic tile that the generated runs model
# Each PD sits at VRST through the reset, steps to its release level at the middle of the RST edge and falls
# at (current + dark current) / C down to a clamp, with a step of freeze_step while VCOMP rises slowly at the
# freeze. Each CMP falls from VDD to 0 in 20 ns at each reference crossing and at the trip. VTS holds the
# deck's reference levels through the reset and the deck's ramp from the release to the freeze, and HOLD
# follows VTS until the trip and then stays at its value. OUT1 holds gain * PD + offset and OUT2 holds
# gain * HOLD + offset + bend * (HOLD - Vmin)^2 while a select edge is high, each with the pixel's own gain
# and offset. A trip shift in seconds moves a trip from the one the well predicts, and a hold shift in volts
# moves the HOLD that OUT2 reads from the ramp at the trip. An OUT1 shift in volts moves OUT1 at the signal read,
# and a late crossing in seconds moves a frame's reference crossings from the calibration's. Each is keyed by
# pixel and frame, as 10_1.
set model {
    vdd 1.62 vrst 1.47 release_level 1.488 clamp 0.1 freeze_step 0.8e-3 dark_current 5e-15
    source_bias 41e-9 hold_bias 38e-9
    capacitance {00 25e-15 01 24e-15 10 26e-15 11 25.5e-15}
    out1_gain {00 0.85 01 0.84 10 0.86 11 0.83} out1_offset {00 -0.1 01 -0.095 10 -0.105 11 -0.098}
    out2_gain {00 0.75 01 0.74 10 0.76 11 0.755} out2_offset {00 -0.45 01 -0.44 10 -0.46 11 -0.452} bend 0.1
    crossing_offset {00 0 01 1e-6 10 2e-6 11 3e-6}
    trip_shifts {01_0 -3e-6 10_0 4e-6 11_0 -2e-6 01_1 6e-6 10_1 -10e-6 11_1 1.5e-6}
    hold_shifts {01_0 4e-6 10_0 -3e-6 11_0 5e-6 01_1 7e-6 10_1 -12e-6 11_1 2e-6}
    trips {} calibration_trips {} out1_shifts {} late_crossings {}
}
set pixels {00 01 10 11}

# Multiples of the handover current and trip shares of the points, as the deck sets them
set multiples {00_0 0.95 01_0 1 10_0 1.2 11_0 2 00_1 0.5 01_1 1 10_1 1 11_1 3}
set shares {00_0 1 01_0 1 10_0 1 11_0 1 00_1 1 01_1 0.99 10_1 0.95 11_1 1}

# Setting of the handover testbench at 1.62 V, from the parameters and the control block of its deck
# The deck times each well from t_reset, 10 ns before the middle of the RST edge.
proc deck_setting {model {frames 2}} {
    global pixels multiples shares
    set setting [dict create frames $frames v_min 0.9 dv2 0.7 t_min 345e-6 t_int 30e-3 i_calibration 0.7e-12 \
        span 15e-3 edge_rate 20 t_select 30e-6 t_row 35e-6 t_ref_read 2e-6 t_read 900e-6 t_vts_hold 800e-6 \
        v_threshold 0.92 trip_least 20e-6 trip_half 80e-6 trip_share 2.7e-3 crossing_half 15e-6 freeze_fine 100e-6 \
        dark_current [dict get $model dark_current] sweep_time 100e-6 first_end 110e-6 second_start 120e-6 \
        second_end 220e-6 source_bias [dict get $model source_bias] hold_bias [dict get $model hold_bias]]
    dict with setting {}
    set t_ramp [expr {2 * $span / $edge_rate}]
    set t_back [expr {$t_ref_read + $t_row + $t_select + 5e-6}]
    set t_cycle [expr {$t_ramp + $t_back + 5e-6}]
    set t_reset [expr {20e-6 + 4 * $t_cycle}]
    dict set setting t_ramp $t_ramp
    dict set setting t_back $t_back
    dict set setting t_cycle $t_cycle
    dict set setting t_reset $t_reset
    dict set setting t_freeze [expr {$t_reset + $t_int}]
    dict set setting t_frame [expr {$t_reset + $t_read + $t_row + $t_int + 10e-6}]
    dict set setting v_handover [expr {$v_min + $dv2 * $t_min / $t_int}]
    dict set setting v_middle [expr {$v_min + 10 * $dv2 * $t_min / $t_int}]
    dict set setting v_max [expr {$v_min + $dv2}]
    foreach pixel $pixels {
        set timed [expr {[calibration_trip $setting $model $pixel] + 10e-9}]
        dict set setting well_$pixel [expr {($i_calibration + $dark_current) * $timed}]
    }
    foreach pixel $pixels {
        set full [expr {[dict get $setting well_$pixel] / $t_int}]
        set reference [expr {$full - $dark_current}]
        foreach frame {0 1} {
            set key ${pixel}_$frame
            set multiple [dict get $multiples $key]
            set early [dict get $shares $key]
            dict set setting iph_$key [expr {$multiple * $reference + $full * (1.0 / $early - 1.0)}]
            dict set setting multiple_$key $multiple
            dict set setting early_$key $early
        }
    }
    return $setting
}

# Well of a pixel as the calibration reads it, (i_calibration + dark current) times its trip from the release
proc true_well {model pixel} {
    expr {[dict get $model capacitance $pixel] * ([dict get $model release_level] - 0.92)}
}

# Trip of a pixel under the calibration current from its release, where PD falls to VCOMP, or as the model says
proc calibration_trip {setting model pixel} {
    if {[dict exists $model calibration_trips $pixel]} {
        return [dict get $model calibration_trips $pixel]
    }
    set current [expr {[dict get $setting i_calibration] + [dict get $model dark_current]}]
    expr {[true_well $model $pixel] / $current}
}

# Trip of a point from its release: its predicted trip moved by its shift, or 0.4 ms into the freeze below the handover
proc point_trip {setting model pixel frame} {
    set key ${pixel}_$frame
    if {[dict exists $model trips $key]} {
        return [dict get $model trips $key]
    }
    if {[dict get $setting multiple_$key] < 1} {
        return [expr {[dict get $setting t_int] + 0.4e-3}]
    }
    set total [expr {[dict get $setting iph_$key] + [dict get $model dark_current]}]
    set shift [expr {[dict exists $model trip_shifts $key] ? [dict get $model trip_shifts $key] : 0.0}]
    expr {[true_well $model $pixel] / $total + $shift}
}


# Table of piecewise-linear signals on the union of their corners, as wrdata prints it
# The corners move to the printed times, so that each one lies on a row of the table.
proc waveform_table {signals} {
    set times {}
    set rounded [dict create]
    dict for {name points} $signals {
        set points [lmap point $points {list [format %.12e [lindex $point 0]] [lindex $point 1]}]
        for {set position 1} {$position < [llength $points]} {incr position} {
            if {[lindex $points $position 0] <= [lindex $points $position-1 0]} {
                error "synthetic $name: the time does not rise at [lindex $points $position 0] s"
            }
        }
        dict set rounded $name $points
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    set times [lsort -real -unique $times]
    set table [dict create time $times]
    dict for {name points} $rounded {
        dict set table $name [lmap value [sample_pwl $points $times] {format %.12e $value}]
    }
    return $table
}

# Ramp of the deck at a time of a frame, V
proc ramp_at {setting start time} {
    dict with setting {}
    expr {$v_min + $dv2 * $t_min / max($time - $start - $t_reset, $t_min)}
}

# VTS of one frame: the reference levels, the ramp with a corner at each given time, and the freeze's hold
proc vts_frame {setting start corners} {
    dict with setting {}
    set first [expr {$start + 10e-6 + $t_cycle + $t_ramp + $t_back + 2e-6}]
    set second [expr {$first + $t_cycle}]
    set reset [expr {$start + $t_reset}]
    set freeze [expr {$start + $t_freeze}]
    set points [list [list $start $v_handover] [list $first $v_handover] [list [expr {$first + 20e-9}] $v_middle] \
        [list $second $v_middle] [list [expr {$second + 20e-9}] $v_max] [list $reset $v_max]]
    set times [lmap multiple {1 1.5 2 3 4 6 8 12 16 24 32 48 64 80} {expr {$reset + $multiple * $t_min}}]
    foreach time [lsort -real -unique [concat $times $corners]] {
        if {$time > $reset && $time < $freeze} {
            lappend points [list $time [ramp_at $setting $start $time]]
        }
    }
    set back [expr {$freeze + $t_vts_hold}]
    lappend points [list $freeze [ramp_at $setting $start $freeze]] [list $back $v_handover] \
        [list [expr {$back + 20e-9}] $v_max] [list [expr {$start + $t_frame - 20e-9}] $v_max]
    return $points
}

# PD of one frame: VRST through the reset, the release level and a fall at the slope with the freeze step, above the clamp
proc pd_frame {setting model start slope finish {freeze ""}} {
    dict with setting {}
    set level [dict get $model release_level]
    set clamp [dict get $model clamp]
    set release [expr {$start + $t_reset + 10e-9}]
    set corners [list $release]
    if {$freeze ne ""} {
        lappend corners $freeze [expr {$freeze + $span / $edge_rate}]
    }
    lappend corners $finish
    set free {}
    foreach time $corners {
        set value [expr {$level - $slope * ($time - $release)}]
        if {$freeze ne "" && $time > $freeze} {
            set value [expr {$value + [dict get $model freeze_step]}]
        }
        lappend free [list $time $value]
    }
    set points [list [list $start [dict get $model vrst]] [list [expr {$start + $t_reset}] [dict get $model vrst]]]
    lappend points [list $release [expr {max($clamp, [lindex $free 0 1])}]]
    for {set position 1} {$position < [llength $free]} {incr position} {
        lassign [lindex $free $position-1] before_time before
        lassign [lindex $free $position] time value
        if {$before > $clamp && $value < $clamp} {
            lappend points [list [expr {$before_time + ($time - $before_time) * ($before - $clamp) / ($before - $value)}] $clamp]
        }
        lappend points [list $time [expr {max($clamp, $value)}]]
    }
    return $points
}

# CMP of one frame: a fall at each reference crossing, a rise before the next cycle and a fall at the trip
proc cmp_frame {setting model pixel start trip finish {late 0.0}} {
    dict with setting {}
    set vdd [dict get $model vdd]
    set points {}
    for {set cycle 0} {$cycle < 4} {incr cycle} {
        set crossing [expr {$start + 10e-6 + $cycle * $t_cycle + $t_ramp / 2 + [dict get $model crossing_offset $pixel] + $late}]
        set rise [expr {$start + 10e-6 + $cycle * $t_cycle + $t_ramp + $t_back}]
        lappend points [list [expr {$crossing - 10e-9}] $vdd] [list [expr {$crossing + 10e-9}] 0.0] \
            [list $rise 0.0] [list [expr {$rise + 20e-9}] $vdd]
    }
    if {$trip ne "never"} {
        set time [expr {$start + $t_reset + 10e-9 + $trip}]
        lappend points [list [expr {$time - 10e-9}] $vdd] [list [expr {$time + 10e-9}] 0.0] [list $finish 0.0]
    }
    return $points
}

# Falling edges of the deck's select of a row in one frame: the three references, the reset read and the signal read
proc select_falls {setting start row} {
    dict with setting {}
    set falls {}
    foreach cycle {1 2 3} {
        lappend falls [expr {$start + 10e-6 + $cycle * $t_cycle + $t_ramp + $t_ref_read + $t_select + $row * $t_row}]
    }
    set reset_read [expr {$start + $t_reset + $t_read + $row * $t_row}]
    lappend falls $reset_read [expr {$reset_read + $t_int}]
}

# Output of OUT2 for a HOLD level of a pixel
proc out2_of {model pixel hold} {
    expr {[dict get $model out2_gain $pixel] * $hold + [dict get $model out2_offset $pixel]
        + [dict get $model bend] * ($hold - 0.9) * ($hold - 0.9)}
}

proc out1_of {model pixel pd} {
    expr {[dict get $model out1_gain $pixel] * $pd + [dict get $model out1_offset $pixel]}
}

# Calibration table of the deck: frame 0 under the calibration current, up to the freeze or past the latest trip
proc calibration_table {setting model} {
    global pixels
    dict with setting {}
    set current [expr {$i_calibration + $dark_current}]
    set stop $t_freeze
    foreach pixel $pixels {
        set trip [calibration_trip $setting $model $pixel]
        if {$trip ne "never"} {
            set stop [expr {max($stop, $t_reset + $trip + 1e-3)}]
        }
    }
    set vdd [dict get $model vdd]
    set vts {}
    foreach point [vts_frame $setting 0 {}] {
        if {[lindex $point 0] < $stop} {
            lappend vts $point
        }
    }
    lappend vts [list $stop [pwl_at [vts_frame $setting 0 {}] $stop]]
    set signals [dict create vts $vts \
        vcomp [list [list 0 $v_threshold] [list $stop $v_threshold]] \
        rst [list [list 0 $vdd] [list $t_reset $vdd] [list [expr {$t_reset + 20e-9}] 0.6] [list $stop 0.6]] \
        supply [list [list 0 $vdd] [list $stop $vdd]]]
    foreach pixel $pixels {
        set slope [expr {$current / [dict get $model capacitance $pixel]}]
        dict set signals pd$pixel [pd_frame $setting $model 0 $slope $stop]
        set trip [calibration_trip $setting $model $pixel]
        dict set signals cmp$pixel [concat [list [list 0 $vdd]] [cmp_frame $setting $model $pixel 0 $trip $stop]]
    }
    return [waveform_table $signals]
}

# Sweep table of the deck: PD follows VRST down through each row's window while that row is selected
proc sweep_table {setting model} {
    global pixels
    dict with setting {}
    set vdd [dict get $model vdd]
    set rail [list [list 0 [expr {$vdd - 0.05}]] [list 10e-6 [expr {$vdd - 0.05}]] [list $first_end [expr {$vdd - 1.05}]] \
        [list $second_start [expr {$vdd - 0.05}]] [list $second_end [expr {$vdd - 1.05}]]]
    set times {}
    for {set step 0} {$step <= 110} {incr step} {
        lappend times [format %.12e [expr {$step * 2e-6}]]
    }
    lappend times [format %.12e [expr {$second_end + 1e-6}]]
    set table [dict create time $times]
    set levels [sample_pwl $rail $times]
    foreach pixel $pixels {
        dict set table pd$pixel [lmap level $levels {format %.12e $level}]
    }
    foreach column {0 1} {
        set values {}
        foreach time $times level $levels {
            set row [expr {$time > $first_end + 3e-6 ? 1 : 0}]
            lappend values [format %.12e [out1_of $model $row$column $level]]
        }
        dict set table out1_$column $values
    }
    return $table
}

# Frames table of the deck: every frame of the setting with the points' trips, reads and references
proc frames_table {setting model} {
    global pixels
    dict with setting {}
    set vdd [dict get $model vdd]
    set stop [expr {$frames * $t_frame}]
    set vts {}
    set trips [dict create]
    for {set frame 0} {$frame < $frames} {incr frame} {
        set start [expr {$frame * $t_frame}]
        set corners {}
        foreach pixel $pixels {
            set trip [point_trip $setting $model $pixel $frame]
            dict set trips ${pixel}_$frame $trip
            if {$trip ne "never"} {
                lappend corners [expr {$start + $t_reset + 10e-9 + $trip}]
            }
        }
        set vts [concat $vts [vts_frame $setting $start $corners]]
    }
    set signals [dict create vts $vts vcomp [list [list 0 $v_threshold] [list $stop $v_threshold]] \
        rst [list [list 0 $vdd] [list $stop $vdd]] sel0 [list {0 0.0} [list $stop 0.0]] sel1 [list {0 0.0} [list $stop 0.0]] \
        supply [list [list 0 $vdd] [list $stop $vdd]]]
    set out1 [dict create 0 {} 1 {}]
    set out2 [dict create 0 {} 1 {}]
    foreach pixel $pixels {
        set row [string index $pixel 0]
        set column [string index $pixel 1]
        set pd {}
        set cmp [list [list 0 $vdd]]
        set hold {}
        for {set frame 0} {$frame < $frames} {incr frame} {
            set key ${pixel}_$frame
            set start [expr {$frame * $t_frame}]
            set finish [expr {$start + $t_frame - 20e-9}]
            set slope [expr {([dict get $setting iph_$key] + $dark_current) / [dict get $model capacitance $pixel]}]
            set frame_pd [pd_frame $setting $model $start $slope $finish [expr {$start + $t_freeze}]]
            set trip [dict get $trips $key]
            set pd [concat $pd $frame_pd]
            set late [expr {[dict exists $model late_crossings $key] ? [dict get $model late_crossings $key] : 0.0}]
            set cmp [concat $cmp [cmp_frame $setting $model $pixel $start $trip $finish $late]]

            # Hold the ramp from the trip to the end of the frame
            set time [expr {$trip eq "never" ? $finish : $start + $t_reset + 10e-9 + $trip}]
            foreach point $vts {
                if {[lindex $point 0] >= $start && [lindex $point 0] < $time} {
                    lappend hold $point
                }
            }
            set held [pwl_at $vts $time]
            lappend hold [list $time $held]
            if {$trip ne "never"} {
                lappend hold [list $finish $held]
                lappend cmp [list [expr {$start + $t_frame}] $vdd]
            }
            set shift [expr {[dict exists $model hold_shifts $key] ? [dict get $model hold_shifts $key] : 0.0}]

            # Read the references, the reset and the signal while the select is high
            lassign [select_falls $setting $start $row] low middle high reset_read signal_read
            set levels [list $v_handover $v_middle $v_max $v_max [expr {$held + $shift}]]
            foreach fall [list $low $middle $high $reset_read $signal_read] level $levels {
                set value [out2_of $model $pixel $level]
                dict lappend out2 $column [list [expr {$fall - $t_select + 1e-6}] $value] [list $fall $value]
            }
            set out1_shift [expr {[dict exists $model out1_shifts $key] ? [dict get $model out1_shifts $key] : 0.0}]
            foreach fall [list $reset_read $signal_read] shift [list 0.0 $out1_shift] {
                set value [expr {[out1_of $model $pixel [pwl_at $frame_pd $fall]] + $shift}]
                dict lappend out1 $column [list [expr {$fall - $t_select + 1e-6}] $value] [list $fall $value]
            }
        }
        dict set signals pd$pixel $pd
        dict set signals cmp$pixel $cmp
        dict set signals hold$pixel $hold
    }
    foreach name {out1 out2} {
        foreach column {0 1} {
            dict set signals ${name}_$column [lsort -real -index 0 [dict get [set $name] $column]]
        }
    }
    return [waveform_table $signals]
}

# Write a table as wrdata prints it
proc write_table {path table} {
    set channel [open $path w]
    puts $channel " [join [dict keys $table] {  }]"
    set columns [dict values $table]
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        puts $channel " [join [lmap values $columns {lindex $values $row}] {  }]"
    }
    close $channel
}

# Write a run folder's setting and tables as the deck prints them
proc write_run {folder setting model} {
    file mkdir $folder
    set channel [open [file join $folder setting.txt] w]
    dict for {name value} $setting {
        puts $channel [format "%s = %.12e" $name $value]
    }
    close $channel
    write_table [file join $folder sweep.txt] [sweep_table $setting $model]
    write_table [file join $folder calibration.txt] [calibration_table $setting $model]
    write_table [file join $folder frames.txt] [frames_table $setting $model]
}

# Hand figures of one point
# The OUT2 transfer is a line plus bend * (HOLD - Vmin)^2, so the line through the references at Vhandover and
# Vmiddle reads a HOLD x as x + bend * (x - Vhandover) * (x - Vmiddle) / S, with S the slope of that line.
# The well is C (V_release - VCOMP), and C_pd comes from it over PD's fall from 0.15 us after the release to the trip.
proc hand_point {setting model pixel frame} {
    dict with setting {}
    set key ${pixel}_$frame
    set capacitance [dict get $model capacitance $pixel]
    set level [dict get $model release_level]
    set well [true_well $model $pixel]
    set calibration_slope [expr {($i_calibration + $dark_current) / $capacitance}]
    set read_capacitance [expr {$well / ($level - $calibration_slope * 0.15e-6 - 0.92)}]
    set photocurrent [dict get $setting iph_$key]
    set trip [point_trip $setting $model $pixel $frame]
    set point [dict create photocurrent $photocurrent trip_time $trip well $well capacitance $read_capacitance]

    # Read OUT1 over the PD drop between the samples, less the freeze step
    set drop [expr {($photocurrent + $dark_current) / $capacitance * $t_int - [dict get $model freeze_step]}]
    set readback [expr {$read_capacitance * $drop / $t_int - $dark_current}]
    dict set point readback_out1 $readback
    dict set point error_out1 [expr {100.0 * ($readback - $photocurrent) / $photocurrent}]

    # Read OUT2 through the lower pair of references
    if {$trip + 10e-9 < $t_int} {
        set ramp [expr {$v_min + $dv2 * $t_min / ($trip + 10e-9)}]
    } else {
        set ramp $v_handover
    }
    set shift [expr {[dict exists $model hold_shifts $key] ? [dict get $model hold_shifts $key] : 0.0}]
    set hold [expr {$ramp + $shift}]
    set bend [dict get $model bend]
    set slope [expr {[dict get $model out2_gain $pixel] + $bend * ($v_handover + $v_middle - 2 * $v_min)}]
    set held [expr {$hold + $bend * ($hold - $v_handover) * ($hold - $v_middle) / $slope}]
    set readback [expr {$well * ($held - $v_min) / ($t_min * $dv2) - $dark_current}]
    dict set point trip_level $ramp
    dict set point held $held
    dict set point held_error [expr {$held - $ramp}]
    dict set point readback_out2 $readback
    dict set point error_out2 [expr {100.0 * ($readback - $photocurrent) / $photocurrent}]
    return $point
}

# Result of a call, or a dict that holds only the error it stopped with
proc attempt {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [dict create error $result]
    }
    return $result
}

# Check a value near the expected one, where anything but a number means that none came back
proc check_value {name value expected tolerance} {
    if {![string is double -strict $value]} {
        check $name 0 "got '$value', expected $expected"
    } else {
        check_near $name $value $expected $tolerance
    }
}

proc figure_of {result key} {
    if {[catch {dict exists $result $key} exists] || !$exists} {
        return ""
    }
    return [dict get $result $key]
}

set deck [deck_setting $model]
set values [dict map {name value} $deck {format %.12e $value}]


step "checking the setting"
# Leave out the bias currents, because the post script reads them apart from the setting.
set setting [attempt {readback::setting $values}]
set timing [dict remove $deck source_bias hold_bias]
check setting_good [expr {[figure_of $setting frames] eq "2" && [llength [dict keys $setting]] == [llength [dict keys $timing]]}] \
    "setting $setting"
check_value setting_good_freeze [figure_of $setting t_freeze] [expr {6.328e-3 + 30e-3}] 1e-15
check_value setting_good_handover [figure_of $setting v_handover] [expr {0.9 + 0.7 * 345e-6 / 30e-3}] 1e-12
set one [dict filter [dict replace $values frames 1] script {name value} {expr {![regexp {^(iph|multiple|early)_.._1$} $name]}}]
check setting_one_frame_without_second [expr {[figure_of [attempt {readback::setting $one}] frames] eq "1"}] \
    "[attempt {readback::setting $one}]"
check_refused setting_frames_three {readback::setting [dict replace $values frames 3]} "measure: the setting's frames is 3*, not 1 or 2"
check_refused setting_frames_fraction {readback::setting [dict replace $values frames 1.5]} "measure: the setting's frames is 1.5, not 1 or 2"
check_refused setting_missing_time {readback::setting [dict remove $values t_cycle]} "measure: no value of t_cycle among * values"
check_refused setting_missing_well {readback::setting [dict remove $values well_10]} "measure: no value of well_10 among * values"
check_refused setting_missing_second_frame {readback::setting [dict remove $values iph_11_1]} "measure: no value of iph_11_1 among * values"
check_refused setting_zero_select {readback::setting [dict replace $values t_select 0]} "measure: the setting's t_select is 0.0, not positive"
check_refused setting_negative_int {readback::setting [dict replace $values t_int -30e-3]} "measure: the setting's t_int is -0.03, not positive"
check_refused setting_zero_well {readback::setting [dict replace $values well_01 0]} "measure: the setting's well_01 is 0.0, not positive"
check_refused setting_zero_current {readback::setting [dict replace $values iph_10_1 0]} "measure: the setting's iph_10_1 is 0.0, not positive"

# A garbled value reaches measure::value, which converts it with double() and checks no number
set failed [catch {readback::setting [dict replace $values t_read 9.0O0e-04]} message]
check setting_garbled_refused $failed "returned '$message'"
check_known setting_garbled_names_measure [expr {$failed && [string match "measure: *9.0O0e-04*" $message]}] \
    "a garbled value stops with '$message', not a measure: message that names the value"
set failed [catch {readback::setting [dict replace $values t_row Inf]} message]
check_known setting_infinite_time_refused [expr {$failed && [string match "measure: *" $message]}] \
    "an infinite t_row [expr {$failed ? "stops with '$message'" : "is accepted as a positive time"}]"
set failed [catch {readback::setting [dict replace $values dv2 0]} message]
check_known setting_zero_dv2_refused [expr {$failed && [string match "measure: *dv2*" $message]}] \
    "a zero dV2 [expr {$failed ? "stops with '$message'" : "is accepted, and held_current then calls every held ramp above Vmin saturated"}]"

foreach {name changes} {
    handover_at_vmin {v_handover 0.9}
    middle_at_handover {v_middle 9.0805e-01}
    max_at_middle {v_max 9.805e-01}
    max_below_middle {v_max 0.95}
} {
    check_refused setting_levels_$name {readback::setting [dict replace $values {*}$changes]} \
        "measure: the reference levels * do not rise from Vmin *"
}
set release_end [expr {[dict get $deck t_reset] + [dict get $deck t_int]}]
foreach {name offset} {freeze_late 1e-9 freeze_early -1e-9} {
    check_refused setting_$name {readback::setting [dict replace $values t_freeze [expr {$release_end + $offset}]]} \
        "measure: the freeze at * s is not t_int after the release at * s"
}
foreach {name offset} {freeze_just_late 2e-11 freeze_just_early -2e-11} {
    check setting_$name [dict exists [attempt {readback::setting [dict replace $values t_freeze [expr {$release_end + $offset}]]}] frames] \
        "[attempt {readback::setting [dict replace $values t_freeze [expr {$release_end + $offset}]]}]"
}
check_refused setting_reads_before_vmax {readback::setting [dict replace $values t_read 829.9e-6]} \
    "measure: the reads start before VTS is back at Vmax"
check setting_reads_after_vmax [dict exists [attempt {readback::setting [dict replace $values t_read 830.1e-6]}] frames] \
    "[attempt {readback::setting [dict replace $values t_read 830.1e-6]}]"
set setting [readback::setting $values]


# The references rise 1.25 V/V of OUT2 up to 1 V and 1.5625 V/V above it
step "reading the held ramp through three references"
set references {{0.9 0.2} {1.0 0.28} {1.5 0.6}}
foreach {name reading expected} {
    lower_pair 0.24 0.95
    upper_pair 0.44 1.25
    below_lowest 0.18 0.875
    above_highest 0.7 1.65625
    at_lowest 0.2 0.9
    at_middle 0.28 1.0
    just_above_middle 0.2800001 1.00000015625
    at_highest 0.6 1.5
} {
    check_value held_$name [attempt {readback::held $references $reading}] $expected 1e-12
}
check_value held_two_references [attempt {readback::held [lrange $references 1 2] 0.2}] 0.875 1e-12
check_refused held_lower_pair_falls {readback::held {{0.9 0.3} {1.0 0.28} {1.5 0.6}} 0.25} "measure: held: the references do not rise at 1.0 V"
check_refused held_upper_pair_flat {readback::held {{0.9 0.2} {1.0 0.28} {1.5 0.28}} 0.3} "measure: held: the references do not rise at 1.5 V"
check_refused held_one_reference {readback::held {{0.9 0.2}} 0.2} "measure: held: 1 references, at least 2 needed"
check_refused held_no_reference {readback::held {} 0.2} "measure: held: 0 references, at least 2 needed"
check_refused held_garbled_output {readback::held $references 0.2O} "measure: held output holds '0.2O', not a finite number"
check_refused held_nan_output {readback::held $references nan} "measure: held output holds 'nan', not a finite number"

# held checks only the pair it reads through, and only its outputs
set failed [catch {readback::held {{0.9 0.3} {1.0 0.28} {1.5 0.6}} 0.4} message]
check_known held_other_pair_falls_refused [expr {$failed && [string match "measure: held: *" $message]}] \
    "OUT2 falls from 0.3 V to 0.28 V between the lower references, and an output on the upper pair [expr {$failed ? "stops with '$message'" : "returns $message"}]"
set failed [catch {readback::held {{1.0 0.2} {0.9 0.28} {1.5 0.6}} 0.24} message]
check_known held_levels_fall_refused [expr {$failed && [string match "measure: held: *" $message]}] \
    "the levels fall from 1.0 V to 0.9 V while OUT2 rises, and held [expr {$failed ? "stops with '$message'" : "returns $message"}]"


# The ramp saturates from 0.9 + 0.7 * 0.99 = 1.593 V, and 14.2 fC over 345 us * 0.7 V gives 58.8 pA per volt
step "turning a held ramp into a current"
set well 14.2e-15
set saturation [expr {0.9 + 0.7 * (1.0 - 0.01)}]
check_near held_current_saturation_level $saturation 1.593 1e-12
check held_current_at_saturation [expr {[attempt {readback::held_current $setting $well $saturation}] eq ""}] \
    "got '[attempt {readback::held_current $setting $well $saturation}]'"
check held_current_above_saturation [expr {[attempt {readback::held_current $setting $well 1.5930001}] eq ""}] \
    "got '[attempt {readback::held_current $setting $well 1.5930001}]'"
foreach {name held} {just_under_saturation 1.592999 middle 0.95 just_above_vmin 0.9000001} {
    check_value held_current_$name [attempt {readback::held_current $setting $well $held}] \
        [expr {$well * ($held - 0.9) / (345e-6 * 0.7)}] 1e-9%
}
check_value held_current_hand [attempt {readback::held_current $setting $well 0.95}] 2.93995859e-12 1e-6%
check_refused held_current_at_vmin {readback::held_current $setting $well 0.9} "measure: the held ramp 0.9 V lies at or below Vmin 0.9 V"
check_refused held_current_below_vmin {readback::held_current $setting $well 0.85} "measure: the held ramp 0.85 V lies at or below Vmin 0.9 V"


# Each well is C * (1.488 V - 0.92 V), which 0.705 pA fills in about 20 ms
step "calibrating the wells on known trips"
set calibration [attempt {readback::calibration [calibration_table $setting $model] $setting}]
foreach pixel $pixels {
    set hand [hand_point $setting $model $pixel 0]
    set trip [calibration_trip $setting $model $pixel]
    check_value calibration_well_$pixel [figure_of [figure_of $calibration $pixel] well] [expr {0.705e-12 * $trip}] 1e-9%
    check_value calibration_well_charge_$pixel [figure_of [figure_of $calibration $pixel] well] [dict get $hand well] 1e-9%
    check_value calibration_capacitance_$pixel [figure_of [figure_of $calibration $pixel] capacitance] [dict get $hand capacitance] 1e-9%
    check_value calibration_trip_level_$pixel [figure_of [figure_of $calibration $pixel] trip_level] 0.92 1e-12
}
check_near calibration_well_hand_01 [expr {24e-15 * 0.568}] 13.632e-15 1e-24

step "refusing a reference crossing outside the slow part of its edge"
set edge_end [expr {[dict get $setting t_ramp] / 2 - 5e-6}]
check_value crossing_slow_inside [llength [attempt {readback::calibration [calibration_table $setting \
    [dict replace $model crossing_offset [list 00 0 01 1e-6 10 [expr {$edge_end - 1e-7}] 11 3e-6]]] $setting}]] 8 0
check_refused crossing_slow_past {readback::calibration [calibration_table $setting \
    [dict replace $model crossing_offset [list 00 0 01 1e-6 10 [expr {$edge_end + 1e-7}] 11 3e-6]]] $setting} \
    "measure: *outside the slow part*"
set crossings [figure_of [figure_of $calibration 10] crossings]
set hand_crossings [lmap cycle {1 2 3} {expr {10e-6 + $cycle * 1.577e-3 + 0.75e-3 + 2e-6}}]
check calibration_crossings_10 [expr {[llength $crossings] == 3
    && [near [lindex $crossings 0] [lindex $hand_crossings 0] 1e-15] && [near [lindex $crossings 1] [lindex $hand_crossings 1] 1e-15]
    && [near [lindex $crossings 2] [lindex $hand_crossings 2] 1e-15]}] "crossings $crossings, expected $hand_crossings"

step "refusing calibrations that cannot be read"
set broken [dict replace $model calibration_trips {10 never}]
check_refused calibration_never_trips {readback::calibration [calibration_table $setting $broken] $setting} \
    "measure: calibration: pixel 10 does not trip under 7*e-13 A"
set t_int [dict get $setting t_int]
set broken [dict replace $model calibration_trips [list 11 [expr {$t_int + 1e-6}]]]
set late [dict replace $setting well_11 [expr {0.705e-12 * ($t_int + 1e-6)}]]
check_refused calibration_trips_after_int {readback::calibration [calibration_table $late $broken] $late} \
    "measure: calibration: pixel 11 trips * s after the release, not before the freeze at t_int"
set broken [dict replace $model calibration_trips [list 11 [expr {$t_int - 1e-6}]]]
set early [dict replace $setting well_11 [expr {0.705e-12 * ($t_int - 1e-6)}]]
check_value calibration_trips_just_before_int [figure_of [figure_of [attempt {readback::calibration [calibration_table $early $broken] $early}] 11] well] \
    [expr {0.705e-12 * ($t_int - 1e-6)}] 1e-9%

# The setting's well differs from the one the calibration reads by just more and just less than 1e-4 of it
set table [calibration_table $setting $model]
set read_well [expr {[true_well $model 01]}]
foreach {name gap} {high_past 1.001e-4 low_past -1.001e-4} {
    set changed [dict replace $setting well_01 [expr {$read_well / (1.0 + $gap)}]]
    check_refused calibration_well_$name {readback::calibration $table $changed} \
        "measure: calibration: the well of pixel 01 comes out at * C, but the deck set its points from * C"
}
foreach {name gap} {high_inside 0.999e-4 low_inside -0.999e-4} {
    set changed [dict replace $setting well_01 [expr {$read_well / (1.0 + $gap)}]]
    check_value calibration_well_$name [figure_of [figure_of [attempt {readback::calibration $table $changed}] 01] well] $read_well 1e-9%
}


# A well of 14.2 fC predicts 15 ms under 0.9467 pA and 5 fA, whose window is 2.7e-3 of it either side, within 20 us to 80 us
step "placing the fine-step windows"
set window_calibration {00 {well 14.2e-15} 01 {well 14.2e-15}}
set current [expr {14.2e-15 / 15e-3 - 5e-15}]
set window_setting [dict replace $setting iph_00_0 $current multiple_00_0 2 iph_01_0 [expr {14.2e-15 / 30e-3 - 5e-15}] multiple_01_0 1]
set window [attempt {readback::trip_window $window_setting $window_calibration 00 0}]
set start [expr {15e-3 - 2.7e-3 * 15e-3}]
set end [expr {15e-3 + 2.7e-3 * 15e-3}]
check window_short [expr {[llength $window] == 2 && [near [lindex $window 0] $start 1e-15] && [near [lindex $window 1] $end 1e-15]}] \
    "window $window, expected $start to $end"
set long [attempt {readback::trip_window $window_setting $window_calibration 01 0}]
check window_long_capped [expr {[llength $long] == 2 && [near [lindex $long 0] [expr {30e-3 - 80e-6}] 1e-15]
    && [near [lindex $long 1] [expr {30e-3 + 80e-6}] 1e-15]}] "window $long, expected 80 us either side of 30 ms"
set short [attempt {readback::trip_window [dict replace $window_setting iph_00_0 [expr {14.2e-15 / 5e-3 - 5e-15}]] $window_calibration 00 0}]
check window_least [expr {[llength $short] == 2 && [near [lindex $short 0] [expr {5e-3 - 20e-6}] 1e-15]
    && [near [lindex $short 1] [expr {5e-3 + 20e-6}] 1e-15]}] "window $short, expected 20 us either side of 5 ms, not 13.5 us"
foreach {name multiple expected} {below_handover 0.95 0 just_below_handover 0.999999 0 at_handover 1 2} {
    set changed [dict replace $window_setting multiple_00_0 $multiple]
    set result [attempt {readback::trip_window $changed $window_calibration 00 0}]
    check window_$name [expr {[llength $result] == $expected}] "window '$result'"
}
foreach {name predicted expected} {past_freeze 30.09e-3 0 inside_freeze 30.07e-3 2} {
    set changed [dict replace $window_setting iph_01_0 [expr {14.2e-15 / $predicted - 5e-15}]]
    set result [attempt {readback::trip_window $changed $window_calibration 01 0}]
    check window_$name [expr {[llength $result] == $expected}] "window '$result'"
}

# The margin is 5 us, and the freeze's fine steps run from 20 us before t_int to 100 us after it
foreach {name trip expected} [list \
    start_inside [expr {$start + 5e-6 + 1e-9}] 1 start_outside [expr {$start + 5e-6 - 1e-9}] 0 \
    end_inside [expr {$end - 5e-6 - 1e-9}] 1 end_outside [expr {$end - 5e-6 + 1e-9}] 0 \
    middle 15e-3 1 far_before 10e-3 0] {
    check fine_window_$name [expr {[attempt {readback::fine_trip $setting $window $trip}] eq $expected}] \
        "trip $trip s in $window gives '[attempt {readback::fine_trip $setting $window $trip}]'"
}
foreach {name trip expected} [list \
    start_inside [expr {30e-3 - 15e-6 + 1e-9}] 1 start_outside [expr {30e-3 - 15e-6 - 1e-9}] 0 \
    end_inside [expr {30e-3 + 95e-6 - 1e-9}] 1 end_outside [expr {30e-3 + 95e-6 + 1e-9}] 0 at_int 30e-3 1] {
    check fine_freeze_$name [expr {[attempt {readback::fine_trip $setting {} $trip}] eq $expected}] \
        "trip $trip s with no window gives '[attempt {readback::fine_trip $setting {} $trip}]'"
    check fine_freeze_with_window_$name [expr {[attempt {readback::fine_trip $setting $window $trip}] eq $expected}] \
        "trip $trip s beside the window $window gives '[attempt {readback::fine_trip $setting $window $trip}]'"
}


step "taking the largest OUT2 error of the row in each place"
# Point dict of a multiple, a trip share and a frame, with more figures
proc point_of {multiple early frame args} {
    dict create pixel 01 frame $frame multiple $multiple early $early {*}$args
}
foreach {name errors expected} {
    largest_last_negative {0.3 0.2 -0.5} -0.5
    largest_first_negative {-0.7 0.5 0.6} -0.7
    largest_middle_positive {0.1 0.8 -0.75} 0.8
    largest_last_positive {0.1 -0.2 0.4} 0.4
} {
    set points [list [point_of 0.95 1 0 error_out2 9.0]]
    foreach multiple {1 1.2 2} error $errors {
        lappend points [point_of $multiple 1 0 error_out2 $error]
    }
    lappend points [point_of 2 1 1 error_out2 -7.0] [point_of 3 1 1 error_out2 8.0]
    check_value transfer_$name [attempt {readback::transfer_error $points}] $expected 0
    check_value transfer_${name}_reversed [attempt {readback::transfer_error [lreverse $points]}] $expected 0
}
set points [list [point_of 1 1 0 error_out2 0.1] [point_of 2 1 0 error_out2 0.2] [point_of 1.2 1 1 error_out2 0.3]]
check_refused transfer_missing_point {readback::transfer_error $points} \
    "measure: no point at 1.2 times the handover current with trip share 1 in frame 0"
set points [list [point_of 1 1 0 error_out2 0.1] [point_of 1.2 1 0] [point_of 2 1 0 error_out2 0.2]]
check_refused transfer_point_without_error {readback::transfer_error $points} "measure: pixel 01 frame 0 has no error_out2"

# OUT1 reads 1.02 of 0.95 pA below the handover and OUT2 0.99 of 1 pA at it, so the step is 0.99 / 1.02 - 1
step "taking the handover step as OUT2 over OUT1"
foreach {name out1 out2 expected} {
    out2_low {0.969e-12} {0.99e-12} -2.94117647
    out2_double {0.95e-12} {2e-12} 100.0
    out2_half {1.9e-12} {1e-12} -50.0
} {
    set points [list [point_of 0.95 1 0 photocurrent 0.95e-12 readback_out1 $out1] \
        [point_of 1 1 0 photocurrent 1e-12 readback_out2 $out2 readback_out1 0.5e-12] \
        [point_of 0.95 1 1 photocurrent 0.95e-12 readback_out1 3e-12]]
    check_value step_$name [attempt {readback::handover_step $points}] $expected 1e-6
    check_value step_${name}_reversed [attempt {readback::handover_step [lreverse $points]}] $expected 1e-6
}
set points [list [point_of 1 1 0 photocurrent 1e-12 readback_out2 1e-12] [point_of 0.95 1 1 photocurrent 0.95e-12 readback_out1 1e-12]]
check_refused step_missing_below {readback::handover_step $points} \
    "measure: no point at 0.95 times the handover current with trip share 1 in frame 0"
set points [list [point_of 0.95 1 0 photocurrent 0.95e-12 readback_out1 1e-12]]
check_refused step_missing_handover {readback::handover_step $points} \
    "measure: no point at 1 times the handover current with trip share 1 in frame 0"
set points [list [point_of 0.95 1 0 photocurrent 0.95e-12] [point_of 1 1 0 photocurrent 1e-12 readback_out2 1e-12]]
check_refused step_below_without_out1 {readback::handover_step $points} "measure: pixel 01 frame 0 has no readback_out1"

step "taking the worst held error of the early points"
foreach {name first second expected} {
    later_worse_negative 7e-6 -12e-6 -12e-6
    earlier_worse_negative -15e-6 9e-6 -15e-6
    earlier_worse_positive 3e-6 -2e-6 3e-6
    later_worse_positive -1e-6 4e-6 4e-6
} {
    set points [list [point_of 1 0.99 1 held_error $first tripped_before_freeze 1] \
        [point_of 1 0.95 1 held_error $second tripped_before_freeze 1] \
        [point_of 1 1 0 held_error 50e-6 tripped_before_freeze 1] [point_of 3 1 1 held_error -60e-6 tripped_before_freeze 1]]
    check_value untrip_$name [attempt {readback::untrip_error $points}] $expected 0
    check_value untrip_${name}_reversed [attempt {readback::untrip_error [lreverse $points]}] $expected 0
}
foreach {name late} {first_late 0.99 second_late 0.95} {
    set points {}
    foreach early {0.99 0.95} {
        lappend points [point_of 1 $early 1 held_error 1e-6 tripped_before_freeze [expr {$early != $late}]]
    }
    check_refused untrip_$name {readback::untrip_error $points} "measure: the pixel set to trip at $late t_int trips after the freeze"
}
check_refused untrip_missing_point {readback::untrip_error [list [point_of 1 0.99 1 held_error 1e-6 tripped_before_freeze 1]]} \
    "measure: no point at 1 times the handover current with trip share 0.95 in frame 1"


step "checking the synthetic run's own hand figures"
set hands [dict create]
foreach frame {0 1} {
    foreach pixel $pixels {
        dict set hands ${pixel}_$frame [hand_point $setting $model $pixel $frame]
    }
}
check_near hand_handover_trip [dict get $hands 01_0 trip_time] [expr {30e-3 * 13.632e-15 / (13.632e-15 + 0.705e-12 * 10e-9) - 3e-6}] 1e-12
check_near hand_handover_current [dict get $hands 01_0 photocurrent] [expr {(24e-15 * 0.568 + 0.705e-12 * 10e-9) / 30e-3 - 5e-15}] 1e-24


step "reading every point of a good run in process"
set folder [file join $output good_a]
write_run $folder $deck $model
set good_points {}
guarded {points_run} {
    set run_setting [readback::setting [measure::read_values [file join $folder setting.txt]]]
    set run_calibration [readback::calibration [measure::read_table [file join $folder calibration.txt]] $run_setting]
    set run_sweep [readback::sweep [measure::read_table [file join $folder sweep.txt]] $run_setting]
    set good_points [readback::points [measure::read_table [file join $folder frames.txt]] $run_setting $run_calibration $run_sweep]
    check points_run [expr {[llength $good_points] == 8}] "[llength $good_points] points"
}
foreach point $good_points {
    set key [dict get $point pixel]_[dict get $point frame]
    set hand [dict get $hands $key]
    check_value point_${key}_trip_time [figure_of $point trip_time] [dict get $hand trip_time] 1e-12
    if {[dict get $setting multiple_$key] < 1} {
        check point_${key}_no_out2 [expr {![dict exists $point held] && ![dict exists $point readback_out2]
            && [dict get $point tripped_before_freeze] == 0}] "point $point"
        check_value point_${key}_error_out1 [figure_of $point error_out1] [dict get $hand error_out1] 1e-6
        continue
    }
    check_value point_${key}_trip_level [figure_of $point trip_level] [dict get $hand trip_level] 1e-12
    check_value point_${key}_held [figure_of $point held] [dict get $hand held] 1e-11
    check_value point_${key}_error_out2 [figure_of $point error_out2] [dict get $hand error_out2] 1e-6
    if {$key in {01_0 10_0}} {
        check_value point_${key}_error_out1 [figure_of $point error_out1] [dict get $hand error_out1] 1e-6
    }
    if {$key in {11_0 11_1}} {
        check point_${key}_no_out1 [expr {![dict exists $point readback_out1]}] "point $point"
    }
}
check_value point_freeze_step [attempt {readback::freeze_step [measure::read_table [file join $folder frames.txt]] $setting 00 1}] 0.8e-3 1e-11


# Points of a run of the model, read in process
proc run_points {setting model} {
    set calibration [readback::calibration [calibration_table $setting $model] $setting]
    set sweep [readback::sweep [sweep_table $setting $model] $setting]
    readback::points [frames_table $setting $model] $setting $calibration $sweep
}

# Crossings may lie 15 us - 5 us from the calibration's, and the 2x point's window is 2.7e-3 of its predicted trip
step "refusing trips and crossings outside their fine steps"
check_value crossing_late_inside [llength [attempt {run_points $setting [dict replace $model late_crossings {10_1 9.9e-6}]}]] 8 0
check_refused crossing_late_past {run_points $setting [dict replace $model late_crossings {10_1 10.1e-6}]} \
    "measure: pixel 10 frame 1: reference 0 trips at * s, outside the fine steps around * s"
check_refused crossing_early_past {run_points $setting [dict replace $model late_crossings {01_0 -10.1e-6}]} \
    "measure: pixel 01 frame 0: reference 0 trips at * s, outside the fine steps around * s"
set predicted [expr {[true_well $model 11] / ([dict get $setting iph_11_0] + [dict get $setting dark_current])}]
set half [expr {2.7e-3 * $predicted}]
foreach {name shift} [list late_inside [expr {$half - 5e-6 - 0.1e-6}] early_inside [expr {-$half + 5e-6 + 0.1e-6}]] {
    set points [attempt {run_points $setting [dict replace $model trip_shifts [list 11_0 $shift]]}]
    check_value trip_${name}_window [figure_of [lindex $points 3] trip_time] [expr {$predicted + $shift}] 1e-12
}
foreach {name shift} [list late_past [expr {$half - 5e-6 + 0.1e-6}] early_past [expr {-$half + 5e-6 - 0.1e-6}]] {
    check_refused trip_${name}_window {run_points $setting [dict replace $model trip_shifts [list 11_0 $shift]]} \
        "measure: pixel 11 frame 0 trips at * s after the release, outside the fine steps of its window * s to * s"
}


# Figures that the post script must print for a run of the model, in its order
# The run names the point whose OUT2 error is the row's largest and the early point whose held error is largest.
proc expected_figures {setting model frames transfer untrip {out1_reads 1}} {
    global pixels
    set hands [dict create]
    foreach frame {0 1} {
        foreach pixel $pixels {
            dict set hands ${pixel}_$frame [hand_point $setting $model $pixel $frame]
        }
    }
    set v_min [dict get $setting v_min]
    set low [dict get $setting v_handover]
    set middle [dict get $setting v_middle]
    set figures [dict create \
        out2_transfer_error_pct [dict get $hands $transfer error_out2] \
        out2_error_1x_pct [dict get $hands 01_0 error_out2] \
        out2_error_1p2x_pct [dict get $hands 10_0 error_out2] \
        out2_error_2x_pct [dict get $hands 11_0 error_out2] \
        held_error_1x_uv [expr {1e6 * [dict get $hands 01_0 held_error]}] \
        handover_current_fa [expr {1e15 * [dict get $hands 01_0 photocurrent]}] \
        well_fc [expr {1e15 * [dict get $hands 01_0 well]}] \
        dark_current_fa [expr {1e15 * [dict get $model dark_current]}] \
        source_bias_na [expr {1e9 * [dict get $model source_bias]}] \
        hold_bias_na [expr {1e9 * [dict get $model hold_bias]}] \
        reference_low_out2_v [out2_of $model 00 $low] \
        reference_gain [expr {[dict get $model out2_gain 00] + [dict get $model bend] * ($low + $middle - 2 * $v_min)}]]
    if {$out1_reads} {
        set out2 [expr {[dict get $hands 01_0 readback_out2] / [dict get $hands 01_0 photocurrent]}]
        set out1 [expr {[dict get $hands 00_0 readback_out1] / [dict get $hands 00_0 photocurrent]}]
        dict set figures handover_step_pct [expr {100.0 * ($out2 / $out1 - 1.0)}]
        dict set figures out1_error_0p95x_pct [dict get $hands 00_0 error_out1]
    }
    if {$frames == 2} {
        dict set figures untrip_error_uv [expr {1e6 * [dict get $hands $untrip held_error]}]
        dict set figures out2_error_3x_pct [dict get $hands 11_1 error_out2]
        dict set figures out1_error_0p5x_pct [dict get $hands 00_1 error_out1]
        dict set figures freeze_pd_step_mv [expr {1000.0 * [dict get $model freeze_step]}]
    }
    return $figures
}

# Whether the named point's figure is larger in size than each other's by a clear margin
proc largest_by_margin {hands key others name} {
    foreach other $others {
        if {abs([dict get $hands $key $name]) < 1.2 * abs([dict get $hands $other $name])} {
            return 0
        }
    }
    return 1
}

# Figures printed by the post script on a folder, with its status and errors
proc post_figures {folder} {
    lassign [run_post handover $folder] status text errors
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $status $figures $errors
}

# Check every figure of a run against its expected figures, in the post script's order
proc check_run {name folder expected} {
    lassign [post_figures $folder] status figures errors
    check ${name}_runs [expr {$status == 0 && $errors eq ""}] "status $status, errors '$errors'"
    check ${name}_figure_names [expr {[dict keys $figures] eq [dict keys $expected]}] \
        "figures [dict keys $figures], expected [dict keys $expected]"
    dict for {figure value} $expected {
        if {![dict exists $figures $figure]} {
            check ${name}_$figure 0 "no $figure among [dict keys $figures]"
            continue
        }
        check_value ${name}_$figure [dict get $figures $figure] $value 1e-4
    }
}

# The second run moves the 1.2x point's HOLD 80 uV up and the 1 % early point's 25 uV down
set runs [dict create \
    good_a [list $model 11_0 10_1] \
    good_b [list [dict replace $model hold_shifts {01_0 4e-6 10_0 80e-6 11_0 5e-6 01_1 -25e-6 10_1 9e-6 11_1 2e-6}] 10_0 01_1]]

step "running the post script on good synthetic runs"
dict for {name run} $runs {
    lassign $run run_model transfer untrip
    set hands [dict create]
    foreach key {01_0 10_0 11_0 01_1 10_1} {
        dict set hands $key [hand_point $setting $run_model [string range $key 0 1] [string index $key end]]
    }
    check ${name}_hand_row_largest [largest_by_margin $hands $transfer [lsearch -all -inline -not {01_0 10_0 11_0} $transfer] error_out2] \
        "$transfer is not the row's clearly largest OUT2 error: $hands"
    check ${name}_hand_early_largest [largest_by_margin $hands $untrip [lsearch -all -inline -not {01_1 10_1} $untrip] held_error] \
        "$untrip is not the clearly largest held error of the early points: $hands"
    set folder [file join $output $name]
    write_run $folder $deck $run_model
    check_run $name $folder [expected_figures $setting $run_model 2 $transfer $untrip]
}

step "checking the point table"
set path [file join $output good_a points.txt]
set rows [expr {[file isfile $path] ? [split [string trimright [read_text $path]] \n] : {}}]
check points_table_header [expr {[lindex $rows 0] eq "pixel frame multiple early photocurrent trip_time trip_level held held_error\
 out1_cds out2 readback_out1 error_out1 readback_out2 error_out2"}] "header '[lindex $rows 0]'"
check points_table_rows [expr {[llength $rows] == 9 && [lmap row [lrange $rows 1 end] {lrange $row 0 1}] eq {{00 0} {01 0} {10 0} {11 0} {00 1} {01 1} {10 1} {11 1}}}] \
    "rows $rows"
check points_table_below_handover [expr {[lmap column {7 8 13 14} {lindex $rows 1 $column}] eq {- - - -} && [lindex $rows 1 12] ne "-"}] \
    "row '[lindex $rows 1]'"
check points_table_no_out1_at_2x [expr {[lindex $rows 4 11] eq "-" && [lindex $rows 4 14] ne "-"}] "row '[lindex $rows 4]'"
check_value points_table_held_2x [lindex $rows 4 7] [dict get [hand_point $setting $model 11 0] held] 1e-6

step "running the post script on a one-frame run"
set one_deck [deck_setting $model 1]
set folder [file join $output one_frame]
write_run $folder $one_deck $model
check_run one_frame $folder [expected_figures $setting $model 1 11_0 10_1]
set frames_end [lindex [split [string trimright [read_text [file join $folder frames.txt]]] \n] end 0]
check_near one_frame_table_ends [expr {double($frames_end)}] [dict get $deck t_frame] 1e-15

# OUT1 reads the 0.95x point 1 V low, below its sweep, so the step and that point's OUT1 error go unprinted
step "leaving out the step where OUT1 does not read below the handover"
set low_model [dict replace $model out1_shifts {00_0 -1.0}]
set folder [file join $output no_out1]
write_run $folder $deck $low_model
check_run no_out1 $folder [expected_figures $setting $low_model 2 11_0 10_1 0]

# Check that the post script stops with one line that matches the pattern and prints no figure
proc check_post_fails {name folder pattern} {
    lassign [run_post handover $folder] status text errors
    check $name [expr {$status == 1 && $text eq "" && [llength [split $errors \n]] == 1
        && [string match "handover post: $pattern" $errors]}] "status $status, output '$text', errors '$errors'"
}

# Copy the first good run into a fresh folder without its point table
proc copy_run {name} {
    global output
    set folder [file join $output $name]
    file delete -force $folder
    file copy [file join $output good_a] $folder
    file delete [file join $folder points.txt]
    return $folder
}

# Replace one line of a file of a run folder
proc edit_line {path number text} {
    set lines [split [read_text $path] \n]
    lset lines $number-1 $text
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

step "refusing broken run folders"
foreach file {setting.txt calibration.txt sweep.txt frames.txt} {
    set folder [copy_run no_[file rootname $file]]
    file delete [file join $folder $file]
    check_post_fails post_missing_[file rootname $file] $folder "measure: *$file: no such readable file"
}
lassign [run_post handover ""] status text errors
check post_no_signoff_dir [expr {$status == 1 && $errors eq "handover post: SIGNOFF_DIR is not set"}] "status $status, errors '$errors'"

set folder [copy_run garbled_frames]
set path [file join $folder frames.txt]
set lines [split [read_text $path] \n]
set header [regexp -all -inline {\S+} [lindex $lines 0]]
set fields [regexp -all -inline {\S+} [lindex $lines 40]]
set column [lsearch $header pd01]
lset fields $column [string map {e O} [lindex $fields $column]]
edit_line $path 41 " [join $fields {  }]"
check_post_fails post_garbled_frames $folder "measure: *frames.txt line 41: '*O*' in column pd01 is not a finite number"

set folder [copy_run garbled_setting]
set path [file join $folder setting.txt]
set number [expr {[lsearch [split [read_text $path] \n] "t_int = *"] + 1}]
edit_line $path $number "t_int = 3.0O0000000000e-02"
check_post_fails post_garbled_setting $folder "measure: *setting.txt line $number: '3.0O0000000000e-02' of t_int is not a finite number"

foreach {file column} {frames.txt hold01 frames.txt out2_0 calibration.txt cmp11 sweep.txt out1_1} {
    set folder [copy_run no_column_[file rootname $file]_$column]
    set path [file join $folder $file]
    set table [measure::read_table $path]
    write_table $path [dict remove $table $column]
    check_post_fails post_missing_column_[file rootname $file]_$column $folder "measure: waveforms: no column $column"
}

set folder [copy_run missing_value]
write_run $folder [dict remove $deck well_10] $model
check_post_fails post_missing_well $folder "measure: no value of well_10 among * values"

foreach name {source_bias hold_bias} {
    set folder [copy_run missing_$name]
    write_run $folder [dict remove $deck $name] $model
    check_post_fails post_missing_$name $folder "measure: no value of $name among * values"
}

set folder [copy_run short_run]
file copy -force [file join $output one_frame frames.txt] [file join $folder frames.txt]
check_post_fails post_run_ends_early $folder "measure: the run ends at * s, before the end of its frames at * s"
