# Reset bench figures

source [file join [file dirname [file normalize [info script]]] frames.tcl]

# PD against VRST at the end of each reset of pixel 00, V
# The first reset starts from the operating point, the second follows the clamp with the light off
# and the third follows it with the light on.
proc reset_errors {table setting} {
    set errors {}
    foreach frame {0 1 2} {
        set time [expr {$frame * [dict get $setting t_frame] + [dict get $setting t_reset] - $frames::release_middle}]
        lappend errors [expr {[frames::at $table pd $time] - [frames::at $table reset_rail $time]}]
    }
    return $errors
}

measure::post reset {
    set values [measure::read_values [file join $env(SIGNOFF_DIR) setting.txt]]
    set setting [dict create]
    foreach name {t_reset t_frame i_overload} {
        dict set setting $name [measure::value $values $name]
        if {[dict get $setting $name] <= 0} {
            measure::fail "the setting's $name is [dict get $setting $name], not positive"
        }
    }
    set table [frames::waveforms [measure::run_table reset.txt {}] {pd reset_rail}]
    set end [expr {2 * [dict get $setting t_frame] + [dict get $setting t_reset]}]
    if {[lindex [dict get $table time] end] < $end} {
        measure::fail "the run ends at [lindex [dict get $table time] end] s, before the end of the third reset at $end s"
    }
    lassign [reset_errors $table $setting] first dark lit
    set worst 0.0
    foreach error [list $first $dark $lit] {
        set worst [expr {max($worst, abs($error))}]
    }
    set clamp [frames::minimum $table pd [dict get $setting t_reset] [dict get $setting t_frame]]
    list reset_error_mv [expr {1000.0 * $worst}] \
        reset_error_dark_mv [expr {1000.0 * $dark}] \
        reset_error_lit_mv [expr {1000.0 * $lit}] \
        clamp_level_v $clamp
}
