# Handover bench figures

source [file join [file dirname [file normalize [info script]]] readback.tcl]

measure::post handover {
    set values [measure::read_values [file join $env(SIGNOFF_DIR) setting.txt]]
    set setting [readback::setting $values]
    set calibration [readback::calibration [measure::run_table calibration.txt {}] $setting]
    set sweep [readback::sweep [measure::run_table sweep.txt {}] $setting]
    set table [measure::run_table frames.txt {}]
    set points [readback::points $table $setting $calibration $sweep]

    # Write the point table
    set channel [open [file join $env(SIGNOFF_DIR) points.txt] w]
    puts $channel [readback::point_table $points]
    close $channel

    set handover [readback::find $points 1 1]
    set below [readback::find $points 0.95 1]
    set figures [list \
        out2_transfer_error_pct [readback::transfer_error $points] \
        out2_error_1x_pct [readback::figure $handover error_out2] \
        out2_error_1p2x_pct [readback::figure [readback::find $points 1.2 1] error_out2] \
        out2_error_2x_pct [readback::figure [readback::find $points 2 1] error_out2] \
        held_error_1x_uv [expr {1e6 * [dict get $handover held_error]}] \
        handover_current_fa [expr {1e15 * [dict get $handover photocurrent]}] \
        well_fc [expr {1e15 * [dict get $calibration 01 well]}] \
        dark_current_fa [expr {1e15 * [dict get $setting dark_current]}] \
        source_bias_na [expr {1e9 * [measure::value $values source_bias]}] \
        hold_bias_na [expr {1e9 * [measure::value $values hold_bias]}]]

    # Print the low reference of pixel 00 for its drift with temperature
    set references [readback::references [frames::waveforms $table {vts out2_0}] $setting 00 0]
    lassign [lindex $references 0] low_level low_output
    lassign [lindex $references 1] middle_level middle_output
    lappend figures reference_low_out2_v $low_output \
        reference_gain [expr {($middle_output - $low_output) / ($middle_level - $low_level)}]

    # Print the handover step
    # Print it only where OUT1 reads the point below the handover, because a pixel that saturates in the dark,
    # as at 85 C, reads nothing on OUT1.
    if {[dict exists $below error_out1]} {
        lappend figures handover_step_pct [readback::handover_step $points] \
            out1_error_0p95x_pct [dict get $below error_out1]
    }

    # Print the second frame's points where the run holds it
    if {[dict get $setting frames] == 2} {
        lappend figures \
            untrip_error_uv [expr {1e6 * [readback::untrip_error $points]}] \
            out2_error_3x_pct [readback::figure [readback::find $points 3 1 1] error_out2] \
            out1_error_0p5x_pct [readback::figure [readback::find $points 0.5 1 1] error_out1] \
            freeze_pd_step_mv [expr {1000.0 * [readback::freeze_step [frames::waveforms $table {pd00}] $setting 00 1]}]
    }
    set figures
}
