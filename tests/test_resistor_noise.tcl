# Thermal noise of the kit's res_xhigh_po

source [file join [file dirname [info script]] lib.tcl]
source benches/post/measure.tcl

set boltzmann 1.380649e-23
set kelvin 300.15
set pi [expr {acos(-1.0)}]
set segment_length 17.5

# Lone segment into a capacitor, read at a frequency far below the corner near 1.2 MHz
set load_capacitance 1e-12
set frequency 1e3

# Largest share by which a noise power density may differ from 4kTR
set density_tolerance 0.02

# Largest share by which the linear copy may move a follower's gain, so that it keeps the bias
set gain_tolerance 0.005

set bench build/benches/params.spice
set supply 1.62

proc noise_fail {message} {
    error "resistor noise: $message"
}

# Bench text with each res_xhigh_po_0p35 instance of the length replaced by a linear resistor
# Each instance must be one line of three nodes with L of the length and no multiplier, because the
# resistance is measured on one such segment.
proc linear_copy {text resistance length} {
    measure::numbers "linear resistance" [list $resistance $length]
    set lines [split $text \n]
    set copy {}
    set count 0
    for {set position 0} {$position < [llength $lines]} {incr position} {
        set line [lindex $lines $position]
        if {[string match "\\**" [string trim $line]] || ![regexp -nocase {\msky130_fd_pr__res_xhigh_po_0p35\M} $line]} {
            lappend copy $line
            continue
        }
        set number [expr {$position + 1}]
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_xhigh_po_0p35((?:\s+\S+=\S+)*)\s*$} $line \
                -> name first second body parameters]} {
            noise_fail "line $number: '$line' is not a res_xhigh_po_0p35 instance of three nodes and parameters"
        }
        if {[string match "+*" [lindex $lines $position+1]]} {
            noise_fail "line $number: $name goes on in a continuation line"
        }
        set values [dict create]
        foreach word [regexp -all -inline {\S+} $parameters] {
            regexp {^([^=]+)=(.*)$} $word -> parameter value
            dict set values [string tolower $parameter] $value
        }
        dict for {parameter value} $values {
            switch $parameter {
                l {
                    if {![measure::is_number $value] || $value != $length} {
                        noise_fail "line $number: $name has L=$value, not the measured $length"
                    }
                }
                mult - m {
                    if {![measure::is_number $value] || $value != 1} {
                        noise_fail "line $number: $name has $parameter=$value, not 1"
                    }
                }
                default {
                    noise_fail "line $number: $name has the parameter $parameter, which the copy can't keep"
                }
            }
        }
        if {![dict exists $values l]} {
            noise_fail "line $number: $name has no L"
        }
        lappend copy "R$name $first $second [format %.9g $resistance]"
        incr count
    }
    if {$count == 0} {
        noise_fail "no res_xhigh_po_0p35 instance in the text"
    }
    return [list [join $copy \n] $count]
}

# Deck of the lone segment, as the kit's segment or a linear resistor of a value
proc segment_deck {resistance} {
    global segment_length load_capacitance frequency
    set deck "* Lone res_xhigh_po_0p35 segment at tt, 27 C\n"
    append deck ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    append deck ".temp 27\n.option gmin=1e-18\n"
    append deck "vmeter meter_top 0 0.1\nxmeter meter_top 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=$segment_length\n"
    append deck "vdrive drive 0 dc 0 ac 1\n"
    if {$resistance eq ""} {
        append deck "xsegment drive out 0 sky130_fd_pr__res_xhigh_po_0p35 L=$segment_length\n"
    } else {
        append deck "rsegment drive out [format %.9g $resistance]\n"
    }
    append deck "cload out 0 $load_capacitance\n"
    append deck ".control\nset numdgt = 12\nop\nlet segment_current = -i(vmeter)\nprint segment_current > dc.txt\n"
    append deck "noise v(out) vdrive dec 10 $frequency [expr {10 * $frequency}]\nsetplot noise1\n"
    append deck "let density = onoise_spectrum\[0\]\nlet at = real(frequency\[0\])\nprint density at > noise.txt\n.endc\n.end\n"
    return $deck
}

# Noise density, resistance and frequency of a lone segment run
proc segment_run {folder resistance} {
    file mkdir $folder
    run_deck $folder [segment_deck $resistance] {dc.txt noise.txt}
    set current [measure::value [measure::read_values [file join $folder dc.txt]] segment_current]
    set noise [measure::read_values [file join $folder noise.txt]]
    if {$current <= 0} {
        noise_fail "the metered segment carries $current A at 0.1 V"
    }
    return [dict create resistance [expr {0.1 / $current}] density [measure::value $noise density] at [measure::value $noise at]]
}

# Thermal noise power density of R into the load capacitor, V^2/Hz
proc thermal_density {resistance at} {
    global boltzmann kelvin pi load_capacitance
    return [expr {4 * $boltzmann * $kelvin * $resistance / (1 + (2 * $pi * $at * $resistance * $load_capacitance) ** 2)}]
}

step "testing the linear copy on made-up netlist lines"
set good "XR1 VDD R1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.5 mult=1 m=1\nXR2 R1 VREF VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.5 mult=1 m=1"
lassign [linear_copy "* Cell\n$good\n.ends" 128870.0 17.5] copied count
check linear_copy_lines [expr {$count == 2 && $copied eq "* Cell\nRXR1 VDD R1 128870\nRXR2 R1 VREF 128870\n.ends"}] "$count lines: $copied"
foreach {name line pattern} {
    garbled_nodes {XRF3 RF2 sky130_fd_pr__res_xhigh_po_0p35 L=17.5 mult=1 m=1} "*is not a res_xhigh_po_0p35 instance*"
    garbled_length {XRF3 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=seventeen mult=1 m=1} "*has L=seventeen*"
    garbled_word {XRF3 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.5 mult=1 m=1 junk} "*is not a res_xhigh_po_0p35 instance*"
    other_length {XRF3 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=8 mult=1 m=1} "*has L=8, not the measured 17.5"
    multiplied {XRF3 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.5 mult=1 m=2} "*has m=2, not 1"
    no_length {XRF3 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po_0p35 mult=1 m=1} "*has no L"
    other_parameter {XRF3 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.5 W=0.69} "*has the parameter w*"
    continued "XRF3 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.5\n+ mult=1 m=1" "*goes on in a continuation line"
} {
    check_refused linear_copy_$name {linear_copy "$good\n$line\n.ends" 128870.0 17.5} "resistor noise: line 3: $pattern"
}
check_refused linear_copy_no_segment {linear_copy "* Cell\nR1 a b 1k\n.ends" 128870.0 17.5} "resistor noise: no res_xhigh_po_0p35 *"
check_refused linear_copy_garbled_resistance {linear_copy $good 128k 17.5}
set folder [fresh_folder resistor_noise]
check_refused run_without_output {
    run_deck [fresh_folder resistor_noise/empty] "* Empty deck\n.end" {noise.txt}
} "ngspice status * wrote no noise.txt *"

step "running the lone segment at tt, 27 C"
if {[catch {
    set kit [segment_run [file join $folder kit_segment] ""]
} message]} {
    check kit_segment_ran 0 $message
    exit
}
check kit_segment_ran 1
set resistance [dict get $kit resistance]
if {[catch {
    set plain [segment_run [file join $folder plain_segment] $resistance]
} message]} {
    check plain_segment_ran 0 $message
    exit
}
check plain_segment_ran 1

step "comparing the noise of each segment with 4kTR"
set hand [thermal_density $resistance [dict get $kit at]]
set kit_power [expr {[dict get $kit density] ** 2}]
set plain_power [expr {[dict get $plain density] ** 2}]
set heads [expr {$kit_power / (4 * $boltzmann * $kelvin)}]
puts "note segment of $segment_length um: [format %.2f [expr {$resistance / 1e3}]] kohm at 0.1 V and 27 C,\
    4kTR [format %.2f [expr {1e9 * sqrt($hand)}]] nV/rtHz at [format %.0f [dict get $kit at]] Hz into [expr {1e12 * $load_capacitance}] pF"
puts "note kit segment: [format %.4f [expr {1e9 * [dict get $kit density]}]] nV/rtHz, [format %.3f [expr {100 * $kit_power / $hand}]] % of 4kTR,\
    the noise of [format %.1f $heads] ohm"
puts "note plain resistor: [format %.2f [expr {1e9 * [dict get $plain density]}]] nV/rtHz, [format %.3f [expr {100 * $plain_power / $hand}]] % of 4kTR"
check_known kit_segment_against_4ktr [near $kit_power $hand [expr {100 * $density_tolerance}]%] \
    "the kit's segment gives [format %.3f [expr {100 * $kit_power / $hand}]] % of 4kTR, because ngspice gives its body\
    resistor, a value of node voltages, no thermal noise and only its two heads make noise, as much as [format %.1f $heads] ohm"
check plain_segment_against_4ktr [near $plain_power $hand [expr {100 * $density_tolerance}]%] \
    "$plain_power V2/Hz against $hand V2/Hz"

step "running the params testbench at tt, 27 C, $supply V with the kit's resistors and with linear ones"
check params_netlist_built [file isfile $bench] "no $bench, run make"
if {![file isfile $bench]} {
    exit
}
set body [join [lrange [split [read_text $bench] \n] 1 end] \n]
if {[catch {linear_copy $body $resistance $segment_length} copied]} {
    check linear_copy_of_bench 0 $copied
    exit
}
lassign $copied linear_body count
check linear_copy_of_bench [expr {![regexp -nocase {res_xhigh_po} $linear_body]}] "a res_xhigh_po line is left in the copy"
puts "note linear copy: $count res_xhigh_po_0p35 segments replaced by [format %.2f [expr {$resistance / 1e3}]] kohm each"
set chains [dict create]
foreach {name text} [list kit $body linear $linear_body] {
    set run [file join $folder params_$name]
    file mkdir $run
    set deck [deck_at_tt "Params testbench with $name resistors" $text $supply]
    if {[catch {
        run_deck $run $deck {out1_ac.txt out1_noise.txt out2_ac.txt out2_noise.txt}
        foreach chain {out1 out2} node {xdut.pd xdut.hold} {
            dict set chains $name $chain noise [measure::chain_noise [measure::read_values [file join $run ${chain}_noise.txt]]]
            set ac [measure::read_values [file join $run ${chain}_ac.txt]]
            dict set chains $name $chain gain [expr {[measure::value $ac v($chain)] / [measure::value $ac v($node)]}]
        }
    } message]} {
        check params_${name}_ran 0 $message
        exit
    }
    check params_${name}_ran 1
}

step "comparing the chain noise of the two runs"
foreach chain {out1 out2} {
    set kit_noise [dict get $chains kit $chain noise]
    set linear_noise [dict get $chains linear $chain noise]
    set kit_gain [dict get $chains kit $chain gain]
    set linear_gain [dict get $chains linear $chain gain]
    puts "note [string toupper $chain] chain noise at tt, 27 C, $supply V: kit [format %.2f [expr {1e6 * $kit_noise}]] uV,\
        linear [format %.2f [expr {1e6 * $linear_noise}]] uV, ratio [format %.4f [expr {$linear_noise / $kit_noise}]]"
    puts "note [string toupper $chain] gain: kit [format %.5f $kit_gain], linear [format %.5f $linear_gain]"
    check ${chain}_linear_keeps_gain [near $linear_gain $kit_gain [expr {100 * $gain_tolerance}]%] \
        "gain $linear_gain against $kit_gain"
    check ${chain}_linear_not_below_kit [expr {$linear_noise >= $kit_noise}] \
        "linear $linear_noise V against kit $kit_noise V"
}
