# Diffusion-end stress, gradient and wiring checks

source [file join [file dirname [info script]] lib.tcl]
source benches/stress/stress.tcl
source benches/stress/wiring.tcl

source tests/cases/stress/cases.tcl
set cases [fresh_folder stress_cases]
stress_cases::write $cases

# Return the fingers of a case, or the error it raises
proc case_fingers {name} {
    global cases
    if {[catch {stress::fingers [file join $cases $name.mag] [file join $cases $name.ext]} result]} {
        return [dict create error $result]
    }
    return $result
}

proc check_finger {name fingers expected} {
    if {[llength $fingers] != 1 || [dict exists $fingers error]} {
        check $name 0 "got $fingers"
        return
    }
    set finger [lindex $fingers 0]
    set passed 1
    dict for {key value} $expected {
        if {[string is double -strict $value]} {
            set passed [expr {$passed && abs([dict get $finger $key] - $value) < 1e-9}]
        } else {
            set passed [expr {$passed && [dict get $finger $key] eq $value}]
        }
    }
    check $name $passed "got $finger, expected $expected"
}

step "reading the drawn fingers of the stress cases"
check_finger stress_finger_along_x [case_fingers along_x] \
    {gate G terminals {D S} w 0.42 l 0.15 sa 0.2 sb 0.15 x 0.275}
check_finger stress_finger_along_y [case_fingers along_y] \
    {gate G terminals {D S} w 0.42 l 0.15 sa 0.2 sb 0.15 y 0.275}
foreach {name pattern} {
    l_shaped "*is no rectangle, so sa and sb are undefined"
    wrong_length "*the gate at box * is 30 by 84 steps, not l=32 by w=84"
    no_gate "*lies on no gate layer"
    garbled_ext "*line 4 is unparsed*"
    with_subcell "*holds subcells*"
    no_transistor "*holds no transistor"
} {
    set result [case_fingers $name]
    check stress_refuses_$name [expr {[dict exists $result error] && [string match $pattern [dict get $result error]]}] \
        "got $result"
}
check_refused stress_refuses_missing_ext {stress::fingers [file join $cases along_x.mag] [file join $cases none.ext]} \
    "Magic wrote no extraction *"
check_refused stress_refuses_missing_mag {stress::fingers [file join $cases none.mag] [file join $cases along_x.ext]} \
    "there is no layout *"

step "giving extracted lines their fingers"
set netlist {* two fingers
.subckt unit G D S VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15
X1 S G D VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15
Cw0 D G 1e-16
.ends unit
}
set first [dict create model sky130_fd_pr__nfet_01v8 gate G terminals {D S} substrate VSS w 0.42 l 0.15 sa 0.2 sb 1.5 x 0.1 y 0]
set second [dict replace $first sa 1.5 sb 0.2 x 2.1]
set text [stress::annotate $netlist unit [list $first $second] _stress]
check stress_annotate_lines [expr {[string match "*\nX0 D G S VSS * sa=0.2 sb=1.5\nX1 S G D VSS * sa=1.5 sb=0.2\nCw0 D G 1e-16\n.ends unit_stress*" $text]
    && [string match ".subckt unit_stress G D S VSS\n*" $text]}] $text
set text [stress::gradient $netlist unit [list $first $second] _slope 0.01 1.1]
check stress_gradient_lines [expr {[string match "*X0 D gradient_1 S VSS *\nvgradient_1 gradient_1 G -0.01\nX1 S gradient_2 D VSS *\nvgradient_2 gradient_2 G 0.01\n*" $text]}] $text
check_refused stress_refuses_missing_finger {stress::annotate $netlist unit [list $first] _stress} \
    "unit: the device line 'X1 *' has no drawn finger left of its kind"
check_refused stress_refuses_extra_finger {stress::annotate $netlist unit [list $first $second $second] _stress} \
    "unit: 1 drawn fingers of kind * have no device line"
check_refused stress_refuses_other_size {stress::annotate $netlist unit [list $first [dict replace $second w 0.5]] _stress} \
    "unit: the device line 'X1 *' has no drawn finger left of its kind"
check_refused stress_refuses_line_without_w {stress::annotate [string map {" w=0.42 l=0.15\nX1" " l=0.15\nX1"} $netlist] unit [list $first $second] _stress} \
    "unit: the device line 'X0 *' has no number w"
check_refused stress_refuses_no_subckt {stress::annotate $netlist other [list $first] _stress} \
    "the extracted netlist holds no device of other"
check_refused stress_refuses_bench_without_cell {stress::deck benches/pair.sp {nokit_pair} "" _stress} \
    "benches/pair.sp has no instance of nokit_pair"
set deck [stress::deck benches/pair.sp {npair_lvt} "" _stress]
check stress_deck_runs_both [expr {[string match "*\nxnlvt nlvt_ga nlvt_gb nlvt_ga nlvt_gb 0 0 npair_lvt_stress\n*" $deck]
    && [string match "*\nxnlvt_off nlvt_ga_off nlvt_gb_off nlvt_ga_off nlvt_gb_off 0 0 npair_lvt\n*" $deck]
    && [string match "*\nia_nlvt_off vdd_off nlvt_ga_off 0.5u\n*" $deck]
    && [string match "*\nlet npair_lvt_offset_off_mv = 1000 * (v(nlvt_ga_off) - v(nlvt_gb_off))\n*" $deck]
    && [string match "*\nprint npair_min_offset_off_mv npair_lvt_offset_off_mv *" $deck]}] $deck
set folder [fresh_folder stress_deck]
set channel [open [file join $folder resistor.sp] w]
puts $channel "* A bench with a resistor\nrload a 0 1k\nxcell a 0 npair_lvt\n.control\nop\n.endc"
close $channel
check_refused stress_deck_refuses_other_element {stress::deck [file join $folder resistor.sp] {npair_lvt} "" _stress} \
    "*: the line 'rload a 0 1k' is no source, controlled source or subcircuit"

# Read the model card of a kit model's bin that holds a size, its values as a dict
proc model_bin {model w l} {
    set text [read_text [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]]
    set cards [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp "^\\.model (${model}\\.\[0-9\]+) " $line -> name]} {
            dict set cards $name [dict create]
        } elseif {$name ne "" && [string match "+*" $line]} {
            foreach {key value} [regexp -all -inline {(\w+) = (\S+)} $line] {}
            foreach {all key value} [regexp -all -inline {(\w+) = (\S+)} $line] {
                dict set cards $name $key $value
            }
        } elseif {![string match "+*" $line]} {
            set name ""
        }
    }
    set found {}
    dict for {name card} $cards {
        if {[dict get $card lmin] <= $l && $l < [dict get $card lmax] && [dict get $card wmin] <= $w && $w < [dict get $card wmax]} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        error "$model holds [llength $found] bins for w=$w l=$l"
    }
    return [dict get $cards [lindex $found 0]]
}

step "comparing one finger's threshold shift with the kit's kvth0 and saref"
# The BSIM4 shift is kvth0 / Kstress (1/(sa + L/2) + 1/(sb + L/2) - 1/(saref + L/2) - 1/(sbref + L/2)).
set w 1.5
set l 1.5
set sa 0.31
set sb 0.8
set card [model_bin nlowvt_model [expr {$w * 1e-6}] [expr {$l * 1e-6}]]
foreach key {kvth0 saref sbref wlod xw xl lkvth0 wkvth0 pkvth0 llodvth wlodvth} {
    set $key [dict get $card $key]
}
set length [expr {$l * 1e-6 + $xl}]
set width [expr {$w * 1e-6 + $xw + $wlod}]
set kstress [expr {1 + $lkvth0 / pow($length, $llodvth) + $wkvth0 / pow($width, $wlodvth)
    + $pkvth0 / (pow($length, $llodvth) * pow($width, $wlodvth))}]
set half [expr {$l * 0.5e-6}]
set hand [expr {$kvth0 / $kstress * (1 / ($sa * 1e-6 + $half) + 1 / ($sb * 1e-6 + $half)
    - 1 / ($saref + $half) - 1 / ($sbref + $half))}]
set deck "* One finger with and without its diffusion ends
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vgate gate 0 0.6
xflat gate gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=$w l=$l
xdrawn gate gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=$w l=$l sa=$sa sb=$sb
.control
op
let shift_mv = 1000 * (@m.xdrawn.msky130_fd_pr__nfet_01v8_lvt\[vth\] - @m.xflat.msky130_fd_pr__nfet_01v8_lvt\[vth\])
print shift_mv
.endc
.end"
set folder [fresh_folder stress_finger]
lassign [run_kit_deck $folder $deck] status output
if {$status || ![regexp {shift_mv = (\S+)} $output -> simulated]} {
    check stress_hand_finger 0 "ngspice gave no shift: [string range $output end-300 end]"
} else {
    puts "note stress_hand_finger: shift [format %.3f $simulated] mV simulated, [format %.3f [expr {1000 * $hand}]] mV by hand"
    check_near stress_hand_finger $simulated [expr {1000 * $hand}] 2%
}

# Draw cells in a folder of their own and extract them with signoff and with Magic
proc draw_and_gather {name cells} {
    set folder [fresh_folder $name]
    set script "source [list [file normalize layout/prims.tcl]]\n"
    foreach {cell command} $cells {
        append script "prim::[lindex $command 0] -name $cell -folder [list $folder] [lrange $command 1 end]\n"
        append script "puts \"RESULT $cell\"\n"
    }
    run_magic $folder $script
    set config [file join $folder cells.toml]
    set channel [open $config w]
    puts $channel "kind = \"analog\"\nkit = \"sky130\"\n\n\[library\]"
    puts $channel "cells = \[[join [lmap {cell command} $cells {string cat \"$cell\"}] {, }]\]"
    puts $channel "layout = \"[file join $folder {{cell}}].mag\"\nschematic = \"[file join $folder {{cell}}].spice\""
    close $channel
    exec signoff extract $config {*}[dict keys $cells] --to [file join $folder extracted] --out [file join $folder signoff] 2>@1
    return [stress::gather $folder [file join $folder extracted] [file join $folder ext] [dict keys $cells]]
}

# Run the pair and mirror benches with some cells replaced by the given subcircuits
proc run_with {name bench cells subckts {prints {}}} {
    set text [stress::deck $bench $cells $subckts _test]
    if {[llength $prints]} {
        set text [string map [list "\n.endc" "\nprint [join $prints]\n.endc"] $text]
    }
    set extracted {}
    foreach cell [concat $stress::pairs $stress::mirrors] {
        if {[regexp -line "^\[Xx\]\\S+ .* $cell\$" $text]} {
            lappend extracted $cell
        }
    }
    return [run_extracted_bench [fresh_folder $name] $text $extracted]
}

step "drawing a one-row ABBA pair and a grouped mirror, the orders of the previous release"
set old [draw_and_gather stress_old {
    npair_lvt {pair -device nfet_01v8_lvt -w 1 -l 1 -fingers 4 -pattern ABBA}
    nmirror_wide {mirror -device nfet_01v8 -w 5 -l 0.15 -fingers 2 -ratios {1 4} -pattern grouped}
    nmirror_sink {mirror -device nfet_01v8 -w 1 -l 2 -fingers 2 -ratios {1 1 1 1} -ring 0.5 -pattern grouped}
}]

step "running them with the stress effect on and off at tt, 27 C"
foreach {cell bench figure limit} {
    npair_lvt benches/pair.sp npair_lvt_offset_mv 0.1
    nmirror_wide benches/mirror.sp nmirror_wide_out2_error_pct 1
} {
    lassign [dict get $old $cell] fingers text
    set on [run_with stress_${cell}_on $bench [list $cell] [stress::annotate $text $cell $fingers _test]]
    set off [run_with stress_${cell}_off $bench [list $cell] [string map [list "subckt $cell " "subckt ${cell}_test " ".ends $cell" ".ends ${cell}_test"] $text]]
    set value_on [dict get $on $figure]
    set value_off [dict get $off $figure]
    puts "note stress_old_$cell: $figure [format %.3f $value_on] with the effect on, [format %.3f $value_off] with it off"
    check stress_old_${cell}_off_balanced [expr {abs($value_off) < 0.01 * $limit}] "$figure $value_off with the effect off"
    check_known stress_old_${cell}_on_within_limit [expr {abs($value_on) <= $limit}] \
        "$figure is $value_on against the limit $limit with the effect on, the reason for the centroid orders"
}

step "applying a gate gradient of 0.1 mV/um to the drawn and grouped sink mirrors"
set slope 1e-4
foreach {order source} [list centroid [list build/layout build/extracted] grouped {}] {
    if {$order eq "centroid"} {
        set fingers [stress::fingers build/layout/nmirror_sink.mag build/stress/ext/nmirror_sink.ext]
        set text [read_text build/extracted/nmirror_sink.spice]
    } else {
        lassign [dict get $old nmirror_sink] fingers text
    }
    set xs [lmap finger $fingers {dict get $finger x}]
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    set values [run_with stress_gradient_$order benches/mirror.sp nmirror_sink \
        [stress::gradient $text nmirror_sink $fingers _test $slope $centre]]

    # The ratio error is gm/Id times the output's mean gate step less the reference's.
    set means [dict create]
    foreach net {IREF OUT1 OUT2 OUT3 OUT4} {
        set sum 0
        set count 0
        foreach finger $fingers {
            if {$net in [dict get $finger terminals] && [dict get $finger gate] eq "IREF"} {
                set sum [expr {$sum + [dict get $finger x]}]
                incr count
            }
        }
        dict set means $net [expr {$sum / $count}]
    }
    dict set gradient $order [dict create values $values means $means]
}

# Take gm/Id from a reference finger of the plain mirror
set text [read_text build/extracted/nmirror_sink.spice]
set reference ""
foreach line [split $text \n] {
    if {[regexp {^(X\S+) (\S+) IREF (\S+) } $line -> name drain source] && "IREF" in [list $drain $source]} {
        set reference [string tolower $name]
    }
}
set device "@m.xnsink.$reference.msky130_fd_pr__nfet_01v8"
set plain [run_with stress_gradient_plain benches/mirror.sp nmirror_sink \
    [string map {"subckt nmirror_sink " "subckt nmirror_sink_test " ".ends nmirror_sink" ".ends nmirror_sink_test"} $text] \
    [list "${device}\[gm\]" "${device}\[id\]"]]
set gm_id ""
dict for {key value} $plain {
    if {[string match {*\[gm\]} $key]} {
        set gm $value
    } elseif {[string match {*\[id\]} $key]} {
        set id $value
    }
}
if {![info exists gm] || ![info exists id]} {
    check stress_gradient_gm_id 0 "no gm or id of $device in $plain"
} else {
    set gm_id [expr {$gm / $id}]
    puts "note stress_gradient_gm_id: [format %.2f $gm_id] /V on a reference finger"
}

set worst [dict create centroid 0 grouped 0]
foreach output {1 2 3 4} {
    foreach order {centroid grouped} {
        set value [dict get $gradient $order values nmirror_sink_out${output}_error_pct]
        dict set worst $order [expr {max([dict get $worst $order], abs($value))}]
    }
}
puts "note stress_gradient_sink: worst ratio error [format %.4f [dict get $worst centroid]] % centroid, [format %.4f [dict get $worst grouped]] % grouped"
check stress_gradient_sink_tenfold [expr {[dict get $worst centroid] * 10 <= [dict get $worst grouped]}] \
    "centroid [dict get $worst centroid] %, grouped [dict get $worst grouped] %"
if {$gm_id ne ""} {
    set means [dict get $gradient grouped means]
    set hand [expr {100 * $gm_id * $slope * ([dict get $means OUT4] - [dict get $means IREF])}]
    set simulated [dict get $gradient grouped values nmirror_sink_out4_error_pct]
    puts "note stress_gradient_hand: grouped OUT4 [format %.3f $simulated] % simulated, [format %.3f $hand] % from gm/Id and the finger positions"
    check_near stress_gradient_hand $simulated $hand 10%
}

step "applying the same gradient to the drawn pair and to its fingers regrouped A then B"
set fingers [stress::fingers build/layout/npair_lvt.mag build/stress/ext/npair_lvt.ext]
set text [read_text build/extracted/npair_lvt.spice]
set xs [lmap finger $fingers {dict get $finger x}]
set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
set active {}
foreach finger $fingers {
    if {[dict get $finger gate] in {GA GB}} {
        lappend active [dict get $finger x]
    }
}
set active [lsort -real $active]
set half [expr {[llength $active] / 2}]
set regrouped {}
set taken [dict create GA 0 GB $half]
foreach finger $fingers {
    set gate [dict get $finger gate]
    if {$gate in {GA GB}} {
        dict set finger x [lindex $active [dict get $taken $gate]]
        dict incr taken $gate
    }
    lappend regrouped $finger
}
set pair_offsets [dict create]
foreach {order list} [list centroid $fingers regrouped $regrouped] {
    set values [run_with stress_gradient_pair_$order benches/pair.sp npair_lvt \
        [stress::gradient $text npair_lvt $list _test $slope $centre]]
    dict set pair_offsets $order [dict get $values npair_lvt_offset_mv]
}
set mean_a [expr {([tcl::mathop::+ {*}[lrange $active 0 [expr {$half - 1}]]]) / $half}]
set mean_b [expr {([tcl::mathop::+ {*}[lrange $active $half end]]) / $half}]
set hand [expr {-1000 * $slope * ($mean_a - $mean_b)}]
puts "note stress_gradient_pair: offset [format %.4f [dict get $pair_offsets centroid]] mV drawn,\
    [format %.4f [dict get $pair_offsets regrouped]] mV regrouped, [format %.4f $hand] mV by hand"
check stress_gradient_pair_tenfold [expr {abs([dict get $pair_offsets centroid]) * 10 <= abs([dict get $pair_offsets regrouped])}] \
    "offsets $pair_offsets"
check_near stress_gradient_pair_hand [dict get $pair_offsets regrouped] $hand 5%

step "judging the wiring balance of made-up pairs"
proc pair_netlist {ga gb da db} {
    return ".subckt pair GA GB DA DB S VSS\nX0 DA GA S VSS model w=1 l=1\nC0 GA VSS $ga\nC1 GB VSS $gb\nC2 DA VSS $da\nC3 DB VSS $db\nC4 GA GB 1e-16\n.ends pair\n"
}
# Each half also carries the 0.1 fF between the gates, so GA 1.1 fF against GB 1.0 fF is 200 * 0.1 / 2.1 = 9.52 %.
set balance [wiring::balance [pair_netlist 1e-15 0.9e-15 2e-15 2e-15] pair]
check_near wiring_gate_difference [dict get $balance gate] [expr {200.0 * 0.1 / 2.1}] 1e-9
check_near wiring_gate_difference_reversed [dict get [wiring::balance [pair_netlist 0.9e-15 1e-15 2e-15 2e-15] pair] gate] [expr {-200.0 * 0.1 / 2.1}] 1e-9
check_near wiring_drain_difference [dict get [wiring::balance [pair_netlist 1e-15 1e-15 2.1e-15 2e-15] pair] drain] [expr {200.0 * 0.1 / 4.1}] 1e-9
check_refused wiring_refuses_missing_net {wiring::balance [string map {"C1 GB VSS" "C1 GX VSS" "C4 GA GB" "C4 GA GX"} [pair_netlist 1e-15 1e-15 1e-15 1e-15]] pair} \
    "pair: the extraction gives no capacitance on GB"
check_refused wiring_refuses_garbled_value {wiring::balance [pair_netlist 1e-15 1fF 1e-15 1e-15] pair} \
    "pair line 4 is no capacitor of two nets and a value in F: 'C1 GB VSS 1fF'"
check_refused wiring_refuses_no_subckt {wiring::balance [pair_netlist 1e-15 1e-15 1e-15 1e-15] other} \
    "the netlist holds no subcircuit other"

# A gate difference just inside and just past the limit, in both orders, 200 * 0.0563 / 2.2563 = 4.99 % and 200 * 0.0565 / 2.2565 = 5.01 %
set folder [fresh_folder wiring_limit]
foreach {name first second} {inside 1.0563e-15 1e-15 past 1.0565e-15 1e-15 past_reversed 1e-15 1.0565e-15} {
    set channel [open [file join $folder $name.spice] w]
    puts $channel [string map [list ".subckt pair " ".subckt $name " ".ends pair" ".ends $name"] [pair_netlist $first $second 1e-15 1e-15]]
    close $channel
}
foreach {name expected} {inside 1 past 0 past_reversed 0} {
    set status [catch {exec tclsh benches/stress/wiring.tcl $folder $name} output]
    check wiring_limit_$name [expr {$status == !$expected}] $output
}
set status [catch {exec tclsh benches/stress/wiring.tcl $folder nokit_pair} output]
check wiring_missing_netlist [expr {$status && [string match "*FAIL there is no extracted netlist*" $output]}] $output

step "judging the wiring balance of the swept pairs"
set status [catch {exec tclsh benches/stress/wiring.tcl 2>@1} output]
foreach line [split $output \n] {
    puts "note $line"
}
check wiring_swept_pairs [expr {$status == 0 && [regexp -all {wiring: pass} $output] == [llength $wiring::pairs]}] $output

step "drawing a two-row pair from a copy whose second row keeps the first row's tracks"
set copy [fresh_folder wiring_fault]
file copy layout [file join $copy layout]
set applied [expr {![catch {exec patch -p1 -d $copy -i [file normalize tests/faults/pair_tracks_unswapped.patch]} message]}]
check wiring_fault_patch_applies $applied $message
set script "source [list [file join $copy layout prims.tcl]]
prim::pair -name npair_grid -device nfet_01v8_lvt -w 1 -l 0.5 -fingers 8 -pattern ABBA/BAAB -folder [list $copy]
puts \"RESULT drawn\""
check wiring_fault_drawn [expr {[run_magic $copy $script] eq "drawn"}] "Magic drew nothing"
set channel [open [file join $copy cells.toml] w]
puts $channel "kind = \"analog\"\nkit = \"sky130\"\n\n\[library\]\ncells = \[\"npair_grid\"\]"
puts $channel "layout = \"$copy/{cell}.mag\"\nschematic = \"$copy/{cell}.spice\""
close $channel
exec signoff extract [file join $copy cells.toml] npair_grid --to [file join $copy extracted] --out [file join $copy signoff] 2>@1
set status [catch {exec tclsh benches/stress/wiring.tcl [file join $copy extracted] npair_grid} output]
puts "note [lindex [split $output \n] 0]"
check wiring_fault_fails [expr {$status && [string match "wiring: FAIL npair_grid*" $output]}] $output
