# Reset bench measurement checks

source [file join [file dirname [info script]] lib.tcl]

set output [fresh_folder reset_post]

# Write a reset run whose PD sits at VRST plus the given error at the end of each reset
# PD falls to the clamp level between resets, and each reset brings it back.
proc write_reset_run {folder errors {clamp 0.05} {end_frames 2}} {
    file mkdir $folder
    set reset 4e-6
    set frame 504e-6
    set rail 1.47
    set channel [open [file join $folder setting.txt] w]
    puts $channel "t_reset = $reset\nt_frame = $frame\ni_overload = 5e-09"
    close $channel

    set rows {}
    for {set index 0} {$index < 3} {incr index} {
        set start [expr {$index * $frame}]
        set level [expr {$rail + [lindex $errors $index]}]
        lappend rows [list $start $level] [list [expr {$start + $reset}] $level] \
            [list [expr {$start + $reset + 50e-6}] $clamp] [list [expr {$start + $frame - 10e-9}] $clamp]
    }
    set last [expr {$end_frames * $frame + $reset + 1e-6}]
    lappend rows [list $last [expr {$rail + [lindex $errors 2]}]]
    set channel [open [file join $folder reset.txt] w]
    puts $channel " time pd reset_rail"
    foreach row [lsort -real -index 0 $rows] {
        lassign $row time value
        if {$time <= $last} {
            puts $channel [format " %.12e %.12e %.12e" $time $value $rail]
        }
    }
    close $channel
}

# Figures printed by the post script on a folder, or the failure
proc reset_figures {folder} {
    lassign [run_post reset $folder] status text errors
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

step "reading the reset error of each reset"
write_reset_run $output/good {-0.0003 0.0012 -0.0021}
set figures [reset_figures $output/good]
check reset_good_runs [dict exists $figures reset_error_mv] "figures $figures"
if {[dict exists $figures reset_error_mv]} {
    check_near reset_worst [dict get $figures reset_error_mv] 2.1 1e-3
    check_near reset_dark [dict get $figures reset_error_dark_mv] 1.2 1e-3
    check_near reset_lit [dict get $figures reset_error_lit_mv] -2.1 1e-3
    check_near reset_clamp [dict get $figures clamp_level_v] 0.05 1e-6
}

step "picking the worst error in either order and either sign"
foreach {name errors worst} {
    worst_first {0.0040 -0.0010 0.0005} 4.0
    worst_last {0.0002 -0.0010 -0.0049} 4.9
    worst_middle {-0.0001 -0.0051 0.0030} 5.1
} {
    write_reset_run $output/$name $errors
    set figures [reset_figures $output/$name]
    check reset_$name [expr {[dict exists $figures reset_error_mv] && [near [dict get $figures reset_error_mv] $worst 1e-3]}] \
        "figures $figures, worst $worst mV expected"
}

step "refusing runs that cannot be judged"
write_reset_run $output/short {0 0 0} 0.05 1
check reset_short_run_fails [string match "*before the end of the third reset*" [lindex [reset_figures $output/short] 1]] \
    [reset_figures $output/short]
file mkdir $output/no_setting
write_reset_run $output/no_setting {0 0 0}
file delete $output/no_setting/setting.txt
check reset_missing_setting_fails [string match "*setting.txt: no such readable file*" [lindex [reset_figures $output/no_setting] 1]] \
    [reset_figures $output/no_setting]
write_reset_run $output/garbled {0 0 0}
set channel [open $output/garbled/reset.txt a]
puts $channel " 1.2e-03 1.4O 1.47"
close $channel
check reset_garbled_fails [string match "*1.4O*" [lindex [reset_figures $output/garbled] 1]] [reset_figures $output/garbled]
write_reset_run $output/no_column {0 0 0}
set text [read_text $output/no_column/reset.txt]
set channel [open $output/no_column/reset.txt w]
puts -nonewline $channel [string map {reset_rail vrst} $text]
close $channel
check reset_missing_column_fails [string match "*no column reset_rail*" [lindex [reset_figures $output/no_column] 1]] \
    [reset_figures $output/no_column]
write_reset_run $output/zero_frame {0 0 0}
set channel [open $output/zero_frame/setting.txt w]
puts $channel "t_reset = 4e-06\nt_frame = 0\ni_overload = 5e-09"
close $channel
check reset_zero_frame_fails [string match "*t_frame is 0*" [lindex [reset_figures $output/zero_frame] 1]] \
    [reset_figures $output/zero_frame]
