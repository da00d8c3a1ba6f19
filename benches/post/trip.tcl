# Trip bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::post trip {
    set table [measure::run_table trip.txt {time pd vcomp cmp supply}]
    set trip_error [measure::trip_error [dict get $table time] [dict get $table pd] [dict get $table vcomp] \
        [dict get $table cmp] [measure::half_supply $table]]
    list trip_error_mv [expr {1000.0 * $trip_error}]
}
