# MiM array checks

source [file join [file dirname [info script]] lib.tcl]

set configuration signoff/primitives.toml
set model sky130_fd_pr__cap_mim_m3_1

# Each case: name, expected outcome and options
set unit {-w 2 -l 2}
set cases {}
proc case {name expect args} {
    lappend ::cases [list $name $expect mim_array [dict merge $::unit $args]]
}

step "listing MiM array cases"
foreach side {w l} {
    case mim_${side}_at_minimum built -$side 2
    case mim_${side}_under_minimum refused -$side 1.995
    case mim_${side}_at_maximum built -$side 30
    case mim_${side}_over_maximum refused -$side 30.005
    case mim_${side}_off_grid refused -$side 2.0025
    case mim_${side}_garbled refused -$side 2x
}
foreach count {rows columns} {
    case mim_${count}_at_minimum built -$count 1
    case mim_${count}_under_minimum refused -$count 0
    case mim_${count}_not_whole refused -$count 1.5
    case mim_${count}_garbled refused -$count two
}
case mim_dummies_none built -dummies 0
case mim_dummies_ring built -dummies 1 -rows 2 -columns 3
case mim_dummies_two refused -dummies 2
case mim_dummies_negative refused -dummies -1
case mim_dummies_fraction refused -dummies 0.5
case mim_dummies_garbled refused -dummies yes
case mim_unknown_option refused -kit nokit
case mim_missing_folder refused -folder build/tests/nowhere
case mim_bad_name refused -name Bad-Name
lappend cases [list mim_missing_w refused mim_array {-l 2}] [list mim_missing_l refused mim_array {-w 2}]

# Run every case in one Magic session, each in a folder of its own
set top [fresh_folder mim_params]
run_cases $top $cases

# A built array lists one instance for each active unit
step "counting instances in a written netlist"
set path [file join $top mim_dummies_ring case_cell.spice]
if {![file exists $path]} {
    check mim_netlist_units 0 "no netlist at $path"
} else {
    set lines [split [read_text $path] \n]
    set units [llength [lsearch -all -glob $lines "X* TOP BOT $model W=2 L=2"]]
    check mim_netlist_units [expr {$units == 6}] "found $units units, not 6"
}

# Hand figures at tt: drawn unit, active units and dummies of each swept cell
set cells {
    mim_min     {w 2 l 2 units 1 dummies 0}
    mim_pixel   {w 3.5 l 3.5 units 1 dummies 0}
    mim_hold    {w 3.2 l 3.2 units 4 dummies 0}
    mim_matched {w 4 l 3 units 6 dummies 14}
}

# The tt model is 2 fF/um2 over the unit grown by 0.15 um in each size.
set area_ff 2.0
set growth 0.15

step "extracting the swept MiM arrays"
if {[catch {exec signoff extract $configuration {*}[dict keys $cells] 2>@1} output]} {
    check mim_extract 0 $output
    exit 0
}
check mim_extract 1

step "counting extracted units"
set wiring {}
foreach {cell hand} $cells {
    set path build/extracted/$cell.spice
    if {![file exists $path]} {
        check ${cell}_extracted_units 0 "no $path"
        continue
    }
    set text [read_text $path]
    set active 0
    set dummy 0
    set other 0
    set between 0.0
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lassign $line name plus minus device
            set sizes [lrange $line 4 end]
            if {$device ne $model || [lsort $sizes] ne [lsort "w=[dict get $hand w] l=[dict get $hand l]"]} {
                incr other
            } elseif {$plus eq "TOP" && $minus eq "BOT"} {
                incr active
            } elseif {$plus eq "BOT" && $minus eq "BOT"} {
                incr dummy
            } else {
                incr other
            }
        } elseif {[regexp {^C\S* (\S+) (\S+) (\S+)$} $line -> one two value]} {
            if {[lsort [list $one $two]] eq {BOT TOP}} {
                set between [expr {$between + $value}]
            }
        }
    }
    dict set wiring $cell $between
    check ${cell}_extracted_units \
        [expr {$active == [dict get $hand units] && $dummy == [dict get $hand dummies] && $other == 0}] \
        "found $active active units, $dummy dummies and $other other devices"
}

step "running the bench on the extracted netlists at tt"
if {[catch {read_bench benches/mim.sp} bench]} {
    check mim_bench_ran 0 $bench
    exit 0
}
if {[catch {run_extracted_bench [fresh_folder mim_cap] $bench [dict keys $cells]} values]} {
    check mim_bench_ran 0 $values
    exit 0
}
check mim_bench_ran 1

step "comparing with the hand calculation"
foreach {cell hand} $cells {
    set figure ${cell}_cap_ff
    if {![dict exists $values $figure] || ![dict exists $wiring $cell]} {
        check ${cell}_hand_cap 0 "no $figure in the output or no extracted wiring"
        continue
    }
    set w [dict get $hand w]
    set l [dict get $hand l]
    set units [dict get $hand units]
    set area [expr {$area_ff * $w * $l * $units}]
    set perimeter [expr {$area_ff * $growth * ($w + $l) * $units}]
    set corners [expr {$area_ff * $growth * $growth * $units}]
    set device [expr {$area + $perimeter + $corners}]
    set between [expr {[dict get $wiring $cell] * 1e15}]
    set expected [expr {$device + $between}]
    set measured [dict get $values $figure]
    puts "note $cell: bench [format %.4g $measured] fF, hand [format %.4g $device] fF of units\
        ([format %.4g $area] area, [format %.4g $perimeter] perimeter) and [format %.4g $between] fF of extracted wiring"
    check ${cell}_hand_cap [expr {abs($measured / $expected - 1) < 0.05}] \
        "bench $measured fF against $expected fF"

    # Magic counts met4 over met3 inside the MiM top plate, which shields it, so the units count twice there.
    check_known ${cell}_plate_wiring [expr {$between < 0.02 * $device}] \
        "extracted wiring between the plates is [format %.3g $between] fF,\
        [format %.1f [expr {100 * $between / $device}]] % of the units, counted through the MiM top plate"
}
