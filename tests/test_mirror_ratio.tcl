# Mirror ratio against hand calculation

source [file join [file dirname [info script]] lib.tcl]

set mirrors {nmirror_min nmirror_multi nmirror_sink nmirror_wide pmirror_min pmirror_multi pmirror_load pmirror_odd}

step "extracting the swept mirrors"
if {[catch {exec signoff extract signoff/primitives.toml {*}$mirrors 2>@1} output]} {
    check mirror_extract 0 $output
    exit 0
}
check mirror_extract 1

# Hand figures: reference current, drawn fingers of output and of reference
set hands {
    nmirror_multi {output 2 meter vmeter_nmulti_2 reference 20e-6 out_fingers 8 ref_fingers 4}
    pmirror_load {output 1 meter vmeter_pload_1 reference 2e-6 out_fingers 6 ref_fingers 2}
}

step "counting extracted fingers"
foreach {cell hand} $hands {
    set channel [open build/extracted/$cell.spice]
    set text [read $channel]
    close $channel
    set out 0
    set ref 0
    set out_net OUT[dict get $hand output]
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        lassign $line name drain gate source
        if {$gate ne "IREF"} {
            continue
        }
        if {$drain eq $out_net || $source eq $out_net} {
            incr out
        }
        if {$drain eq "IREF" || $source eq "IREF"} {
            incr ref
        }
    }
    check ${cell}_extracted_fingers \
        [expr {$out == [dict get $hand out_fingers] && $ref == [dict get $hand ref_fingers]}] \
        "found $out output and $ref reference fingers"
}

step "running the bench on the extracted netlists at tt, 27 C, 1.8 V"
set meters {}
foreach {cell hand} $hands {
    lappend meters i([dict get $hand meter])
}
set bench [read_bench benches/mirror.sp $meters]
if {[catch {run_extracted_bench [fresh_folder mirror_ratio] $bench $mirrors} values]} {
    check mirror_bench_ran 0 $values
    exit 0
}
check mirror_bench_ran 1

step "comparing with the drawn ratio"
foreach {cell hand} $hands {
    set meter i([dict get $hand meter])
    set figure ${cell}_out[dict get $hand output]_error_pct
    if {![dict exists $values $meter] || ![dict exists $values $figure]} {
        check ${cell}_hand_ratio 0 "no $meter or $figure in the output"
        continue
    }
    set ratio [expr {double([dict get $hand out_fingers]) / [dict get $hand ref_fingers]}]
    set expected [expr {$ratio * [dict get $hand reference]}]
    set current [dict get $values $meter]
    set error [expr {100.0 * ($current / $expected - 1)}]
    puts "note $cell: output [format %.4g $current] A, hand [format %.4g $expected] A, figure [dict get $values $figure] %"
    check ${cell}_hand_ratio [expr {abs($error) < 2}] "output $current A against $expected A"
    check ${cell}_figure_sense [expr {abs([dict get $values $figure] - $error) < 0.01}] \
        "figure [dict get $values $figure] % against $error %"
}
