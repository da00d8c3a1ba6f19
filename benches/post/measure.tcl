# Bench measurements

namespace eval measure {
    variable least_span 1e-6 ;# least output span that can be judged, V
}

proc measure::fail {reason} {
    error "measure: $reason"
}

proc measure::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

proc measure::numbers {what values} {
    foreach value $values {
        if {![is_number $value]} {
            fail "$what holds '$value', not a finite number"
        }
    }
}

proc measure::same_length {what args} {
    set lengths [lmap values $args {llength $values}]
    if {[llength [lsort -unique $lengths]] > 1} {
        fail "$what: lists of unequal length ([join $lengths {, }])"
    }
}

proc measure::span {values} {
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Value of the largest size among the values, with its sign
proc measure::largest {values} {
    if {[llength $values] == 0} {
        fail "largest: no values"
    }
    numbers largest $values
    set largest [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($largest)} {
            set largest $value
        }
    }
    return $largest
}

# Figure with four decimals and no negative zero
proc measure::figure {value} {
    set text [format %.4f $value]
    if {$text == 0} {
        set text [format %.4f 0]
    }
    return $text
}

# Read a wrdata file into a dict of columns
proc measure::read_table {path {names {}}} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: no such readable file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # Drop blank lines at the end
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        fail "$path: empty"
    }

    # Read the header
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] == 0} {
        fail "$path line 1: blank where the header line should be"
    }
    foreach name $header {
        if {[is_number $name]} {
            fail "$path line 1: '$name' is a number, so the header line is missing"
        }
    }

    # Read the rows
    set columns [lrepeat [llength $header] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] == 0} {
            fail "$path line $number: blank line between rows"
        }
        if {[llength $row] != [llength $header]} {
            fail "$path line $number: [llength $row] values under [llength $header] names"
        }
        set position 0
        foreach value $row name $header {
            if {![is_number $value]} {
                fail "$path line $number: '$value' in column $name is not a finite number"
            }
            lset columns $position end+1 $value
            incr position
        }
    }
    set rows [expr {$number - 1}]
    if {$rows < 2} {
        fail "$path: $rows rows, at least 2 needed"
    }

    # Accept a repeated name only with equal columns, since a deck that writes its scale by name repeats it.
    set table [dict create]
    foreach name $header column $columns {
        if {[dict exists $table $name] && [dict get $table $name] ne $column} {
            fail "$path: column $name appears twice with different values"
        }
        dict set table $name $column
    }
    if {[llength $names] == 0} {
        return $table
    }
    set chosen [dict create]
    foreach name $names {
        if {![dict exists $table $name]} {
            fail "$path: no column $name in the header '[join $header]'"
        }
        dict set chosen $name [dict get $table $name]
    }
    return $chosen
}

# Least-squares straight line as {slope intercept}
proc measure::line_fit {xs ys} {
    numbers "line fit x" $xs
    numbers "line fit y" $ys
    same_length "line fit" $xs $ys
    set count [llength $xs]
    if {$count < 3} {
        fail "line fit: $count points, at least 3 needed"
    }
    if {[span $xs] == 0} {
        fail "line fit: every x is [lindex $xs 0]"
    }

    # Fit about the means
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / double($count)}]
        set mean_y [expr {$mean_y + $y / double($count)}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) * ($x - $mean_x)}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Largest residual from the least-squares line, in percent of the output span
proc measure::inl_pct {xs ys} {
    variable least_span
    lassign [line_fit $xs $ys] slope intercept
    set span [span $ys]
    if {$span < $least_span} {
        fail "INL: the output spans $span V, below $least_span V, so it never moved"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set residual [expr {abs($y - ($slope * $x + $intercept))}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return [expr {100.0 * $worst / $span}]
}

# Sort a transfer by charge and check it
proc measure::transfer {charges swings outputs} {
    numbers charges $charges
    numbers swings $swings
    numbers outputs $outputs
    same_length transfer $charges $swings $outputs
    if {[llength $charges] < 3} {
        fail "transfer: [llength $charges] points, at least 3 needed"
    }

    set order [lsort -real -indices $charges]
    set sorted_charges [lmap position $order {lindex $charges $position}]
    set sorted_swings [lmap position $order {lindex $swings $position}]
    set sorted_outputs [lmap position $order {lindex $outputs $position}]

    # Refuse a repeated charge and a shrinking swing
    for {set position 1} {$position < [llength $order]} {incr position} {
        set charge [lindex $sorted_charges $position]
        set before [lindex $sorted_charges $position-1]
        if {$charge == $before} {
            fail "transfer: the charge $charge C appears twice"
        }
        set swing [lindex $sorted_swings $position]
        set previous [lindex $sorted_swings $position-1]
        if {$swing <= $previous} {
            fail "transfer: the PD swing does not increase with charge, $previous V at $before C then $swing V at $charge C"
        }
    }
    return [list $sorted_charges $sorted_swings $sorted_outputs]
}

# Largest PD swing whose transfer up to it stays within the INL limit, V
proc measure::swing {charges swings outputs limit_pct} {
    variable least_span
    if {![is_number $limit_pct] || $limit_pct <= 0} {
        fail "swing: the INL limit '$limit_pct' is not a positive number"
    }
    lassign [transfer $charges $swings $outputs] charges swings outputs
    if {[span $outputs] < $least_span} {
        fail "swing: the output spans [span $outputs] V, below $least_span V, so it never moved"
    }

    set best 0.0
    for {set last 2} {$last < [llength $charges]} {incr last} {
        set xs [lrange $charges 0 $last]
        set ys [lrange $outputs 0 $last]

        # Pass over a first stretch where the output has not moved yet, since it cannot be judged.
        if {[span $ys] < $least_span} {
            continue
        }
        if {[inl_pct $xs $ys] <= $limit_pct} {
            set best [lindex $swings $last]
        }
    }
    return $best
}

# Largest distance from the line through the first and the last point, in percent of the output span
proc measure::inl_endpoint_pct {xs ys} {
    variable least_span
    numbers "end-point INL x" $xs
    numbers "end-point INL y" $ys
    same_length "end-point INL" $xs $ys
    set count [llength $xs]
    if {$count < 3} {
        fail "end-point INL: $count points, at least 3 needed"
    }
    set first_x [lindex $xs 0]
    set last_x [lindex $xs end]
    if {$first_x == $last_x} {
        fail "end-point INL: the first and the last x are both $first_x"
    }
    set span [span $ys]
    if {$span < $least_span} {
        fail "end-point INL: the output spans $span V, below $least_span V, so it never moved"
    }

    set first_y [lindex $ys 0]
    set slope [expr {([lindex $ys end] - $first_y) / (double($last_x) - $first_x)}]
    set worst 0.0
    foreach x $xs y $ys {
        set distance [expr {abs($y - ($first_y + $slope * ($x - $first_x)))}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return [expr {100.0 * $worst / $span}]
}

# Sorted charges and outputs from the least charge to the first point whose PD swing reaches the range
proc measure::up_to_range {what charges swings outputs range} {
    if {![is_number $range] || $range <= 0} {
        fail "$what: the range '$range' is not a positive number"
    }
    lassign [transfer $charges $swings $outputs] charges swings outputs
    set last -1
    set position 0
    foreach swing $swings {
        if {$swing >= $range} {
            set last $position
            break
        }
        incr position
    }
    if {$last < 0} {
        fail "$what: no point reaches a PD swing of $range V, the largest is [lindex $swings end] V"
    }
    if {$last < 2} {
        fail "$what: [expr {$last + 1}] points up to a PD swing of $range V, at least 3 needed"
    }
    return [list [lrange $charges 0 $last] [lrange $outputs 0 $last]]
}

# INL from the least charge to the first point whose PD swing reaches the range, percent
proc measure::inl_over {charges swings outputs range} {
    return [inl_pct {*}[up_to_range "INL over range" $charges $swings $outputs $range]]
}

# End-point INL over the same points as inl_over, percent
proc measure::inl_endpoint_over {charges swings outputs range} {
    return [inl_endpoint_pct {*}[up_to_range "end-point INL over range" $charges $swings $outputs $range]]
}

# Check the times and values of a waveform
# Allow repeated times, since wrdata prints nine digits and a fast edge takes smaller steps.
proc measure::waveform {what times values} {
    numbers "$what times" $times
    numbers "$what values" $values
    same_length $what $times $values
    if {[llength $times] < 2} {
        fail "$what: [llength $times] points, at least 2 needed"
    }
    for {set position 1} {$position < [llength $times]} {incr position} {
        if {[lindex $times $position] < [lindex $times $position-1]} {
            fail "$what: the time goes back from [lindex $times $position-1] to [lindex $times $position]"
        }
    }
    if {[lindex $times end] <= [lindex $times 0]} {
        fail "$what: every time is [lindex $times 0]"
    }
}

# Time at which the values first cross the level in the direction
proc measure::crossing {times values level direction} {
    switch $direction {
        falling {set sense 1.0; set verb fall}
        rising {set sense -1.0; set verb rise}
        default {fail "crossing: unknown direction '$direction', use falling or rising"}
    }
    numbers "crossing level" [list $level]
    waveform crossing $times $values

    # Scale each side by the sense so that both directions look for a fall.
    for {set position 1} {$position < [llength $times]} {incr position} {
        set before [expr {$sense * ([lindex $values $position-1] - $level)}]
        set after [expr {$sense * ([lindex $values $position] - $level)}]
        if {$before > 0 && $after <= 0} {
            set start [lindex $times $position-1]
            set end [lindex $times $position]
            return [expr {$start + ($end - $start) * $before / ($before - $after)}]
        }
    }
    fail "crossing: the values never $verb through $level"
}

# Value at a time by linear interpolation
proc measure::value_at {times values time} {
    numbers "value at time" [list $time]
    waveform "value at" $times $values
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "value at: $time lies outside [lindex $times 0] to [lindex $times end]"
    }
    for {set position 1} {$position < [llength $times]} {incr position} {
        set end [lindex $times $position]
        if {$time <= $end} {
            set start [lindex $times $position-1]
            set first [lindex $values $position-1]
            if {$end == $start} {
                return $first
            }
            set last [lindex $values $position]
            return [expr {$first + ($last - $first) * ($time - $start) / ($end - $start)}]
        }
    }
}

# PD minus VCOMP where the comparator output first falls through the level, V
proc measure::trip_error {times pd vcomp cmp level} {
    same_length "trip error" $times $pd $vcomp $cmp
    numbers "trip level" [list $level]
    numbers "comparator output" $cmp
    if {[lindex $cmp 0] <= $level} {
        fail "trip error: the comparator output starts at [lindex $cmp 0] V, not above $level V, so it had tripped already"
    }
    set time [crossing $times $cmp $level falling]
    return [expr {[value_at $times $pd $time] - [value_at $times $vcomp $time]}]
}

# Input minus reference where the output of a slow sweep crosses the level, V
proc measure::offset {inputs reference output level} {
    numbers "offset inputs" $inputs
    numbers "offset reference" $reference
    numbers "offset output" $output
    numbers "offset level" [list $level]
    same_length offset $inputs $reference $output
    if {[llength $inputs] < 2} {
        fail "offset: [llength $inputs] points, at least 2 needed"
    }

    # Refuse a sweep that is not monotonic
    set rising [expr {[lindex $inputs 1] > [lindex $inputs 0]}]
    for {set position 1} {$position < [llength $inputs]} {incr position} {
        set step [expr {[lindex $inputs $position] - [lindex $inputs $position-1]}]
        if {($rising && $step <= 0) || (!$rising && $step >= 0)} {
            fail "offset: the input sweep is not monotonic at [lindex $inputs $position] V"
        }
    }

    # Find each change of side
    set crossings {}
    set side 0
    set previous -1
    set position 0
    foreach value $output {
        set here [expr {$value > $level ? 1 : ($value < $level ? -1 : 0)}]
        if {$here != 0} {
            if {$side != 0 && $here != $side} {
                lappend crossings [list $previous $position]
            }
            set side $here
            set previous $position
        }
        incr position
    }
    if {[llength $crossings] == 0} {
        fail "offset: the output never crosses $level V"
    }
    if {[llength $crossings] > 1} {
        fail "offset: the output crosses $level V [llength $crossings] times, so the result is undecided"
    }

    # Interpolate the crossing
    lassign [lindex $crossings 0] before after
    if {$after - $before > 1} {
        set at [expr {$before + 1}]
        return [expr {[lindex $inputs $at] - [lindex $reference $at]}]
    }
    set first [lindex $output $before]
    set second [lindex $output $after]
    set fraction [expr {($level - $first) / ($second - $first)}]
    set input [expr {[lindex $inputs $before] + $fraction * ([lindex $inputs $after] - [lindex $inputs $before])}]
    set reference_there [expr {[lindex $reference $before] + $fraction * ([lindex $reference $after] - [lindex $reference $before])}]
    return [expr {$input - $reference_there}]
}

# Run a post script's measurement and print its figures, or stop with exit 1
proc measure::post {script body} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        puts stderr "$script post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {uplevel 1 $body} figures]} {
        puts stderr "$script post: [string map {\n { }} $figures]"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = [figure $value]"
    }
}

# Table that the deck wrote in the run folder
proc measure::run_table {file names} {
    global env
    return [read_table [file join $env(SIGNOFF_DIR) $file] $names]
}

# Half the supply of a table's first row, the level at which a logic output switches
proc measure::half_supply {table} {
    set supply [lindex [dict get $table supply] 0]
    if {$supply <= 0} {
        fail "the supply starts at $supply V"
    }
    return [expr {$supply / 2.0}]
}

# Values of a file of name = value lines, as ngspice's print writes them
proc measure::read_values {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: no such readable file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            fail "$path line $number: '$line' is not of the form name = value"
        }
        foreach part [split $value ,] {
            if {![is_number $part]} {
                fail "$path line $number: '$value' of $name is not a finite number"
            }
        }
        if {[llength [split $value ,]] > 2} {
            fail "$path line $number: '$value' of $name has more than two parts"
        }
        if {[dict exists $values $name] && [dict get $values $name] ne $value} {
            fail "$path line $number: $name appears twice with different values"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        fail "$path: no values"
    }
    return $values
}

# Value of a name, or its magnitude where ngspice printed it as real,imaginary
proc measure::value {values name} {
    if {![dict exists $values $name]} {
        fail "no value of $name among [dict size $values] values"
    }
    set parts [split [dict get $values $name] ,]
    numbers $name $parts
    if {[llength $parts] == 1} {
        return [expr {double([lindex $parts 0])}]
    }
    lassign $parts real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# Output noise of a readout chain without the shot noise of the diodes, V rms
# The diodes are left out because their shot noise is the dark current's, which the model counts apart.
proc measure::chain_noise {values} {
    set total [value $values onoise_total]
    set diodes 0.0
    set count 0
    dict for {name text} $values {
        if {[regexp {^onoise_total_d\.} $name] && [dict exists $values ${name}_id]} {
            set diode [value $values $name]
            set diodes [expr {$diodes + $diode * $diode}]
            incr count
        }
    }
    if {$count == 0} {
        fail "chain noise: no diode among the noise contributions, so the photodiode is missing"
    }
    set rest [expr {$total * $total - $diodes}]
    if {$rest < 0} {
        fail "chain noise: the diodes give more noise than the total of $total V"
    }
    return [expr {sqrt($rest)}]
}

# Integral of a waveform between two times, by trapezoids
proc measure::integral {times values from to} {
    numbers "integral limits" [list $from $to]
    waveform integral $times $values
    if {$from >= $to} {
        fail "integral: the window $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail "integral: the window $from to $to lies outside [lindex $times 0] to [lindex $times end]"
    }

    # Sum the trapezoids inside the window, with its ends interpolated
    set points [list [list $from [value_at $times $values $from]]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $to [value_at $times $values $to]]
    set sum 0.0
    for {set position 1} {$position < [llength $points]} {incr position} {
        lassign [lindex $points $position-1] start first
        lassign [lindex $points $position] end last
        set sum [expr {$sum + 0.5 * ($first + $last) * ($end - $start)}]
    }
    return $sum
}
