# CDS-weighted read noise checks

source [file join [file dirname [info script]] lib.tcl]
source benches/post/readout.tcl
source tests/cases/cds_noise/generate.tcl

set output [fresh_folder cds_noise]
set q 1.602176634e-19
set pi [expr {acos(-1.0)}]
set period 0.03
set start 1e-3
set end 1e10

# Made-up figures of a run folder, with the chain noise that the noise2 totals would give
proc run_figures {chain {period 0.03}} {
    return [dict create t_int $period gain_sf1 0.8 c_pd 20e-15 out1_chain $chain]
}

# Electrons of an output noise power at the made-up gain and C_pd
proc electrons {power} {
    global q
    return [expr {sqrt($power) / 0.8 * 20e-15 / $q}]
}

# Vectors, chain and 1/f spectra of a case
proc spectra_of {path} {
    set vectors [readout::read_raw $path]
    return [list [dict get $vectors frequency] [readout::chain_spectrum $vectors] [readout::flicker_spectrum $vectors]]
}

# Check a call's result against a hand value, failing where the call stops
proc check_result {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        check $name 0 "stopped: $value"
    } else {
        check_near $name $value $expected $tolerance
    }
}

# Largest relative gap between two lists of powers
proc largest_gap {values expected} {
    set worst 0.0
    foreach value $values hand $expected {
        set worst [expr {max($worst, abs($value - $hand) / abs($hand))}]
    }
    return $worst
}

# Integral of a power spectrum weighted by 4 sin^2(pi f T) by the midpoint rule in ln f, V^2
# This is the measurement's integral done another way, with a crossover of 3000 periods and 64 steps a period.
proc midpoint_cds {frequencies powers period} {
    global pi
    set crossover [expr {3000.0 / $period}]
    set sum 0.0
    for {set position 1} {$position < [llength $frequencies]} {incr position} {
        set low [lindex $frequencies $position-1]
        set high [lindex $frequencies $position]
        set first [lindex $powers $position-1]
        set last [lindex $powers $position]
        set slope [expr {log($last / $first) / log($high / $low)}]
        set top [expr {min($high, $crossover)}]
        if {$high > $crossover} {
            set from [expr {max($low, $crossover)}]
            set sum [expr {$sum + 2.0 * [readout::segment_power $low $first $high $last $slope $from $high]}]
        }
        if {$low >= $crossover} {
            continue
        }
        set steps [expr {max(400, int(($top - $low) * $period * 64))}]
        set width [expr {log($top / $low) / $steps}]
        for {set index 0} {$index < $steps} {incr index} {
            set frequency [expr {$low * exp(($index + 0.5) * $width)}]
            set sine [expr {sin($pi * $frequency * $period)}]
            set power [expr {$first * pow($frequency / $low, $slope)}]
            set sum [expr {$sum + $power * 4.0 * $sine * $sine * $frequency * $width}]
        }
    }
    return $sum
}

# Write the cases into the build folder, because the project commits no .raw file.
step "writing the cases from tests/cases/cds_noise/generate.tcl"
set cases [file join $output generated]
spectra::write_cases $cases
set expected {flicker garbled good knee no_diode no_spectrum short split two_diodes two_diodes_reversed white}
set written [lsort [lmap path [glob -nocomplain -directory $cases */out1_spectrum.raw] {file tail [file dirname $path]}]]
check cases_written [expr {$written eq [lsort $expected]}] "written '$written', expected '[lsort $expected]'"

step "reading ascii raw files"
if {[catch {readout::read_raw $cases/flicker/out1_spectrum.raw} vectors]} {
    check raw_flicker 0 $vectors
    set vectors [dict create frequency {} onoise_spectrum {}]
}
check raw_names [expr {[llength [dict keys $vectors]] == 10 && [lindex [dict keys $vectors] end] eq "onoise_spectrum"}] \
    "names [dict keys $vectors]"
check raw_frequencies [expr {[llength [dict get $vectors frequency]] == 14
    && [largest_gap [dict get $vectors frequency] [spectra::frequencies]] < 1e-12}] "frequencies [dict get $vectors frequency]"
check_near raw_value [lindex [dict get $vectors onoise_spectrum] 0] 3.464101615137755e-03 1e-15

step "refusing missing and garbled raw files"
check_refused raw_missing {readout::read_raw $cases/nowhere/out1_spectrum.raw} "measure: *no such readable file"
check_refused raw_folder {readout::read_raw $cases/flicker} "measure: *no such readable file"
check_refused raw_garbled {readout::read_raw $cases/garbled/out1_spectrum.raw} \
    "measure: *line 56: '1.2O00000000000e-05' of onoise_d.xdut.xd1.dsky130_fd_pr__diode_pw2nd_05v5 is not a finite number"
check_refused raw_no_spectrum {readout::read_raw $cases/no_spectrum/out1_spectrum.raw} "measure: *no vector onoise_spectrum"
check_refused raw_short {readout::read_raw $cases/short/out1_spectrum.raw} "measure: *13 whole points, but the header gives 14"
check_refused chain_no_diode {readout::chain_spectrum [readout::read_raw $cases/no_diode/out1_spectrum.raw]} "measure: *no diode*"
check_refused cds_noise_missing_raw {readout::cds_noise $output [run_figures 1e-4]} "measure: *out1_spectrum.raw: no such readable file"

# Lay each edit over the text of the 1/f case and refuse the result
set flicker_text [read_text $cases/flicker/out1_spectrum.raw]
set flicker_plot [spectra::plot [spectra::devices flicker]]
foreach {name edit pattern} {
    raw_nan {"\t1.000000000000000e-03\n\t0.000" "\tnan\n\t0.000"} "*'nan'*"
    raw_complex {"Flags: real" "Flags: complex"} "*flags are 'complex', not real"
    raw_binary {"Values:" "Binary:"} "*'Binary:' where the Values: line should be*"
    raw_no_variables {"Variables:\n" ""} "*not a header line"
    raw_point_count_word {"No. Points: 14" "No. Points: many"} "*'No. Points: many' is not a count*"
    raw_extra_point {"No. Points: 14" "No. Points: 13"} "*more than the 13 points of the header"
    raw_wrong_index {"\n 5\t" "\n 6\t"} "*'6' where the index of point 5 should be"
    raw_long_point {"\n\n 5\t" "\n\t1.0e-09\n\n 5\t"} "*not a value of point 4"
    raw_two_values_a_line {"\n\t0.000000000000000e+00\n\t3.316624790355400e-03" "\n\t0.0 3.316624790355400e-03"} "*point 0 ends after 4 of 10 values"
    raw_variable_index {"\t3\tonoise.m" "\t4\tonoise.m"} "*is not variable 3"
    raw_repeated_variable {"\t9\tonoise_spectrum" "\t9\tinoise_spectrum"} "*inoise_spectrum appears twice"
    raw_frequency_back {" 1\t1.000000000000000e-02" " 1\t1.000000000000000e-04"} "*does not rise*"
    raw_no_frequency {"\t0\tfrequency\tfrequency grid=3" "\t0\tfrequencies\tfrequency grid=3"} "*no vector frequency"
} {
    set text [string map $edit $flicker_text]
    if {$text eq $flicker_text} {
        check $name 0 "the edit did not change the file"
        continue
    }
    set path [file join $output $name out1_spectrum.raw]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    check_refused $name {readout::read_raw $path} "measure: $pattern"
}
set path [file join $output raw_blank out1_spectrum.raw]
file mkdir [file dirname $path]
close [open $path w]
check_refused raw_blank {readout::read_raw $path} "measure: *no Variables: line"

step "taking the diodes out of the chain spectrum"
set frequencies [spectra::frequencies]
set flicker_powers [lmap frequency $frequencies {expr {1e-9 / $frequency}}]
lassign [spectra_of $cases/flicker/out1_spectrum.raw] flicker_frequencies chain flicker
check chain_leaves_out_the_diode [expr {[largest_gap $chain $flicker_powers] < 1e-9}] "chain $chain"
lassign [spectra_of $cases/two_diodes/out1_spectrum.raw] - forward -
lassign [spectra_of $cases/two_diodes_reversed/out1_spectrum.raw] - backward -
check chain_two_diodes [expr {[largest_gap $forward $flicker_powers] < 1e-9}] "chain $forward"
check chain_two_diodes_either_order [expr {[largest_gap $forward $backward] < 1e-12}] "$forward and $backward"

# Set the total at 1 kHz just inside and just past the rounding that the diode may exceed it by
lassign $flicker_plot names columns
set diode_column [lindex $columns [lsearch -exact $names $spectra::diode]]
foreach {name share} [list within 0.9 past 1.1] {
    set edited $columns
    lset edited end 6 [expr {[lindex $diode_column 6] / sqrt(1.0 + $share * $readout::rounding)}]
    set path [file join $output rounding_$name out1_spectrum.raw]
    spectra::write $path "Made-up 1/f chain noise below its diode at 1 kHz" [list $names $edited]
    set rounding_$name $path
}
if {[catch {readout::chain_spectrum [readout::read_raw $rounding_within]} within]} {
    check chain_within_rounding 0 $within
} else {
    check chain_within_rounding [expr {[lindex $within 6] == 0.0}] "the chain at 1 kHz is [lindex $within 6]"
}
check_refused chain_past_rounding {readout::chain_spectrum [readout::read_raw $rounding_past]} \
    "measure: *more noise than the total of * at 1000.0 Hz"

step "picking the 1/f parts"
check flicker_leaves_out_the_diode [expr {[largest_gap $flicker $flicker_powers] < 1e-9}] "1/f part $flicker"
lassign [spectra_of $cases/split/out1_spectrum.raw] - split_chain split_flicker
check flicker_mos_and_resistor [expr {[largest_gap $split_flicker [lmap power $flicker_powers {expr {0.5 * $power}}]] < 1e-9}] \
    "1/f part $split_flicker"
set path [file join $output no_flicker out1_spectrum.raw]
spectra::write $path "Made-up chain noise without 1/f parts" [spectra::plot [spectra::devices flicker]] \
    -drop [list $spectra::mos.1overf ${spectra::diode}_1overf]
check_refused flicker_none {readout::flicker_spectrum [readout::read_raw $path]} "measure: *no 1overf part*"

step "integrating a white spectrum"
lassign [spectra_of $cases/white/out1_spectrum.raw] white_frequencies white_chain -
set white_plain [readout::power_integral $white_frequencies $white_chain]
set white_cds [readout::cds_integral $white_frequencies $white_chain $period]
check_near white_plain $white_plain [expr {4e-17 * ($end - $start)}] 1e-9%
check_near white_cds_against_hand $white_cds [spectra::white_cds 4e-17 $start $end $period] 1e-9%

# The CDS figure equals the row's sqrt(2) figure within 1e-4 %.
set row [expr {sqrt(2.0) * [electrons $white_plain]}]
set cds [electrons $white_cds]
puts "note white chain: sqrt(2) figure [format %.6f $row] e, CDS figure [format %.6f $cds] e"
check_near white_cds_equals_sqrt2 $cds $row 1e-4%
check_refused white_share_undecided {readout::cds_noise $cases/white [run_figures [expr {sqrt($white_plain)}]]} \
    "measure: *1/f share of the gap is undecided"

step "integrating a 1/f spectrum against the closed form"
# The closed form is 2 K (ln(f2/f1) - Ci(2 pi f2 T) + Ci(2 pi f1 T)), and 1e-4 % is far inside the
# change that a factor of 2 or a T off by 2 makes.
set hand [spectra::flicker_cds 1e-9 $start $end $period]
set hand_doubled [spectra::flicker_cds 1e-9 $start $end [expr {2 * $period}]]
puts "note 1/f chain of 1e-9 V^2: plain [format %.6g [expr {1e-9 * log($end / $start)}]] V^2,\
    CDS at 30 ms [format %.6g $hand] V^2, at 60 ms [format %.6g $hand_doubled] V^2"
check hand_tells_t_apart [expr {abs($hand_doubled / $hand - 1) > 1e4 * 1e-6}] \
    "$hand at 30 ms and $hand_doubled at 60 ms lie within 1e4 times the tolerance"
check_result flicker_plain {readout::power_integral $flicker_frequencies $chain} [expr {1e-9 * log($end / $start)}] 1e-9%
check_result flicker_cds {readout::cds_integral $flicker_frequencies $chain $period} $hand 1e-4%
check_result flicker_cds_doubled_period {readout::cds_integral $flicker_frequencies $chain [expr {2 * $period}]} $hand_doubled 1e-4%
set failed [catch {list [readout::cds_integral $flicker_frequencies $chain $period] \
    [readout::cds_integral $flicker_frequencies $chain [expr {2 * $period}]]} both]
check flicker_cds_grows_with_period [expr {!$failed && [lindex $both 1] > [lindex $both 0]}] $both
check_refused cds_zero_period {readout::cds_integral $flicker_frequencies $chain 0} "measure: *must be positive"
check_refused cds_negative_crossover {readout::cds_integral $flicker_frequencies $chain $period -5} "measure: *must be positive"
check_refused cds_word_period {readout::cds_integral $flicker_frequencies $chain long} "measure: *'long', not a finite number"
check_refused cds_negative_power {readout::cds_integral {1 2 3} {1 -1 1} $period} "measure: *negative"
check_refused cds_unequal_lists {readout::cds_integral {1 2 3} {1 1} $period} "measure: *unequal length*"
check_refused plain_frequency_back {readout::power_integral {1 3 2} {1 1 1} } "measure: *does not rise*"

step "measuring the 1/f case in electrons"
set flicker_chain [expr {sqrt(1e-9 * log($end / $start))}]
if {[catch {readout::cds_noise $cases/flicker [run_figures $flicker_chain]} result]} {
    check flicker_measured 0 $result
    set result {}
}
foreach {name expected tolerance} [list read_noise_cds_e [electrons $hand] 1e-4% read_noise_flicker_share_pct 100.0 1e-6 \
    out1_chain_spectrum $flicker_chain 1e-9%] {
    if {![dict exists $result $name]} {
        check flicker_$name 0 "no $name"
    } else {
        check_near flicker_$name [dict get $result $name] $expected $tolerance
    }
}
set doubled {}
catch {readout::cds_noise $cases/flicker [run_figures $flicker_chain [expr {2 * $period}]]} doubled
check flicker_doubled_period_raises_figure [expr {[dict exists $doubled read_noise_cds_e] && [dict exists $result read_noise_cds_e]
    && [dict get $doubled read_noise_cds_e] > [dict get $result read_noise_cds_e]}] "$result and $doubled"
check_refused cds_noise_no_period {readout::cds_noise $cases/flicker [dict remove [run_figures $flicker_chain] t_int]} \
    "measure: CDS noise: no figure t_int"

step "sharing the gap between 1/f parts and the rest"
set knee_chain [expr {sqrt(1e-9 * log($end / $start) + 1e-15 * ($end - $start))}]
foreach {name noise expected tolerance} [list split $flicker_chain 50.0 1e-6 knee $knee_chain 100.0 0.001 good 4e-4 36.0 1e-6] {
    check_result share_$name {dict get [readout::cds_noise $cases/$name [run_figures $noise]] read_noise_flicker_share_pct} \
        $expected $tolerance
}

step "checking the spectrum against the noise2 totals"
foreach {name factor} {match_low_inside 0.981 match_high_inside 1.019} {
    check_result $name {dict get [readout::cds_noise $cases/flicker [run_figures [expr {$factor * $flicker_chain}]]] out1_chain_spectrum} \
        $flicker_chain 1e-9%
}
foreach {name factor} {match_low_past 0.979 match_high_past 1.021} {
    check_refused $name {readout::cds_noise $cases/flicker [run_figures [expr {$factor * $flicker_chain}]]} "measure: *more than 2.0 % apart"
}

# The crossover sits at a whole number of periods, so a quarter period is the worst place to move it to.
step "moving the crossover on the 1/f case"
set chosen [readout::cds_integral $flicker_frequencies $chain $period]
foreach periods {300 3000 1000.25} {
    set moved [readout::cds_integral $flicker_frequencies $chain $period $periods]
    set change [expr {abs(sqrt($moved / $chosen) - 1)}]
    puts "note crossover at $periods periods: the 1/f figure moves by [format %.2g [expr {100 * $change}]] %"
    check crossover_${periods}_flicker [expr {$change < 1e-5}] "moves by [expr {100 * $change}] %, not below 0.001 %"
}

step "running the params testbench at tt, 27 C, 1.62 V"
set bench build/benches/params.spice
set built [expr {[file isfile $bench] && [string match "*write out1_spectrum.raw*" [read_text $bench]]}]
check deck_netlist_built $built "no $bench that writes out1_spectrum.raw, run make"
if {!$built} {
    exit
}
lassign [run_params_at_tt cds_noise_deck $bench] folder status simulated
set ran [expr {$status == 0 && [file isfile [file join $folder out1_spectrum.raw]]}]
check deck_ran $ran "ngspice status $status, [string range $simulated end-300 end]"
if {!$ran} {
    exit
}

step "measuring the testbench's spectrum"
set env(SIGNOFF_TEMP) 27
if {[catch {
    set figures [readout::figures $folder]
    set deck_result [readout::cds_noise $folder $figures]
} message]} {
    check deck_measured 0 $message
    exit
}
check deck_measured 1
dict with deck_result {}
puts "note tt, 27 C, 1.62 V: read noise [format %.4f [dict get $figures read_noise_e]] e, CDS [format %.4f $read_noise_cds_e] e,\
    1/f share of the gap [format %.4f $read_noise_flicker_share_pct] %, spectrum over noise2\
    [format %.6f [expr {$out1_chain_spectrum / [dict get $figures out1_chain]}]]"
check deck_cds_below_row [expr {$read_noise_cds_e < [dict get $figures read_noise_e]}] \
    "CDS $read_noise_cds_e e, row [dict get $figures read_noise_e] e"

set vectors [readout::read_raw [file join $folder out1_spectrum.raw]]
set deck_frequencies [dict get $vectors frequency]
set deck_chain [readout::chain_spectrum $vectors]
check deck_grid [expr {[llength $deck_frequencies] == 131 && abs([lindex $deck_frequencies 0] / $start - 1) < 1e-9
    && abs([lindex $deck_frequencies end] / $end - 1) < 1e-9}] "[llength $deck_frequencies] points"
set chosen [readout::cds_integral $deck_frequencies $deck_chain [dict get $figures t_int]]
set midpoint [midpoint_cds $deck_frequencies $deck_chain [dict get $figures t_int]]
puts "note the midpoint rule gives [format %.8g $midpoint] V^2, the measurement [format %.8g $chosen] V^2"
check_near deck_against_midpoint $chosen $midpoint 1e-4%
foreach periods {300 3000 1000.25} {
    set moved [readout::cds_integral $deck_frequencies $deck_chain [dict get $figures t_int] $periods]
    set change [expr {abs(sqrt($moved / $chosen) - 1)}]
    puts "note crossover at $periods periods: the testbench's CDS figure moves by [format %.2g [expr {100 * $change}]] %"
    check crossover_${periods}_deck [expr {$change < 1e-5}] "moves by [expr {100 * $change}] %, not below 0.001 %"
}

step "running noise.tcl and params.tcl on the testbench's folder"
lassign [run_post noise $folder 27] status text errors
set printed [dict create]
foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set printed $name $value
    }
}
check noise_post_ran [expr {$status == 0 && $errors eq "" && [dict size $printed] == 13}] \
    "status $status, errors '$errors', [dict size $printed] figures"
foreach {name value} [list read_noise_e [dict get $figures read_noise_e] read_noise_cds_e $read_noise_cds_e \
    read_noise_flicker_share_pct $read_noise_flicker_share_pct] {
    if {![dict exists $printed $name]} {
        check noise_post_$name 0 "noise.tcl printed no $name"
    } else {
        check_near noise_post_$name [dict get $printed $name] $value 0.0001
    }
}
set bare [file join $output deck_without_spectrum]
file delete -force $bare
file copy $folder $bare
file delete [file join $bare out1_spectrum.raw]
lassign [run_post params $bare 27] status text errors
check params_post_without_spectrum [expr {$status == 0 && $errors eq "" && [string match "*read_noise_e = *" $text]}] \
    "status $status, errors '$errors'"
lassign [run_post noise $bare 27] status text errors
check noise_post_without_spectrum [expr {$status == 1 && $text eq "" && [string match "noise post: measure: *out1_spectrum.raw: no such*" $errors]}] \
    "status $status, output '$text', errors '$errors'"
