# Integration bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Limits of the row's figures
set inl_limit_pct 2
set range_v 0.5

proc stop {message} {
    puts stderr "integration post: [string map {\n { }} $message]"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    stop "SIGNOFF_DIR is not set"
}
if {[catch {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) integration.txt] {charge pd_swing out1_cds}]
    set charges [dict get $table charge]
    set swings [dict get $table pd_swing]
    set outputs [dict get $table out1_cds]
    set swing [measure::swing $charges $swings $outputs $inl_limit_pct]
    set inl [measure::inl_over $charges $swings $outputs $range_v]
} message]} {
    stop $message
}

puts "swing_v = [measure::figure $swing]"
puts "inl_pct = [measure::figure $inl]"
