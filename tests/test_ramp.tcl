# Ramp and anti-blooming level of the pixel testbenches

source [file join [file dirname [info script]] lib.tcl]
source benches/post/measure.tcl

# Plan's ramp, equation (35) of the reference thesis, and the anti-blooming level of RST
set setting {v_min 0.9 dv2 0.7 t_min 345e-6 v_antibloom 0.6}
set t_int 30e-3

# Largest gap of VTS or RST to the plan, V
set tolerance 1e-4

# Timing of each pixel testbench: the ramp's start in the first frame, its time scale and the frame period
# A name in place of a number is one of the bench's own parameters.
set benches {
    integration {start 3.1e-6 scale time_scale period {} frames 1}
    trip {start 1e-6 scale 1 period {} frames 1}
    cpd {start 1e-6 scale 1 period {} frames 1}
    params {start 1e-6 scale 1 period {} frames 1}
    photocurrent {start t_reset scale 1 period t_frame frames 2}
    reset {start t_reset scale 1 period t_frame frames 2}
    droop {start t_reset scale 1 period {} frames 1}
}

# Values of timing parameters that a bench may leave out
set defaults {t_reset 1e-6}

# Copies of the trip testbench with a deliberate test bug each, and the parts of the check that must fail
set planted {
    flat_vts {vts}
    other_t_min {setting vts}
    late_start {vts}
    rst_to_ground {rst}
    offset_past {vts}
    offset_inside {}
    no_source {vts}
    garbled_setting {setting vts rst}
}
set parts {netlist setting vts rst}

# Top-level lines of a netlist, outside the control block and the subcircuits
proc top_lines {path} {
    set lines {}
    set block ""
    foreach line [netlist_lines $path error] {
        regexp {^(\S+)} $line -> word
        set word [string tolower $word]
        switch -- $block {
            control {
                if {$word eq ".endc"} {
                    set block ""
                }
            }
            subckt {
                if {$word eq ".ends"} {
                    set block ""
                }
            }
            default {
                if {$word eq ".control"} {
                    set block control
                } elseif {$word eq ".subckt"} {
                    set block subckt
                } else {
                    lappend lines $line
                }
            }
        }
    }
    return $lines
}

# Names that the .param lines set
proc parameter_names {lines} {
    set names {}
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> rest]} {
            foreach {match name} [regexp -all -inline {(\w+)\s*=} $rest] {
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

# Lines of the sources that set a net, down a chain of sources in series to ground
proc driver_lines {lines net} {
    set found {}
    set rest {}
    foreach line $lines {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[regexp {^[vb]} [lindex $words 0]] && [llength $words] >= 3 && $net in [lrange $words 1 2]} {
            lappend found $line
        } else {
            lappend rest $line
        }
    }
    if {[llength $found] == 0} {
        error "no V or B source drives the net $net"
    }
    if {[llength $found] > 1} {
        error "[llength $found] sources drive the net $net: [join $found {, }]"
    }
    set line [lindex $found 0]
    set nodes [lrange [string tolower [regexp -all -inline {\S+} $line]] 1 2]
    set other [lindex $nodes [expr {[lindex $nodes 0] eq $net}]]
    if {$other in {0 gnd}} {
        return [list $line]
    }
    return [concat [list $line] [driver_lines $rest $other]]
}

# Deck head with the bench's parameters and functions, after a supply for the sources that use it
proc deck_head {title lines} {
    set deck "* $title\n.param vdd=1.8\n"
    foreach line $lines {
        if {[regexp -nocase {^\.(param|func)\M} $line]} {
            append deck $line\n
        }
    }
    return $deck
}

# Values of the named parameters as ngspice reads them from the bench's lines
proc parameter_values {folder lines names} {
    set deck [deck_head "Parameters of a pixel testbench" $lines]
    append deck ".csparam [join [lmap name $names {set name "$name=\{$name\}"}]]\n"
    append deck "rload load 0 1\nvload load 0 0\n.control\nset numdgt = 12\n"
    append deck "print [join $names] > parameters.txt\n.endc\n.end\n"
    run_deck $folder $deck parameters.txt
    set values [measure::read_values [file join $folder parameters.txt]]
    set result {}
    foreach name $names {
        dict set result $name [measure::value $values $name]
    }
    return $result
}

# Timing of a bench in seconds, with its named parameters read
proc bench_timing {timing values} {
    global defaults
    set result {}
    foreach key {start scale period} {
        set value [dict get $timing $key]
        if {$value ne "" && ![string is double -strict $value]} {
            if {[dict exists $values $value]} {
                set value [dict get $values $value]
            } elseif {[dict exists $defaults $value]} {
                puts "note the bench sets no $value, so it takes [dict get $defaults $value] s"
                set value [dict get $defaults $value]
            } else {
                error "the bench sets no .param $value"
            }
        }
        dict set result $key $value
    }
    dict set result frames [dict get $timing frames]
    return $result
}

# Start of the ramp in the frame that holds a time
proc ramp_start {timing time} {
    dict with timing {}
    if {$period eq ""} {
        return $start
    }
    return [expr {floor($time / $period) * $period + $start}]
}

# VTS of equation (35) at a time of the bench
proc plan_vts {timing time} {
    global setting
    dict with setting {}
    set ramp_time [expr {($time - [ramp_start $timing $time]) * [dict get $timing scale]}]
    return [expr {$v_min + $dv2 * $t_min / max($ramp_time, $t_min)}]
}

# Times to compare, before the ramp's start and at ramp times around t_min and up to t_int of each frame
proc check_times {timing} {
    global setting t_int
    set t_min [dict get $setting t_min]
    dict with timing {}
    set times {}
    for {set frame 0} {$frame < $frames} {incr frame} {
        set first [expr {$start + ($period eq "" ? 0 : $frame * $period)}]
        lappend times [expr {$first - min(0.5e-6, 0.5 * $start)}]
        foreach ramp_time [list [expr {0.5 * $t_min}] $t_min [expr {1.5 * $t_min}] [expr {2 * $t_min}] \
                [expr {10 * $t_min}] $t_int] {
            lappend times [expr {$first + $ramp_time / $scale}]
        }
    }
    return [lsort -real -unique $times]
}

# VTS and RST of the bench's sources at the check times and the least RST of the run, with the nets that no source drives
proc source_levels {folder lines times} {
    set deck [deck_head "VTS and RST of a pixel testbench" $lines]
    set nets {}
    set undriven {}
    foreach net {vts rst} {
        if {[catch {driver_lines $lines $net} drivers]} {
            dict set undriven $net $drivers
        } else {
            append deck [join $drivers \n]\n
            lappend nets $net
        }
    }
    if {[llength $nets] == 0} {
        return [list {} $undriven]
    }

    # Mark the check times with corners, because ngspice lands a time step on each corner.
    set corners {0 0}
    set level 0
    foreach time $times {
        set level [expr {1 - $level}]
        lappend corners [format %.12g $time] $level
    }
    set stop [expr {[lindex $times end] * 1.01}]
    append deck "vmark mark 0 pwl([join $corners])\nrmark mark 0 1\n"
    append deck ".control\nset numdgt = 12\ntran [format %.6g [expr {$stop / 500}]] [format %.12g $stop]\n"
    set names {}
    set index 0
    foreach time $times {
        foreach net $nets {
            append deck "meas tran ${net}_$index find v($net) at=[format %.12g $time]\n"
            lappend names ${net}_$index
        }
        incr index
    }
    if {"rst" in $nets} {
        append deck "meas tran rst_least min v(rst)\n"
        lappend names rst_least
    }
    append deck "print [join $names] > levels.txt\n.endc\n.end\n"
    run_deck $folder $deck levels.txt
    return [list [measure::read_values [file join $folder levels.txt]] $undriven]
}

# Text of an error on one line
proc one_line {text} {
    return [string trim [regsub -all {\s+} $text " "]]
}

# Outcome of each part of the check on one netlist, as a dict of part to {passed detail}
proc bench_findings {folder path timing} {
    global setting tolerance parts
    set findings {}
    if {[catch {top_lines $path} lines]} {
        foreach part $parts {
            dict set findings $part [list 0 [expr {$part eq "netlist" ? $lines : "not run, no netlist"}]]
        }
        return $findings
    }
    dict set findings netlist [list 1 ""]

    # Compare the setting with the plan's
    set named [parameter_names $lines]
    set wanted [dict keys $setting]
    foreach key {start scale period} {
        set value [dict get $timing $key]
        if {$value ne "" && ![string is double -strict $value] && $value in $named} {
            lappend wanted $value
        }
    }
    set present {}
    set missing {}
    foreach name $wanted {
        if {$name in $named} {
            lappend present $name
        } elseif {[dict exists $setting $name]} {
            lappend missing $name
        }
    }
    if {[catch {parameter_values $folder $lines $present} values]} {
        dict set findings setting [list 0 [one_line $values]]
        set values {}
    } elseif {[llength $missing]} {
        dict set findings setting [list 0 "no .param [join $missing {, }]"]
    } else {
        set wrong {}
        dict for {name plan} $setting {
            set value [dict get $values $name]
            if {abs($value - $plan) > 1e-9 * abs($plan)} {
                lappend wrong "$name = [format %.6g $value], not [format %.6g $plan]"
            }
        }
        dict set findings setting [list [expr {[llength $wrong] == 0}] [join $wrong {, }]]
    }

    # Run the sources of VTS and RST
    if {[catch {
        set timing [bench_timing $timing $values]
        set times [check_times $timing]
        source_levels $folder $lines $times
    } result]} {
        dict set findings vts [list 0 [one_line $result]]
        dict set findings rst [list 0 [one_line $result]]
        return $findings
    }
    lassign $result levels undriven
    dict for {net reason} $undriven {
        dict set findings $net [list 0 $reason]
    }

    # Compare VTS with equation (35)
    if {![dict exists $undriven vts]} {
        dict set findings vts [vts_finding $timing $times $levels]
    }

    # Hold RST at v_antibloom once the ramp runs
    if {![dict exists $undriven rst]} {
        dict set findings rst [rst_finding $timing $times $levels]
    }
    return $findings
}

# Largest gap of VTS to equation (35) at the check times
proc vts_finding {timing times levels} {
    global tolerance
    set worst 0.0
    set detail ""
    set index 0
    foreach time $times {
        set expected [plan_vts $timing $time]
        set value [measure::value $levels vts_$index]
        if {abs($value - $expected) > $worst} {
            set worst [expr {abs($value - $expected)}]
            set detail "VTS is $value V at [format %.6g $time] s, equation (35) gives [format %.9g $expected] V"
        }
        incr index
    }
    return [list [expr {$worst <= $tolerance}] $detail]
}

# RST at v_antibloom at the check times after the ramp's start, and never below it
proc rst_finding {timing times levels} {
    global setting tolerance
    set low [dict get $setting v_antibloom]
    set wrong {}
    set index 0
    foreach time $times {
        set value [measure::value $levels rst_$index]
        if {$time > [ramp_start $timing $time] && abs($value - $low) > $tolerance} {
            lappend wrong "RST is $value V at [format %.6g $time] s"
        }
        incr index
    }
    set least [measure::value $levels rst_least]
    if {$least < $low - $tolerance} {
        lappend wrong "RST falls to $least V"
    }
    return [list [expr {[llength $wrong] == 0}] "[join $wrong {, }], not $low V"]
}

set output [fresh_folder ramp]

foreach {name timing} $benches {
    step "checking the ramp and RST of the $name testbench"
    set folder [file join $output $name]
    file mkdir $folder
    set findings [bench_findings $folder build/benches/$name.spice $timing]
    foreach part $parts {
        lassign [dict get $findings $part] passed detail
        check ramp_${name}_$part $passed $detail
    }
}

step "checking copies of the trip testbench with deliberate test bugs"
set copies [file join $output planted]
foreach {case failing} $planted {
    set folder [file join $copies $case]
    file mkdir [file join $folder build benches]
    if {[catch {file copy build/benches/trip.spice [file join $folder build benches trip.spice]} message]} {
        check ramp_planted_$case 0 "no copy of the trip testbench: $message"
        continue
    }
    if {[catch {exec patch -p1 -d $folder -i [file normalize tests/cases/ramp/$case.patch]} message]} {
        check ramp_planted_$case 0 "the patch does not apply: [one_line $message]"
        continue
    }
    set findings [bench_findings $folder [file join $folder build benches trip.spice] [dict get $benches trip]]
    set wrong {}
    foreach part $parts {
        lassign [dict get $findings $part] passed detail
        if {$passed == ($part in $failing)} {
            lappend wrong "$part [expr {$passed ? "passed" : "failed: $detail"}]"
        } elseif {!$passed} {
            puts "note $case $part: $detail"
        }
    }
    check ramp_planted_$case [expr {[llength $wrong] == 0}] [join $wrong {; }]
}

step "checking a missing netlist"
set folder [file join $copies missing_netlist]
file mkdir $folder
set findings [bench_findings $folder [file join $folder trip.spice] [dict get $benches trip]]
set failed {}
foreach part $parts {
    if {![lindex [dict get $findings $part] 0]} {
        lappend failed $part
    }
}
check ramp_planted_missing_netlist [expr {$failed eq $parts}] "failed parts: [join $failed {, }]"
