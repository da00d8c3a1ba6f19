# Photocurrent read-back across the handover

source [file join [file dirname [file normalize [info script]]] frames.tcl]

namespace eval readback {
    variable pixels {00 01 10 11} ;# pixels of the tile, as row and column digits
    variable times {dv2 t_min t_int i_calibration span edge_rate t_select t_row t_ref_read t_read t_vts_hold
        t_ramp t_back t_cycle t_reset t_freeze t_frame trip_least trip_half trip_share crossing_half freeze_fine
        sweep_time} ;# settings of the handover testbench that must be positive
    variable levels {v_min v_handover v_middle v_max v_threshold dark_current frames first_end second_start
        second_end} ;# other settings of the testbench
    variable sweep_start 10e-6 ;# start of the sweep of PD, s
    variable sweep_settle 5e-6 ;# time that OUT1 takes to follow the sweep, s
    variable reference_start 10e-6 ;# start of the first slow reference cycle after the frame's start, s

    # Run a dummy cycle before the first reference, because it sets the comparator as every later reference finds it.
    variable dummy_cycles 1 ;# cycles before the first reference
    variable sample_lead 10e-9 ;# sample of an output before its select edge falls, s
    variable before_read 1e-6 ;# HOLD and VTS taken before a read's select edge rises, s
    variable level_delay 0.15e-6 ;# read of the reset level after the release, s
    variable release_middle 10e-9 ;# half the RST edge, s
    variable least_margin 5e-6 ;# least distance of an event from the edge of its fine-step window, s
    variable saturation_share 0.01 ;# share of the ramp's span below Vmax of a saturated held ramp
    variable well_match 1e-4 ;# largest relative gap of the measured well to the one the deck set its points from
    variable row_multiples {1 1.2 2} ;# multiples of the handover current that the out2_transfer_error row takes
}

# Check the testbench's setting and return it as a dict
proc readback::setting {values} {
    variable times
    variable levels
    variable pixels
    set setting [dict create]
    foreach name [concat $times $levels] {
        dict set setting $name [measure::value $values $name]
    }
    foreach name $times {
        if {[dict get $setting $name] <= 0} {
            measure::fail "the setting's $name is [dict get $setting $name], not positive"
        }
    }
    set frames [dict get $setting frames]
    if {$frames != 1 && $frames != 2} {
        measure::fail "the setting's frames is $frames, not 1 or 2"
    }
    dict set setting frames [expr {int($frames)}]
    foreach pixel $pixels {
        dict set setting well_$pixel [measure::value $values well_$pixel]
        if {[dict get $setting well_$pixel] <= 0} {
            measure::fail "the setting's well_$pixel is [dict get $setting well_$pixel], not positive"
        }
        for {set frame 0} {$frame < $frames} {incr frame} {
            foreach name {iph multiple early} {
                set key ${name}_${pixel}_$frame
                dict set setting $key [measure::value $values $key]
                if {[dict get $setting $key] <= 0} {
                    measure::fail "the setting's $key is [dict get $setting $key], not positive"
                }
            }
        }
    }
    dict with setting {
        if {!($v_min < $v_handover && $v_handover < $v_middle && $v_middle < $v_max)} {
            measure::fail "the reference levels $v_handover V, $v_middle V and $v_max V do not rise from Vmin $v_min V"
        }
        if {abs($v_max - $v_min - $dv2) > 1e-9 * $dv2} {
            measure::fail "Vmax $v_max V is not Vmin $v_min V plus dV2 $dv2 V"
        }
        if {$t_read < $t_vts_hold + $t_select} {
            measure::fail "the reads start before VTS is back at Vmax"
        }
        if {abs($t_freeze - $t_reset - $t_int) > 1e-9 * $t_int} {
            measure::fail "the freeze at $t_freeze s is not t_int after the release at $t_reset s"
        }
    }
    return $setting
}

# Release of one frame, s
proc readback::release {setting frame} {
    variable release_middle
    expr {$frame * [dict get $setting t_frame] + [dict get $setting t_reset] + $release_middle}
}

# Sample times of one pixel's reads in one frame: the three references, the reset sample and the signal sample
proc readback::read_times {setting pixel frame} {
    variable reference_start
    variable dummy_cycles
    variable sample_lead
    dict with setting {}
    set start [expr {$frame * $t_frame}]
    set row [string index $pixel 0]
    set references {}
    foreach level {0 1 2} {
        lappend references [expr {$start + $reference_start + ($level + $dummy_cycles) * $t_cycle + $t_ramp + $t_ref_read + $t_select + $row * $t_row - $sample_lead}]
    }
    set reset_sample [expr {$start + $t_reset + $t_read + $row * $t_row - $sample_lead}]
    dict create references $references reset_sample $reset_sample signal_sample [expr {$reset_sample + $t_int}]
}

# References of one pixel in one frame, as {level output} pairs from the lowest level
# The level is VTS just before the read, while the frozen HOLD floats.
proc readback::references {table setting pixel frame} {
    variable before_read
    set column [string index $pixel 1]
    set pairs {}
    foreach sample [dict get [read_times $setting $pixel $frame] references] {
        set level [frames::at $table vts [expr {$sample - [dict get $setting t_select] - $before_read}]]
        lappend pairs [list $level [frames::at $table out2_$column $sample]]
    }
    for {set position 1} {$position < 3} {incr position} {
        lassign [lindex $pairs $position-1] low_level low_output
        lassign [lindex $pairs $position] high_level high_output
        if {$high_level <= $low_level || $high_output <= $low_output} {
            measure::fail "references of pixel $pixel in frame $frame: OUT2 $high_output V at $high_level V does not rise from $low_output V at $low_level V"
        }
    }
    return $pairs
}

# Held ramp voltage from OUT2 through the references, straight between them and beyond the end pairs
proc readback::held {references output} {
    measure::numbers "held output" [list $output]
    if {[llength $references] < 2} {
        measure::fail "held: [llength $references] references, at least 2 needed"
    }
    for {set position 1} {$position < [llength $references]} {incr position} {
        lassign [lindex $references $position-1] low_level low_output
        lassign [lindex $references $position] high_level high_output
        if {$high_level <= $low_level || $high_output <= $low_output} {
            measure::fail "held: the references do not rise at $high_level V"
        }
    }
    set position 1
    while {$position < [llength $references] - 1 && $output > [lindex $references $position 1]} {
        incr position
    }
    lassign [lindex $references $position-1] low_level low_output
    lassign [lindex $references $position] high_level high_output
    expr {$low_level + ($output - $low_output) * ($high_level - $low_level) / ($high_output - $low_output)}
}

# Total current of the pixel from a held ramp voltage, or an empty string where the ramp is saturated
proc readback::held_current {setting well held} {
    variable saturation_share
    dict with setting {}
    if {$held >= $v_min + $dv2 * (1.0 - $saturation_share)} {
        return ""
    }
    if {$held <= $v_min} {
        measure::fail "the held ramp $held V lies at or below Vmin $v_min V"
    }
    expr {$well * ($held - $v_min) / ($t_min * $dv2)}
}

# Well, reset level, trip level and reference crossings of each pixel under the calibration current
proc readback::calibration {table setting} {
    variable pixels
    variable level_delay
    variable well_match
    set names {vts vcomp rst supply}
    foreach pixel $pixels {
        lappend names pd$pixel cmp$pixel
    }
    set table [frames::waveforms $table $names]
    set half [measure::half_supply $table]
    set release [release $setting 0]
    set current [expr {[dict get $setting i_calibration] + [dict get $setting dark_current]}]
    set result [dict create]
    foreach pixel $pixels {
        set trip [frames::fall_time $table cmp$pixel $half $release [lindex [dict get $table time] end]]
        if {$trip eq ""} {
            measure::fail "calibration: pixel $pixel does not trip under [dict get $setting i_calibration] A"
        }
        if {$trip - $release >= [dict get $setting t_int]} {
            measure::fail "calibration: pixel $pixel trips [expr {$trip - $release}] s after the release, not before the freeze at t_int"
        }
        set reset_level [frames::at $table pd$pixel [expr {$release + $level_delay}]]
        set trip_level [frames::at $table pd$pixel $trip]
        if {$trip_level >= $reset_level} {
            measure::fail "calibration: pixel $pixel trips at $trip_level V, not below its reset level $reset_level V"
        }
        set well [expr {$current * ($trip - $release)}]
        set set_well [dict get $setting well_$pixel]
        if {abs($well / $set_well - 1.0) > $well_match} {
            measure::fail "calibration: the well of pixel $pixel comes out at $well C, but the deck set its points from $set_well C"
        }
        dict set result $pixel [dict create well $well reset_level $reset_level trip_level $trip_level \
            capacitance [expr {$well / ($reset_level - $trip_level)}] crossings [crossings $table $setting $pixel 0]]
    }
    return $result
}

# Times at which a pixel trips on each of the three slow references of a frame
proc readback::crossings {table setting pixel frame} {
    variable reference_start
    variable dummy_cycles
    variable least_margin
    set half [measure::half_supply $table]
    set start [expr {$frame * [dict get $setting t_frame]}]
    set result {}
    foreach level {0 1 2} {
        set from [expr {$start + $reference_start + ($level + $dummy_cycles) * [dict get $setting t_cycle]}]
        set crossing [frames::fall_time $table cmp$pixel $half $from [expr {$from + [dict get $setting t_cycle]}]]
        if {$crossing eq ""} {
            measure::fail "pixel $pixel does not trip on reference $level of frame $frame"
        }
        if {$crossing < $from + $least_margin || $crossing > $from + [dict get $setting t_ramp] - $least_margin} {
            measure::fail "pixel $pixel trips on reference $level of frame $frame at $crossing s, outside the slow part of\
                VCOMP's edge, so its offset lies beyond the edge's span"
        }
        lappend result [expr {$crossing - $start}]
    }
    return $result
}

# OUT1 against PD of each pixel from the sweep of PD through VRST, as {pd_levels out1_levels}
proc readback::sweep {table setting} {
    variable pixels
    variable sweep_start
    variable sweep_settle
    set names {pd00 pd01 pd10 pd11 out1_0 out1_1}
    set table [frames::waveforms $table $names]
    set result [dict create]
    foreach pixel $pixels {
        set row [string index $pixel 0]
        set column [string index $pixel 1]
        if {$row == 0} {
            set from [expr {$sweep_start + $sweep_settle}]
            set to [dict get $setting first_end]
        } else {
            set from [expr {[dict get $setting second_start] + $sweep_settle}]
            set to [dict get $setting second_end]
        }
        set pairs {}
        foreach time [dict get $table time] pd [dict get $table pd$pixel] out1 [dict get $table out1_$column] {
            if {$time >= $from && $time <= $to} {
                lappend pairs [list $pd $out1]
            }
        }
        if {[llength $pairs] < 10} {
            measure::fail "OUT1 sweep of pixel $pixel: [llength $pairs] points in its window, at least 10 needed"
        }
        set inputs {}
        set outputs {}
        foreach pair [lsort -real -index 0 -unique $pairs] {
            lappend inputs [lindex $pair 0]
            lappend outputs [lindex $pair 1]
        }
        dict set result $pixel [list $inputs $outputs]
    }
    return $result
}

# Fine-step window of a pixel's trip in one frame, as {start end} from its release, or an empty list for none
# Place the window where the deck places it, around the trip that the well predicts for every point read
# from OUT2, because a trip outside it was stepped coarsely.
proc readback::trip_window {setting calibration pixel frame} {
    if {[dict get $setting multiple_${pixel}_$frame] < 1} {
        return {}
    }
    set total [expr {[dict get $setting iph_${pixel}_$frame] + [dict get $setting dark_current]}]
    set predicted [expr {[dict get $calibration $pixel well] / $total}]
    set half [expr {max([dict get $setting trip_least], min([dict get $setting trip_half], [dict get $setting trip_share] * $predicted))}]
    if {$predicted >= [dict get $setting t_int] + $half} {
        return {}
    }
    list [expr {$predicted - $half}] [expr {$predicted + $half}]
}

# Whether a trip at a time from the release lies well inside the fine steps of its window or of the freeze
proc readback::fine_trip {setting window trip} {
    variable least_margin
    dict with setting {}
    set freeze_start [expr {$t_int - 20e-6 + $least_margin}]
    set freeze_end [expr {$t_int + $freeze_fine - $least_margin}]
    if {$trip >= $freeze_start && $trip <= $freeze_end} {
        return 1
    }
    if {[llength $window] == 2} {
        lassign $window start end
        return [expr {$trip >= $start + $least_margin && $trip <= $end - $least_margin}]
    }
    return 0
}

# Figures of one pixel in one frame
proc readback::point {table setting calibration sweep pixel frame} {
    variable before_read
    variable least_margin
    dict with setting {}
    set column [string index $pixel 1]
    set times [read_times $setting $pixel $frame]
    set start [expr {$frame * $t_frame}]
    set release [release $setting $frame]
    set half [measure::half_supply $table]
    set photocurrent [dict get $setting iph_${pixel}_$frame]
    set well [dict get $calibration $pixel well]
    set point [dict create pixel $pixel frame $frame photocurrent $photocurrent \
        multiple [dict get $setting multiple_${pixel}_$frame] early [dict get $setting early_${pixel}_$frame]]

    # Check the reference crossings against their fine windows
    set expected [dict get $calibration $pixel crossings]
    foreach crossing [crossings $table $setting $pixel $frame] reference $expected level {0 1 2} {
        if {abs($crossing - $reference) > $crossing_half - $least_margin} {
            measure::fail "pixel $pixel frame $frame: reference $level trips at [expr {$crossing + $start}] s,\
                outside the fine steps around [expr {$reference + $start}] s"
        }
    }

    # Time the trip and check its fine steps
    set trip [frames::fall_time $table cmp$pixel $half $release [expr {$start + $t_frame}]]
    if {$trip eq ""} {
        measure::fail "pixel $pixel frame $frame does not trip, not even on the freeze"
    }
    set since_release [expr {$trip - $release}]
    set window [trip_window $setting $calibration $pixel $frame]
    set fine [fine_trip $setting $window $since_release]
    if {!$fine && [dict get $point multiple] >= 1} {
        measure::fail "pixel $pixel frame $frame trips at $since_release s after the release, outside the fine steps of\
            [expr {[llength $window] ? "its window [lindex $window 0] s to [lindex $window 1] s" : "the freeze"}]"
    }
    dict set point trip_time $since_release
    dict set point tripped_before_freeze [expr {$since_release < $t_int}]
    dict set point trip_level [frames::at $table vts $trip]

    # Read both outputs
    set reset_sample [dict get $times reset_sample]
    set signal_sample [dict get $times signal_sample]
    set reset_out1 [frames::at $table out1_$column $reset_sample]
    set signal_out1 [frames::at $table out1_$column $signal_sample]
    set out2 [frames::at $table out2_$column $signal_sample]
    dict set point out1_cds [expr {$reset_out1 - $signal_out1}]
    dict set point out2 $out2
    dict set point hold_before_read [frames::at $table hold$pixel [expr {$signal_sample - $t_select - $before_read}]]
    dict set point vts_at_read [frames::at $table vts [expr {$signal_sample - $t_select - $before_read}]]

    # Read back from OUT1 through its sweep and the capacitance over the well
    lassign [dict get $sweep $pixel] pd_levels out1_levels
    if {$signal_out1 >= [lindex $out1_levels 0] && $reset_out1 <= [lindex $out1_levels end]} {
        set pd_reset [frames::invert "OUT1 transfer of pixel $pixel" $pd_levels $out1_levels $reset_out1]
        set pd_signal [frames::invert "OUT1 transfer of pixel $pixel" $pd_levels $out1_levels $signal_out1]
        dict set point pd_swing [expr {$pd_reset - $pd_signal}]
        set charge [expr {[dict get $calibration $pixel capacitance] * ($pd_reset - $pd_signal)}]
        dict set point readback_out1 [expr {$charge / $t_int - $dark_current}]
        dict set point error_out1 [expr {100.0 * ([dict get $point readback_out1] - $photocurrent) / $photocurrent}]
    }

    # Read back from OUT2 through the frame's references
    # Read only a trip with fine steps, because a point below the handover trips on the freeze's coarse steps
    # and OUT1 reads it.
    if {!$fine} {
        return $point
    }
    set held [held [references $table $setting $pixel $frame] $out2]
    dict set point held $held
    dict set point held_error [expr {$held - [dict get $point trip_level]}]
    set total [held_current $setting $well $held]
    if {$total ne ""} {
        dict set point readback_out2 [expr {$total - $dark_current}]
        dict set point error_out2 [expr {100.0 * ([dict get $point readback_out2] - $photocurrent) / $photocurrent}]
    }
    return $point
}

# Every point of the run
proc readback::points {table setting calibration sweep} {
    variable pixels
    set names {vts vcomp rst sel0 sel1 supply out1_0 out1_1 out2_0 out2_1}
    foreach pixel $pixels {
        lappend names pd$pixel cmp$pixel hold$pixel
    }
    set table [frames::waveforms $table $names]
    set end [expr {[dict get $setting frames] * [dict get $setting t_frame]}]
    if {[lindex [dict get $table time] end] < $end * (1.0 - 1e-9)} {
        measure::fail "the run ends at [lindex [dict get $table time] end] s, before the end of its frames at $end s"
    }
    set points {}
    for {set frame 0} {$frame < [dict get $setting frames]} {incr frame} {
        foreach pixel $pixels {
            lappend points [point $table $setting $calibration $sweep $pixel $frame]
        }
    }
    return $points
}

# The point of a given multiple, trip share and frame, or an error
proc readback::find {points multiple early {frame 0}} {
    foreach point $points {
        if {[dict get $point frame] == $frame && abs([dict get $point multiple] - $multiple) < 1e-9
            && abs([dict get $point early] - $early) < 1e-9} {
            return $point
        }
    }
    measure::fail "no point at $multiple times the handover current with trip share $early in frame $frame"
}

# Figure of a point, or an error naming what the point lacks
proc readback::figure {point name} {
    if {![dict exists $point $name]} {
        measure::fail "pixel [dict get $point pixel] frame [dict get $point frame] has no $name"
    }
    return [dict get $point $name]
}

# OUT2 read-back error of the row's points, percent
proc readback::transfer_error {points} {
    variable row_multiples
    measure::largest [lmap multiple $row_multiples {figure [find $points $multiple 1] error_out2}]
}

# Ratio of the OUT2 read-back at the handover to the OUT1 read-back just below it, each over its true current, less 1, percent
proc readback::handover_step {points} {
    set below [find $points 0.95 1]
    set above [find $points 1 1]
    set out1 [expr {[figure $below readback_out1] / [dict get $below photocurrent]}]
    set out2 [expr {[figure $above readback_out2] / [dict get $above photocurrent]}]
    expr {100.0 * ($out2 / $out1 - 1.0)}
}

# Largest distance of the held ramp from VTS at the trip over the pixels that trip 1 % and 5 % before t_int, V
proc readback::untrip_error {points} {
    set errors {}
    foreach early {0.99 0.95} {
        set point [find $points 1 $early 1]
        if {![dict get $point tripped_before_freeze]} {
            measure::fail "the pixel set to trip at $early t_int trips after the freeze"
        }
        lappend errors [dict get $point held_error]
    }
    measure::largest $errors
}

# Step of PD at the freeze, from an untripped pixel, with its integration slope taken away, V
# Take the slope from the millisecond before the freeze, where the pixel integrates alone.
proc readback::freeze_step {table setting pixel frame} {
    dict with setting {}
    set freeze [expr {$frame * $t_frame + $t_freeze}]
    set after [expr {$freeze + $span / $edge_rate + 5e-6}]
    set before [expr {$freeze - 1e-6}]
    set earlier [expr {$before - 1e-3}]
    set slope [expr {([frames::at $table pd$pixel $before] - [frames::at $table pd$pixel $earlier]) / ($before - $earlier)}]
    expr {[frames::at $table pd$pixel $after] - [frames::at $table pd$pixel $before] - $slope * ($after - $before)}
}

# Point table as the post script writes it, a row a point and "-" where a figure does not apply
proc readback::point_table {points} {
    set keys {pixel frame multiple early photocurrent trip_time trip_level held held_error out1_cds out2
        readback_out1 error_out1 readback_out2 error_out2}
    set lines [list [join $keys " "]]
    foreach point $points {
        set row {}
        foreach key $keys {
            if {![dict exists $point $key]} {
                lappend row -
            } elseif {$key in {pixel frame}} {
                lappend row [dict get $point $key]
            } else {
                lappend row [format %.6e [dict get $point $key]]
            }
        }
        lappend lines [join $row " "]
    }
    return [join $lines \n]
}
