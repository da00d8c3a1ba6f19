# Column bias filters against hand figures

source [file join [file dirname [info script]] lib.tcl]
source benches/post/measure.tcl

# Largest share by which a corner, a resistance or a settling time may differ from its hand figure
# The sink gates on VBS add about 3 % to XCG, which the hand figure leaves out. A factor of 2 in R or C
# moves a figure by 50 % or 100 %, far outside it.
set tolerance 0.10

# Least ratio of the read bandwidth to each corner
# This is the design's own rule that each corner lies far below the read bandwidth.
set least_bandwidth_ratio 10.0

# Settling band around each line's final DC value, V
set band 1e-3

# Supply ramp at power-up, s
set ramp 1e-6

# Transient as counts of the hand time constants, the stop in the slower line's and the step in the faster line's
set stop_constants 15
set steps_per_constant 100

# Least ratio of a corner to the first frequency of its sweep, so that the first point is the plateau
set least_plateau_ratio 100.0

set supplies {1.62 1.98}
set segment_length 17.5
set cells build/xschem/column_bias.spice
set bench build/benches/params.spice
set pi [expr {acos(-1.0)}]

proc filter_fail {message} {
    error "column filter: $message"
}

# Instances of the column_bias cell as a dict of upper-case name to nodes, model and parameters
proc bias_instances {path} {
    set instances [dict create]
    set inside 0
    foreach line [netlist_lines $path filter_fail] {
        set words [regexp -all -inline {\S+} [regsub -all {'[^']*'} $line {''}]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "column_bias"} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            return $instances
        } elseif {$inside && [string match x* $first]} {
            set nodes {}
            set parameters [dict create]
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> name value]} {
                    dict set parameters [string tolower $name] $value
                } else {
                    lappend nodes [string toupper $word]
                }
            }
            dict set instances [string toupper [lindex $words 0]] [dict create \
                nodes [lrange $nodes 0 end-1] model [string tolower [lindex $nodes end]] parameters $parameters]
        }
    }
    filter_fail "$path holds no whole .subckt column_bias"
}

# One instance with the model and nodes the filters need
proc bias_instance {instances name model nodes} {
    if {![dict exists $instances $name]} {
        filter_fail "the column_bias cell has no $name"
    }
    set instance [dict get $instances $name]
    if {[dict get $instance model] ne $model || [lrange [dict get $instance nodes] 0 [llength $nodes]-1] ne $nodes} {
        filter_fail "$name is [dict get $instance model] on [join [dict get $instance nodes]], want $model on [join $nodes]"
    }
    return $instance
}

# Sizes and device paths of the two filters in the column_bias netlist
proc filter_parts {path} {
    global segment_length
    set instances [bias_instances $path]
    set parts [dict create]
    foreach {capacitor line} {XCF VBN XCG VBS} {
        set instance [bias_instance $instances $capacitor sky130_fd_pr__cap_mim_m3_1 [list $line VSS]]
        foreach name {w l} {
            if {![dict exists $instance parameters $name] || ![measure::is_number [dict get $instance parameters $name]]} {
                filter_fail "$capacitor has no number for [string toupper $name]"
            }
            dict set parts $capacitor $name [dict get $instance parameters $name]
        }
    }
    foreach {prefix start end} {RF VREF VBN RG SREF VBS} {
        set node $start
        for {set number 1} {$number <= 10} {incr number} {
            set next [expr {$number == 10 ? $end : "$prefix$number"}]
            set instance [bias_instance $instances X$prefix$number sky130_fd_pr__res_xhigh_po_0p35 [list $node $next VSS]]
            if {![dict exists $instance parameters l] || [dict get $instance parameters l] != $segment_length} {
                filter_fail "X$prefix$number is not $segment_length um long"
            }
            set node $next
        }
    }
    foreach {name node} {XMREF VREF XMSREF SREF} {
        set instance [bias_instance $instances $name sky130_fd_pr__nfet_01v8 [list $node $node VSS]]
        dict set parts $name m.xbias.[string tolower $name].m[dict get $instance model]
    }
    return $parts
}

# Frequency at which a magnitude falls 3 dB below its first point, by interpolation in ln f
proc line_corner {frequencies magnitudes} {
    global least_plateau_ratio
    measure::numbers "corner frequencies" $frequencies
    measure::numbers "corner magnitudes" $magnitudes
    measure::same_length corner $frequencies $magnitudes
    if {[llength $frequencies] < 2 || [lindex $frequencies 0] <= 0 || [lindex $magnitudes 0] <= 0} {
        filter_fail "corner: the sweep needs two points or more from a positive frequency and magnitude"
    }
    set logs [lmap frequency $frequencies {expr {log($frequency)}}]
    set half [expr {[lindex $magnitudes 0] / sqrt(2.0)}]
    if {[catch {measure::crossing $logs $magnitudes $half falling} crossing]} {
        filter_fail "corner: the magnitude never falls 3 dB below its first point"
    }
    set corner [expr {exp($crossing)}]
    if {$corner < $least_plateau_ratio * [lindex $frequencies 0]} {
        filter_fail "corner: the sweep starts at [lindex $frequencies 0] Hz, less than $least_plateau_ratio times below the corner at $corner Hz"
    }
    return $corner
}

# Whether a figure lies within the tolerance share of a positive hand figure
proc near_hand {figure hand tolerance} {
    measure::numbers "hand comparison" [list $figure $hand $tolerance]
    if {$hand <= 0} {
        filter_fail "hand figure $hand is not positive"
    }
    return [expr {abs($figure / $hand - 1.0) <= $tolerance}]
}

# Whether a corner lies the least ratio or more below the read bandwidth
proc far_below {corner bandwidth ratio} {
    measure::numbers "bandwidth comparison" [list $corner $bandwidth $ratio]
    if {$corner <= 0} {
        filter_fail "corner $corner Hz is not positive"
    }
    return [expr {$bandwidth / $corner >= $ratio}]
}

# Time at which a line comes into the band around its final value and stays there
proc settling_time {times values final band} {
    measure::waveform settling $times $values
    measure::numbers "settling final and band" [list $final $band]
    set last -1
    for {set position 0} {$position < [llength $values]} {incr position} {
        if {abs([lindex $values $position] - $final) > $band} {
            set last $position
        }
    }
    if {$last < 0} {
        filter_fail "settling: the line starts inside the band, so nothing settles"
    }
    if {$last == [llength $values] - 1} {
        filter_fail "settling: the line is outside the band at the end of the run, [lindex $times end] s"
    }

    # Interpolate where the deviation meets the edge of the band on its own side
    set before [expr {[lindex $values $last] - $final}]
    set after [expr {[lindex $values $last+1] - $final}]
    set edge [expr {$before > 0 ? $band : -$band}]
    set start [lindex $times $last]
    set end [lindex $times $last+1]
    return [expr {$start + ($end - $start) * ($before - $edge) / ($before - $after)}]
}

# Hand settling time of a first-order line that starts at 0 V
# The line needs ln(V_final / band) time constants to come within the band, and the ramp acts as a
# step at its middle because each time constant is longer than the ramp.
proc hand_settling {constant final band ramp} {
    measure::numbers "hand settling" [list $constant $final $band $ramp]
    if {$final <= $band || $constant <= 0} {
        filter_fail "hand settling: final value $final V within the band $band V or time constant $constant s"
    }
    return [expr {$ramp / 2.0 + $constant * log($final / $band)}]
}

# Deck head at tt, 27 C and one supply
proc deck_head {title supply} {
    return [deck_at_tt $title ".option gmin=1e-18\n" $supply]
}

# Column bias with its four sinks held at 0.5 V
proc bias_lines {cells supply_source} {
    set lines ".include [file normalize $cells]\n$supply_source\n"
    append lines "xbias vdd 0 vbn sink0 sink1 sink2 sink3 column_bias\n"
    foreach number {0 1 2 3} {
        append lines "vsink$number sink$number 0 0.5\n"
    }
    return $lines
}

# Deck of the operating point, the two filter sweeps, a lone segment and the lone capacitors
proc filter_deck {cells parts supply} {
    global segment_length
    set deck [deck_head "Column bias filters" $supply]
    append deck [bias_lines $cells "vsupply vdd 0 {vdd}"]
    append deck "iinject_vref 0 xbias.vref dc 0 ac 1\niinject_sref 0 xbias.sref dc 0 ac 0\n"
    append deck "vsegment segment_top 0 0.1\nxsegment segment_top 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=$segment_length\n"
    foreach capacitor {XCF XCG} {
        set name [string tolower $capacitor]
        append deck "v${name}_alone ${name}_top 0 dc 0 ac 1\n"
        append deck "x${name}_alone ${name}_top 0 sky130_fd_pr__cap_mim_m3_1 W=[dict get $parts $capacitor w] L=[dict get $parts $capacitor l]\n"
    }
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt = 12\nop\n"
    append deck "let vref_level = v(xbias.vref)\nlet sref_level = v(xbias.sref)\nlet vbn_level = v(vbn)\nlet vbs_level = v(xbias.vbs)\n"
    append deck "let segment_current = -i(vsegment)\n"
    foreach {device name} {XMREF reference XMSREF sink_reference} {
        foreach quantity {gm gds id} {
            append deck "let ${name}_$quantity = @[dict get $parts $device]\[$quantity\]\n"
        }
    }
    append deck "print vref_level sref_level vbn_level vbs_level segment_current reference_gm reference_gds reference_id\
        sink_reference_gm sink_reference_gds sink_reference_id > op.txt\n"
    append deck "ac dec 20 10 100meg\nlet line = mag(v(vbn))\nlet reference = mag(v(xbias.vref))\nwrdata vbn_ac.txt line reference\n"
    append deck "alter iinject_vref acmag = 0\nalter iinject_sref acmag = 1\n"
    append deck "ac dec 20 10 100meg\nlet line = mag(v(xbias.vbs))\nlet reference = mag(v(xbias.sref))\nwrdata vbs_ac.txt line reference\n"
    append deck "ac lin 1 1meg 1meg\nlet xcf_current = mag(i(vxcf_alone))\nlet xcg_current = mag(i(vxcg_alone))\n"
    append deck "print frequency xcf_current xcg_current > capacitors.txt\n.endc\n.end\n"
    return $deck
}

# Params testbench with SEL high and an AC sweep of OUT1 against PD in place of its control block
proc read_deck {bench supply} {
    if {![file isfile $bench]} {
        filter_fail "no $bench, run make"
    }
    set body [join [lrange [split [read_text $bench] \n] 1 end] \n]
    if {[regsub -line {^vselect sel 0 0$} $body "vselect sel 0 {vdd}" body] != 1} {
        filter_fail "$bench has no line 'vselect sel 0 0'"
    }
    set control ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt = 12\nac dec 20 1k 1g\n"
    append control "let follower = mag(v(out1)/v(xdut.pd))\nwrdata read_ac.txt follower\n.endc"
    if {[regsub {\n\.control\n.*?\n\.endc} $body "\n$control" body] != 1} {
        filter_fail "$bench has no .control block"
    }
    set deck [deck_head "Params testbench read bandwidth" $supply]
    return "$deck$body"
}

# Power-up transient with VDD ramping from 0 V, stepped and stopped by the hand time constants
proc settling_deck {cells supply ramp step stop} {
    set deck [deck_head "Column bias power-up" $supply]
    append deck [bias_lines $cells "vsupply vdd 0 pwl(0 0 $ramp {vdd})"]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt = 12\n"
    append deck "tran [format %.6g $step] [format %.6g $stop] 0 [format %.6g $step]\n"
    append deck "let bias_line = v(vbn)\nlet sink_line = v(xbias.vbs)\nwrdata settling.txt bias_line sink_line\n.endc\n.end\n"
    return $deck
}

# Step and stop of the power-up transient from two time constants
proc transient_timing {first second} {
    global steps_per_constant stop_constants
    measure::numbers "time constants" [list $first $second]
    if {$first <= 0 || $second <= 0} {
        filter_fail "time constants $first s and $second s must be positive"
    }
    return [list [expr {min($first, $second) / $steps_per_constant}] [expr {$stop_constants * max($first, $second)}]]
}

# Single-pole magnitudes at 20 points a decade from a first frequency
proc pole_sweep {corner first decades} {
    set frequencies {}
    set magnitudes {}
    for {set point 0} {$point <= 20 * $decades} {incr point} {
        set frequency [expr {$first * pow(10.0, $point / 20.0)}]
        lappend frequencies $frequency
        lappend magnitudes [expr {1.0 / sqrt(1.0 + ($frequency / $corner) ** 2)}]
    }
    return [list $frequencies $magnitudes]
}

# Exponential approach to a final value from a start, with a time constant of 1 s
proc approach {start final stop} {
    set times {}
    set values {}
    for {set point 0} {$point <= 100 * $stop} {incr point} {
        set time [expr {$point / 100.0}]
        lappend times $time
        lappend values [expr {$final + ($start - $final) * exp(-$time)}]
    }
    return [list $times $values]
}

step "testing the comparisons on made-up figures"
check hand_equal [near_hand 1000.0 1000.0 $tolerance]
check hand_double_fails [expr {![near_hand 2000.0 1000.0 $tolerance]}]
check hand_half_fails [expr {![near_hand 500.0 1000.0 $tolerance]}]
check hand_just_inside_above [near_hand [expr {1000.0 * (1 + 0.99 * $tolerance)}] 1000.0 $tolerance]
check hand_just_inside_below [near_hand [expr {1000.0 * (1 - 0.99 * $tolerance)}] 1000.0 $tolerance]
check hand_just_past_above [expr {![near_hand [expr {1000.0 * (1 + 1.01 * $tolerance)}] 1000.0 $tolerance]}]
check hand_just_past_below [expr {![near_hand [expr {1000.0 * (1 - 1.01 * $tolerance)}] 1000.0 $tolerance]}]
check_refused hand_garbled {near_hand 1e3x 1000.0 $tolerance}
check_refused hand_zero {near_hand 1000.0 0.0 $tolerance} "column filter: *"
check bandwidth_just_inside [far_below [expr {0.99 * 1.7e6 / $least_bandwidth_ratio}] 1.7e6 $least_bandwidth_ratio]
check bandwidth_just_past [expr {![far_below [expr {1.01 * 1.7e6 / $least_bandwidth_ratio}] 1.7e6 $least_bandwidth_ratio]}]
check_refused bandwidth_garbled {far_below 65e3 1.7MHz $least_bandwidth_ratio}

step "testing the corner and settling measurements on made-up waveforms"
lassign [pole_sweep 1e3 1.0 6] frequencies magnitudes
check_near corner_of_pole [line_corner $frequencies $magnitudes] 1e3 0.5%
lassign [pole_sweep 1e3 100.0 4] frequencies magnitudes
check_refused corner_without_plateau {line_corner $frequencies $magnitudes} "column filter: corner: the sweep starts at *"
lassign [pole_sweep 1e3 1.0 0.1] frequencies magnitudes
check_refused corner_never_falls {line_corner $frequencies $magnitudes} "column filter: corner: *"
lassign [pole_sweep 1e3 1.0 6] frequencies magnitudes
check_refused corner_garbled {line_corner $frequencies [lreplace $magnitudes 5 5 0.9x]}
check_refused corner_unequal {line_corner $frequencies [lrange $magnitudes 1 end]}
set hand_approach [expr {log(0.6 / $band)}]
lassign [approach 0.0 0.6 10] times values
check_near settling_from_below [settling_time $times $values 0.6 $band] $hand_approach 0.1%
lassign [approach 1.2 0.6 10] times values
check_near settling_from_above [settling_time $times $values 0.6 $band] $hand_approach 0.1%
lassign [approach 0.0 0.6 5] times values
check_refused settling_outside_at_end {settling_time $times $values 0.6 $band} "column filter: settling: the line is outside *"
lassign [approach 0.0 0.6 10] times values
check_refused settling_starts_inside {settling_time $times [lmap value $values {expr {0.6}}] 0.6 $band} "column filter: settling: the line starts *"
set bounced [lreplace $values 800 800 [expr {0.6 - 2 * $band}]]
check_near settling_after_bounce [settling_time $times $bounced 0.6 $band] 8.005 0.01
check_refused settling_garbled {settling_time $times [lreplace $values 5 5 x] 0.6 $band}
check hand_settling_multiple [near [hand_settling 1.0 0.6 $band 0.0] $hand_approach 1e-12]
set expected [list [expr {1e-6 / $steps_per_constant}] [expr {$stop_constants * 3e-6}]]
check transient_timing_faster_first [expr {[transient_timing 1e-6 3e-6] eq $expected}] [transient_timing 1e-6 3e-6]
check transient_timing_slower_first [expr {[transient_timing 3e-6 1e-6] eq $expected}] [transient_timing 3e-6 1e-6]
check_refused transient_timing_zero {transient_timing 0 3e-6} "column filter: time constants *"
check_refused hand_settling_inside_band {hand_settling 1.0 0.5e-3 $band $ramp} "column filter: hand settling: *"

step "refusing netlists without the filters"
set folder [fresh_folder column_filter]
check_refused netlist_missing {filter_parts [file join $folder nowhere.spice]} "column filter: no *"
check column_bias_netlist_built [file isfile $cells] "no $cells, run make"
check params_netlist_built [file isfile $bench] "no $bench, run make"
if {![file isfile $cells] || ![file isfile $bench]} {
    exit
}
set built [split [read_text $cells] \n]
foreach {name pattern message} {
    without_xcf {XCF *} "the column_bias cell has no XCF"
    without_xcg {XCG *} "the column_bias cell has no XCG"
    without_rf10 {XRF10 *} "the column_bias cell has no XRF10"
    garbled_xcf {XCF *} "XCF has no number for W"
} {
    set path [file join $folder $name.spice]
    set lines [lsearch -all -inline -not -glob $built $pattern]
    if {$name eq "garbled_xcf"} {
        set lines [linsert $lines [lsearch -glob $lines .ends*] "XCF VBN VSS sky130_fd_pr__cap_mim_m3_1 W=thirty L=30 MF=1 m=1"]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    check_refused netlist_$name {filter_parts $path} "column filter: $message"
}
check_refused read_bench_missing {read_deck [file join $folder nowhere.spice] 1.62} "column filter: no *"
set path [file join $folder params_without_select.spice]
set channel [open $path w]
puts $channel [string map {"vselect sel 0 0" "vselect sel 0 1.8"} [read_text $bench]]
close $channel
check_refused read_bench_without_select {read_deck $path 1.62} "column filter: * has no line *"

# Copy both netlists once, so that every deck of the run reads the same cells
step "reading the filters from $cells"
set snapshot [file join $folder snapshot]
file mkdir $snapshot
file copy -force $cells [file join $snapshot column_bias.spice]
file copy -force $bench [file join $snapshot params.spice]
set cells [file join $snapshot column_bias.spice]
set bench [file join $snapshot params.spice]
set read [catch {filter_parts $cells} parts]
check column_bias_filters_read [expr {!$read}] $parts
if {$read} {
    exit
}
dict with parts {}
puts "note XCF [dict get $XCF w] x [dict get $XCF l] um, XCG [dict get $XCG w] x [dict get $XCG l] um, segments of $segment_length um"

foreach supply $supplies {
    set label [string map {. p} $supply]
    set folder [fresh_folder column_filter/v$label]

    step "measuring the filters at tt, 27 C, $supply V"
    if {[catch {
        run_deck $folder [filter_deck $cells $parts $supply] {op.txt vbn_ac.txt vbs_ac.txt capacitors.txt}
        set point [measure::read_values [file join $folder op.txt]]
        set capacitors [measure::read_values [file join $folder capacitors.txt]]
        set sweeps [dict create]
        foreach line {vbn vbs} {
            dict set sweeps $line [measure::read_table [file join $folder ${line}_ac.txt] {frequency line reference}]
        }
    } message]} {
        check filters_ran_$label 0 $message
        continue
    }
    check filters_ran_$label 1

    # Take R from one segment, the reference nodes from the operating point and C from the lone capacitors
    if {[catch {
        set segment [expr {0.1 / [measure::value $point segment_current]}]
        set string_resistance [expr {8 * $segment}]
        set filter_resistance [expr {10 * $segment}]
        set frequency [measure::value $capacitors frequency]
        foreach {line capacitor reference node} {vbn XCF reference vref vbs XCG sink_reference sref} {
            set capacitance($line) [expr {[measure::value $capacitors [string tolower $capacitor]_current] / (2 * $pi * $frequency)}]
            set diode($line) [expr {1.0 / ([measure::value $point ${reference}_gm] + [measure::value $point ${reference}_gds])}]
            set node_resistance($line) [expr {1.0 / (1.0 / $diode($line) + 1.0 / $string_resistance)}]
            set constant($line) [expr {($filter_resistance + $node_resistance($line)) * $capacitance($line)}]
            set final($line) [measure::value $point ${line}_level]
            set level($line) [measure::value $point ${node}_level]
            set current($line) [measure::value $point ${reference}_id]
        }
    } message]} {
        check filters_measured_$label 0 $message
        continue
    }
    check filters_measured_$label 1
    puts "note $supply V: one segment of $segment_length um [format %.2f [expr {$segment / 1e3}]] kohm at 0.1 V and 27 C,\
        ten [format %.4f [expr {$filter_resistance / 1e6}]] Mohm"
    foreach {line capacitor node} {vbn XCF vref vbs XCG sref} {
        puts "note $supply V [string toupper $line]: $capacitor [format %.4f [expr {1e12 * $capacitance($line)}]] pF by AC at 1 MHz,\
            [string toupper $node] [format %.4f $level($line)] V at [format %.3f [expr {1e6 * $current($line)}]] uA,\
            diode [format %.2f [expr {$diode($line) / 1e3}]] kohm, with the string [format %.2f [expr {$node_resistance($line) / 1e3}]] kohm,\
            time constant [format %.4f [expr {1e6 * $constant($line)}]] us, final [format %.4f $final($line)] V"
    }

    step "measuring the read bandwidth at $supply V"
    if {[catch {
        run_deck $folder [read_deck $bench $supply] {read_ac.txt}
        set read [measure::read_table [file join $folder read_ac.txt] {frequency follower}]
        set bandwidth [line_corner [dict get $read frequency] [dict get $read follower]]
    } message]} {
        check read_bandwidth_ran_$label 0 $message
        continue
    }
    check read_bandwidth_ran_$label 1
    puts "note $supply V read bandwidth: [format %.4f [expr {$bandwidth / 1e6}]] MHz, the -3 dB point of v(OUT1)/v(PD)\
        in the params testbench with SEL high and 2 pF on OUT1"

    step "comparing each corner with its hand figure at $supply V"
    foreach {line node} {vbn vref vbs sref} {
        set name [string toupper $line]
        set sweep [dict get $sweeps $line]
        set frequencies [dict get $sweep frequency]
        if {[catch {
            set ratios [lmap value [dict get $sweep line] reference [dict get $sweep reference] {expr {$value / $reference}}]
            set corner [line_corner $frequencies [dict get $sweep line]]
            set section_corner [line_corner $frequencies $ratios]
        } message]} {
            check ${line}_corner_$label 0 $message
            continue
        }

        # The current injected at the reference node sees the node's own resistance in series with
        # the ten segments, but the ratio of the line to the node sees the ten segments alone.
        set hand [expr {1.0 / (2 * $pi * $constant($line))}]
        set section_hand [expr {1.0 / (2 * $pi * $filter_resistance * $capacitance($line))}]
        set plateau [lindex [dict get $sweep reference] 0]
        puts "note $supply V $name corner from the current at [string toupper $node]: [format %.0f $corner] Hz,\
            hand 1/(2 pi (R_ten + R_node) C) [format %.0f $hand] Hz"
        puts "note $supply V $name corner of v($name)/v([string toupper $node]): [format %.0f $section_corner] Hz,\
            hand 1/(2 pi R_ten C) [format %.0f $section_hand] Hz"
        puts "note $supply V $name read bandwidth over the corner: [format %.1f [expr {$bandwidth / $corner}]],\
            over the corner of the ratio [format %.1f [expr {$bandwidth / $section_corner}]]"
        puts "note $supply V [string toupper $node] resistance: [format %.2f [expr {$plateau / 1e3}]] kohm at 10 Hz,\
            hand [format %.2f [expr {$node_resistance($line) / 1e3}]] kohm"
        check ${line}_node_resistance_$label [near_hand $plateau $node_resistance($line) $tolerance] \
            "$plateau ohm against $node_resistance($line) ohm"
        check ${line}_corner_$label [near_hand $corner $hand $tolerance] "$corner Hz against $hand Hz"
        check ${line}_section_corner_$label [near_hand $section_corner $section_hand $tolerance] \
            "$section_corner Hz against $section_hand Hz"
        check ${line}_corner_below_read_$label [far_below $corner $bandwidth $least_bandwidth_ratio] \
            "$corner Hz against the read bandwidth $bandwidth Hz"
        check ${line}_section_corner_below_read_$label [far_below $section_corner $bandwidth $least_bandwidth_ratio] \
            "$section_corner Hz against the read bandwidth $bandwidth Hz"
    }

    step "timing the power-up at $supply V"
    lassign [transient_timing $constant(vbn) $constant(vbs)] time_step stop
    if {[catch {
        run_deck $folder [settling_deck $cells $supply $ramp $time_step $stop] {settling.txt}
        set settling [measure::read_table [file join $folder settling.txt] {time bias_line sink_line}]
    } message]} {
        check settling_ran_$label 0 $message
        continue
    }
    check settling_ran_$label 1
    puts "note $supply V transient: step [format %.4g [expr {1e9 * $time_step}]] ns, stop [format %.4g [expr {1e6 * $stop}]] us,\
        [llength [dict get $settling time]] points"
    foreach {line column} {vbn bias_line vbs sink_line} {
        set name [string toupper $line]
        if {[catch {
            set time [settling_time [dict get $settling time] [dict get $settling $column] $final($line) $band]
            set hand [hand_settling $constant($line) $final($line) $band $ramp]
        } message]} {
            check ${line}_settling_$label 0 $message
            continue
        }
        puts "note $supply V $name settles within 1 mV at [format %.3f [expr {1e6 * $time}]] us from the start of the ramp,\
            hand [format %.3f [expr {1e6 * $hand}]] us, half the ramp and ln([format %.4f $final($line)] V / 1 mV) =\
            [format %.3f [expr {log($final($line) / $band)}]] time constants"
        check ${line}_settling_$label [near_hand $time $hand $tolerance] "$time s against $hand s"
    }
}
