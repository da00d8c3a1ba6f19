# Comparator bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc stop {message} {
    puts stderr "comparator post: [string map {\n { }} $message]"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    stop "SIGNOFF_DIR is not set"
}
if {[catch {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) comparator.txt] {vin vcomp cmp supply}]
    set supply [lindex [dict get $table supply] 0]
    if {$supply <= 0} {
        error "the supply starts at $supply V"
    }
    set offset [measure::offset [dict get $table vin] [dict get $table vcomp] [dict get $table cmp] \
        [expr {$supply / 2.0}]]
} message]} {
    stop $message
}

puts "offset_mv = [measure::figure [expr {1000.0 * $offset}]]"
