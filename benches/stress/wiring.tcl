# Pair wiring balance

namespace eval wiring {
    variable pairs {npair_min npair_lvt npair_grid ppair_load ppair_odd}
    variable twins {gate {GA GB} drain {DA DB}}
    variable limit_pct 5 ;# % of the mean of the two halves
}

# Return the total extracted capacitance on each net of a subcircuit, in F
proc wiring::totals {text cell} {
    set totals [dict create]
    set inside 0
    set found 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp "^\\.subckt ${cell}( |\$)" $line]} {
            set inside 1
            set found 1
        } elseif {$inside && [regexp {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^[Cc]} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            lassign $fields name first second value
            if {[llength $fields] != 4 || ![string is double -strict $value] || $value < 0} {
                error "$cell line $number is no capacitor of two nets and a value in F: '$line'"
            }
            foreach net [list $first $second] {
                if {![dict exists $totals $net]} {
                    dict set totals $net 0.0
                }
                dict set totals $net [expr {[dict get $totals $net] + $value}]
            }
        }
    }
    if {!$found} {
        error "the netlist holds no subcircuit $cell"
    }
    return $totals
}

# Difference of the first half from the second, in % of their mean
proc wiring::difference {first second} {
    return [expr {200.0 * ($first - $second) / ($first + $second)}]
}

# Return the gate and drain differences of a pair, in %
proc wiring::balance {text cell} {
    variable twins
    set totals [totals $text $cell]
    set result [dict create]
    dict for {kind nets} $twins {
        foreach net $nets {
            if {![dict exists $totals $net] || [dict get $totals $net] <= 0} {
                error "$cell: the extraction gives no capacitance on $net"
            }
        }
        lassign $nets first second
        dict set result $kind [difference [dict get $totals $first] [dict get $totals $second]]
    }
    return $result
}

# Judge every pair from its extracted netlist, and return 1 when all are balanced
proc wiring::judge {folder cells} {
    variable limit_pct
    set failures 0
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        if {![file isfile $path]} {
            error "there is no extracted netlist $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set balance [balance $text $cell]
        set worst 0
        dict for {kind value} $balance {
            set worst [expr {max($worst, abs($value))}]
        }
        set verdict [expr {$worst <= $limit_pct ? "pass" : "FAIL"}]
        if {$verdict ne "pass"} {
            incr failures
        }
        puts [format "wiring: %s %s, gate %+.2f %%, drain %+.2f %%, limit %g %%" $verdict $cell \
            [dict get $balance gate] [dict get $balance drain] $limit_pct]
    }
    return [expr {$failures == 0}]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : "build/extracted"}]
    set cells [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : $wiring::pairs}]
    if {[catch {wiring::judge $folder $cells} balanced]} {
        puts "wiring: FAIL $balanced"
        exit 1
    }
    exit [expr {!$balanced}]
}
