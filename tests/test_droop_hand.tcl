# Droop bench against a DC and AC hand calculation

source [file join [file dirname [info script]] lib.tcl]
source benches/post/measure.tcl

# Point of the comparison, where the droop is largest
set temperature 85
set supply 1.62

# Tolerance of the hand droop and the hand trip time against the bench
set droop_tolerance 15%
set trip_tolerance 10%

# HOLD levels of the leakage table about Vmax, V
set above 0.01
set below 0.08
set level_step 0.0025

# Time steps of the droop integration
set integration_steps 3000

# Photocurrent of the bench, A
set photocurrent 100e-12

# Model head of the ff corner as signoff writes it, with low R and C
proc ff_head {title temperature supply} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set head "* $title at ff, $temperature C, $supply V\n"
    append head ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append head ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach file {continuous/parameters_fet_ff.spice continuous/parameters_res_low.spice continuous/parameters_cap_low.spice
        continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice
        continuous/models_resistors.spice continuous/models_capacitors.spice corners/ff.spice corners/ff/specialized_cells.spice
        rescap/res_low__cap_low.spice rescap/res_low__cap_low__lin.spice} {
        append head ".include [file join $kit $file]\n"
    }
    append head ".temp $temperature\n.param vdd=$supply\n"
    return $head
}

# Number that a run printed as name = value
proc printed {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "droop hand: no figure $name in the output"
    }
    return $value
}

# Leakage out of HOLD at a level, by linear interpolation in the table, or an empty string outside it
proc leakage_at {levels leakages level} {
    if {$level < [lindex $levels 0] || $level > [lindex $levels end]} {
        return ""
    }
    set position [lsearch -sorted -real -bisect $levels $level]
    if {$position == [llength $levels] - 1} {
        return [lindex $leakages end]
    }
    set low [lindex $levels $position]
    set high [lindex $levels $position+1]
    set first [lindex $leakages $position]
    set last [lindex $leakages $position+1]
    return [expr {$first + ($last - $first) * ($level - $low) / ($high - $low)}]
}

# Change of HOLD over the span from C dV/dt = -sense * leakage(V) by Runge-Kutta steps, V, and whether HOLD
# left the leakage table, where the integration stops
proc hand_droop {levels leakages capacitance span start {sense 1.0}} {
    global integration_steps
    set step [expr {$span / $integration_steps}]
    set level $start
    for {set index 0} {$index < $integration_steps} {incr index} {
        set slopes {}
        foreach weight {0.0 0.5 0.5 1.0} {
            set probe [expr {$level + $step * $weight * ([llength $slopes] ? [lindex $slopes end] : 0.0)}]
            set leakage [leakage_at $levels $leakages $probe]
            if {$leakage eq ""} {
                return [list [expr {$probe - $start}] 1]
            }
            lappend slopes [expr {-$sense * $leakage / $capacitance}]
        }
        lassign $slopes k1 k2 k3 k4
        set level [expr {$level + $step * ($k1 + 2 * $k2 + 2 * $k3 + $k4) / 6.0}]
    }
    return [list [expr {$level - $start}] 0]
}

set names {droop_bench_runs droop_pixel_tripped droop_hand_matches_bench droop_linear_hand_matches_bench
    droop_double_capacitance_falls_outside droop_swapped_leakage_falls_outside droop_span_from_release_falls_outside
    droop_trip_time_matches_hand droop_held_level_at_vmax droop_errors_follow_droop}
set cells [cell_blocks [lmap cell {column_bias comparator pixel} {file join build xschem $cell.spice}]]
set folder [fresh_folder droop_hand]

step "running the droop testbench at ff, $temperature C, $supply V"
if {![guarded $names {
    set bench [file join $folder bench]
    file mkdir $bench
    set deck "[ff_head "Hold droop testbench" $temperature $supply][join [dict values $cells] \n]\n[bench_body build/benches/droop.spice]\n.end"
    run_deck $bench $deck {trip.txt droop.txt setting.txt}
    lassign [run_post droop $bench] status text errors
    if {$status} {
        error "the post script failed with status $status: $errors"
    }
    set droop [expr {1e-3 * [printed $text hold_droop_mv]}]
    set held [printed $text held_level_v]
    set trip_time [expr {1e-6 * [printed $text trip_time_us]}]
    set values [measure::read_values [file join $bench setting.txt]]
    foreach name {t_reset t_min t_int v_min dv2 t_read t_select} {
        set $name [measure::value $values $name]
    }
    set v_max [expr {$v_min + $dv2}]
    set v_handover [expr {$v_min + $dv2 * $t_min / $t_int}]
    set span [expr {$t_read - $t_select - $t_reset - $t_min}]
    puts "note bench: droop [format %.4f [expr {1e3 * $droop}]] mV from [format %.4f $held] V over [format %.4f [expr {1e3 * $span}]] ms, trip [format %.2f [expr {1e6 * $trip_time}]] us"
}]} {
    exit 0
}
check droop_bench_runs 1

step "solving the tripped pixel at DC over the droop and taking C at HOLD and PD from AC currents"
if {![guarded [lrange $names 1 end] {
    set hand [file join $folder hand]
    file mkdir $hand
    set levels [format ".param v_max=%.9g v_handover=%.9g hold_top=%.9g hold_bottom=%.9g hold_step=%.9g\n" \
        $v_max $v_handover [expr {$v_max + $above}] [expr {$v_max - $below}] $level_step]
    set deck "[ff_head "Leakage and capacitance of HOLD" $temperature $supply]$levels[read_text tests/cases/droop/hold_leakage.sp]\n[join [dict values $cells] \n]\n.end"
    run_deck $hand $deck {tripped.txt capacitance.txt pd.txt leakage.txt}
    set tripped [printed [read_text [file join $hand tripped.txt]] tripped]
    set capacitance [printed [read_text [file join $hand capacitance.txt]] hold_capacitance]
    set pd [measure::read_values [file join $hand pd.txt]]
    set table [measure::read_table [file join $hand leakage.txt] {hold leakage}]
    set pairs [lsort -real -index 0 [lmap level [dict get $table hold] leakage [dict get $table leakage] {list $level $leakage}]]
    set levels [lmap pair $pairs {lindex $pair 0}]
    set leakages [lmap pair $pairs {lindex $pair 1}]
    if {$capacitance <= 0} {
        error "C at HOLD comes out at $capacitance F"
    }
}]} {
    exit 0
}
check droop_pixel_tripped [expr {$tripped < $supply / 2}] "CMP is $tripped V with PD held below VCOMP"

step "comparing the droop with the hand figures"
set at_vmax [leakage_at $levels $leakages $v_max]
set at_held [leakage_at $levels $leakages $held]
set at_read [leakage_at $levels $leakages [expr {$held + $droop}]]
set linear [expr {-$at_vmax * $span / $capacitance}]
lassign [hand_droop $levels $leakages $capacitance $span $held] integrated left
if {$left} {
    check droop_hand_matches_bench 0 "HOLD leaves the leakage table [format %.4f [expr {1e3 * $integrated}]] mV from the held level"
    exit 0
}
puts "note C at HOLD [format %.2f [expr {1e15 * $capacitance}]] fF"
puts "note leakage out of HOLD [format %.4f [expr {1e12 * $at_vmax}]] pA at Vmax, [format %.4f [expr {1e12 * $at_held}]] pA at the held level and [format %.4f [expr {1e12 * $at_read}]] pA at the read level"
puts "note droop: bench [format %.4f [expr {1e3 * $droop}]] mV, integrated hand [format %.4f [expr {1e3 * $integrated}]] mV, i_leak(Vmax) * span / C [format %.4f [expr {1e3 * $linear}]] mV"
check_near droop_hand_matches_bench $droop $integrated $droop_tolerance

# The leakage falls as HOLD droops, so a constant current overstates the droop
set change [expr {100.0 * ($at_read - $at_held) / $at_held}]
check_known droop_linear_hand_matches_bench [near $droop $linear $droop_tolerance] \
    "i_leak(Vmax) * span / C gives [format %.2f [expr {1e3 * $linear}]] mV against [format %.2f [expr {1e3 * $droop}]] mV, because the leakage out of HOLD changes by [format %.1f $change] % over the droop at $supply V"

step "checking planted errors of the hand figure"
lassign [hand_droop $levels $leakages [expr {2 * $capacitance}] $span $held] doubled
check droop_double_capacitance_falls_outside [expr {![near $droop $doubled $droop_tolerance]}] \
    "C doubled gives [format %.3f [expr {1e3 * $doubled}]] mV against [format %.3f [expr {1e3 * $droop}]] mV"
# The swapped leakage raises HOLD past the top of the table, where the integration stops.
lassign [hand_droop $levels $leakages $capacitance $span $held -1.0] swapped
check droop_swapped_leakage_falls_outside [expr {![near $droop $swapped $droop_tolerance]}] \
    "the swapped leakage gives [format %.3f [expr {1e3 * $swapped}]] mV against [format %.3f [expr {1e3 * $droop}]] mV"
lassign [hand_droop $levels $leakages $capacitance [expr {$span + $t_min}] $held] from_release
puts "note planted: C doubled [format %.3f [expr {1e3 * $doubled}]] mV, leakage swapped [format %.3f [expr {1e3 * $swapped}]] mV, span from the release [format %.3f [expr {1e3 * $from_release}]] mV"
check_known droop_span_from_release_falls_outside [expr {![near $droop $from_release $droop_tolerance]}] \
    "the span from the release is [format %.1f [expr {100.0 * $t_min / $span}]] % longer and gives [format %.3f [expr {1e3 * $from_release}]] mV against [format %.3f [expr {1e3 * $droop}]] mV, inside the $droop_tolerance tolerance"

step "comparing the trip time, the held level and the error figures with hand figures"
# The trip time is the charge of C_pd from the release level to VCOMP over the photocurrent, by Simpson's rule
# over C_pd at VRST, at VCOMP + 20 mV and halfway. The release step and the dark current are left out.
set charge [expr {([measure::value $pd pd_reset_level] - [measure::value $pd pd_threshold_level] + 0.02)
    * ([measure::value $pd pd_reset_capacitance] + 4 * [measure::value $pd pd_middle_capacitance] + [measure::value $pd pd_threshold_capacitance]) / 6.0}]
set trip_hand [expr {$charge / $photocurrent}]
puts "note trip time: bench [format %.2f [expr {1e6 * $trip_time}]] us, hand [format %.2f [expr {1e6 * $trip_hand}]] us"
check_near droop_trip_time_matches_hand $trip_time $trip_hand $trip_tolerance
check_near droop_held_level_at_vmax $held $v_max 0.01
lassign [run_post droop $bench] status text errors
set imax [printed $text droop_error_imax_pct]
set handover [printed $text droop_error_handover_pct]
check droop_errors_follow_droop [expr {[near $imax [expr {100.0 * $droop / $dv2}] 1e-3]
    && [near $handover [expr {100.0 * $droop / ($dv2 * $t_min / $t_int)}] 0.05]}] \
    "imax $imax %, handover $handover % from a droop of $droop V"
