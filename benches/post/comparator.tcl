# Comparator bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::post comparator {
    set table [measure::run_table comparator.txt {vin vcomp cmp supply}]
    set offset [measure::offset [dict get $table vin] [dict get $table vcomp] [dict get $table cmp] \
        [measure::half_supply $table]]
    list offset_mv [expr {1000.0 * $offset}]
}
