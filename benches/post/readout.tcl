# Pixel readout parameters

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval readout {
    variable charge 1.602176634e-19
    variable boltzmann 1.380649e-23
    variable pi 3.14159265358979

    # Window of the photodiode capacitance below the reset rail, V, as the cpd testbench takes it
    variable cpd_upper 0.02
    variable cpd_lower 0.12

    # Diode pw2nd_05v5 of the kit: js A/um2, jsw A/um, n and ns, eg eV, xti, tref C
    # The model sets no ns, so the sidewall takes ngspice's default of 1.
    variable diode {js 2.75e-15 jsw 6e-16 n 1.2928 ns 1.0 eg 1.05 xti 2 tref 30}
}

# Temperature of the run, C
proc readout::temperature {} {
    global env
    if {![info exists env(SIGNOFF_TEMP)] || ![measure::is_number $env(SIGNOFF_TEMP)]} {
        measure::fail "SIGNOFF_TEMP is not set to a number"
    }
    return [expr {double($env(SIGNOFF_TEMP))}]
}

# Area and perimeter of every photodiode in the run's netlist, um2 and um
proc readout::diodes {path} {
    if {![file isfile $path]} {
        measure::fail "$path: no such netlist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![regexp -nocase {^\s*x\S*\s.*\msky130_fd_pr__diode_pw2nd_05v5\M(.*)$} $line -> rest]} {
            continue
        }
        if {![regexp -nocase {\marea\s*=\s*(\S+)} $rest -> area] || ![regexp -nocase {\mperim\s*=\s*(\S+)} $rest -> perimeter]} {
            measure::fail "$path: a photodiode without area and perim: '$line'"
        }
        measure::numbers "photodiode size" [list $area $perimeter]
        lappend found [list $area $perimeter]
    }
    if {[llength $found] == 0} {
        measure::fail "$path: no sky130_fd_pr__diode_pw2nd_05v5 in the netlist"
    }
    return $found
}

# Temperature factor of a saturation current with emission coefficient n
proc readout::saturation_factor {temperature n} {
    variable diode
    variable boltzmann
    variable charge
    set kelvin [expr {$temperature + 273.15}]
    set reference [expr {[dict get $diode tref] + 273.15}]
    set thermal [expr {$boltzmann * $kelvin / $charge}]
    set ratio [expr {$kelvin / $reference}]
    return [expr {exp(($ratio - 1.0) * [dict get $diode eg] / ($n * $thermal) + [dict get $diode xti] / $n * log($ratio))}]
}

# Reverse saturation current of the drawn photodiodes at a temperature, A
# This is js times A plus jsw times P, each moved from tref by ngspice's temperature law.
proc readout::diode_current {sizes temperature} {
    variable diode
    set area_factor [saturation_factor $temperature [dict get $diode n]]
    set sidewall_factor [saturation_factor $temperature [dict get $diode ns]]
    set current 0.0
    foreach size $sizes {
        lassign $size area perimeter
        set current [expr {$current + [dict get $diode js] * $area * $area_factor + [dict get $diode jsw] * $perimeter * $sidewall_factor}]
    }
    return $current
}

# Capacitance of a node driven by a unit AC current, F
proc readout::node_capacitance {values node} {
    variable pi
    set frequency [measure::value $values frequency]
    set impedance [measure::value $values $node]
    if {$frequency <= 0 || $impedance <= 0} {
        measure::fail "node capacitance of $node: frequency $frequency Hz and impedance $impedance ohm"
    }
    return [expr {1.0 / (2.0 * $pi * $frequency * $impedance)}]
}

# Every measured parameter of the pixel from the run folder
proc readout::figures {folder} {
    variable charge
    variable boltzmann
    variable cpd_upper
    variable cpd_lower
    set figures [dict create]

    # Read the ramp setting
    set ramp [measure::read_values [file join $folder ramp.txt]]
    foreach name {v_min dv2 t_min t_int} {
        dict set figures $name [measure::value $ramp $name]
    }

    # Time the reset release and the trip
    set well [measure::read_table [file join $folder well.txt] {time pd cmp rst supply reset_level photocurrent}]
    set times [dict get $well time]
    set half [measure::half_supply $well]
    set release [measure::crossing $times [dict get $well rst] $half falling]
    if {[lindex [dict get $well cmp] 0] <= $half} {
        measure::fail "the comparator output starts at [lindex [dict get $well cmp] 0] V, so it had tripped already"
    }
    set trip_time [measure::crossing $times [dict get $well cmp] $half falling]
    set trip [measure::value_at $times [dict get $well pd] $trip_time]
    if {$trip_time <= $release} {
        measure::fail "the comparator trips at $trip_time s, before the reset release at $release s"
    }

    # Measure C_pd below the reset level
    set photocurrent [dict get $well photocurrent]
    set reset_level [lindex [dict get $well reset_level] 0]
    set upper [measure::crossing $times [dict get $well pd] [expr {$reset_level - $cpd_upper}] falling]
    set lower [measure::crossing $times [dict get $well pd] [expr {$reset_level - $cpd_lower}] falling]
    set window_charge [measure::integral $times $photocurrent $upper $lower]
    if {$window_charge <= 0} {
        measure::fail "the photocurrent carries $window_charge C over the C_pd window, so it flows the wrong way"
    }
    set c_pd [expr {$window_charge / ($cpd_lower - $cpd_upper)}]
    dict set figures c_pd $c_pd

    # Count the well from the release to the trip
    dict set figures well_e [expr {[measure::integral $times $photocurrent $release $trip_time] / $charge}]
    dict set figures trip_level_v $trip
    dict set figures trip_swing_v [expr {$reset_level - $trip}]

    # Take the dark current at DC
    set dark [measure::value [measure::read_values [file join $folder dark.txt]] dark_current]
    set temperature [temperature]
    set hand [diode_current [diodes [file join $folder cells.spice]] $temperature]
    dict set figures dark_current $dark
    dict set figures dark_current_hand $hand
    dict set figures dark_current_ratio [expr {$dark / $hand}]

    # Refer the OUT1 chain noise to PD
    set out1_ac [measure::read_values [file join $folder out1_ac.txt]]
    set gain_sf1 [expr {[measure::value $out1_ac v(out1)] / [measure::value $out1_ac v(xdut.pd)]}]
    set out1_chain [measure::chain_noise [measure::read_values [file join $folder out1_noise.txt]]]
    dict set figures gain_sf1 $gain_sf1
    dict set figures c_pd_small_signal [node_capacitance $out1_ac v(xdut.pd)]
    dict set figures out1_chain $out1_chain
    dict set figures read_noise_e [expr {sqrt(2.0) * $out1_chain / $gain_sf1 * $c_pd / $charge}]

    # Refer the OUT2 chain noise to HOLD
    set c_hold [node_capacitance [measure::read_values [file join $folder hold_sample_ac.txt]] v(xdut.hold)]
    set out2_ac [measure::read_values [file join $folder out2_ac.txt]]
    set gain_sf2 [expr {[measure::value $out2_ac v(out2)] / [measure::value $out2_ac v(xdut.hold)]}]
    set out2_chain [measure::chain_noise [measure::read_values [file join $folder out2_noise.txt]]]
    set sigma_sf2 [expr {$out2_chain / $gain_sf2}]
    set ktc [expr {sqrt($boltzmann * ($temperature + 273.15) / $c_hold)}]
    dict set figures c_hold $c_hold
    dict set figures gain_sf2 $gain_sf2
    dict set figures out2_chain $out2_chain
    dict set figures sigma_sf2 $sigma_sf2
    dict set figures ktc $ktc
    dict set figures sigma_v2 [expr {hypot($ktc, $sigma_sf2)}]

    # Judge OUT2 over the ramp
    set sweep [measure::read_table [file join $folder out2_dc.txt] {hold out2}]
    dict set figures out2_inl_pct [measure::inl_pct [dict get $sweep hold] [dict get $sweep out2]]
    dict set figures out2_span_v [measure::span [dict get $sweep out2]]
    return $figures
}
