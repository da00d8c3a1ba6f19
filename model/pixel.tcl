# Pixel model command

lappend auto_path [file dirname [file normalize [info script]]]
package require pixelmodel

set usage "usage: tclsh model/pixel.tcl --params FILE \[--ramp linear|log\]"

# Figures in the order they print
set order {
    well_e dark_charge_e read_noise_e dark_floor_e
    i_min_a i_low_a i_handover_a i_max_a i_photo_max_a t_min_s sigma_v2_v
    dr1_db dynamic_range_db handover_snr_db handover_snr_substitute_db handover_snr_half_hold_db
    budget_sum_db
    dark_saturated handover_below_floor negative_dark_current trip_outside_swing no_readable_range
}

proc stop {message} {
    puts stderr "pixel model: $message"
    exit 1
}

# Read the options
set options [dict create --ramp linear]
if {[llength $argv] % 2} {
    stop $usage
}
foreach {option value} $argv {
    if {$option ni {--params --ramp}} {
        stop "unknown option '$option'\n$usage"
    }
    dict set options $option $value
}
if {![dict exists $options --params]} {
    stop $usage
}

if {[catch {
    set parameters [pixelmodel::read_parameters [dict get $options --params]]
    set figures [pixelmodel::evaluate $parameters [dict get $options --ramp]]
} message]} {
    stop $message
}

foreach name $order {
    if {[dict exists $figures $name]} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
}
