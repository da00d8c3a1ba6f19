# Droop bench measurement checks

source [file join [file dirname [info script]] lib.tcl]

set output [fresh_folder droop_post]

# Setting of the droop testbench, as its deck defines it
set setting {t_reset 4e-6 t_min 345e-6 t_int 30e-3 v_min 0.9 dv2 0.7 t_read 30.454e-3 t_select 30e-6}

# Synthetic pixel that the generated runs model
# PD falls from its release level to a clamp, CMP falls at the trip and HOLD, at Vmax before the trip,
# steps by the trip step and then changes in a straight line from t_min after the release to the read's
# SEL edge by the droop. SEL steps HOLD down while the row is read, so a read after the edge is wrong by
# that step. A bump is {signal start end height}, a raised stretch of CMP or SEL.
set model {
    vdd 1.62 trip_time 136e-6 trip_step 0.004 droop -0.032 select_step -0.04
    trip_end {} frame_end {} bumps {}
}


# Write a wrdata table of piecewise-linear signals at the given times
proc write_table {path times signals} {
    set names [dict keys $signals]
    set columns {}
    foreach name $names {
        lappend columns [sample_pwl [dict get $signals $name] $times]
    }
    set channel [open $path w]
    puts $channel " time [join $names]"
    set row 0
    foreach time $times {
        set line [format " %.12e" $time]
        foreach column $columns {
            append line [format "  %.12e" [lindex $column $row]]
        }
        puts $channel $line
        incr row
    }
    close $channel
}

# Write a run folder of the droop testbench with the model's values changed
proc write_droop_run {folder {changes {}}} {
    global setting model
    set parameters [dict merge $model $changes]
    dict with parameters {}
    dict with setting {}
    file mkdir $folder
    set channel [open [file join $folder setting.txt] w]
    dict for {name value} $setting {
        puts $channel "$name = $value"
    }
    close $channel

    set edge 10e-9
    set release [expr {$t_reset + $edge}]
    set start [expr {$release + $t_min}]
    set freeze [expr {$t_reset + $t_int}]
    set select [expr {$t_read - $t_select}]
    set stop [expr {$frame_end eq "" ? $t_read + 5e-6 : $frame_end}]
    set v_max [expr {$v_min + $dv2}]
    set v_handover [expr {$v_min + $dv2 * $t_min / $t_int}]

    # Draw the sources
    set ramp [list [list 0 $v_max] [list $start $v_max]]
    foreach multiple {2 4 8 16 32 64} {
        lappend ramp [list [expr {$release + $multiple * $t_min}] [expr {$v_min + $dv2 / $multiple}]]
    }
    lappend ramp [list $freeze $v_handover] [list [expr {$freeze + 350e-6}] $v_handover] \
        [list [expr {$freeze + 350e-6 + 2 * $edge}] $v_max] [list [expr {max($stop, $t_read + 5e-6)}] $v_max]
    set threshold [list [list 0 [expr {$vdd - 0.7}]] [list $freeze [expr {$vdd - 0.7}]] [list [expr {$freeze + 300e-6}] [expr {$vdd - 0.67}]] \
        [list [expr {$freeze + 300e-6 + 2 * $edge}] $vdd] [list [expr {max($stop, $t_read + 5e-6)}] $vdd]]
    set sel [list [list 0 0.0] [list $select 0.0] [list [expr {$select + 2 * $edge}] $vdd] [list $t_read $vdd] \
        [list [expr {$t_read + 2 * $edge}] 0.0] [list [expr {max($stop, $t_read + 5e-6)}] 0.0]]

    # Draw PD, CMP and HOLD about the trip
    # A pixel that never trips keeps PD above VCOMP and HOLD on VTS.
    if {$trip_time eq "none"} {
        set pd [list [list 0 [expr {$vdd - 0.15}]] [list $stop 1.2]]
        set comparator [list [list 0 $vdd] [list $stop $vdd]]
        set hold $ramp
    } else {
        set trip [expr {$release + $trip_time}]
        set pd [list [list 0 [expr {$vdd - 0.15}]] [list $t_reset [expr {$vdd - 0.15}]] [list $release 1.487] \
            [list $trip [expr {$vdd - 0.7}]] [list [expr {$trip + 60e-6}] 0.358] [list [expr {max($stop, $trip + 61e-6)}] 0.358]]
        set comparator [list [list 0 $vdd] [list $trip $vdd] [list [expr {$trip + $edge}] 0.0] [list [expr {max($stop, $trip + 2 * $edge)}] 0.0]]
        set held [expr {$v_max + $trip_step}]
        set read_level [expr {$held + $droop}]
        set after [expr {$read_level + $select_step}]
        if {$trip < $start} {
            set hold [list [list 0 $v_max] [list $trip $v_max] [list [expr {$trip + $edge}] $held] [list $start $held] \
                [list $select $read_level] [list [expr {$select + 2 * $edge}] $after] [list [expr {max($stop, $t_read + 5e-6)}] $after]]
        } else {
            set level [lindex [sample_pwl $ramp [list $trip]] 0]
            set hold {}
            foreach point $ramp {
                if {[lindex $point 0] < $trip} {
                    lappend hold $point
                }
            }
            lappend hold [list $trip $level] [list [expr {max($stop, $trip + $edge)}] $level]
        }
    }

    # Raise the bumps
    foreach bump $bumps {
        lassign $bump signal from to height
        set before [expr {$from - $edge}]
        set behind [expr {$to + $edge}]
        set points [set $signal]
        set kept [list [list $before [lindex [sample_pwl $points [list $before]] 0]] [list $from $height] [list $to $height] \
            [list $behind [lindex [sample_pwl $points [list $behind]] 0]]]
        foreach point $points {
            if {[lindex $point 0] < $before || [lindex $point 0] > $behind} {
                lappend kept $point
            }
        }
        set $signal [lsort -real -index 0 $kept]
    }

    # Sample the trip run every 2 us and the frame run at every corner
    set trip_stop [expr {$trip_end eq "" ? $t_reset + $t_min + 50e-6 : $trip_end}]
    set fine {}
    for {set step 0} {$step * 2e-6 < $trip_stop} {incr step} {
        lappend fine [expr {$step * 2e-6}]
    }
    lappend fine $trip_stop
    foreach point $comparator {
        if {[lindex $point 0] < $trip_stop} {
            lappend fine [lindex $point 0]
        }
    }
    set fine [lsort -real -unique $fine]
    set supply [list [list 0 $vdd] [list $stop $vdd]]
    write_table [file join $folder trip.txt] $fine [dict create pd $pd cmp $comparator hold $hold supply $supply]
    set corners {}
    foreach signal [list $pd $comparator $hold $ramp $threshold $sel] {
        foreach point $signal {
            if {[lindex $point 0] <= $stop} {
                lappend corners [lindex $point 0]
            }
        }
    }
    for {set time 0.0} {$time < $stop} {set time [expr {$time + 50e-6}]} {
        lappend corners $time
    }
    lappend corners $stop
    write_table [file join $folder droop.txt] [lsort -real -unique $corners] \
        [dict create pd $pd cmp $comparator hold $hold vts $ramp vcomp $threshold sel $sel supply $supply]
}

# Figures printed by the post script on a folder, or failed and the message
proc droop_figures {folder} {
    lassign [run_post droop $folder] status text errors
    if {$status} {
        return [list failed $errors]
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Check that the post script accepts a run
proc check_accepted {name folder} {
    set figures [droop_figures $folder]
    check $name [dict exists $figures hold_droop_mv] "figures $figures"
    return $figures
}

# Check that the post script refuses a run with a message that matches the pattern
proc check_refusal {name folder pattern} {
    set figures [droop_figures $folder]
    check $name [expr {[lindex $figures 0] eq "failed" && [string match $pattern [lindex $figures 1]]}] "figures $figures"
}

# Replace text in a file of a run folder
proc edit_file {path from to} {
    set text [read_text $path]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

step "reading a run with a known droop"
write_droop_run $output/good
set figures [check_accepted droop_good_runs $output/good]
dict with setting {}
set span [expr {($t_read - $t_select - 10e-9) - ($t_reset + 10e-9 + $t_min)}]
set handover_span [expr {$dv2 * $t_min / $t_int}]
if {[dict exists $figures hold_droop_mv]} {
    check_near droop_good_droop [dict get $figures hold_droop_mv] -32.0 1e-3
    check_near droop_good_imax [dict get $figures droop_error_imax_pct] [expr {100.0 * -0.032 / $dv2}] 1e-3
    check_near droop_good_handover [dict get $figures droop_error_handover_pct] [expr {100.0 * -0.032 / $handover_span}] 1e-3
    # CMP falls in 10 ns, so it passes half the supply 5 ns after the trip.
    check_near droop_good_trip_time [dict get $figures trip_time_us] 136.005 1e-3
    check_near droop_good_held_level [dict get $figures held_level_v] 1.604 1e-4
    check_near droop_good_span [dict get $figures droop_span_ms] [expr {1e3 * $span}] 1e-4
}

step "reading a droop of each sign"
foreach {name droop} {falling -0.0105 rising 0.0015} {
    write_droop_run $output/$name [list droop $droop]
    set figures [check_accepted droop_${name}_runs $output/$name]
    if {[dict exists $figures hold_droop_mv]} {
        check_near droop_${name}_droop [dict get $figures hold_droop_mv] [expr {1e3 * $droop}] 1e-3
        check_near droop_${name}_handover [dict get $figures droop_error_handover_pct] [expr {100.0 * $droop / $handover_span}] 1e-3
    }
}

step "refusing a trip at or after t_min and no trip"
write_droop_run $output/trip_inside [list trip_time [expr {$t_min - 1e-6}]]
check_accepted droop_trip_just_inside $output/trip_inside
write_droop_run $output/trip_past [list trip_time [expr {$t_min + 1e-6}]]
check_refusal droop_trip_just_past $output/trip_past "*not before t_min*"
write_droop_run $output/trip_late [list trip_time 5e-3]
check_refusal droop_trip_late $output/trip_late "*trips 5000* us after the release, not before t_min*"
write_droop_run $output/no_trip [list trip_time none]
check_refusal droop_no_trip $output/no_trip "*never trips*"
write_droop_run $output/tripped_early [list bumps {{comparator 1e-6 6e-6 0.0}}]
check_refusal droop_tripped_at_release $output/tripped_early "*at the release, not above half the supply*"

step "refusing a comparator that untrips and a row read early, with the higher bump in either order"
foreach {name bumps verdict} {
    cmp_inside {{comparator 10e-3 11e-3 0.80}} accepted
    cmp_past {{comparator 10e-3 11e-3 0.82}} refused
    cmp_high_first {{comparator 10e-3 11e-3 0.82} {comparator 20e-3 21e-3 0.40}} refused
    cmp_high_last {{comparator 10e-3 11e-3 0.40} {comparator 20e-3 21e-3 0.82}} refused
    sel_inside {{sel 10e-3 11e-3 0.80}} accepted
    sel_past {{sel 10e-3 11e-3 0.82}} refused
    sel_high_first {{sel 10e-3 11e-3 0.82} {sel 20e-3 21e-3 0.40}} refused
    sel_high_last {{sel 10e-3 11e-3 0.40} {sel 20e-3 21e-3 0.82}} refused
} {
    write_droop_run $output/$name [list bumps $bumps]
    if {$verdict eq "accepted"} {
        check_accepted droop_$name $output/$name
    } else {
        set signal [expr {[string match cmp* $name] ? "comparator output" : "SEL"}]
        check_refusal droop_$name $output/$name "*$signal rises to 0.82 V*"
    }
}

step "refusing a held level off Vmax"
write_droop_run $output/held_inside [list trip_step 0.0499]
check_accepted droop_held_just_inside $output/held_inside
write_droop_run $output/held_past [list trip_step 0.0501]
check_refusal droop_held_just_past $output/held_past "*from Vmax*"
write_droop_run $output/held_below [list trip_step -0.0501]
check_refusal droop_held_below $output/held_below "*from Vmax*"

step "refusing runs that end too early"
write_droop_run $output/trip_run_inside [list trip_end [expr {$t_reset + 10e-9 + $t_min + 1e-6}]]
check_accepted droop_trip_run_just_inside $output/trip_run_inside
write_droop_run $output/trip_run_past [list trip_end [expr {$t_reset + $t_min}]]
check_refusal droop_trip_run_short $output/trip_run_past "*the trip run ends*before t_min*"
write_droop_run $output/frame_short [list frame_end [expr {$t_read - $t_select - 1e-6}]]
check_refusal droop_frame_run_short $output/frame_short "*before the read*"

step "refusing missing, garbled and short inputs"
foreach file {setting.txt trip.txt droop.txt} {
    set name [file rootname $file]
    write_droop_run $output/no_$name
    file delete $output/no_$name/$file
    check_refusal droop_missing_$name $output/no_$name "*$file: no such readable file*"
}
write_droop_run $output/no_hold
edit_file $output/no_hold/droop.txt " hold " " held "
check_refusal droop_missing_column $output/no_hold "*no column hold*"
write_droop_run $output/no_trip_cmp
edit_file $output/no_trip_cmp/trip.txt " cmp " " comparator "
check_refusal droop_missing_trip_column $output/no_trip_cmp "*no column cmp*"
write_droop_run $output/garbled
set channel [open $output/garbled/droop.txt a]
puts $channel " 3.05e-02  0.358  1.2e-05  1.57O  1.6  1.62  0.0  1.62"
close $channel
check_refusal droop_garbled_value $output/garbled "*1.57O*"
write_droop_run $output/garbled_setting
edit_file $output/garbled_setting/setting.txt "t_min = 345e-6" "t_min = 345u"
check_refusal droop_garbled_setting $output/garbled_setting "*345u*"
write_droop_run $output/zero_select
edit_file $output/zero_select/setting.txt "t_select = 30e-6" "t_select = 0"
check_refusal droop_zero_select $output/zero_select "*t_select is 0*"
write_droop_run $output/early_read
edit_file $output/early_read/setting.txt "t_read = 30.454e-3" "t_read = 0.35e-3"
check_refusal droop_read_before_t_min $output/early_read "*does not follow t_min*"
check_refusal droop_no_folder $output/absent "*no such readable file*"
