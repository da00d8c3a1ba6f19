# Photocurrent bench measurement checks

source [file join [file dirname [info script]] lib.tcl]
source benches/post/frames.tcl

set output [fresh_folder frames]
set electron 1.602176634e-19

# Setting of the photocurrent testbench, as its deck defines it
set deck {
    t_reset 4e-6 t_frame 30.01e-3 t_sample0 6e-6 t_sample1 8e-6 t_int 30e-3
    t_freeze_high 9e-6 t_freeze_low 10.354e-3 t_sweep_start 160.414e-3 t_sweep 200e-6
    v_min 0.9 dv2 0.7 t_min 345e-6 v_antibloom 0.6 i_overload 5e-9
    iph_00_0 0 iph_00_1 0 iph_00_2 100e-12 iph_00_3 0 iph_00_4 5e-9
    iph_01_0 0.5e-15 iph_01_1 1e-15 iph_01_2 2e-15 iph_01_3 5e-15 iph_01_4 10e-15
    iph_10_0 20e-15 iph_10_1 50e-15 iph_10_2 100e-15 iph_10_3 200e-15 iph_10_4 500e-15
    iph_11_0 1e-12 iph_11_1 2e-12 iph_11_2 5e-12 iph_11_3 10e-12 iph_11_4 20e-12
}

# Synthetic tile that the generated runs model
# PD sits at VRST plus its reset error during the reset, steps to its release level at the middle
# of the RST edge and falls at (photocurrent + dark current) / C to an undershoot below its clamp.
# The comparator falls through half the supply where PD passes VCOMP, OUT1 follows PD through a
# straight line while its row is selected, and OUT2 reads the held ramp through another, each line
# moved by the pixel's own follower offset.
# Each change is keyed by pixel and frame, as 10_3, or by pixel alone for the hold shifts.
set model {
    vdd 1.62 vrst 1.47 vcomp 0.92
    capacitance 25e-15 dark_current 4e-15 release_level 1.488
    clamp_level 0.129 undershoot 0.004 rail_base 2e-12 reset_current 1e-9 clamp_current 4.98e-9
    out1_gain 0.85 out1_offset -0.1 out2_gain 0.75 out2_offset -0.45
    out1_offsets {00 0.0 01 -0.002 10 0.003 11 0.001} out2_offsets {00 0.0 01 0.003 10 -0.004 11 0.006}
    currents {} levels {} reset_errors {} trips {}
    out1_shifts {} out2_shifts {} hold_shifts {}
}


# Table of piecewise-linear signals on the union of their corners and the extra times, as wrdata prints it
# The corners move to the printed times, so that each one lies on a row of the table.
proc waveform_table {signals {extra {}}} {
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
    foreach time $extra {
        lappend times [format %.12e $time]
    }
    set times [lsort -real -unique $times]
    set table [dict create time $times]
    dict for {name points} $rounded {
        dict set table $name [lmap value [sample_pwl $points $times] {format %.12e $value}]
    }
    return $table
}

# Ramp of the bench in a frame at a time, V
proc ramp_at {setting frame time} {
    dict with setting {}
    set elapsed [expr {$time - $frame * $t_frame - $t_reset}]
    return [expr {$v_min + $dv2 * $t_min / max($elapsed, $t_min)}]
}

# Value of a change keyed by pixel and frame, or the default
proc change {changes key default} {
    return [expr {[dict exists $changes $key] ? [dict get $changes $key] : $default}]
}

# Waveforms of a whole synthetic run of the photocurrent testbench
proc synthetic_run {setting {changes {}}} {
    global model
    set parameters [dict merge $model $changes]
    dict with parameters {}
    dict with setting {}
    set edge 10e-9
    set lead 1.78e-6
    set last [expr {5 * $t_frame}]
    set start_sweep $t_sweep_start
    set stop [expr {$start_sweep + 15e-6 + 2 * $t_sweep}]
    set v_max [expr {$v_min + $dv2}]

    # Draw the supply, VRST and VCOMP
    set signals [dict create]
    set high [expr {$vdd - 0.05}]
    set low [expr {$vdd - 1.05}]
    set rail [list [list 0 $vrst] [list [expr {$start_sweep + 2e-6}] $vrst] [list [expr {$start_sweep + 3e-6}] $high] \
        [list [expr {$start_sweep + 8e-6}] $high] [list [expr {$start_sweep + 8e-6 + $t_sweep}] $low] \
        [list [expr {$start_sweep + 9e-6 + $t_sweep}] $high] [list [expr {$start_sweep + 14e-6 + $t_sweep}] $high] \
        [list [expr {$start_sweep + 14e-6 + 2 * $t_sweep}] $low] [list $stop $low]]
    set threshold [list [list 0 $vcomp]]
    foreach {time value} [list [expr {$last + $t_freeze_high}] $vcomp [expr {$last + $t_freeze_high + 2 * $edge}] $vdd \
        [expr {$last + $t_freeze_high + $t_sample1 + 1e-6}] $vdd [expr {$last + $t_freeze_high + $t_sample1 + 1.02e-6}] $vcomp \
        [expr {$last + $t_freeze_low}] $vcomp [expr {$last + $t_freeze_low + 2 * $edge}] $vdd \
        $start_sweep $vdd [expr {$start_sweep + 2 * $edge}] $vcomp $stop $vcomp] {
        lappend threshold [list $time $value]
    }

    # Draw the ramp, with exact corners at the freeze edges
    set ramp {}
    for {set frame 0} {$frame <= 5} {incr frame} {
        set start [expr {$frame * $t_frame}]
        set finish [expr {$frame < 5 ? $start + $t_frame - $edge : $stop}]
        if {$frame > 0} {
            lappend ramp [list [expr {$start - $edge}] [ramp_at $setting [expr {$frame - 1}] [expr {$start - $edge}]]]
        }
        set times [list $start [expr {$start + $t_reset + $t_min}]]
        foreach multiple {1.5 2 3 4 6 8 12 16 24 32 48 64 80} {
            set time [expr {$start + $t_reset + $t_min * $multiple}]
            if {$time < $finish} {
                lappend times $time
            }
        }
        if {$frame == 5} {
            lappend times [expr {$last + $t_freeze_high + $edge}] [expr {$last + $t_freeze_low + $edge}]
        }
        foreach time [lsort -real $times] {
            lappend ramp [list $time [ramp_at $setting $frame $time]]
        }
    }

    # Draw each pixel's PD and comparator, and the windows in which the outputs read it
    set comparators [dict create]
    set rail_current [list [list 0 [expr {$rail_base + $reset_current}]] [list 1e-6 $rail_base]]
    set out1 [dict create 0 {} 1 {}]
    set out2 [dict create 0 {} 1 {}]
    foreach pixel {00 01 10 11} {
        set row [string index $pixel 0]
        set column [string index $pixel 1]
        set sample [set t_sample$row]
        set pd {}
        set comparator [list [list 0 $vdd]]
        set reads {}
        set holds {}
        set follower1 [expr {$out1_offset + [dict get $out1_offsets $pixel]}]
        set follower2 [expr {$out2_offset + [dict get $out2_offsets $pixel]}]
        set driven [expr {$out2_gain * ($v_max + [change $hold_shifts $pixel 0.0]) + $follower2}]
        for {set frame 0} {$frame <= 5} {incr frame} {
            set key ${pixel}_$frame
            set start [expr {$frame * $t_frame}]
            set current [change $currents $key [expr {$frame < 5 ? [dict get $setting iph_$key] : 0.0}]]
            set slope [expr {($current + $dark_current) / $capacitance}]
            set level [change $levels $key $release_level]
            set error [change $reset_errors $key 0.0]
            set release [expr {$start + $t_reset + $edge}]
            set finish [expr {$frame < 5 ? $start + $t_frame - 2 * $edge : $start_sweep}]

            # Hold PD at the rail and release it
            lappend pd [list $start [expr {$vrst + $error}]] [list [expr {$start + $t_reset}] [expr {$vrst + $error}]] \
                [list $release $level]

            # Integrate down to the clamp
            set bottom [expr {$clamp_level - $undershoot}]
            set reach [expr {$slope > 0 ? $release + ($level - $bottom) / $slope : Inf}]
            if {$reach + 5e-6 < $finish} {
                lappend pd [list $reach $bottom] [list [expr {$reach + 5e-6}] $clamp_level] [list $finish $clamp_level]
                if {$key eq "00_4"} {
                    lappend rail_current [list $reach $rail_base] [list [expr {$reach + 1e-6}] [expr {$rail_base + $clamp_current}]] \
                        [list [expr {$last - 2 * $edge}] [expr {$rail_base + $clamp_current}]] [list $last $rail_base]
                }
            } elseif {$reach < $finish} {
                error "synthetic $key: PD reaches its clamp at the end of the frame"
            } else {
                lappend pd [list $finish [expr {$level - $slope * ($finish - $release)}]]
            }

            # Trip where PD passes VCOMP, or at the high freeze of the last frame
            if {$frame == 5} {
                lappend comparator [list [expr {$last + $t_freeze_high}] $vdd] [list [expr {$last + $t_freeze_high + 2 * $edge}] 0.0]
                break
            }
            set trip [expr {$slope > 0 && $level > $vcomp ? $release + ($level - $vcomp) / $slope : ""}]
            if {[dict exists $trips $key]} {
                set trip [dict get $trips $key]
                if {$trip ne ""} {
                    set trip [expr {$release + $trip}]
                }
            }
            if {$trip ne "" && $trip >= $start + $t_frame - 4 * $edge} {
                set trip ""
            }
            set signal [expr {$start + $sample + $t_int}]
            if {$trip ne ""} {
                lappend comparator [list [expr {$trip - $edge}] $vdd] [list [expr {$trip + $edge}] 0.0] \
                    [list [expr {$start + $t_frame - 2 * $edge}] 0.0] [list [expr {$start + $t_frame}] $vdd]
                set held [ramp_at $setting $frame $trip]
            } else {
                set held [ramp_at $setting $frame $signal]
            }
            lappend reads [list [expr {$start + $sample - $lead}] [expr {$start + $sample}] 0.0] \
                [list [expr {$signal - $lead}] $signal [change $out1_shifts $key 0.0]]
            lappend holds [list [expr {$start + $sample - $lead}] [expr {$start + $sample}] $driven] \
                [list [expr {$signal - $lead}] $signal \
                    [expr {$out2_gain * $held + $follower2 + [change $out2_shifts $key 0.0]}]]
        }

        # Follow VRST through the sweep, in reset
        lappend pd [list [expr {$start_sweep + 2 * $edge}] $vrst]
        foreach point $rail {
            if {[lindex $point 0] > $start_sweep + 2 * $edge} {
                lappend pd $point
            }
        }
        lappend comparator [list $stop 0.0]
        if {$row == 0} {
            lappend reads [list [expr {$start_sweep + 1.02e-6}] [expr {$start_sweep + 8.5e-6 + $t_sweep}] 0.0]
        } else {
            lappend reads [list [expr {$start_sweep + 8.62e-6 + $t_sweep}] [expr {$start_sweep + 14.5e-6 + 2 * $t_sweep}] 0.0]
        }

        # Read the driven HOLD at the last frame's reset sample and the frozen ramp after each freeze
        set sample_time [expr {$last + $sample}]
        lappend holds [list [expr {$sample_time - $lead}] $sample_time $driven]
        foreach freeze [list $t_freeze_high $t_freeze_low] {
            set held [ramp_at $setting 5 [expr {$last + $freeze + $edge}]]
            lappend holds [list [expr {$sample_time + $freeze - $lead}] [expr {$sample_time + $freeze}] \
                [expr {$out2_gain * $held + $follower2}]]
        }

        # Turn the windows into OUT1 corners on PD's own corners and OUT2 plateaus
        foreach window $reads {
            lassign $window from to shift
            set times [list $from]
            foreach point $pd {
                if {[lindex $point 0] > $from && [lindex $point 0] < $to} {
                    lappend times [lindex $point 0]
                }
            }
            lappend times $to
            foreach time $times {
                dict lappend out1 $column [list $time [expr {$out1_gain * [pwl_at $pd $time] + $follower1 + $shift}]]
            }
        }
        foreach window $holds {
            lassign $window from to value
            dict lappend out2 $column [list $from $value] [list $to $value]
        }
        dict set signals pd$pixel $pd
        dict set comparators $pixel $comparator
    }
    foreach pixel {00 01 10 11} {
        dict set signals cmp$pixel [dict get $comparators $pixel]
    }
    foreach name {out1 out2} {
        foreach column {0 1} {
            dict set signals ${name}_$column [lsort -real -index 0 [dict get [set $name] $column]]
        }
    }
    lappend ramp [list $stop [ramp_at $setting 5 $stop]]
    lappend rail_current [list $stop $rail_base]
    dict set signals vts $ramp
    dict set signals reset_rail $rail
    dict set signals threshold $threshold
    dict set signals supply [list [list 0 $vdd] [list $stop $vdd]]
    dict set signals rail_current $rail_current

    # Sample each row's sweep window finely
    set extra {}
    foreach start [list [expr {$start_sweep + 8e-6}] [expr {$start_sweep + 14e-6 + $t_sweep}]] {
        for {set point 0} {$point <= 40} {incr point} {
            lappend extra [expr {$start + $t_sweep * $point / 40.0}]
        }
    }
    return [waveform_table $signals $extra]
}

# Write a run folder's setting and waveforms as the deck prints them
proc write_run {folder setting table} {
    file mkdir $folder
    set channel [open [file join $folder setting.txt] w]
    dict for {name value} $setting {
        puts $channel [format "%s = %.12e" $name $value]
    }
    close $channel
    set channel [open [file join $folder photocurrent.txt] w]
    puts $channel " [join [dict keys $table] {  }]"
    set columns [dict values $table]
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        puts $channel " [join [lmap values $columns {lindex $values $row}] {  }]"
    }
    close $channel
}

# Table of one pixel in one frame with OUT1 and OUT2 set at its samples
# PD steps to its level at the release and falls at the slope, and the comparator trips where told.
proc frame_table {setting pixel frame options} {
    dict with setting {}
    set vrst 1.47
    set vcomp 0.92
    set reset_error 0.0
    set trip ""
    dict with options {}
    set row [string index $pixel 0]
    set column [string index $pixel 1]
    set start [expr {$frame * $t_frame}]
    set release [expr {$start + $t_reset + 10e-9}]
    set finish [expr {$start + $t_frame - 20e-9}]
    set sample [expr {$start + [set t_sample$row]}]
    set signals [dict create]
    dict set signals supply [list {0 1.62} [list $finish 1.62]]
    dict set signals threshold [list [list 0 $vcomp] [list $finish $vcomp]]
    dict set signals reset_rail [list [list 0 $vrst] [list $finish $vrst]]
    dict set signals pd$pixel [list [list 0 [expr {$vrst + $reset_error}]] [list [expr {$start + $t_reset}] [expr {$vrst + $reset_error}]] \
        [list $release $level] [list $finish [expr {$level - $slope * ($finish - $release)}]]]
    if {$trip eq ""} {
        dict set signals cmp$pixel [list {0 1.62} [list $finish 1.62]]
    } else {
        set time [expr {$release + $trip}]
        dict set signals cmp$pixel [list {0 1.62} [list [expr {$time - 10e-9}] 1.62] [list [expr {$time + 10e-9}] 0.0] [list $finish 0.0]]
    }
    dict set signals out1_$column [list [list [expr {$sample - 1.78e-6}] $out1_reset] [list $sample $out1_reset] \
        [list [expr {$sample + $t_int - 1.78e-6}] $out1_signal] [list [expr {$sample + $t_int}] $out1_signal]]
    dict set signals out2_$column [list [list [expr {$sample + $t_int - 1.78e-6}] $out2_signal] [list [expr {$sample + $t_int}] $out2_signal]]
    return [waveform_table $signals]
}

# Result dict of a call, or one that holds only the error it stopped with
proc attempt {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [dict create error $result]
    }
    return $result
}

# Figure of a result dict, or an empty string where it holds none
proc figure_of {result key} {
    if {[catch {dict exists $result $key} exists] || !$exists} {
        return ""
    }
    return [dict get $result $key]
}

# Check a value near the expected one, where anything but a number means that none came back
proc check_value {name value expected tolerance} {
    if {![string is double -strict $value]} {
        check $name 0 "got '$value', expected $expected"
    } else {
        check_near $name $value $expected $tolerance
    }
}

set setting [frames::setting $deck]

step "refusing settings out of order"
check_refused setting_negative_photocurrent {frames::setting [dict replace $deck iph_01_2 -1e-15]} \
    "measure: the setting's iph_01_2 is -1e-15, a negative photocurrent"
check_refused setting_negative_overload {frames::setting [dict replace $deck i_overload -5e-9]} \
    "measure: the setting's i_overload is -5e-9, a negative photocurrent"
check_refused setting_samples_swapped {frames::setting [dict replace $deck t_sample0 6e-6 t_sample1 5e-6]} \
    "measure: the reset samples must follow the reset level, row 0 first"
check_refused setting_sample_before_level {frames::setting [dict replace $deck t_sample0 5.9e-6]} \
    "measure: the reset samples must follow the reset level, row 0 first"


step "looking values up in a waveform"
set table {time {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6} v {1.0 1.0 0.6 0.2 0.8 1.0 0.4}}
check_value at_between [attempt {frames::at $table v 2.5e-6}] 0.4 1e-12
check_value at_exact_time [attempt {frames::at $table v 3e-6}] 0.2 0
check_value at_last_time [attempt {frames::at $table v 6e-6}] 0.4 0
check_value at_first_time [attempt {frames::at $table v 0}] 1.0 0
check_refused at_past_end {frames::at $table v 6.001e-6} "measure: *past the last time*"
check_refused at_before_start {frames::at $table v -1e-9} "measure: *before the first time*"
check_value at_repeated_time [attempt {frames::at {time {0 1e-6 1e-6 2e-6} v {1.0 1.0 0.5 0.5}} v 1e-6}] 0.5 0

# The second fall through 0.7 V runs from 1.0 V at 5 us to 0.4 V at 6 us, so it passes at 5.5 us,
# and the first fall passes 0.6 V on the sample at 2 us
step "finding falls through a level within a window"
check_value fall_first_in_window [attempt {frames::fall_time $table v 0.7 0 6e-6}] 1.75e-6 1e-18
check_value fall_after_rise [attempt {frames::fall_time $table v 0.7 3e-6 6e-6}] 5.5e-6 1e-18
check_value fall_window_starts_between [attempt {frames::fall_time $table v 0.7 5.2e-6 6e-6}] 5.5e-6 1e-18
check_value fall_window_ends_between [attempt {frames::fall_time $table v 0.7 5e-6 5.6e-6}] 5.5e-6 1e-18
check_value fall_at_window_end [attempt {frames::fall_time $table v 0.6 0 2e-6}] 2e-6 1e-18
check fall_just_after_window [expr {[attempt {frames::fall_time $table v 0.6 0 1.999e-6}] eq ""}] \
    "found [attempt {frames::fall_time $table v 0.6 0 1.999e-6}]"
check fall_just_after_window_between [expr {[attempt {frames::fall_time $table v 0.7 3e-6 5.499e-6}] eq ""}] \
    "found [attempt {frames::fall_time $table v 0.7 3e-6 5.499e-6}]"
check fall_just_before_window [expr {[attempt {frames::fall_time $table v 0.7 5.501e-6 6e-6}] eq ""}] \
    "found [attempt {frames::fall_time $table v 0.7 5.501e-6 6e-6}]"
check fall_never [expr {[attempt {frames::fall_time $table v 0.1 0 6e-6}] eq ""}] "found [attempt {frames::fall_time $table v 0.1 0 6e-6}]"
check fall_rise_only [expr {[attempt {frames::fall_time $table v 0.5 3e-6 5e-6}] eq ""}] "found [attempt {frames::fall_time $table v 0.5 3e-6 5e-6}]"
check_refused fall_before_start {frames::fall_time $table v 0.7 -1e-6 6e-6} "measure: *before the first time*"

step "finding the least value in a window"
check_value minimum_at_sample [attempt {frames::minimum $table v 2.5e-6 3.5e-6}] 0.2 0
check_value minimum_at_window_start [attempt {frames::minimum $table v 3.2e-6 3.8e-6}] 0.32 1e-12
check_value minimum_at_window_end [attempt {frames::minimum $table v 0.5e-6 2.5e-6}] 0.4 1e-12
check_value minimum_whole [attempt {frames::minimum $table v 0 6e-6}] 0.2 0
check_refused minimum_past_end {frames::minimum $table v 5e-6 7e-6} "measure: *past the last time*"

# The transfer rises 0.9 V/V to 1 V and then 11/12 V/V
step "reading a rising transfer both ways"
set inputs {0.5 1.0 1.6}
set outputs {0.3 0.75 1.3}
check_value through_between [attempt {frames::through test $inputs $outputs 0.75}] 0.525 1e-12
check_value through_upper_segment [attempt {frames::through test $inputs $outputs 1.3}] [expr {0.75 + 0.3 * 0.55 / 0.6}] 1e-12
check_value through_corner [attempt {frames::through test $inputs $outputs 1.0}] 0.75 1e-12
check_value through_first [attempt {frames::through test $inputs $outputs 0.5}] 0.3 1e-12
check_value through_last [attempt {frames::through test $inputs $outputs 1.6}] 1.3 1e-12
check_value invert_between [attempt {frames::invert test $inputs $outputs 1.0}] [expr {1.0 + 0.25 * 0.6 / 0.55}] 1e-12
check_value invert_lower_segment [attempt {frames::invert test $inputs $outputs 0.48}] 0.7 1e-12
check_value invert_round_trip [attempt {frames::through test $inputs $outputs [frames::invert test $inputs $outputs 1.1]}] 1.1 1e-12
check_refused through_falling {frames::through test $inputs {1.3 0.75 0.3} 1.0} "measure: test: *does not rise at point 1"
check_refused invert_falling {frames::invert test $inputs {1.3 0.75 0.3} 1.0} "measure: test: *does not rise at point 1"
check_refused invert_flat {frames::invert test $inputs {0.3 0.75 0.75} 0.5} "measure: test: *does not rise at point 2"
check_refused through_flat_output {frames::through test $inputs {0.3 0.75 0.75} 1.0} "measure: test: *does not rise at point 2"
check_refused through_flat_input {frames::through test {0.5 0.5 1.6} $outputs 1.0} "measure: test: *does not rise at point 1"
check_refused through_above {frames::through test $inputs $outputs 1.6000001} "measure: test: 1.6000001 lies outside*"
check_refused through_below {frames::through test $inputs $outputs 0.4999999} "measure: test: 0.4999999 lies outside*"
check_refused invert_above {frames::invert test $inputs $outputs 1.3000001} "measure: test: 1.3000001 lies outside*"
check_refused through_unequal {frames::through test $inputs {0.3 0.75} 1.0} "measure: test: lists of unequal length*"
check_refused through_garbled_input {frames::through test {0.5 1.O 1.6} $outputs 1.0} "measure: test inputs holds '1.O'*"
check_refused invert_garbled_output {frames::invert test $inputs {0.3 0.75 1.3x} 1.0} "measure: test * holds '1.3x', not a finite number"
check_refused through_nan {frames::through test $inputs {0.3 nan 1.3} 1.0} "measure: test outputs holds 'nan'*"
check_refused through_one_point {frames::through test {0.5} {0.3} 0.5} "measure: test: 1 points*"
check_refused through_empty {frames::through test {} {} 0.5} "measure: test: 0 points*"
foreach {name value} {garbled_value 1.2O nan_value nan} {
    set failed [catch {frames::invert test $inputs $outputs $value} message]
    check invert_$name [expr {$failed && [string match "measure: *" $message]}] \
        "'$value' [expr {$failed ? "stops with '$message'" : "returns '$message'"}]"
}


step "generating the synthetic runs"
set good [synthetic_run $setting]
foreach row {0 1} {
    lassign [frames::sweep_transfer $good $setting ${row}0] levels
    check synthetic_sweep_points_row$row [expr {[llength $levels] >= 40}] "[llength $levels] of 41 points in the sweep of row $row"
}

# A 25 fF PD with 4 fA dark current falls 0.16 V/s in the dark and 4000.16 V/s at 100 pA,
# and trips 0.568 V below its 1.488 V release level, so the well holds 25 fF * 0.568 V = 14.2 fC.
step "calibrating C, dark current and well on known PD ramps"
set calibration [attempt {frames::calibration $good $setting}]
check_value calibration_capacitance [figure_of $calibration capacitance] 25e-15 0.5%
check_value calibration_dark_current [figure_of $calibration dark_current] 4e-15 0.5%
check_value calibration_capacitance_exact [figure_of $calibration capacitance] 25e-15 1e-6%
check_value calibration_dark_current_exact [figure_of $calibration dark_current] 4e-15 1e-4%
set trip_time [expr {25e-15 * 0.568 / (100e-12 + 4e-15)}]
check_value calibration_well [figure_of $calibration well] [expr {(100e-12 + 4e-15) * $trip_time}] 1e-6%
check_value calibration_well_charge [figure_of $calibration well] 14.2e-15 1e-6%
check_value calibration_imax [figure_of $calibration imax] [expr {14.2e-15 / 345e-6}] 1e-6%

# Other values keep the same hand figures, so the procedure holds no number of the design
set other [synthetic_run $setting {capacitance 30e-15 dark_current 10e-15 release_level 1.5}]
set calibration [attempt {frames::calibration $other $setting}]
check_value calibration_other_capacitance [figure_of $calibration capacitance] 30e-15 0.5%
check_value calibration_other_dark_current [figure_of $calibration dark_current] 10e-15 0.5%
check_value calibration_other_well [figure_of $calibration well] [expr {30e-15 * (1.5 - 0.92)}] 1e-6%

# A hot 2 pA PD trips in the dark and sits at its clamp by the signal sample, so the samples would read
# (1.488 - 0.129) V over 30 ms, 45 V/s, and only the window's 80 V/s gives 25 fF and 2 pA.
step "calibrating a hot PD that trips in the dark frame"
set hot [synthetic_run $setting {dark_current 2e-12}]
set calibration [attempt {frames::calibration $hot $setting}]
check_value hot_capacitance [figure_of $calibration capacitance] 25e-15 0.5%
check_value hot_dark_current [figure_of $calibration dark_current] 2e-12 0.5%
check_value hot_well [figure_of $calibration well] 14.2e-15 1e-6%

# A warm 125 fA PD falls 0.15 V in the dark frame, through the window's top but not its bottom
set warm [synthetic_run $setting {dark_current 125e-15}]
set calibration [attempt {frames::calibration $warm $setting}]
check_value warm_capacitance [figure_of $calibration capacitance] 25e-15 0.5%
check_value warm_dark_current [figure_of $calibration dark_current] 125e-15 0.5%

step "refusing calibrations that cannot be made"
check_refused calibration_first_frame_lit {frames::calibration $good [dict replace $setting iph_00_0 1e-15]} \
    "measure: calibration: frame 0 of pixel 00 is not dark"
check_refused calibration_second_frame_lit {frames::calibration $good [dict replace $setting iph_00_1 1e-15]} \
    "measure: calibration: frame 1 of pixel 00 is not dark"
check_refused calibration_bright_frame_dark {frames::calibration $good [dict replace $setting iph_00_2 0.0]} \
    "measure: calibration: frame 2 of pixel 00 has no photocurrent"

# PD falls slope * t_int from the reset level by the end of the search, against the window's 0.2 V
# The setting still says 100 pA for that frame, so a fall that just reaches the window gives a C_pd of
# about 15 pF, which the calibration refuses as a current that does not match its waveform.
foreach {name factor} {inside 1.0001 past 0.9999} {
    set total [expr {0.2 / 30e-3 * $factor * 25e-15}]
    set run [synthetic_run $setting [list currents [list 00_2 [expr {$total - 4e-15}]] trips {00_2 1e-3}]]
    if {$name eq "inside"} {
        check_refused bright_window_inside {frames::calibration $run $setting} \
            "measure: calibration: C_pd comes out at 1.5*e-11 F, outside*"
    } else {
        check_refused bright_window_past {frames::calibration $run $setting} \
            "measure: calibration: PD of pixel 00 never falls 0.2 V below its reset level in the bright frame"
    }
}
set run [synthetic_run $setting {dark_current 2e-12 currents {00_2 -1e-15}}]
check_refused bright_slope_below_dark {frames::calibration $run $setting} \
    "measure: calibration: PD falls no faster in the bright frame*than in the dark*"
set run [synthetic_run $setting {trips {00_2 {}}}]
check_refused bright_frame_never_trips {frames::calibration $run $setting} \
    "measure: calibration: pixel 00 does not trip in the bright frame"


# Hand calibration and transfers for the points: OUT1 = 0.85 PD - 0.1 and OUT2 = 0.75 held - 0.45
set calibration {capacitance 25e-15 dark_current 4e-15 well 14.2e-15 imax 41.15942e-12}
set line {{0.5 1.6} {0.325 1.26}}
set held {1.6 0.75 0.92 0.24}
proc out1_of {pd} {expr {0.85 * $pd - 0.1}}
proc out2_of {held} {expr {0.75 * $held - 0.45}}

# Pixel 11 in frame 2, row 1: PD falls 4.2 V/s from 1.488 V, so it drops 0.126 V between the samples,
# while 96 fA and 4 fA give 100 fA * 30 ms / 25 fF = 0.12 V by hand.
step "measuring an untripped point against hand figures"
set options [list level 1.488 slope 4.2 reset_error 0.0003 out1_reset 1.2 out1_signal 0.9 out2_signal 0.3]
set frame_setting [dict replace $setting iph_11_2 96e-15]
set table [frame_table $frame_setting 11 2 $options]
set transfer {{0.5 1.0 1.6} {0.3 0.75 1.3}}
set point [attempt {frames::point $table $frame_setting $calibration $transfer $held 11 2}]
check point_untripped [expr {[figure_of $point tripped] == 0 && ![dict exists $point trip_time]}] "point $point"
check_value point_pd_drop [figure_of $point pd_drop] [expr {4.2 * 30e-3}] 1e-9
check_value point_pd_drop_hand [figure_of $point pd_drop_hand] 0.12 1e-12
check_value point_reset_error [figure_of $point reset_error] 0.0003 1e-12
check_value point_reset_level [figure_of $point reset_level] [expr {1.488 - 4.2 * 0.14e-6}] 1e-12
check_value point_out1_cds [figure_of $point out1_cds] 0.3 1e-12
check_value point_out2 [figure_of $point out2] 0.3 1e-12

# OUT1 1.2 V and 0.9 V read back PD 1 + 0.45 * 0.6 / 0.55 and 1 + 0.15 * 0.6 / 0.55 through the upper segment
set swing [expr {0.3 * 0.6 / 0.55}]
set readback [expr {25e-15 * $swing / 30e-3 - 4e-15}]
check point_out1_selected [expr {[figure_of $point output] eq "out1"}] "output [figure_of $point output]"
check_value point_out1_readback [figure_of $point readback] $readback 1e-9%
check_value point_out1_readback_error [figure_of $point readback_error] [expr {100 * ($readback - 96e-15) / 96e-15}] 1e-9

# 1 pA and 4 fA fill the 14.2 fC well in 14.143 ms, and the comparator falls 14 ms after the release.
# OUT2 0.2625 V reads a held 0.95 V, so t_sat = 345 us * 0.7 / 0.05 and the read-back is q_ef / t_sat - i_d.
step "measuring a tripped point against hand figures"
set options [list level 1.488 slope 40 trip 14e-3 out1_reset 1.2 out1_signal 0.3 out2_signal [out2_of 0.95]]
set table [frame_table $setting 11 0 $options]
set point [attempt {frames::point $table $setting $calibration $transfer $held 11 0}]
check point_tripped [expr {[figure_of $point tripped] == 1 && ![dict exists $point pd_drop]}] "point $point"
check_value point_trip_time [figure_of $point trip_time] 14e-3 1e-15
check_value point_trip_time_hand [figure_of $point trip_time_hand] [expr {14.2e-15 / (1e-12 + 4e-15)}] 1e-9%
set saturation [expr {345e-6 * 0.7 / 0.05}]
set readback [expr {14.2e-15 / $saturation - 4e-15}]
check point_out2_selected [expr {[figure_of $point output] eq "out2"}] "output [figure_of $point output]"
check_value point_out2_readback [figure_of $point readback] $readback 1e-9%
check_near point_out2_readback_hand $readback 2.9359586e-12 1e-6%
check_value point_out2_readback_error [figure_of $point readback_error] [expr {100 * ($readback - 1e-12) / 1e-12}] 1e-9
set dark_setting [dict replace $setting iph_11_0 0.0]
set point [attempt {frames::point $table $dark_setting $calibration $transfer $held 11 0}]
check point_dark_no_readback_error [expr {[dict exists $point readback] && ![dict exists $point readback_error]}] "point $point"

# OUT1 reads PD 1.48 V at the reset sample, and the signal sample is set a microvolt either side of
# VRST - VCOMP below it: 0.55 V with 1.47 V and 0.92 V, and 0.5 V with 1.40 V and 0.90 V.
step "choosing OUT1 or OUT2 on each side of the nominal well"
foreach {vrst vcomp} {1.47 0.92 1.40 0.90} {
    set nominal [expr {$vrst - $vcomp}]
    foreach {side offset expected} {inside -1e-6 out1 past 1e-6 out2} {
        set name select_well_[string map {. _} $vrst]_$side
        set options [list vrst $vrst vcomp $vcomp level 1.49 slope 1.0 out1_reset [out1_of 1.48] \
            out1_signal [out1_of [expr {1.48 - $nominal - $offset}]] out2_signal [out2_of 0.95]]
        set table [frame_table $setting 01 3 $options]
        set point [attempt {frames::point $table $setting $calibration $line $held 01 3}]
        check $name [expr {[figure_of $point output] eq $expected}] "output [figure_of $point output], point $point"
    }
}
set options [list level 1.49 slope 1.0 out1_reset [out1_of 1.48] out1_signal [out1_of [expr {1.48 - 0.55 + 1e-6}]] out2_signal 0.3]
set point [attempt {frames::point [frame_table $setting 01 3 $options] $setting $calibration $line $held 01 3}]
check_value select_well_inside_readback [figure_of $point readback] [expr {25e-15 * (0.55 - 1e-6) / 30e-3 - 4e-15}] 1e-6%

# The transfer ends at PD 0.5 V and OUT1 0.325 V, and the reset sample reads PD 1.0 V
step "choosing OUT2 when OUT1 reads below its transfer"
foreach {side offset expected} {inside 1e-6 out1 past -1e-6 out2 at 0.0 out1} {
    set options [list level 1.01 slope 1.0 out1_reset [out1_of 1.0] out1_signal [expr {0.325 + $offset}] out2_signal [out2_of 0.95]]
    set point [attempt {frames::point [frame_table $setting 01 3 $options] $setting $calibration $line $held 01 3}]
    check select_bottom_$side [expr {[figure_of $point output] eq $expected}] "output [figure_of $point output], point $point"
}

# A held ramp within 1 % of dV2 below Vmax counts as saturated, from 0.9 + 0.7 * 0.99 = 1.593 V
step "judging saturation and Vmin of the held ramp"
foreach {name value expected} {saturation_inside 1.592999 out2 saturation_past 1.593001 saturated vmax 1.6 saturated} {
    set options [list level 1.488 slope 40 trip 1e-3 out1_reset 1.2 out1_signal 0.3 out2_signal [out2_of $value]]
    set point [attempt {frames::point [frame_table $setting 11 0 $options] $setting $calibration $transfer $held 11 0}]
    check held_$name [expr {[figure_of $point output] eq $expected}] "output [figure_of $point output], point $point"
    if {$expected eq "out2"} {
        set saturation [expr {345e-6 * 0.7 / ($value - 0.9)}]
        check_value held_${name}_readback [figure_of $point readback] [expr {14.2e-15 / $saturation - 4e-15}] 1e-6%
    } else {
        check held_${name}_no_readback [expr {![dict exists $point readback]}] "point $point"
    }
}
set options [list level 1.488 slope 40 trip 1e-3 out1_reset 1.2 out1_signal 0.3 out2_signal [out2_of 0.900001]]
set point [attempt {frames::point [frame_table $setting 11 0 $options] $setting $calibration $transfer $held 11 0}]
check_value held_above_vmin_readback [figure_of $point readback] [expr {14.2e-15 * 1e-6 / (345e-6 * 0.7) - 4e-15}] 1e-4%
foreach {name value} {at_vmin 0.9 below_vmin 0.899999 far_below_vmin 0.5} {
    set options [list level 1.488 slope 40 trip 1e-3 out1_reset 1.2 out1_signal 0.3 out2_signal [out2_of $value]]
    set point [attempt {frames::point [frame_table $setting 11 0 $options] $setting $calibration $transfer $held 11 0}]
    check held_${name}_drooped [expr {[dict exists $point output] && [dict get $point output] eq "drooped" && ![dict exists $point readback]}] "point $point"
}
set options [list level 1.488 slope 40 out1_reset 1.4 out1_signal 0.3 out2_signal 0.3]
check_refused point_reset_outside_transfer {frames::point [frame_table $setting 01 3 $options] $setting $calibration $transfer $held 01 3} \
    "measure: OUT1 transfer of pixel 01: * lies outside 0.3 to 1.3"


# 0.32 mV on 25 fF is 8 aC, 8e-18 / 1.602176634e-19 = 49.93 electrons
step "measuring lag against a hand value"
set t_frame [dict get $setting t_frame]
set lag_table [dict create time [list 0 [expr {3 * $t_frame - 1e-6}] [expr {3 * $t_frame}] [expr {6 * $t_frame}]] \
    pd00 {1.488 1.488 1.48832 1.48832}]
set lag_calibration {capacitance 25e-15}
set hand [expr {0.32e-3 * 25e-15 / $electron}]
check_near lag_hand_arithmetic $hand 49.9321 1e-4
check_value lag_above [attempt {frames::lag $lag_table $setting $lag_calibration 3 1}] $hand 1e-9%
check_value lag_below [attempt {frames::lag $lag_table $setting $lag_calibration 1 3}] [expr {-$hand}] 1e-9%
check_value lag_same_level [attempt {frames::lag $lag_table $setting $lag_calibration 4 3}] 0.0 1e-9

# The worst reset error stands first or last, below or above the rail, among smaller ones of the other sign
step "taking the worst reset error in each order"
foreach {name errors} {
    first_negative {00_0 -0.45e-3 11_4 0.3e-3 00_5 0.2e-3}
    first_positive {00_0 0.45e-3 11_4 -0.3e-3 00_5 -0.2e-3}
    last_point_negative {00_0 0.3e-3 11_4 -0.45e-3 00_5 0.2e-3}
    final_positive {00_0 -0.3e-3 10_2 -0.2e-3 00_5 0.45e-3}
    final_negative {00_0 0.3e-3 10_2 0.2e-3 00_5 -0.45e-3}
} {
    set result [attempt {frames::measure [synthetic_run $setting [list reset_errors $errors]] $setting}]
    check_value reset_error_$name [figure_of $result reset_error] 0.45e-3 1e-9
    set point [lindex [figure_of $result points] 19]
    set expected [change $errors 11_4 0.0]
    check_value reset_error_${name}_point [figure_of $point reset_error] $expected 1e-9
}


step "taking the worst ratio in each order"
set points {
    {pixel 01 frame 0 pd_drop 1.02 pd_drop_hand 1.0}
    {pixel 01 frame 1 pd_drop 0.96 pd_drop_hand 1.0}
    {pixel 01 frame 2 pd_drop 2.0 pd_drop_hand 0.01}
    {pixel 01 frame 3 trip_time 1.0 trip_time_hand 2.0}
}
check_value ratio_worst_last [attempt {frames::worst_ratio $points pd_drop pd_drop_hand 0.01}] 4.0 1e-9
check_value ratio_worst_first [attempt {frames::worst_ratio [lreverse $points] pd_drop pd_drop_hand 0.01}] 4.0 1e-9
check_value ratio_worst_above [attempt {frames::worst_ratio [lrange $points 0 0] pd_drop pd_drop_hand 0}] 2.0 1e-9
check_value ratio_least_just_below [attempt {frames::worst_ratio $points pd_drop pd_drop_hand 0.0099999}] 19900.0 1e-6
check_value ratio_other_key [attempt {frames::worst_ratio $points trip_time trip_time_hand 0}] 50.0 1e-9
check ratio_none_qualify [expr {[frames::worst_ratio [lrange $points 2 3] pd_drop pd_drop_hand 0.01] eq ""}] \
    "got '[frames::worst_ratio [lrange $points 2 3] pd_drop pd_drop_hand 0.01]'"
check ratio_no_points [expr {[frames::worst_ratio {} pd_drop pd_drop_hand 0] eq ""}] "got '[frames::worst_ratio {} pd_drop pd_drop_hand 0]'"

# Readable points lie above the 4 fA dark current and below the 41.16 pA brightest current
step "taking the worst read-back in each order"
set points {
    {output out1 photocurrent 10e-15 readback_error 2.0}
    {output out1 photocurrent 20e-15 readback_error -3.0}
    {output out1 photocurrent 4e-15 readback_error 50.0}
    {output out1 photocurrent 4.001e-15 readback_error 1.0}
    {output out2 photocurrent 1e-12 readback_error -5.0}
    {output out2 photocurrent 41.15942e-12 readback_error 40.0}
    {output out2 photocurrent 41.15e-12 readback_error 4.0}
    {output saturated photocurrent 5e-12}
    {output out1 photocurrent 0.0}
}
check_value readback_worst_negative_last [attempt {frames::worst_readback $points 4e-15 41.15942e-12 out1}] 3.0 1e-12
check_value readback_worst_negative_first [attempt {frames::worst_readback [lreverse $points] 4e-15 41.15942e-12 out1}] 3.0 1e-12
check_value readback_out2_worst [attempt {frames::worst_readback $points 4e-15 41.15942e-12 out2}] 5.0 1e-12
check_value readback_out2_worst_first [attempt {frames::worst_readback [lreverse $points] 4e-15 41.15942e-12 out2}] 5.0 1e-12
check_value readback_negative_dark [attempt {frames::worst_readback $points -4e-15 41.15942e-12 out1}] 3.0 1e-12
check_value readback_just_above_dark [attempt {frames::worst_readback [lrange $points 3 3] 4e-15 41.15942e-12 out1}] 1.0 1e-12
check readback_at_dark_left_out [expr {[frames::worst_readback [lrange $points 2 2] 4e-15 41.15942e-12 out1] eq ""}] \
    "a point at the dark current counted"
check readback_at_imax_left_out [expr {[frames::worst_readback [lrange $points 5 5] 4e-15 41.15942e-12 out2] eq ""}] \
    "a point at the brightest current counted"
check readback_none_readable [expr {[frames::worst_readback [lrange $points 7 8] 4e-15 41.15942e-12 out1] eq ""}] \
    "got '[frames::worst_readback [lrange $points 7 8] 4e-15 41.15942e-12 out1]'"


# Hand figures of the good runs
# 10_2 integrates 101 fA against 100 fA, so its PD drop reads 105 / 104 and its read-back 1 % high.
# 10_3 reads OUT1 5.1 mV low at its signal sample, 6 mV of PD through 0.85 V/V, so 25 fF * 6 mV / 30 ms
# adds 5 fA, 2.5 % of 200 fA. 11_2 integrates 5.1 pA against 5 pA and trips at 5.004 / 5.104 of the hand time.
# 11_0 reads OUT2 0.4 mV high. 01_4 integrates 9.95 fA against 10 fA.
# good_a puts the largest reset error, lag and hold shift first, and good_b puts them last.
set capacitance 25e-15
set dark_current 4e-15
set well [expr {$capacitance * (1.488 - 0.92)}]
set t_min 345e-6
# OUT2 read-back of a point that integrates the current, with OUT2 read high by the shift
proc out2_readback {current shift} {
    global capacitance dark_current well t_min
    set trip_time [expr {$well / ($current + $dark_current)}]
    set held [expr {0.9 + 0.7 * $t_min / max(10e-9 + $trip_time, $t_min) + $shift / 0.75}]
    return [expr {$well * ($held - 0.9) / ($t_min * 0.7) - $dark_current}]
}
set common {currents {10_2 101e-15 11_2 5.1e-12 01_4 9.95e-15} out1_shifts {10_3 -5.1e-3} out2_shifts {11_0 0.4e-3}}
set runs [dict create \
    good_a [dict merge $common {
        reset_errors {00_0 -0.45e-3 01_2 0.1e-3 11_2 0.3e-3 00_5 0.2e-3}
        levels {00_3 1.48832 00_5 1.48784}
        hold_shifts {00 0.0368 01 -0.02 10 0.01 11 -0.005}}] \
    good_b [dict merge $common {
        reset_errors {00_0 -0.1e-3 10_1 -0.3e-3 11_4 0.2e-3 00_5 0.45e-3}
        levels {00_3 1.48816 00_5 1.48768}
        hold_shifts {00 0.005 01 -0.01 10 0.02 11 -0.0368}}]]
set out2_error [expr {100 * ([out2_readback 1e-12 0.4e-3] - 1e-12) / 1e-12}]
set expected {
    reset_error_mv 0.45 pd_min_v 0.125 clamp_current_na 4.98 cpd_ff 25 dark_current_fa 4 well_fc 14.2
    untripped_points 12
    drooped_points 0
}
dict set expected lag_e [expr {0.32e-3 * 25e-15 / $electron}]
dict set expected overload_ratio [expr {5e-9 * $t_min / $well}]
dict set expected imax_pa [expr {1e12 * $well / $t_min}]
dict set expected pd_drop_error_pct [expr {100.0 / 104}]
dict set expected trip_time_error_pct [expr {100 * (1 - 5.004 / 5.104)}]
dict set expected readback_out1_error_pct 2.5
dict set expected readback_out2_error_pct $out2_error
set by_run {
    good_a {lag_bright_e 1 lag_overload_e -0.5 hold_read_shift_mv -36.8}
    good_b {lag_bright_e 0.5 lag_overload_e -1 hold_read_shift_mv 36.8}
}
check_near out2_readback_hand_11_0 $out2_error 3.136 0.001
check out2_worst_is_11_0 [expr {$out2_error > abs(100 * ([out2_readback 5.1e-12 0] - 5e-12) / 5e-12)}] \
    "11_2 reads back further off than 11_0"

step "running the post script on good synthetic runs"
foreach name {good_a good_b} {
    set folder [file join $output $name]
    set table [synthetic_run $setting [dict get $runs $name]]
    write_run $folder $setting $table
    set tables($name) $table
    lassign [run_post photocurrent $folder] status text errors
    check ${name}_runs [expr {$status == 0 && $errors eq ""}] "status $status, errors '$errors'"
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    set wanted [dict merge $expected [dict get $by_run $name]]
    foreach figure {lag_bright_e lag_overload_e} {
        dict set wanted $figure [expr {[dict get $wanted $figure] * [dict get $expected lag_e]}]
    }
    set names {reset_error_mv lag_e lag_bright_e lag_overload_e hold_read_shift_mv pd_min_v clamp_current_na
        overload_ratio cpd_ff dark_current_fa well_fc imax_pa untripped_points drooped_points pd_drop_error_pct
        trip_time_error_pct readback_out1_error_pct readback_out2_error_pct}
    check ${name}_figure_names [expr {[dict keys $figures] eq [list {*}$names]}] "figures [dict keys $figures]"
    foreach figure $names {
        if {![dict exists $figures $figure]} {
            check ${name}_$figure 0 "no $figure in '$text'"
            continue
        }
        check_value ${name}_$figure [dict get $figures $figure] [dict get $wanted $figure] 2e-4
    }

    # Check the point table
    set path [file join $folder transfer.txt]
    set rows [expr {[file isfile $path] ? [split [string trimright [read_text $path]] \n] : {}}]
    set outputs [lmap row [lrange $rows 1 end] {lindex $row 3}]
    check ${name}_transfer_outputs [expr {$outputs eq [list out1 out1 saturated out1 saturated {*}[lrepeat 9 out1] {*}[lrepeat 6 out2]]}] "outputs $outputs"
    check ${name}_transfer_header [expr {[lindex $rows 0] eq "pixel frame photocurrent_a output tripped reset_level_v pd_drop_v\
pd_drop_hand_v trip_time_s trip_time_hand_s out1_cds_v out2_v readback_a readback_error_pct"}] "header [lindex $rows 0]"
    check_value ${name}_transfer_readback_10_3 [lindex $rows 14 12] 205e-15 1e-4%
    check_value ${name}_transfer_pd_drop_10_2 [lindex $rows 13 6] [expr {105e-15 * 30e-3 / 25e-15}] 1e-6%
}

# Check that the post script stops with one line that matches the pattern and prints no figure
proc check_post_fails {name folder pattern} {
    lassign [run_post photocurrent $folder] status text errors
    check $name [expr {$status == 1 && $text eq "" && [llength [split $errors \n]] == 1
        && [string match "photocurrent post: $pattern" $errors]}] "status $status, output '$text', errors '$errors'"
}

# Copy the good run into a fresh folder without its point table
proc copy_run {name} {
    global output
    set folder [file join $output $name]
    file delete -force $folder
    file copy [file join $output good_a] $folder
    file delete [file join $folder transfer.txt]
    return $folder
}

step "refusing broken run folders"
set folder [copy_run no_setting]
file delete [file join $folder setting.txt]
check_post_fails post_no_setting $folder "measure: *setting.txt: no such readable file"

set folder [copy_run no_waveforms]
file delete [file join $folder photocurrent.txt]
check_post_fails post_no_waveforms $folder "measure: *photocurrent.txt: no such readable file"

check_post_fails post_no_folder [file join $output nowhere] "measure: *setting.txt: no such readable file"
lassign [run_post photocurrent ""] status text errors
check post_no_signoff_dir [expr {$status == 1 && $errors eq "photocurrent post: SIGNOFF_DIR is not set"}] \
    "status $status, errors '$errors'"

set table $tables(good_a)
set folder [copy_run garbled_number]
set column [dict get $table pd00]
lset column 200 [string map {. .O} [lindex $column 200]]
write_run $folder $setting [dict replace $table pd00 $column]
check_post_fails post_garbled_number $folder "measure: *photocurrent.txt line 202: '*O*' in column pd00 is not a finite number"

set folder [copy_run garbled_setting]
set channel [open [file join $folder setting.txt] w]
dict for {key value} $setting {
    puts $channel [format "%s = %s" $key [expr {$key eq "t_int" ? "3.0O0000000000e-02" : [format %.12e $value]}]]
}
close $channel
check_post_fails post_garbled_setting $folder "measure: *setting.txt line 5: '3.0O0000000000e-02' of t_int is not a finite number"

set folder [copy_run missing_setting_value]
write_run $folder [dict remove $setting t_sweep] $table
check_post_fails post_missing_setting_value $folder "measure: no value of t_sweep among * values"

foreach column {vts rail_current out2_1} {
    set folder [copy_run missing_$column]
    write_run $folder $setting [dict remove $table $column]
    check_post_fails post_missing_$column $folder "measure: waveforms: no column $column"
}

set folder [copy_run short_run]
set sweep_end [expr {[dict get $setting t_sweep_start] + 14e-6 + 2 * [dict get $setting t_sweep]}]
set keep [lsearch -sorted -real -bisect [dict get $table time] [expr {$sweep_end - 1e-6}]]
set short [dict map {key values} $table {lrange $values 0 $keep}]
write_run $folder $setting $short
check_post_fails post_run_ends_before_sweep $folder "measure: the run ends at * s, before the end of the sweep at * s"

# The setting swaps frames of the recovery pixel, and the waveforms stay those of the good run
foreach {name changes pattern} {
    dark_frames_swapped {iph_00_3 5e-9 iph_00_4 0} "measure: frame 3 of pixel 00 must be dark"
    bright_first {iph_00_0 100e-12 iph_00_2 0} "measure: calibration: frame 0 of pixel 00 is not dark"
    bright_third {iph_00_2 0 iph_00_3 100e-12} "measure: calibration: frame 2 of pixel 00 has no photocurrent"
    overload_early {iph_00_2 5e-9 iph_00_4 100e-12} "measure: calibration: C_pd comes out at*outside*"
} {
    set folder [copy_run order_$name]
    write_run $folder [dict merge $setting $changes] $table
    check_post_fails post_order_$name $folder $pattern
}
