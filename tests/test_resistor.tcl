# Resistor array checks

source [file join [file dirname [info script]] lib.tcl]

# Each case: name, expected outcome and options
set array {-w 0.35 -l 0.51 -segments 1}
set cases {}
proc case {name expect args} {
    lappend ::cases [list $name $expect res_array $args]
}
proc array_case {name expect args} {
    case $name $expect {*}[dict merge $::array $args]
}

step "listing resistor array cases"
array_case res_w_0p35 built -w 0.35
array_case res_w_0p69 built -w 0.69
array_case res_w_1p41 built -w 1.41
array_case res_w_2p85 built -w 2.85
array_case res_w_5p73 built -w 5.73
array_case res_w_under_least refused -w 0.345
array_case res_w_over_least refused -w 0.355
array_case res_w_between refused -w 0.7
array_case res_w_over_greatest refused -w 5.735
array_case res_w_off_grid refused -w 0.3525
array_case res_w_garbled refused -w 0.3x5
array_case res_l_at_minimum built -l 0.51
array_case res_l_under_minimum refused -l 0.505
array_case res_l_off_grid refused -l 0.5125
array_case res_l_garbled refused -l long
array_case res_segments_at_minimum built -segments 1
array_case res_segments_even built -segments 2
array_case res_segments_odd built -segments 3
array_case res_segments_under_minimum refused -segments 0
array_case res_segments_not_whole refused -segments 1.5
array_case res_segments_garbled refused -segments two
array_case res_dummies_none built -dummies 0
array_case res_dummies_both built -dummies 1
array_case res_dummies_past refused -dummies 2
array_case res_dummies_garbled refused -dummies yes
array_case res_ring_at_minimum built -ring 0.17
array_case res_ring_under_minimum refused -ring 0.165
array_case res_ring_garbled refused -ring thin
array_case res_unknown_option refused -kit nokit
array_case res_missing_folder refused -folder build/tests/nowhere
array_case res_bad_name refused -name Bad-Name
case res_missing_w refused -l 0.51 -segments 1
case res_missing_l refused -w 0.35 -segments 1

# Run every case in one Magic session, each in a folder of its own
set top [fresh_folder resistor_params]
run_cases $top $cases

# The netlist names the subcircuit of the width and one instance a segment
step "reading the netlists of the built cases"
foreach case $cases {
    lassign $case name expect procedure options
    if {$expect ne "built"} {
        continue
    }
    set options [dict merge $array $options]
    set path [file join $top $name case_cell.spice]
    if {![file exists $path]} {
        check ${name}_netlist 0 "no netlist at $path"
        continue
    }
    set text [read_text $path]
    set model sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f [dict get $options -w]]]
    set dummies [expr {[dict exists $options -dummies] ? [dict get $options -dummies] : 1}]
    set active 0
    set dummy 0
    set other 0
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        lassign $line instance first second body subcircuit length
        if {$subcircuit ne $model || $length ne "L=[dict get $options -l]" || $body ne "VSS"} {
            incr other
        } elseif {$first eq "VSS" && $second eq "VSS"} {
            incr dummy
        } else {
            incr active
        }
    }
    set segments [dict get $options -segments]
    check ${name}_netlist [expr {$active == $segments && $dummy == 2 * $dummies && $other == 0}] \
        "found $active segments, $dummy dummies and $other other lines of $model, want $segments and [expr {2 * $dummies}]"
}

# Hand figures: width, length and segments of the swept arrays
set hands {
    res_min {w 0.35 l 0.51 segments 1}
    res_bias {w 0.35 l 17 segments 8}
    res_wide {w 0.69 l 5 segments 4}
    res_odd {w 1.41 l 2.345 segments 3}
}

# Return the kit's resistance of one segment at tt and 0 V
proc segment_ohm {w l} {
    set effective_w [expr {$w - 0.056 - 0.0672 * max(0.69 - $w, 0)}]
    set effective_l [expr {$l - 0.0592}]
    set head [expr {188.2 / ($effective_w + 1.41)}]
    return [expr {2000.0 * $effective_l / $effective_w + 2 * $head}]
}

step "extracting the swept resistor arrays"
set cells [dict keys $hands]
if {[catch {exec signoff extract signoff/primitives.toml {*}$cells 2>@1} output]} {
    check resistor_extract 0 [string range $output end-400 end]
    exit 0
}
check resistor_extract 1

step "counting extracted segments"
foreach {cell hand} $hands {
    set path build/extracted/$cell.spice
    if {![file exists $path]} {
        check ${cell}_extracted_segments 0 "no $path"
        continue
    }
    set text [read_text $path]
    set active 0
    foreach line [split $text \n] {
        if {[string match X* $line] && [string match *res_xhigh_po* $line]
            && !([lindex $line 1] eq "VSS" && [lindex $line 2] eq "VSS")} {
            incr active
        }
    }
    check ${cell}_extracted_segments [expr {$active == [dict get $hand segments]}] \
        "found $active segments, want [dict get $hand segments]"
}

step "running the bench on the extracted netlists at tt, 27 C"
set meters {}
foreach cell $cells {
    lappend meters i(vmeter_[string range $cell 4 end])
}
set bench [read_bench benches/resistor.sp $meters]
if {[catch {run_extracted_bench [fresh_folder resistor_hand] $bench $cells} values]} {
    check resistor_bench_ran 0 $values
    exit 0
}
check resistor_bench_ran 1

step "comparing with the hand calculation"
foreach {cell hand} $hands {
    set meter i(vmeter_[string range $cell 4 end])
    set figure ${cell}_kohm
    if {![dict exists $values $meter] || ![dict exists $values $figure]} {
        check ${cell}_hand_resistance 0 "no $meter or $figure in the output"
        continue
    }
    set expected [expr {[dict get $hand segments] * [segment_ohm [dict get $hand w] [dict get $hand l]]}]
    set current [dict get $values $meter]
    if {$current == 0} {
        check ${cell}_hand_resistance 0 "no current through the array"
        continue
    }
    set resistance [expr {0.1 / $current}]
    set error [expr {100.0 * ($resistance / $expected - 1)}]
    puts "note $cell: [format %.4g $resistance] ohm, hand [format %.4g $expected] ohm, figure [dict get $values $figure] kohm"
    check ${cell}_hand_resistance [expr {abs($error) < 10}] "$resistance ohm against $expected ohm"
    check ${cell}_figure_sense [expr {abs([dict get $values $figure] / ($resistance / 1e3) - 1) < 1e-4}] \
        "figure [dict get $values $figure] kohm against [expr {$resistance / 1e3}] kohm"
}

# The spacing fault must break DRC in a copy and the clean copy must pass
step "applying the spacing fault to a copy of layout/"
set top [fresh_folder resistor_fault]
set patch [file normalize tests/faults/resistor_spacing.patch]
foreach copy {clean faulty} {
    file mkdir [file join $top $copy]
    file copy layout [file join $top $copy layout]
    file mkdir [file join $top $copy out]
}
if {![file exists $patch]} {
    check resistor_fault_patch 0 "no $patch"
} elseif {[catch {exec patch -p1 -d [file join $top faulty] -i $patch 2>@1} output]} {
    check resistor_fault_patch 0 $output
} else {
    check resistor_fault_patch 1
}

step "drawing one array from each copy and running full DRC"
set script ""
foreach copy {clean faulty} {
    set out [file join $top $copy out]
    append script [string map [list @COPY@ $copy @PRIMS@ [file join $top $copy layout prims.tcl] @OUT@ $out] {
        source @PRIMS@
        if {[catch {prim::res_array -name fault_cell -w 0.35 -l 17 -segments 8 -folder @OUT@} message]} {
            puts "RESULT @COPY@ failed [list $message]"
        } else {
            load @OUT@/fault_cell
            select top cell
            drc style drc(full)
            drc check
            drc catchup
            set count 0
            set reasons {}
            foreach {why boxes} [drc listall why] {
                incr count [llength $boxes]
                lappend reasons $why
            }
            puts "RESULT @COPY@ $count [list $reasons]"
        }
    }]
}
set outcomes {}
foreach line [run_magic $top $script] {
    dict set outcomes [lindex $line 0] [lrange $line 1 end]
}
foreach {copy want} {clean 0 faulty 1} {
    if {![dict exists $outcomes $copy]} {
        check resistor_fault_$copy 0 "no DRC result came back from Magic"
        continue
    }
    lassign [dict get $outcomes $copy] count reasons
    if {![string is integer -strict $count]} {
        check resistor_fault_$copy 0 "drawing failed: $reasons"
    } elseif {$want} {
        check resistor_fault_$copy [expr {$count > 0 && [string match "*poly.2*" $reasons]}] \
            "$count errors: $reasons"
    } else {
        check resistor_fault_$copy [expr {$count == 0}] "$count errors: $reasons"
    }
}
