# Common-centroid pair checks

source [file join [file dirname [info script]] lib.tcl]

# Each case: name, expected outcome and options over a minimum pair
set pair {-device nfet_01v8 -w 0.42 -l 0.15 -fingers 4 -pattern ABBA}
set cases {}
proc pair_case {name expect args} {
    lappend ::cases [list $name $expect pair [dict merge $::pair $args]]
}

step "listing pair parameter cases"
pair_case pair_w_at_minimum built -w 0.42
pair_case pair_w_under_minimum refused -w 0.415
pair_case pair_w_off_grid refused -w 0.4225
pair_case pair_w_garbled refused -w 0.4x2
pair_case pair_l_at_minimum built -l 0.15
pair_case pair_l_under_minimum refused -l 0.145
pair_case pair_l_garbled refused -l long
pair_case pair_lvt_at_minimum built -device nfet_01v8_lvt
pair_case pair_pfet_at_minimum built -device pfet_01v8
pair_case pair_pfet_lvt_l_at_minimum built -device pfet_01v8_lvt -l 0.35
pair_case pair_pfet_lvt_l_under_minimum refused -device pfet_01v8_lvt -l 0.345
pair_case pair_device_unknown refused -device nokit_nfet_01v8
pair_case pair_fingers_at_minimum built -fingers 4
pair_case pair_fingers_under_minimum refused -fingers 3
pair_case pair_fingers_not_multiple refused -fingers 6
pair_case pair_fingers_garbled refused -fingers four
pair_case pair_two_rows_at_minimum built -pattern ABBA/BAAB -fingers 8
pair_case pair_two_rows_not_multiple refused -pattern ABBA/BAAB -fingers 4
pair_case pair_crossed_rows_at_minimum built -pattern AB/BA -fingers 4
pair_case pair_crossed_rows_not_multiple refused -pattern AB/BA -fingers 6
pair_case pair_crossed_rows_wider built -pattern AB/BA -fingers 8
pair_case pair_pattern_unknown refused -pattern ABAB
pair_case pair_ring_at_minimum built -ring 0.17
pair_case pair_ring_under_minimum refused -ring 0.165
pair_case pair_unknown_option refused -kit nokit
lappend cases [list pair_missing_option refused pair {-device nfet_01v8 -l 0.15}]

# Run every case in one Magic session, each in a folder of its own
run_cases [fresh_folder pair_params] $cases

step "extracting the swept pairs"
set pairs {npair_min npair_lvt npair_grid ppair_load ppair_odd}
if {[catch {exec signoff extract signoff/primitives.toml {*}$pairs 2>@1} output]} {
    check pair_extract 0 $output
    exit 0
}
check pair_extract 1

# Drawn fingers of each half and end dummies
set drawn {
    npair_lvt {rail VSS half 4 dummies 4}
    npair_grid {rail VSS half 8 dummies 4}
    ppair_odd {rail VDD half 8 dummies 4}
}

step "counting extracted fingers of each half"
foreach {cell hand} $drawn {
    set channel [open build/extracted/$cell.spice]
    set text [read $channel]
    close $channel
    set counts [dict create GA 0 GB 0 dummy 0 other 0]
    set rail [dict get $hand rail]
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        lassign $line name drain gate source
        if {$gate eq "GA" && "DA" in [list $drain $source] && "S" in [list $drain $source]} {
            dict incr counts GA
        } elseif {$gate eq "GB" && "DB" in [list $drain $source] && "S" in [list $drain $source]} {
            dict incr counts GB
        } elseif {$gate eq $rail && "S" in [list $drain $source] && $rail in [list $drain $source]} {
            dict incr counts dummy
        } else {
            dict incr counts other
        }
    }
    set half [dict get $hand half]
    check ${cell}_extracted_halves \
        [expr {[dict get $counts GA] == $half && [dict get $counts GB] == $half
            && [dict get $counts dummy] == [dict get $hand dummies] && [dict get $counts other] == 0}] \
        "found $counts"
}

step "feeding half A 10 % more current at tt, 27 C"
set bench [read_bench benches/pair.sp {v(nlvt_ga) v(pload_ga)}]
set skews {
    skewed {"ia_nlvt vdd nlvt_ga 0.5u" "ia_nlvt vdd nlvt_ga 0.55u"
        "ia_pload pload_ga 0 0.5u" "ia_pload pload_ga 0 0.55u"}
    raised {"ia_nlvt vdd nlvt_ga 0.5u" "ia_nlvt vdd nlvt_ga 0.55u"
        "ib_nlvt vdd nlvt_gb 0.5u" "ib_nlvt vdd nlvt_gb 0.55u"
        "ia_pload pload_ga 0 0.5u" "ia_pload pload_ga 0 0.55u"
        "ib_pload pload_gb 0 0.5u" "ib_pload pload_gb 0 0.55u"}
}
set runs [dict create balanced $bench]
foreach {run map} $skews {
    dict set runs $run [string map $map $bench]
    check pair_${run}_applied [expr {[dict get $runs $run] ne $bench}] "the bench lines for the $run run were not found"
}
set results [dict create]
foreach run [dict keys $runs] {
    if {[catch {run_extracted_bench [fresh_folder pair_$run] [dict get $runs $run] $pairs} values]} {
        check pair_${run}_bench 0 $values
        exit 0
    }
    dict set results $run $values
}

# The second run moves one half's gate by the same current step as the skew
foreach {cell node sense} {npair_lvt v(nlvt_ga) 1 ppair_load v(pload_ga) -1} {
    set figure ${cell}_offset_mv
    set found 1
    foreach run {balanced raised skewed} {
        foreach name [list $node $figure] {
            if {![dict exists $results $run $name]} {
                check ${cell}_skew_offset 0 "no $name in the $run run"
                set found 0
            }
        }
    }
    if {!$found} {
        continue
    }
    set step [expr {1000 * $sense * ([dict get $results raised $node] - [dict get $results balanced $node])}]
    set offset [dict get $results skewed $figure]
    puts "note $cell: offset [format %.3f $offset] mV with 10 % more in half A, gate step [format %.3f $step] mV"
    check ${cell}_skew_offset [expr {$step > 0 && abs($offset / $step - 1) < 0.02}] "offset $offset mV against $step mV"
}
foreach cell {npair_min npair_grid ppair_odd} {
    set figure ${cell}_offset_mv
    if {![dict exists $results skewed $figure]} {
        check ${cell}_balanced_offset 0 "no $figure in the output"
        continue
    }
    set offset [dict get $results skewed $figure]
    check ${cell}_balanced_offset [expr {abs($offset) < 1e-3}] "offset $offset mV"
}

step "running 40 mismatch samples at tt"
if {[catch {exec signoff sim signoff/primitives.toml pair --corner tt --samples 40 2>@1} output]} {
    check pair_mismatch_run 0 [string range $output end-300 end]
    exit 0
}

# Pelgrom figure sqrt(2) A_vt / sqrt(n W L) with the kit's Vth constant
set pelgrom {npair_lvt {5.456 4 1 1} ppair_load {5.86 4 1 0.5}}
foreach {cell hand} $pelgrom {
    lassign $hand constant fingers w l
    set expected [expr {sqrt(2) * $constant / sqrt($fingers * $w * $l)}]
    if {![regexp "${cell}_offset_mv=\\S+\\(sigma (\[0-9.eE+-\]+)\\)" $output -> sigma]} {
        check ${cell}_hand_sigma 0 "no sigma for $cell in the output"
        continue
    }
    puts "note $cell: sigma [format %.2f $sigma] mV from 40 samples, Pelgrom [format %.2f $expected] mV"
    check ${cell}_hand_sigma [expr {$sigma > 0.65 * $expected && $sigma < 1.35 * $expected}] \
        "sigma $sigma mV against $expected mV"
}
