# Frame measurements

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval frames {
    variable pixels {00 01 10 11} ;# pixels of the tile, as row and column digits
    variable frames {0 1 2 3 4} ;# full frames of the bench
    variable last_reset 5 ;# frame that freezes the pixels twice for the OUT2 calibration
    variable recovery_pixel 00 ;# pixel that holds the dark, bright and overload frames

    # Start the window 0.1 V down, because PD settles for tens of microseconds after the reset sample's select edge.
    variable window_top 0.1 ;# top of the window for C_pd and the hot dark current, below the reset level, V
    variable window_bottom 0.2 ;# bottom of that window, below the reset level, V
    variable settle_delay 1e-6 ;# start of the window's search after the reset sample's select edge, s
    variable level_delay 0.15e-6 ;# read of the reset level after the release, before any select edge, s
    variable sample_lead 10e-9 ;# sample of an output before its select edge falls, s
    variable release_middle 10e-9 ;# half the RST edge, from the start of the release to its middle, s

    # Count a pixel that trips before t_min / 0.99 as saturated, because a comparator's trip and a freeze
    # step HOLD by a few millivolts apart.
    variable saturation_share 0.01 ;# share of the ramp's span below Vmax of a saturated held ramp
    variable electron 1.602176634e-19 ;# elementary charge, C
    variable least_capacitance 5e-15 ;# least C_pd that a calibration may return, F
    variable most_capacitance 200e-15 ;# largest C_pd that a calibration may return, F
}

# Check a waveform table once and keep its columns for fast look-ups
proc frames::waveforms {table names} {
    foreach name [concat time $names] {
        if {![dict exists $table $name]} {
            measure::fail "waveforms: no column $name"
        }
    }
    measure::waveform waveforms [dict get $table time] [dict get $table time]
    foreach name $names {
        measure::numbers "waveform $name" [dict get $table $name]
        measure::same_length "waveform $name" [dict get $table time] [dict get $table $name]
    }
    return $table
}

# Index of the last time at or before the given time
proc frames::index {times time} {
    set position [lsearch -sorted -real -bisect $times $time]
    if {$position < 0} {
        measure::fail "the time $time lies before the first time [lindex $times 0]"
    }
    return $position
}

# Value of a column at a time, by linear interpolation
proc frames::at {table name time} {
    set times [dict get $table time]
    set values [dict get $table $name]
    if {$time > [lindex $times end]} {
        measure::fail "$name at $time: past the last time [lindex $times end]"
    }
    set position [index $times $time]
    set start [lindex $times $position]
    set first [lindex $values $position]
    if {$start == $time || $position == [llength $times] - 1} {
        return $first
    }
    set end [lindex $times $position+1]
    set last [lindex $values $position+1]
    return [expr {$first + ($last - $first) * ($time - $start) / ($end - $start)}]
}

# First time in the window at which a column falls through the level, or an empty string
proc frames::fall_time {table name level from to} {
    set times [dict get $table time]
    set values [dict get $table $name]
    set position [index $times $from]
    set before [expr {[at $table $name $from] - $level}]
    set start $from
    for {incr position} {$position < [llength $times]} {incr position} {
        set time [lindex $times $position]
        if {$time > $to} {
            set time $to
        }
        set after [expr {[at $table $name $time] - $level}]
        if {$before > 0 && $after <= 0} {
            return [expr {$start + ($time - $start) * $before / ($before - $after)}]
        }
        if {$time >= $to} {
            break
        }
        set before $after
        set start $time
    }
    return ""
}

# Least value of a column in a window
proc frames::minimum {table name from to} {
    set times [dict get $table time]
    set values [dict get $table $name]
    set least [at $table $name $from]
    for {set position [expr {[index $times $from] + 1}]} {$position < [llength $times]} {incr position} {
        if {[lindex $times $position] > $to} {
            break
        }
        set least [expr {min($least, [lindex $values $position])}]
    }
    return [expr {min($least, [at $table $name $to])}]
}

# Output of a rising transfer at an input value, by linear interpolation
proc frames::through {what inputs outputs input} {
    measure::numbers "$what value" [list $input]
    measure::numbers "$what inputs" $inputs
    measure::numbers "$what outputs" $outputs
    measure::same_length $what $inputs $outputs
    if {[llength $inputs] < 2} {
        measure::fail "$what: [llength $inputs] points, at least 2 needed"
    }
    for {set position 1} {$position < [llength $outputs]} {incr position} {
        if {[lindex $outputs $position] <= [lindex $outputs $position-1]
            || [lindex $inputs $position] <= [lindex $inputs $position-1]} {
            measure::fail "$what: the transfer does not rise at point $position"
        }
    }
    if {$input < [lindex $inputs 0] || $input > [lindex $inputs end]} {
        measure::fail "$what: $input lies outside [lindex $inputs 0] to [lindex $inputs end]"
    }
    for {set position 1} {$position < [llength $inputs]} {incr position} {
        set high [lindex $inputs $position]
        if {$input <= $high} {
            set low [lindex $inputs $position-1]
            set first [lindex $outputs $position-1]
            set last [lindex $outputs $position]
            return [expr {$first + ($last - $first) * ($input - $low) / ($high - $low)}]
        }
    }
}

# Input of a rising transfer at an output value
proc frames::invert {what inputs outputs output} {
    return [through $what $outputs $inputs $output]
}

# Times of one pixel's frame: release, reset end, reset level, end of integration and both samples
proc frames::times {setting pixel frame} {
    variable level_delay
    variable sample_lead
    variable release_middle
    variable settle_delay
    set start [expr {$frame * [dict get $setting t_frame]}]
    set row [string index $pixel 0]
    set sample [expr {$start + [dict get $setting t_sample$row] - $sample_lead}]
    set level [expr {$start + [dict get $setting t_reset] + $level_delay}]
    dict create \
        reset_end [expr {$start + [dict get $setting t_reset] - $release_middle}] \
        release [expr {$start + [dict get $setting t_reset] + $release_middle}] \
        level $level \
        settled [expr {$start + [dict get $setting t_sample$row] + $settle_delay}] \
        end [expr {$level + [dict get $setting t_int]}] \
        reset_sample $sample \
        signal_sample [expr {$sample + [dict get $setting t_int]}]
}

# Photocurrent of one pixel in one frame, A
proc frames::photocurrent {setting pixel frame} {
    set name iph_${pixel}_$frame
    if {![dict exists $setting $name]} {
        measure::fail "the setting has no $name"
    }
    return [dict get $setting $name]
}

# Check the bench's setting and return it as a dict
proc frames::setting {values} {
    variable pixels
    variable frames
    variable level_delay
    set setting [dict create]
    set names {t_reset t_frame t_sample0 t_sample1 t_int t_freeze_high t_freeze_low t_sweep_start t_sweep
        v_min dv2 t_min v_antibloom i_overload}
    foreach pixel $pixels {
        foreach frame $frames {
            lappend names iph_${pixel}_$frame
        }
    }
    foreach name $names {
        dict set setting $name [measure::value $values $name]
    }
    foreach name {t_reset t_frame t_sample0 t_sample1 t_int t_freeze_high t_freeze_low t_sweep_start t_sweep t_min dv2} {
        if {[dict get $setting $name] <= 0} {
            measure::fail "the setting's $name is [dict get $setting $name], not positive"
        }
    }
    foreach name [lrange $names 13 end] {
        if {[dict get $setting $name] < 0} {
            measure::fail "the setting's $name is [dict get $setting $name], a negative photocurrent"
        }
    }
    if {[dict get $setting t_sample0] - 1.8e-6 <= [dict get $setting t_reset] + $level_delay
        || [dict get $setting t_sample1] <= [dict get $setting t_sample0]} {
        measure::fail "the reset samples must follow the reset level, row 0 first"
    }
    if {[dict get $setting t_sample1] + [dict get $setting t_int] >= [dict get $setting t_frame]} {
        measure::fail "the second row's signal sample falls after the end of the frame"
    }
    if {[dict get $setting t_freeze_high] < [dict get $setting t_sample1]
        || [dict get $setting t_freeze_high] + [dict get $setting t_sample1] + 1e-6 >= [dict get $setting t_reset] + [dict get $setting t_min]
        || [dict get $setting t_freeze_low] <= [dict get $setting t_reset] + [dict get $setting t_min]} {
        measure::fail "the high freeze must fall between the reset samples and t_min, and the low freeze after t_min"
    }
    return $setting
}

# Capacitance of PD near the reset level, dark current and well charge from the recovery pixel
# Take the dark signal from a dark frame after a dark frame, as PD between the two samples as OUT1 reads it,
# or as the slope over the window if the pixel trips in the dark.
# Take C_pd from both slopes, because the bright frame's slope holds the photocurrent and the dark current.
proc frames::calibration {table setting} {
    variable recovery_pixel
    variable window_top
    variable window_bottom
    variable least_capacitance
    variable most_capacitance
    set pixel $recovery_pixel
    set name pd$pixel
    foreach frame {0 1} {
        if {[photocurrent $setting $pixel $frame] != 0} {
            measure::fail "calibration: frame $frame of pixel $pixel is not dark"
        }
    }
    set bright [photocurrent $setting $pixel 2]
    if {$bright <= 0} {
        measure::fail "calibration: frame 2 of pixel $pixel has no photocurrent"
    }
    set span [expr {$window_bottom - $window_top}]
    set half [expr {[at $table supply 0] / 2.0}]

    # Take the dark slope
    set dark [times $setting $pixel 1]
    set dark_level [at $table $name [dict get $dark level]]
    set top [fall_time $table $name [expr {$dark_level - $window_top}] [dict get $dark settled] [dict get $dark end]]
    set bottom [fall_time $table $name [expr {$dark_level - $window_bottom}] [dict get $dark settled] [dict get $dark end]]
    if {$top ne "" && $bottom ne ""} {
        set dark_slope [expr {$span / ($bottom - $top)}]
    } else {
        set dark_slope [expr {([at $table $name [dict get $dark reset_sample]] - [at $table $name [dict get $dark signal_sample]]) / [dict get $setting t_int]}]
    }

    # Take the bright slope and the trip
    set lit [times $setting $pixel 2]
    set level [at $table $name [dict get $lit level]]
    set top [fall_time $table $name [expr {$level - $window_top}] [dict get $lit settled] [dict get $lit end]]
    set bottom [fall_time $table $name [expr {$level - $window_bottom}] [dict get $lit settled] [dict get $lit end]]
    if {$top eq "" || $bottom eq ""} {
        measure::fail "calibration: PD of pixel $pixel never falls $window_bottom V below its reset level in the bright frame"
    }
    set bright_slope [expr {$span / ($bottom - $top)}]
    if {$bright_slope <= $dark_slope} {
        measure::fail "calibration: PD falls no faster in the bright frame ($bright_slope V/s) than in the dark ($dark_slope V/s)"
    }
    set capacitance [expr {$bright / ($bright_slope - $dark_slope)}]
    if {$capacitance < $least_capacitance || $capacitance > $most_capacitance} {
        measure::fail "calibration: C_pd comes out at $capacitance F, outside $least_capacitance F to $most_capacitance F, so the bright frame's current does not match its waveform"
    }
    set dark_current [expr {$capacitance * $dark_slope}]
    set trip [fall_time $table cmp$pixel $half [dict get $lit release] [dict get $lit end]]
    if {$trip eq ""} {
        measure::fail "calibration: pixel $pixel does not trip in the bright frame"
    }
    set trip_time [expr {$trip - [dict get $lit release]}]
    set well [expr {($bright + $dark_current) * $trip_time}]
    dict create capacitance $capacitance dark_current $dark_current well $well \
        imax [expr {$well / [dict get $setting t_min]}]
}

# OUT1 against PD of one pixel from the sweep of PD through VRST at the end of the run
# The pixels sit in reset with their row selected while VRST falls, row 0 first.
proc frames::sweep_transfer {table setting pixel} {
    set row [string index $pixel 0]
    set column [string index $pixel 1]
    set start [expr {[dict get $setting t_sweep_start] + 8e-6 + $row * (6e-6 + [dict get $setting t_sweep])}]
    set end [expr {$start + [dict get $setting t_sweep]}]
    set times [dict get $table time]
    set pairs {}
    for {set position [index $times $start]} {$position < [llength $times]} {incr position} {
        set time [lindex $times $position]
        if {$time > $end} {
            break
        }
        if {$time >= $start} {
            lappend pairs [list [lindex [dict get $table pd$pixel] $position] [lindex [dict get $table out1_$column] $position]]
        }
    }
    if {[llength $pairs] < 10} {
        measure::fail "OUT1 sweep of pixel $pixel: [llength $pairs] points in its window, at least 10 needed"
    }

    # Keep one point for each PD level, since a repeated time repeats a point
    set inputs {}
    set outputs {}
    foreach pair [lsort -real -index 0 -unique $pairs] {
        lassign $pair input output
        lappend inputs $input
        lappend outputs $output
    }
    return [list $inputs $outputs]
}

# Held OUT2 of one pixel at both freezes of the last frame, as {high_level high_output low_level low_output}
# Calibrate OUT2 on the freezes, because a frozen pixel holds the ramp of the freeze edge with HOLD floating,
# as it is read.
proc frames::held_calibration {table setting pixel} {
    variable last_reset
    variable sample_lead
    variable release_middle
    set start [expr {$last_reset * [dict get $setting t_frame]}]
    set row [string index $pixel 0]
    set column [string index $pixel 1]
    set result {}
    foreach freeze {t_freeze_high t_freeze_low} {
        set edge [expr {$start + [dict get $setting $freeze] + $release_middle}]
        set sample [expr {$start + [dict get $setting $freeze] + [dict get $setting t_sample$row] - $sample_lead}]
        lappend result [at $table vts $edge] [at $table out2_$column $sample]
    }
    lassign $result high_level high_output low_level low_output
    if {$high_level <= $low_level || $high_output <= $low_output} {
        measure::fail "OUT2 calibration of pixel $pixel: OUT2 $high_output V at $high_level V is not above $low_output V at $low_level V"
    }
    return $result
}

# Held ramp voltage of a pixel from its OUT2, through the two-level calibration
proc frames::held_ramp {calibration output} {
    lassign $calibration high_level high_output low_level low_output
    expr {$low_level + ($output - $low_output) * ($high_level - $low_level) / ($high_output - $low_output)}
}

# Figures of one pixel in one frame
# Read a pixel from OUT1 while its PD swing read through OUT1 stays below VRST - VCOMP, the nominal well,
# because the select edge pulls PD down while a row is read and OUT1's own level at VCOMP would pick OUT2
# too early.
proc frames::point {table setting calibration out1 held pixel frame} {
    variable saturation_share
    set times [times $setting $pixel $frame]
    set column [string index $pixel 1]
    set photocurrent [photocurrent $setting $pixel $frame]
    dict with calibration {}
    set total [expr {$photocurrent + $dark_current}]
    set half [expr {[at $table supply 0] / 2.0}]
    set threshold [at $table threshold 0]
    set t_int [dict get $setting t_int]

    set level [at $table pd$pixel [dict get $times level]]
    set point [dict create pixel $pixel frame $frame photocurrent $photocurrent reset_level $level \
        reset_error [expr {[at $table pd$pixel [dict get $times reset_end]] - [at $table reset_rail [dict get $times reset_end]]}]]

    # Judge the trip and the PD drop
    set trip [fall_time $table cmp$pixel $half [dict get $times release] [dict get $times end]]
    dict set point tripped [expr {$trip ne ""}]
    if {$trip eq ""} {
        dict set point pd_drop [expr {[at $table pd$pixel [dict get $times reset_sample]] - [at $table pd$pixel [dict get $times signal_sample]]}]
        dict set point pd_drop_hand [expr {$total * $t_int / $capacitance}]
    } else {
        dict set point trip_time [expr {$trip - [dict get $times release]}]
        if {$total > 0} {
            dict set point trip_time_hand [expr {$well / $total}]
        }
    }

    # Sample both outputs
    set reset_out1 [at $table out1_$column [dict get $times reset_sample]]
    set signal_out1 [at $table out1_$column [dict get $times signal_sample]]
    set signal_out2 [at $table out2_$column [dict get $times signal_sample]]
    dict set point out1_cds [expr {$reset_out1 - $signal_out1}]
    dict set point out2 $signal_out2

    # Read the photocurrent back from the selected output
    lassign $out1 pd_levels out1_levels
    set nominal_well [expr {[at $table reset_rail [dict get $times level]] - $threshold}]
    set pd_reset [invert "OUT1 transfer of pixel $pixel" $pd_levels $out1_levels $reset_out1]
    set pd_signal ""
    if {$signal_out1 >= [lindex $out1_levels 0]} {
        set pd_signal [invert "OUT1 transfer of pixel $pixel" $pd_levels $out1_levels $signal_out1]
    }
    if {$pd_signal ne "" && $pd_reset - $pd_signal < $nominal_well} {
        dict set point output out1
        dict set point readback [expr {$capacitance * ($pd_reset - $pd_signal) / $t_int - $dark_current}]
    } else {
        set held [held_ramp $held $signal_out2]
        set v_min [dict get $setting v_min]
        set dv2 [dict get $setting dv2]
        if {$held >= $v_min + $dv2 * (1.0 - $saturation_share)} {
            dict set point output saturated
        } elseif {$held <= $v_min} {
            # Call a held ramp at or below Vmin drooped, because HOLD has then lost more than the ramp's lowest level and no photocurrent can be read back.
            dict set point output drooped
        } else {
            set saturation [expr {[dict get $setting t_min] * $dv2 / ($held - $v_min)}]
            dict set point output out2
            dict set point readback [expr {$well / $saturation - $dark_current}]
        }
    }
    if {[dict exists $point readback] && $photocurrent > 0} {
        dict set point readback_error [expr {100.0 * ([dict get $point readback] - $photocurrent) / $photocurrent}]
    }
    return $point
}

# Lag in electrons: the reset level of a frame against that of the reference frame, which follows a dark frame
proc frames::lag {table setting calibration frame reference} {
    variable recovery_pixel
    variable electron
    set after [at $table pd$recovery_pixel [dict get [times $setting $recovery_pixel $frame] level]]
    set before [at $table pd$recovery_pixel [dict get [times $setting $recovery_pixel $reference] level]]
    return [expr {($after - $before) * [dict get $calibration capacitance] / $electron}]
}

# Whole bench: calibration, points, lag, reset error and the overload frame
proc frames::measure {table setting} {
    variable pixels
    variable frames
    variable last_reset
    variable recovery_pixel
    set names {supply threshold reset_rail rail_current vts}
    foreach pixel $pixels {
        lappend names pd$pixel cmp$pixel
    }
    foreach column {0 1} {
        lappend names out1_$column out2_$column
    }
    set table [waveforms $table $names]
    set last [times $setting $recovery_pixel $last_reset]
    set sweep_end [expr {[dict get $setting t_sweep_start] + 14e-6 + 2 * [dict get $setting t_sweep]}]
    if {[lindex [dict get $table time] end] < $sweep_end} {
        measure::fail "the run ends at [lindex [dict get $table time] end] s, before the end of the sweep at $sweep_end s"
    }
    set calibration [calibration $table $setting]

    # Check the frames' order of the recovery pixel
    foreach frame {0 1 3} {
        if {[photocurrent $setting $recovery_pixel $frame] != 0} {
            measure::fail "frame $frame of pixel $recovery_pixel must be dark"
        }
    }
    if {[photocurrent $setting $recovery_pixel 4] != [dict get $setting i_overload]} {
        measure::fail "frame 4 of pixel $recovery_pixel must be the overload frame"
    }

    # Calibrate both outputs and the shift of a floating HOLD
    # Take the shift against the last frame's reset sample, because it reads OUT2 with HOLD driven at Vmax
    # through the gate.
    set out1 [dict create]
    set held [dict create]
    set hold_shift 0.0
    foreach pixel $pixels {
        dict set out1 $pixel [sweep_transfer $table $setting $pixel]
        dict set held $pixel [held_calibration $table $setting $pixel]
        set driven [at $table out2_[string index $pixel 1] [dict get [times $setting $pixel $last_reset] reset_sample]]
        lassign [dict get $held $pixel] high_level high_output
        set shift [expr {[held_ramp [dict get $held $pixel] $high_output] - [held_ramp [dict get $held $pixel] $driven]}]
        if {abs($shift) > abs($hold_shift)} {
            set hold_shift $shift
        }
    }

    # Measure every point
    set points {}
    set reset_error 0.0
    foreach pixel $pixels {
        foreach frame $frames {
            set point [point $table $setting $calibration [dict get $out1 $pixel] [dict get $held $pixel] $pixel $frame]
            lappend points $point
            set reset_error [expr {max($reset_error, abs([dict get $point reset_error]))}]
        }
    }
    set final [expr {[at $table pd$recovery_pixel [dict get $last reset_end]] - [at $table reset_rail [dict get $last reset_end]]}]
    set reset_error [expr {max($reset_error, abs($final))}]

    # Measure the overload frame
    set overload [times $setting $recovery_pixel 4]
    set dark [times $setting $recovery_pixel 3]
    set pd_min [minimum $table pd$recovery_pixel [dict get $overload level] [dict get $overload end]]
    set rail_rise [expr {[at $table rail_current [dict get $overload end]] - [at $table rail_current [dict get $dark end]]}]

    dict create calibration $calibration points $points \
        lag_bright [lag $table $setting $calibration 3 1] \
        lag_overload [lag $table $setting $calibration 5 1] \
        reset_error $reset_error \
        hold_shift $hold_shift \
        pd_min $pd_min \
        clamp_current $rail_rise \
        overload_ratio [expr {[dict get $setting i_overload] / [dict get $calibration imax]}]
}

# Point table as the bench writes it, a row a point and "-" where a figure does not apply
proc frames::point_table {points} {
    set columns {pixel frame photocurrent_a output tripped reset_level_v pd_drop_v pd_drop_hand_v
        trip_time_s trip_time_hand_s out1_cds_v out2_v readback_a readback_error_pct}
    set keys {pixel frame photocurrent output tripped reset_level pd_drop pd_drop_hand
        trip_time trip_time_hand out1_cds out2 readback readback_error}
    set lines [list [join $columns " "]]
    foreach point $points {
        set row {}
        foreach key $keys {
            if {![dict exists $point $key]} {
                lappend row -
            } elseif {$key in {pixel frame output tripped}} {
                lappend row [dict get $point $key]
            } else {
                lappend row [format %.6e [dict get $point $key]]
            }
        }
        lappend lines [join $row " "]
    }
    return [join $lines \n]
}

# Worst distance from 1 of a ratio over the points that hold both figures, percent, or an empty string for none
proc frames::worst_ratio {points key hand {least 0}} {
    set worst ""
    foreach point $points {
        if {[dict exists $point $key] && [dict exists $point $hand] && [dict get $point $hand] > $least} {
            set error [expr {100.0 * abs([dict get $point $key] / [dict get $point $hand] - 1.0)}]
            if {$worst eq "" || $error > $worst} {
                set worst $error
            }
        }
    }
    return $worst
}

# Worst read-back error over the points above the dark current and below imax, percent, or an empty string for none
proc frames::worst_readback {points dark_current imax output} {
    set worst ""
    foreach point $points {
        if {[dict get $point output] eq $output && [dict exists $point readback_error]
            && [dict get $point photocurrent] > abs($dark_current) && [dict get $point photocurrent] < $imax} {
            set error [expr {abs([dict get $point readback_error])}]
            if {$worst eq "" || $error > $worst} {
                set worst $error
            }
        }
    }
    return $worst
}
