# Photocurrent bench against hand figures

source [file join [file dirname [info script]] lib.tcl]
source benches/post/readout.tcl

# Tolerance of the PD drop, as a fraction of the hand figure
# The hand drop takes C_pd from the cpd bench's window 20 mV to 120 mV below VRST, where the drops
# lie, but at 0.5 nA instead of at tens of fA, which leaves a few percent between them. C_pd at
# the trip is several percent larger than at reset, and a planted check below shows that a hand
# drop with it falls outside. It also guards a factor of 2 in C_pd, and leaving out i_d or swapping its sign
# where i_d is a tenth or more of the photocurrent.
set drop_tolerance 0.05

# Tolerance of the trip time, as a fraction of the hand figure
# The hand figure takes the params bench's well at 0.5 nA, where the comparator's delay adds a
# little charge. It guards a factor of 2 in q_ef and a well counted in other units than coulombs.
# At 1 pA and above, i_d is under a hundredth of the current at tt, 27 C, so its sign is guarded
# by the drop's tolerance only.
set trip_tolerance 0.03

# Least photocurrent of a compared PD drop, and the span of the compared trips, A
# Below 20 fA the dark current at tt, 27 C is a fifth or more of the current, so the drop
# would check i_d more than the photocurrent.
set least_drop_current 20e-15
set least_trip_current 1e-12
set most_trip_current 20e-12

# Least number of points of each kind that the comparison needs
set least_points 2

set charge 1.602176634e-19
set cell_names {column_bias comparator pixel tile2x2}
set bench build/benches/photocurrent.spice
set start [clock milliseconds]

proc fail_hand {message} {
    error "photocurrent hand: $message"
}

# Number that a run printed as name = value
proc printed_number {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]} {
        fail_hand "the run printed no $name"
    }
    if {![measure::is_number $value]} {
        fail_hand "the run printed '$value' for $name, not a number"
    }
    return [expr {double($value)}]
}



# Deck of the photocurrent bench at tt, 27 C, 1.62 V on the cells written into the folder
# ngspice keeps the first .subckt of a name and ignores the rest, so the bench's own copies are left out.
proc photocurrent_deck {folder blocks body} {
    set cells [file join $folder cells.spice]
    set channel [open $cells w]
    puts $channel "* Cells of the photocurrent deck\n[join [dict values $blocks] \n]"
    close $channel
    return [deck_at_tt "Photocurrent testbench" ".include $cells\n$body\n.end" 1.62]
}

# Rows of a transfer.txt as dicts, with "-" where a figure does not apply
proc transfer_points {path} {
    set needed {pixel frame photocurrent_a tripped reset_level_v pd_drop_v trip_time_s}
    if {![file isfile $path]} {
        fail_hand "$path: no such file"
    }
    set lines [split [string trimright [read_text $path] \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $needed {
        if {$name ni $header} {
            fail_hand "$path: no column $name in the header '[join $header]'"
        }
    }
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $header]} {
            fail_hand "$path line $number: [llength $row] fields under [llength $header] names"
        }
        set point [dict create]
        foreach name $header value $row {
            if {$name ni {pixel output tripped} && $value ne "-" && ![measure::is_number $value]} {
                fail_hand "$path line $number: '$value' in column $name is neither a number nor -"
            }
            dict set point $name $value
        }
        if {[dict get $point tripped] ni {0 1}} {
            fail_hand "$path line $number: tripped is '[dict get $point tripped]', not 0 or 1"
        }
        if {![measure::is_number [dict get $point photocurrent_a]]} {
            fail_hand "$path line $number: no photocurrent"
        }
        lappend points $point
    }
    if {[llength $points] == 0} {
        fail_hand "$path: no points"
    }
    return $points
}

# Untripped points at or above the least drop current and tripped points in the trip span
proc compared_points {points} {
    global least_drop_current least_trip_current most_trip_current
    set drops {}
    set trips {}
    foreach point $points {
        set current [dict get $point photocurrent_a]
        set tripped [dict get $point tripped]
        if {!$tripped && $current >= $least_drop_current} {
            if {![measure::is_number [dict get $point pd_drop_v]]} {
                fail_hand "pixel [dict get $point pixel] frame [dict get $point frame] did not trip but has no pd_drop_v"
            }
            lappend drops $point
        }
        if {$current >= $least_trip_current && $current <= $most_trip_current} {
            if {!$tripped || ![measure::is_number [dict get $point trip_time_s]]} {
                fail_hand "pixel [dict get $point pixel] frame [dict get $point frame] at $current A did not trip"
            }
            lappend trips $point
        }
    }
    return [list $drops $trips]
}

# Bench figure over the hand figure, less 1
proc agreement {measured hand} {
    if {![measure::is_number $measured] || ![measure::is_number $hand] || $hand <= 0} {
        fail_hand "no agreement of $measured with the hand figure $hand"
    }
    return [expr {$measured / $hand - 1.0}]
}

proc inside {measured hand tolerance} {
    return [expr {abs([agreement $measured $hand]) <= $tolerance}]
}

proc drop_hand {current dark capacitance t_int} {
    return [expr {($current + $dark) * $t_int / $capacitance}]
}

proc trip_hand {well current dark} {
    return [expr {$well / ($current + $dark)}]
}

proc agreement_text {measured hand unit} {
    format "bench %.5g %s, hand %.5g %s, %+.2f %%" $measured $unit $hand $unit [expr {100 * [agreement $measured $hand]}]
}

step "running the params testbench at tt, 27 C, 1.62 V"
set params build/benches/params.spice
if {![file isfile $params]} {
    check photocurrent_hand_params_ran 0 "no $params, run make"
    exit
}
lassign [run_params_at_tt photocurrent_hand_params $params] params_folder status simulated
check photocurrent_hand_params_ran [expr {$status == 0 && [file isfile [file join $params_folder well.txt]]}] \
    "ngspice status $status, [string range $simulated end-300 end]"
set env(SIGNOFF_TEMP) 27
if {![guarded photocurrent_hand_params_measured {set figures [readout::figures $params_folder]}]} {
    exit
}
check photocurrent_hand_params_measured 1
set params_cpd [dict get $figures c_pd]
set dark [dict get $figures dark_current]
set well_e [dict get $figures well_e]
set well [expr {$well_e * $charge}]
puts "note params: C_pd [format %.3f [expr {1e15 * $params_cpd}]] fF, i_d [format %.4g [expr {1e15 * $dark}]] fA,\
    well [format %.0f $well_e] e = [format %.4f [expr {1e15 * $well}]] fC"

step "running the cpd testbench at tt, 27 C, 1.62 V"
set cpd_folder [fresh_folder photocurrent_hand_cpd]
if {![guarded photocurrent_hand_cpd_ran {
    set cpd_body [join [lrange [split [read_text build/benches/cpd.spice] \n] 1 end] \n]
    lassign [run_kit_deck $cpd_folder [deck_at_tt "Cpd testbench" $cpd_body 1.62]] status cpd_output
    if {$status} {
        fail_hand "ngspice status $status on the cpd deck: [string range $cpd_output end-300 end]"
    }
    set cpd_reset [expr {1e-15 * [printed_number $cpd_output cpd_reset_ff]}]
    set cpd_trip [expr {1e-15 * [printed_number $cpd_output cpd_trip_ff]}]
}]} {
    exit
}
check photocurrent_hand_cpd_ran 1
puts "note cpd: C_pd [format %.3f [expr {1e15 * $cpd_reset}]] fF at reset, [format %.3f [expr {1e15 * $cpd_trip}]] fF at the trip"

step "running the photocurrent testbench at tt, 27 C, 1.62 V"
set folder [fresh_folder photocurrent_hand]
set bench_start [clock milliseconds]
if {![guarded photocurrent_hand_bench_ran {
    set blocks [cell_blocks [lmap cell $cell_names {file join build xschem $cell.spice}]]
    set deck [photocurrent_deck $folder $blocks [bench_body $bench]]
    run_deck $folder $deck {photocurrent.txt setting.txt}
}]} {
    exit
}
check photocurrent_hand_bench_ran 1
puts "note the photocurrent run took [format %.1f [expr {([clock milliseconds] - $bench_start) / 1000.0}]] s"
lassign [run_post photocurrent $folder 27] status text errors
check photocurrent_hand_post_ran [expr {$status == 0 && $errors eq ""}] "status $status, errors '$errors'"
if {![guarded {photocurrent_hand_points} {
    set t_int [measure::value [measure::read_values [file join $folder setting.txt]] t_int]
    lassign [compared_points [transfer_points [file join $folder transfer.txt]]] drops trips
    if {[llength $drops] < $least_points || [llength $trips] < $least_points} {
        fail_hand "[llength $drops] PD drops and [llength $trips] trips to compare, at least $least_points of each needed"
    }
}]} {
    exit
}
check photocurrent_hand_points 1

# Take C_pd at reset from the cpd bench, because the drops lie tens to hundreds of mV below the reset level.
step "comparing the PD drops with (iph + i_d) t_int / C_pd"
foreach point $drops {
    set current [dict get $point photocurrent_a]
    set name drop_[format %g [expr {1e15 * $current}]]fa_against_hand
    set measured [dict get $point pd_drop_v]
    set hand [drop_hand $current $dark $cpd_reset $t_int]
    puts "note PD drop of pixel [dict get $point pixel] frame [dict get $point frame] at [format %g [expr {1e15 * $current}]] fA:\
        [agreement_text $measured $hand V]"
    check $name [inside $measured $hand $drop_tolerance] [agreement_text $measured $hand V]
}
puts "note C_pd of the params bench [format %.3f [expr {1e15 * $params_cpd}]] fF against the cpd bench's\
    [format %.3f [expr {1e15 * $cpd_reset}]] fF: [format %+.2f [expr {100 * [agreement $params_cpd $cpd_reset]}]] %"

step "comparing the trip times with q_ef / (iph + i_d)"
foreach point $trips {
    set current [dict get $point photocurrent_a]
    set name trip_[format %g [expr {1e12 * $current}]]pa_against_hand
    set measured [dict get $point trip_time_s]
    set hand [trip_hand $well $current $dark]
    puts "note trip of pixel [dict get $point pixel] frame [dict get $point frame] at [format %g [expr {1e12 * $current}]] pA:\
        [agreement_text $measured $hand s]"
    check $name [inside $measured $hand $trip_tolerance] [agreement_text $measured $hand s]
}

step "planting wrong hand figures"
set smallest [lindex [lsort -real -index 1 [lmap point $drops {list $point [dict get $point photocurrent_a]}]] 0 0]
set smallest_current [dict get $smallest photocurrent_a]
set smallest_drop [dict get $smallest pd_drop_v]
set doubled_outside 1
foreach point $drops {
    set hand [drop_hand [dict get $point photocurrent_a] $dark [expr {2 * $cpd_reset}] $t_int]
    puts "note PD drop at [format %g [expr {1e15 * [dict get $point photocurrent_a]}]] fA with C_pd doubled: [agreement_text [dict get $point pd_drop_v] $hand V]"
    set doubled_outside [expr {$doubled_outside && ![inside [dict get $point pd_drop_v] $hand $drop_tolerance]}]
}
check planted_cpd_doubled_caught $doubled_outside "a drop agreed with C_pd doubled"
set share [expr {$dark / ($smallest_current + $dark)}]
puts "note i_d is [format %.1f [expr {100 * $share}]] % of the current at [format %g [expr {1e15 * $smallest_current}]] fA"
foreach {name hand text} [list \
        planted_dark_left_out_caught [drop_hand $smallest_current 0.0 $cpd_reset $t_int] "iph alone" \
        planted_dark_sign_swapped_caught [drop_hand $smallest_current [expr {-$dark}] $cpd_reset $t_int] "i_d's sign swapped" \
        planted_cpd_at_trip_caught [drop_hand $smallest_current $dark $cpd_trip $t_int] "C_pd at the trip"] {
    puts "note PD drop at [format %g [expr {1e15 * $smallest_current}]] fA with $text: [agreement_text $smallest_drop $hand V]"
    check $name [expr {![inside $smallest_drop $hand $drop_tolerance]}] [agreement_text $smallest_drop $hand V]
}
set halved_outside 1
foreach point $trips {
    set hand [trip_hand [expr {$well / 2}] [dict get $point photocurrent_a] $dark]
    puts "note trip at [format %g [expr {1e12 * [dict get $point photocurrent_a]}]] pA with q_ef halved: [agreement_text [dict get $point trip_time_s] $hand s]"
    set halved_outside [expr {$halved_outside && ![inside [dict get $point trip_time_s] $hand $trip_tolerance]}]
}
check planted_well_halved_caught $halved_outside "a trip agreed with q_ef halved"

step "checking the tolerances just past each edge"
foreach {kind tolerance} [list drop $drop_tolerance trip $trip_tolerance] {
    foreach {name offset expected} {above_inside -1e-4 1 above_outside 1e-4 0 below_inside -1e-4 1 below_outside 1e-4 0} {
        set sign [expr {[string match above* $name] ? 1 : -1}]
        set measured [expr {1e-3 * (1 + $sign * ($tolerance + $offset))}]
        check inside_${kind}_$name [expr {[inside $measured 1e-3 $tolerance] == $expected}] "inside $measured 1e-3 $tolerance"
    }
}
check_refused agreement_refuses_zero_hand {agreement 1e-3 0.0} "photocurrent hand: *"
check_refused agreement_refuses_garbled {agreement 1e-3x 1e-3} "photocurrent hand: *"

step "choosing the compared points"
set made [list \
    [dict create pixel 10 frame 0 photocurrent_a 19.99e-15 tripped 0 pd_drop_v 0.03 trip_time_s -] \
    [dict create pixel 10 frame 1 photocurrent_a 20e-15 tripped 0 pd_drop_v 0.03 trip_time_s -] \
    [dict create pixel 10 frame 2 photocurrent_a 500e-15 tripped 1 pd_drop_v - trip_time_s 0.03] \
    [dict create pixel 11 frame 0 photocurrent_a 1e-12 tripped 1 pd_drop_v - trip_time_s 0.014] \
    [dict create pixel 11 frame 1 photocurrent_a 20e-12 tripped 1 pd_drop_v - trip_time_s 7e-4] \
    [dict create pixel 11 frame 2 photocurrent_a 20.01e-12 tripped 1 pd_drop_v - trip_time_s 7e-4]]
lassign [compared_points $made] made_drops made_trips
set chosen [lmap point $made_drops {format %s:%s [dict get $point pixel] [dict get $point frame]}]
check compared_drops_from_least [expr {$chosen eq {10:1}}] "drops $chosen"
set chosen [lmap point $made_trips {format %s:%s [dict get $point pixel] [dict get $point frame]}]
check compared_trips_in_span [expr {$chosen eq {11:0 11:1}}] "trips $chosen"
check_refused compared_refuses_untripped_in_span \
    {compared_points [list [dict create pixel 11 frame 0 photocurrent_a 1e-12 tripped 0 pd_drop_v 0.5 trip_time_s -]]} \
    "photocurrent hand: *did not trip*"
check_refused compared_refuses_drop_without_figure \
    {compared_points [list [dict create pixel 10 frame 0 photocurrent_a 20e-15 tripped 0 pd_drop_v - trip_time_s -]]} \
    "photocurrent hand: *no pd_drop_v*"

step "refusing missing and garbled inputs"
set cases [file join $folder cases]
file mkdir $cases
set transfer [read_text [file join $folder transfer.txt]]
set lines [split [string trimright $transfer \n] \n]
foreach {name text pattern} [list \
        short_row [join [list [lindex $lines 0] [join [lrange [lindex $lines 1] 0 end-1]]] \n] "*fields under*" \
        garbled_number [join [list [lindex $lines 0] [regsub {^(\S+ \S+) \S+} [lindex $lines 1] {\1 1e-15x}]] \n] "*neither a number nor -*" \
        garbled_tripped [join [list [lindex $lines 0] [regsub {^(\S+ \S+ \S+ \S+) \S+} [lindex $lines 1] {\1 yes}]] \n] "*not 0 or 1*" \
        no_column [join [list [string map {pd_drop_v pd_fall_v} [lindex $lines 0]] [lindex $lines 1]] \n] "*no column pd_drop_v*" \
        header_only [lindex $lines 0] "*no points*"] {
    set path [file join $cases $name.txt]
    set channel [open $path w]
    puts $channel $text
    close $channel
    check_refused transfer_refuses_$name {transfer_points $path} "photocurrent hand: $pattern"
}
check_refused transfer_refuses_missing {transfer_points [file join $cases nokit.txt]} "photocurrent hand: *no such file"
check_refused printed_refuses_missing {printed_number "cpd_trip_ff = 26.0" cpd_reset_ff} "photocurrent hand: *printed no cpd_reset_ff"
check_refused printed_refuses_garbled {printed_number "cpd_reset_ff = 24.5fF" cpd_reset_ff} "photocurrent hand: *not a number"
check_refused cells_refuse_missing_netlist {cell_blocks [list nokit/pixel.spice]} "netlist: no nokit/pixel.spice*"
set unlike [file join $cases unlike.spice]
set channel [open $unlike w]
puts $channel [string map {W=0.42 W=0.84} [read_text build/xschem/pixel.spice]]
close $channel
check_refused cells_refuse_unlike_copies {cell_blocks [list build/xschem/pixel.spice $unlike]} "netlist: *differs*"
check_refused bench_refuses_missing {bench_body nokit/photocurrent.spice} "netlist: no nokit/photocurrent.spice*"
set failing [file join $folder failing]
file mkdir $failing
set failing_deck [string map [list "$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" "$env(PDK_ROOT)/nokit/sky130.lib.spice"] $deck]
check_refused run_refuses_failing_deck {run_deck $failing $failing_deck {photocurrent.txt}} "ngspice status *"

puts "note the test ran in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
