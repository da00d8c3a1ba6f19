# Trip bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc stop {message} {
    puts stderr "trip post: [string map {\n { }} $message]"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    stop "SIGNOFF_DIR is not set"
}
if {[catch {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) trip.txt] {time pd vcomp cmp supply}]
    set supply [lindex [dict get $table supply] 0]
    if {$supply <= 0} {
        error "the supply starts at $supply V"
    }
    set trip_error [measure::trip_error [dict get $table time] [dict get $table pd] [dict get $table vcomp] \
        [dict get $table cmp] [expr {$supply / 2.0}]]
} message]} {
    stop $message
}

puts "trip_error_mv = [measure::figure [expr {1000.0 * $trip_error}]]"
