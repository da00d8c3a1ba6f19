# Trnoise sources against shot noise and kT/C

source [file join [file dirname [info script]] lib.tcl]
source benches/post/trnoise.tcl
source benches/post/measure.tcl

set cases [file normalize tests/cases/trnoise]
set output [fresh_folder trnoise]
set elementary_charge 1.602176634e-19
set boltzmann 1.380649e-23

# Shot deck inputs, A and s
set photo_current 9.3e-15
set dark_current 0.7e-15
set shot_step 1e-6

# Values of the kT/C deck, ohm, F, K and s
set resistance 1e6
set capacitance 100e-15
set temperature 300.15
set thermal_step 2e-9

# The variance of N independent Gaussian values spreads by sqrt(2/N) about its mean.
# Five spreads keep a factor of 2 outside the band for N of 400 or more.
set band_spreads 5
set least_count 400

# Run a deck with its placeholders replaced in a folder of its own and return the folder
proc run_deck {name deck replacements} {
    global cases output
    set folder [file join $output $name]
    file mkdir $folder
    set start [clock milliseconds]
    lassign [run_kit_deck $folder [string map $replacements [read_text [file join $cases $deck]]]] status log
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set errors [lsearch -all -inline -regexp [split $log \n] {^\s*Error}]
    if {$status || [llength $errors]} {
        set detail [expr {[llength $errors] ? [join $errors "; "] : [string range $log end-300 end]}]
        error "ngspice failed on $deck in $folder: $detail"
    }
    puts "note $name ran in [format %.1f $seconds] s"
    return $folder
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc variance {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {$sum / ([llength $values] - 1)}]
}

# Charges collected in each window between samples, as {window charges}
proc window_charges {table} {
    set times [dict get $table time]
    set charges [dict get $table charge]
    set count [expr {[llength $times] - 1}]
    set window [expr {([lindex $times end] - [lindex $times 0]) / $count}]
    set collected {}
    for {set position 1} {$position <= $count} {incr position} {
        set length [expr {[lindex $times $position] - [lindex $times $position-1]}]
        if {abs($length - $window) > 1e-6 * $window} {
            error "window $position lasts $length s, not $window s"
        }
        lappend collected [expr {[lindex $charges $position] - [lindex $charges $position-1]}]
    }
    return [list $window $collected]
}

# Report each named check as failed when its run failed
proc fail_all {names message} {
    foreach name $names {
        check $name 0 $message
    }
}

set start [clock milliseconds]

step "sizing the sources"
set shot_current [expr {$photo_current + $dark_current}]
set shot_density [trnoise::shot_density $shot_current]
puts "note shot density [format %.4g $shot_density] A^2/Hz from [format %.3g $shot_current] A"
check_near shot_density_10fa $shot_density 3.2e-33 1%
check shot_density_sign [expr {[trnoise::shot_density -$shot_current] == $shot_density}] \
    "[trnoise::shot_density -$shot_current] for the negative current"
check_near thermal_density_1meg [trnoise::thermal_density 1e6 300.15] [expr {4 * 1.380649e-23 * 300.15 * 1e6}] 1e-9%
check_near amplitude_formula [trnoise::amplitude 3.2e-33 1e-6] [expr {sqrt(3.2e-33 / 2e-6)}] 1e-9%
set text [trnoise::source_value 3.2e-33 1e-6]
check source_value_text [expr {$text eq "trnoise(4e-14 1e-06 0 0)"}] "got '$text'"

step "refusing missing, garbled and negative inputs"
foreach {label value} {missing "" garbled 1e-15x nan nan inf inf} {
    check_refused shot_refuses_$label {trnoise::shot_density $value} "trnoise: *"
    check_refused thermal_refuses_${label}_resistance {trnoise::thermal_density $value 300} "trnoise: *"
    check_refused thermal_refuses_${label}_temperature {trnoise::thermal_density 1e6 $value} "trnoise: *"
    check_refused amplitude_refuses_${label}_density {trnoise::amplitude $value 1e-6} "trnoise: *"
    check_refused amplitude_refuses_${label}_step {trnoise::amplitude 3.2e-33 $value} "trnoise: *"
    check_refused source_refuses_${label}_density {trnoise::source_value $value 1e-6} "trnoise: *"
    check_refused source_refuses_${label}_step {trnoise::source_value 3.2e-33 $value} "trnoise: *"
}
check_refused shot_refuses_left_out {trnoise::shot_density} "trnoise: *"
check_refused thermal_refuses_left_out {trnoise::thermal_density 1e6} "trnoise: *"
check_refused amplitude_refuses_left_out {trnoise::amplitude 3.2e-33} "trnoise: *"
check_refused source_refuses_left_out {trnoise::source_value 3.2e-33} "trnoise: *"
check_refused thermal_refuses_negative_resistance {trnoise::thermal_density -1e6 300} "trnoise: *"
check_refused thermal_refuses_negative_temperature {trnoise::thermal_density 1e6 -300} "trnoise: *"
check_refused amplitude_refuses_negative_density {trnoise::amplitude -3.2e-33 1e-6} "trnoise: *"
check_refused amplitude_refuses_negative_step {trnoise::amplitude 3.2e-33 -1e-6} "trnoise: *"
check_refused amplitude_refuses_zero_step {trnoise::amplitude 3.2e-33 0} "trnoise: *"
check_refused source_refuses_negative_density {trnoise::source_value -3.2e-33 1e-6} "trnoise: *"
check_refused source_refuses_zero_step {trnoise::source_value 3.2e-33 0} "trnoise: *"

# Report the transient variances as scores, not gates, because ngspice draws a new trnoise
# sequence on every run despite the fixed seed, so each figure is a random draw.
step "running the shot deck at [format %.3g $shot_current] A"
set shot_checks {shot_windows shot_variance}
set shot_ratio ""
set shot_band ""
if {[catch {
    set source [trnoise::source_value $shot_density $shot_step]
    puts "note shot source $source"
    set folder [run_deck shot shot.sp [list SHOT_SOURCE $source]]
    lassign [window_charges [measure::read_table [file join $folder shot.txt] {time charge}]] window charges
} message]} {
    fail_all $shot_checks $message
} else {
    set count [llength $charges]
    set poisson [expr {$elementary_charge * $shot_current * $window}]
    set shot_ratio [expr {[variance $charges] / $poisson}]
    set shot_band [expr {$band_spreads * sqrt(2.0 / $count)}]
    puts "note $count windows of [format %.3g $window] s, charge variance over qIT [format %.4f $shot_ratio],\
        band [format %.4f $shot_band]"
    check shot_windows [expr {$count >= $least_count}] "$count windows"
    check_known shot_variance [expr {abs($shot_ratio - 1) <= $shot_band}] \
        "variance over qIT $shot_ratio, outside 1 +- $shot_band"
}

step "running the shot deck sized with the density halved"
set halved_checks {shot_one_sided_caught shot_one_sided_half shot_seed_repeats}
if {[catch {
    set amplitude [trnoise::amplitude [expr {$shot_density / 2}] $shot_step]
    set source [format "trnoise(%.6g %.6g 0 0)" $amplitude $shot_step]
    puts "note halved source $source"
    set folder [run_deck shot_halved shot.sp [list SHOT_SOURCE $source]]
    lassign [window_charges [measure::read_table [file join $folder shot.txt] {time charge}]] window halved_charges
    if {![string is double -strict $shot_ratio]} {
        error "the shot deck at full density gave no ratio to compare with"
    }
} message]} {
    fail_all $halved_checks $message
} else {
    set poisson [expr {$elementary_charge * $shot_current * $window}]
    set halved_ratio [expr {[variance $halved_charges] / $poisson}]
    puts "note halved charge variance over qIT [format %.4f $halved_ratio]"
    check_known shot_one_sided_caught [expr {abs($halved_ratio - 1) > $shot_band}] \
        "variance over qIT $halved_ratio lies inside 1 +- $shot_band"
    check_known shot_one_sided_half [expr {abs($halved_ratio - 0.5) <= 0.5 * $shot_band}] \
        "variance over qIT $halved_ratio, outside 0.5 +- [expr {0.5 * $shot_band}]"

    # Compare the two runs window by window, since under one seed they would differ by the scale alone
    set worst 0.0
    foreach full $charges halved $halved_charges {
        set worst [expr {max($worst, abs($halved * sqrt(2) - $full))}]
    }
    set spread [expr {sqrt([variance $charges])}]
    puts "note largest window difference between the runs, scale removed, [format %.3g [expr {$worst / $spread}]] rms"
    check_known shot_seed_repeats [expr {$worst <= 1e-3 * $spread}] \
        "the runs under seed 11 differ by up to [format %.3g [expr {$worst / $spread}]] rms in a window,\
        because ngspice-45 draws a new trnoise sequence on each run"
}

step "running the kT/C deck"
set thermal_checks {ktc_samples ktc_transient ktc_quiet ktc_noise ktc_transient_against_noise}
if {[catch {
    set source [trnoise::source_value [trnoise::thermal_density $resistance $temperature] $thermal_step]
    puts "note thermal source $source"
    set folder [run_deck ktc ktc.sp [list THERMAL_SOURCE $source]]
    set table [measure::read_table [file join $folder ktc_tran.txt] {time v(out)}]
    set quiet [measure::read_table [file join $folder ktc_quiet.txt] {time v(out)}]
    set total [measure::value [measure::read_values [file join $folder ktc_noise.txt]] onoise_total]
} message]} {
    fail_all $thermal_checks $message
} else {
    set times [dict get $table time]
    set voltages [dict get $table v(out)]
    set count [llength $voltages]
    set spacing [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    set time_constant [expr {$resistance * $capacitance}]
    set expected [expr {$boltzmann * $temperature / $capacitance}]
    set thermal_ratio [expr {[variance $voltages] / $expected}]
    set thermal_band [expr {$band_spreads * sqrt(2.0 / $count)}]
    puts "note $count samples [format %.1f [expr {$spacing / $time_constant}]] RC apart,\
        variance over kT/C [format %.4f $thermal_ratio], band [format %.4f $thermal_band]"
    check ktc_samples [expr {$count >= $least_count && $spacing >= 5 * $time_constant * (1 - 1e-6)
        && [lindex $times 0] >= 10 * $time_constant}] \
        "$count samples $spacing s apart from [lindex $times 0] s, RC $time_constant s"
    check_known ktc_transient [expr {abs($thermal_ratio - 1) <= $thermal_band}] \
        "variance over kT/C $thermal_ratio, outside 1 +- $thermal_band"

    set loudest 0.0
    foreach voltage [dict get $quiet v(out)] {
        set loudest [expr {max($loudest, abs($voltage))}]
    }
    check ktc_quiet [expr {$loudest == 0}] "the capacitor reached $loudest V with the source off"

    puts "note .noise total [format %.5g $total] V against sqrt(kT/C) [format %.5g [expr {sqrt($expected)}]] V,\
        ratio [format %.4f [expr {$total / sqrt($expected)}]]"
    check_near ktc_noise $total [expr {sqrt($expected)}] 2%
    set against [expr {[variance $voltages] / $total ** 2}]
    puts "note transient variance over the .noise total squared [format %.4f $against]"
    check_known ktc_transient_against_noise [expr {abs($against - 1) <= $thermal_band}] \
        "variance over the .noise total squared $against, outside 1 +- $thermal_band"
}

puts "note the test ran in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
