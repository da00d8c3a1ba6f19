# Photocurrent bench figures

source [file join [file dirname [file normalize [info script]]] frames.tcl]

measure::post photocurrent {
    set setting [frames::setting [measure::read_values [file join $env(SIGNOFF_DIR) setting.txt]]]
    set table [measure::run_table photocurrent.txt {}]
    set result [frames::measure $table $setting]
    dict with result {}
    dict with calibration {}

    # Write the point table
    set channel [open [file join $env(SIGNOFF_DIR) transfer.txt] w]
    puts $channel [frames::point_table $points]
    close $channel

    set figures [list \
        reset_error_mv [expr {1000.0 * $reset_error}] \
        lag_e [expr {max(abs($lag_bright), abs($lag_overload))}] \
        lag_bright_e $lag_bright \
        lag_overload_e $lag_overload \
        hold_read_shift_mv [expr {1000.0 * $hold_shift}] \
        pd_min_v $pd_min \
        clamp_current_na [expr {1e9 * $clamp_current}] \
        overload_ratio $overload_ratio \
        cpd_ff [expr {1e15 * $capacitance}] \
        dark_current_fa [expr {1e15 * $dark_current}] \
        well_fc [expr {1e15 * $well}] \
        imax_pa [expr {1e12 * $imax}]]

    # Print the worst agreements where points hold them
    set untripped 0
    set drooped 0
    foreach point $points {
        incr untripped [expr {![dict get $point tripped]}]
        incr drooped [expr {[dict get $point output] eq "drooped"}]
    }
    lappend figures untripped_points $untripped drooped_points $drooped
    foreach {name key hand least} {pd_drop_error_pct pd_drop pd_drop_hand 0.01 trip_time_error_pct trip_time trip_time_hand 0} {
        set worst [frames::worst_ratio $points $key $hand $least]
        if {$worst ne ""} {
            lappend figures $name $worst
        }
    }
    foreach output {out1 out2} {
        set worst [frames::worst_readback $points $dark_current $imax $output]
        if {$worst ne ""} {
            lappend figures readback_${output}_error_pct $worst
        }
    }
    set figures
}
