# Integration bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] limits.tcl]

measure::post integration {
    # Read the row limits
    set inl_limit_pct [limits::bound $limits::pixel inl max]
    set range_v [limits::bound $limits::pixel swing min]

    # Read the transfer
    set table [measure::run_table integration.txt {charge pd_swing out1_cds freeze_step}]
    set charges [dict get $table charge]
    set swings [dict get $table pd_swing]
    set outputs [dict get $table out1_cds]
    set steps [dict get $table freeze_step]

    # Take the freeze's step at the least charge, because near the trip the comparator's input changes
    # PD's capacitance and the slope taken before the freeze no longer holds.
    list swing_v [measure::swing $charges $swings $outputs $inl_limit_pct] \
        inl_pct [measure::inl_over $charges $swings $outputs $range_v] \
        inl_endpoint_pct [measure::inl_endpoint_over $charges $swings $outputs $range_v] \
        freeze_step_mv [expr {1000.0 * [lindex $steps [lindex [lsort -real -indices $charges] 0]]}]
}
