# Hold droop bench figures

source [file join [file dirname [file normalize [info script]]] frames.tcl]

namespace eval droop {
    variable trip_columns {pd cmp hold supply} ;# columns of the trip run beside time
    variable columns {pd cmp hold vts vcomp sel supply} ;# columns of the frame run beside time
    variable names {t_reset t_min t_int v_min dv2 t_read t_select} ;# settings that the bench prints, each positive

    # Take a held level past the tolerance as a pixel that did not hold Vmax, because the trip steps HOLD up
    # by only about 4 mV.
    variable held_tolerance 0.05 ;# largest distance of the held level from Vmax, V
}

# Check the bench's setting and return it as a dict
proc droop::setting {values} {
    variable names
    set setting [dict create]
    foreach name $names {
        dict set setting $name [measure::value $values $name]
        if {[dict get $setting $name] <= 0} {
            measure::fail "the setting's $name is [dict get $setting $name], not positive"
        }
    }
    dict with setting {}
    if {$t_read - $t_select <= $t_reset + $t_min} {
        measure::fail "the read's SEL edge at [expr {$t_read - $t_select}] s does not follow t_min after the release at [expr {$t_reset + $t_min}] s"
    }
    return $setting
}

# Greatest value of a column in a window
proc droop::highest {table name from to} {
    set times [dict get $table time]
    set values [dict get $table $name]
    set most [frames::at $table $name $from]
    for {set position [expr {[frames::index $times $from] + 1}]} {$position < [llength $times]} {incr position} {
        if {[lindex $times $position] > $to} {
            break
        }
        set most [expr {max($most, [lindex $values $position])}]
    }
    return [expr {max($most, [frames::at $table $name $to])}]
}

# Time of the trip after the release in the trip run, or the frame run's failure
# Look in the frame run only to name a later trip or none, because the trip run steps finely up to t_min and
# a little beyond.
proc droop::trip_time {trip frame setting} {
    dict with setting {}
    set half [measure::half_supply $trip]
    set release [expr {$t_reset + $frames::release_middle}]
    set end [lindex [dict get $trip time] end]
    if {$end < $release + $t_min} {
        measure::fail "the trip run ends at $end s, before t_min after the release at [expr {$release + $t_min}] s"
    }
    if {[frames::at $trip cmp $release] <= $half} {
        measure::fail "the comparator output is [frames::at $trip cmp $release] V at the release, not above half the supply $half V"
    }
    set time [frames::fall_time $trip cmp $half $release $end]
    if {$time eq ""} {
        set read [expr {$t_read - $t_select}]
        set time [frames::fall_time $frame cmp $half $release $read]
        if {$time eq ""} {
            measure::fail "the pixel never trips before the read at $read s"
        }
    }
    set trip_time [expr {$time - $release}]
    if {$trip_time >= $t_min} {
        measure::fail "the pixel trips [expr {$trip_time * 1e6}] us after the release, not before t_min = [expr {$t_min * 1e6}] us"
    }
    return $trip_time
}

# Figures of one run from its waveforms and setting
# Read HOLD at t_min after the release, where VTS leaves Vmax, and just before the read's SEL edge, because
# that edge's step on HOLD is no droop.
proc droop::figures {trip frame setting} {
    variable held_tolerance
    set trip_time [trip_time $trip $frame $setting]
    dict with setting {}
    set half [measure::half_supply $frame]
    set release [expr {$t_reset + $frames::release_middle}]
    set start [expr {$release + $t_min}]
    set read [expr {$t_read - $t_select - $frames::sample_lead}]
    if {[lindex [dict get $frame time] end] < $read} {
        measure::fail "the run ends at [lindex [dict get $frame time] end] s, before the read at $read s"
    }

    # Refuse a pixel that untrips or a row read early
    set highest_cmp [highest $frame cmp $start $read]
    if {$highest_cmp >= $half} {
        measure::fail "the comparator output rises to $highest_cmp V between t_min and the read, not below half the supply $half V, so HOLD followed VTS"
    }
    set highest_sel [highest $frame sel $release $read]
    if {$highest_sel >= $half} {
        measure::fail "SEL rises to $highest_sel V before the read, not below half the supply $half V"
    }

    # Read HOLD at t_min and at the read
    set held [frames::at $frame hold $start]
    set vmax [expr {$v_min + $dv2}]
    if {abs($held - $vmax) > $held_tolerance} {
        measure::fail "HOLD is $held V at t_min, more than $held_tolerance V from Vmax = $vmax V"
    }
    set droop [expr {[frames::at $frame hold $read] - $held}]
    set handover_span [expr {$dv2 * $t_min / $t_int}]
    list hold_droop_mv [expr {1e3 * $droop}] \
        droop_error_imax_pct [expr {100.0 * $droop / $dv2}] \
        droop_error_handover_pct [expr {100.0 * $droop / $handover_span}] \
        trip_time_us [expr {1e6 * $trip_time}] \
        held_level_v $held \
        droop_span_ms [expr {1e3 * ($read - $start)}]
}

measure::post droop {
    set setting [droop::setting [measure::read_values [file join $env(SIGNOFF_DIR) setting.txt]]]
    set trip [frames::waveforms [measure::run_table trip.txt {}] $droop::trip_columns]
    set frame [frames::waveforms [measure::run_table droop.txt {}] $droop::columns]
    droop::figures $trip $frame $setting
}
