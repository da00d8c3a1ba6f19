# Pixel readout parameters

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval readout {
    variable charge 1.602176634e-19 ;# elementary charge, C
    variable boltzmann 1.380649e-23 ;# Boltzmann constant, J/K
    variable pi 3.14159265358979 ;# circle constant

    # Take the window of C_pd below the reset rail where the cpd testbench takes it
    variable cpd_upper 0.02 ;# top of the window below the reset rail, V
    variable cpd_lower 0.12 ;# bottom of the window below the reset rail, V

    # Give the sidewall ngspice's default ns of 1, because the kit's model sets none.
    variable diode {js 2.75e-15 jsw 6e-16 n 1.2928 ns 1.0 eg 1.05 xti 2 tref 30} ;# kit's pw2nd_05v5, js A/um2, jsw A/um, eg eV, tref C

    # Weight by the average of 2 above the crossover, where a whole number of periods cancels the first remainder.
    variable cds_crossover_periods 1000 ;# crossover of the CDS weighting, periods of the sample spacing T
    variable cds_steps_per_period 32 ;# fine grid below the crossover, steps a period
    variable cds_log_step 0.01 ;# largest fine grid step, in ln f

    variable rounding 1e-9 ;# share of the total's power that the diodes may exceed it by through rounding
    variable spectrum_match 0.02 ;# largest relative gap of the spectrum's chain noise to the noise2 totals'
    variable least_gap 1e-6 ;# least share of the chain's power that the CDS weighting must take away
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

# Vectors of an ngspice ascii raw file of one real plot, as a dict of name to values
proc readout::read_raw {path} {
    if {![file isfile $path] || ![file readable $path]} {
        measure::fail "$path: no such readable file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # Read the header up to the variables
    set header [dict create]
    set number 0
    while {1} {
        if {$number >= [llength $lines]} {
            measure::fail "$path: no Variables: line"
        }
        set line [lindex $lines $number]
        incr number
        if {$line eq "Variables:"} {
            break
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            measure::fail "$path line $number: '$line' is not a header line"
        }
        dict set header $key [string trim $value]
    }
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            measure::fail "$path: no '$key:' line in the header"
        }
    }
    if {[dict get $header Flags] ne "real"} {
        measure::fail "$path: the flags are '[dict get $header Flags]', not real"
    }
    foreach {key least} {{No. Variables} 2 {No. Points} 2} {
        set count [dict get $header $key]
        if {![string is digit -strict $count] || $count < $least} {
            measure::fail "$path: '$key: $count' is not a count of $least or more"
        }
    }
    set variable_count [scan [dict get $header {No. Variables}] %d]
    set point_count [scan [dict get $header {No. Points}] %d]

    # Read the variables
    set names {}
    for {set position 0} {$position < $variable_count} {incr position} {
        set line [lindex $lines $number]
        incr number
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S} $line -> index name] || $index != $position} {
            measure::fail "$path line $number: '$line' is not variable $position"
        }
        if {$name in $names} {
            measure::fail "$path line $number: the variable $name appears twice"
        }
        lappend names $name
    }
    set line [lindex $lines $number]
    incr number
    if {$line ne "Values:"} {
        measure::fail "$path line $number: '$line' where the Values: line should be, so the file is not ascii"
    }

    # Read each point as its index and value, then one value a line, with blank lines between points
    set columns [lrepeat $variable_count {}]
    set point -1
    set position $variable_count
    foreach line [lrange $lines $number end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] == 2} {
            if {$position != $variable_count} {
                measure::fail "$path line $number: point $point ends after $position of $variable_count values"
            }
            incr point
            if {[lindex $fields 0] ne $point} {
                measure::fail "$path line $number: '[lindex $fields 0]' where the index of point $point should be"
            }
            if {$point >= $point_count} {
                measure::fail "$path line $number: more than the $point_count points of the header"
            }
            set position 0
            set fields [lrange $fields 1 end]
        }
        if {[llength $fields] != 1 || $position >= $variable_count} {
            measure::fail "$path line $number: '$line' is not a value of point $point"
        }
        set value [lindex $fields 0]
        if {![measure::is_number $value]} {
            measure::fail "$path line $number: '$value' of [lindex $names $position] is not a finite number"
        }
        lset columns $position end+1 [expr {double($value)}]
        incr position
    }
    if {$point + 1 != $point_count || $position != $variable_count} {
        measure::fail "$path: [expr {$position == $variable_count ? $point + 1 : $point}] whole points, but the header gives $point_count"
    }

    set vectors [dict create]
    foreach name $names column $columns {
        dict set vectors $name $column
    }
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $vectors $name]} {
            measure::fail "$path: no vector $name"
        }
    }
    set previous 0.0
    foreach frequency [dict get $vectors frequency] {
        if {$frequency <= $previous} {
            measure::fail "$path: the frequency $frequency Hz does not rise from $previous Hz"
        }
        set previous $frequency
    }
    return $vectors
}

# Noise totals of the diodes in the vectors of a noise1 plot, the names that have an _id part
proc readout::spectrum_diodes {vectors} {
    set diodes {}
    foreach name [dict keys $vectors] {
        if {[regexp {^onoise_d\.} $name] && [dict exists $vectors ${name}_id]} {
            lappend diodes $name
        }
    }
    if {[llength $diodes] == 0} {
        measure::fail "chain spectrum: no diode among the noise densities, so the photodiode is missing"
    }
    return $diodes
}

# Output noise power density of the readout chain without the diodes, V^2/Hz at each frequency
proc readout::chain_spectrum {vectors} {
    variable rounding
    set diodes [spectrum_diodes $vectors]
    set powers {}
    set position 0
    foreach frequency [dict get $vectors frequency] total [dict get $vectors onoise_spectrum] {
        set power [expr {$total * $total}]
        set rest $power
        foreach diode $diodes {
            set density [lindex [dict get $vectors $diode] $position]
            set rest [expr {$rest - $density * $density}]
        }
        if {$rest < -$rounding * $power} {
            measure::fail "chain spectrum: the diodes give more noise than the total of $total V/sqrt(Hz) at $frequency Hz"
        }
        lappend powers [expr {max($rest, 0.0)}]
        incr position
    }
    return $powers
}

# Power density of the 1/f parts of every device but the diodes, V^2/Hz at each frequency
proc readout::flicker_spectrum {vectors} {
    set diodes [spectrum_diodes $vectors]
    set parts {}
    foreach name [dict keys $vectors] {
        if {[regexp {^onoise.*[._]1overf$} $name] && [lsearch -exact $diodes [string range $name 0 end-7]] < 0} {
            lappend parts $name
        }
    }
    if {[llength $parts] == 0} {
        measure::fail "flicker spectrum: no 1overf part among the noise densities"
    }
    set powers [lrepeat [llength [dict get $vectors frequency]] 0.0]
    foreach name $parts {
        set position 0
        foreach density [dict get $vectors $name] {
            lset powers $position [expr {[lindex $powers $position] + $density * $density}]
            incr position
        }
    }
    return $powers
}

# Check a spectrum and return its points as {frequency power} pairs
proc readout::spectrum_points {frequencies powers} {
    measure::numbers "spectrum frequencies" $frequencies
    measure::numbers "spectrum powers" $powers
    measure::same_length spectrum $frequencies $powers
    if {[llength $frequencies] < 2} {
        measure::fail "spectrum: [llength $frequencies] points, at least 2 needed"
    }
    set previous 0.0
    foreach frequency $frequencies power $powers {
        if {$frequency <= $previous} {
            measure::fail "spectrum: the frequency $frequency Hz does not rise from $previous Hz"
        }
        if {$power < 0} {
            measure::fail "spectrum: the power $power V^2/Hz at $frequency Hz is negative"
        }
        set previous $frequency
    }
    return [lmap frequency $frequencies power $powers {list $frequency $power}]
}

# Slope in log-log of a segment, or an empty one where an end is zero and the segment is taken as linear
proc readout::segment_slope {start first end last} {
    if {$first <= 0 || $last <= 0} {
        return ""
    }
    return [expr {log($last / $first) / log($end / $start)}]
}

# Power density between two points, log-log or linear as the slope says
proc readout::interpolate {start first end last slope frequency} {
    if {$slope eq ""} {
        return [expr {$first + ($last - $first) * ($frequency - $start) / ($end - $start)}]
    }
    return [expr {$first * exp($slope * log($frequency / $start))}]
}

# Integral of the interpolated power density over part of a segment, V^2
proc readout::segment_power {start first end last slope from to} {
    set low [interpolate $start $first $end $last $slope $from]
    if {$slope eq ""} {
        set high [interpolate $start $first $end $last $slope $to]
        return [expr {0.5 * ($low + $high) * ($to - $from)}]
    }

    # Take the series near a slope of -1, where the power law's form loses its digits.
    set exponent [expr {$slope + 1.0}]
    set logarithm [expr {log($to / $from)}]
    if {abs($exponent * $logarithm) < 1e-6} {
        return [expr {$low * $from * $logarithm * (1.0 + 0.5 * $exponent * $logarithm)}]
    }
    return [expr {$low * $from * (exp($exponent * $logarithm) - 1.0) / $exponent}]
}

# Integral of a power density spectrum over its frequencies, log-log between the points, V^2
proc readout::power_integral {frequencies powers} {
    set points [spectrum_points $frequencies $powers]
    set sum 0.0
    for {set position 1} {$position < [llength $points]} {incr position} {
        lassign [lindex $points $position-1] start first
        lassign [lindex $points $position] end last
        set slope [segment_slope $start $first $end $last]
        set sum [expr {$sum + [segment_power $start $first $end $last $slope $start $end]}]
    }
    return $sum
}

# Integral of a power density spectrum weighted by the CDS transfer 4 sin^2(pi f T), V^2
# Below the crossover Simpson's rule runs on a grid that resolves both the period 1/T and the
# log-log shape, and above it the weighting takes its average of 2.
proc readout::cds_integral {frequencies powers period {crossover_periods ""}} {
    variable pi
    variable cds_crossover_periods
    variable cds_steps_per_period
    variable cds_log_step
    if {$crossover_periods eq ""} {
        set crossover_periods $cds_crossover_periods
    }
    measure::numbers "CDS period and crossover" [list $period $crossover_periods]
    if {$period <= 0 || $crossover_periods <= 0} {
        measure::fail "CDS integral: the period $period s and the crossover of $crossover_periods periods must be positive"
    }
    set points [spectrum_points $frequencies $powers]
    set crossover [expr {$crossover_periods / $period}]

    set sum 0.0
    for {set position 1} {$position < [llength $points]} {incr position} {
        lassign [lindex $points $position-1] start first
        lassign [lindex $points $position] end last
        set slope [segment_slope $start $first $end $last]

        # Weight the part above the crossover by the average
        if {$end > $crossover} {
            set from [expr {max($start, $crossover)}]
            set sum [expr {$sum + 2.0 * [segment_power $start $first $end $last $slope $from $end]}]
        }
        if {$start >= $crossover} {
            continue
        }

        # Run Simpson's rule on an even number of steps below the crossover
        set to [expr {min($end, $crossover)}]
        set steps [expr {max(2, int(ceil(($to - $start) * $period * $cds_steps_per_period)),
            int(ceil(log($to / $start) / $cds_log_step)))}]
        incr steps [expr {$steps % 2}]
        set step [expr {($to - $start) / $steps}]
        set part 0.0
        for {set index 0} {$index <= $steps} {incr index} {
            set frequency [expr {$index == $steps ? $to : $start + $index * $step}]
            set weight [expr {$index == 0 || $index == $steps ? 1.0 : ($index % 2 ? 4.0 : 2.0)}]
            set sine [expr {sin($pi * $frequency * $period)}]
            set power [interpolate $start $first $end $last $slope $frequency]
            set part [expr {$part + $weight * $power * 4.0 * $sine * $sine}]
        }
        set sum [expr {$sum + $part * $step / 3.0}]
    }
    return $sum
}

# Read noise weighted by the CDS transfer and the share of its gap to the row's figure that is 1/f noise
# The row's figure takes sqrt(2) for the two samples, while the weighting counts both samples itself.
proc readout::cds_noise {folder figures {crossover_periods ""}} {
    variable charge
    variable spectrum_match
    variable least_gap
    foreach name {t_int gain_sf1 c_pd out1_chain} {
        if {![dict exists $figures $name]} {
            measure::fail "CDS noise: no figure $name"
        }
        set $name [dict get $figures $name]
    }
    set vectors [read_raw [file join $folder out1_spectrum.raw]]
    set frequencies [dict get $vectors frequency]
    set chain [chain_spectrum $vectors]
    set flicker [flicker_spectrum $vectors]

    # Check the spectrum against the noise2 totals
    set chain_plain [power_integral $frequencies $chain]
    set chain_rms [expr {sqrt($chain_plain)}]
    if {abs($chain_rms - $out1_chain) > $spectrum_match * $out1_chain} {
        measure::fail "CDS noise: the chain spectrum integrates to $chain_rms V, but the noise2 totals give $out1_chain V,\
            more than [expr {100 * $spectrum_match}] % apart"
    }

    # Weight the chain and its 1/f parts
    set scale [expr {$c_pd / ($gain_sf1 * $charge)}]
    set chain_cds [cds_integral $frequencies $chain $t_int $crossover_periods]
    set flicker_plain [power_integral $frequencies $flicker]
    set flicker_cds [cds_integral $frequencies $flicker $t_int $crossover_periods]

    # Take the gap from the spectrum's own plain integral, because a small gap magnifies the few
    # hundredths of a percent by which the noise2 totals differ from it.
    set gap [expr {2.0 * $chain_plain - $chain_cds}]
    if {$gap <= $least_gap * 2.0 * $chain_plain} {
        measure::fail "CDS noise: the CDS weighting takes [expr {100.0 * $gap / (2.0 * $chain_plain)}] % of the chain's\
            power away, not more than [expr {100.0 * $least_gap}] %, so the 1/f share of the gap is undecided"
    }
    set flicker_gap [expr {2.0 * $flicker_plain - $flicker_cds}]
    return [dict create out1_chain_spectrum $chain_rms out1_chain_cds [expr {sqrt($chain_cds)}] \
        read_noise_cds_e [expr {sqrt($chain_cds) * $scale}] read_noise_flicker_share_pct [expr {100.0 * $flicker_gap / $gap}]]
}
