# OUT1 chain noise against hand figures

source [file join [file dirname [info script]] lib.tcl]
source benches/post/readout.tcl

# Devices of the OUT1 chain, as instance paths of the deck
set devices {
    follower xdut.xms1
    select xdut.xmr1
    sink xbias.xmsink0
    reference xbias.xmsref
}

# Frequency of the hand figures, Hz, a point of the sweep far below the column line's pole
set frequency 1e3

# Amplitude tolerances, as fractions of the simulated V/sqrt(Hz)
# The thermal figures take the holistic form with the operating point's own gm, gmbs, gds and
# Vdseff, so only the bias terms of beta and theta and the select's diffusion resistance are
# estimated, worth a few percent. The flicker figures estimate the mobility from the drain current
# with Coxe in place of the centroid capacitance and without the series resistance, worth up to
# a tenth in amplitude on the short select. The total is mostly flicker noise. A factor of 2 in
# power moves an amplitude by 41 %, outside all three.
set thermal_tolerance 0.10
set flicker_tolerance 0.15
set total_tolerance 0.15

# Filter tolerances, as fractions of the AC figures
# The hand corner takes the filter's segments with SREF's own resistance, because the reference's
# noise drives the filter from that node, and the MiM alone. The AC ratio v(VBS)/v(SREF) leaves
# out SREF's resistance, and the AC corner counts the sinks' gates on VBS. Each moves the corner
# by about a tenth at most, and |H(f0)| by (f0/fc)^2 times as much, inside 1e-3 while f0 is below fc/10.
set filter_tolerance 1e-3
set corner_tolerance 0.10

# Largest share of the OUT1 power left to the simulated generators
set rest_limit 0.15

# Largest share the reference may carry when its noise is left to the simulator
set filtered_reference_limit 0.10

set boltzmann 1.380649e-23
set charge 1.602176634e-19
set epsilon0 8.8541878128e-12
set kelvin 300.15
set column_capacitance 2e-12

set cells build/xschem/pixel.spice
set bias_cells build/xschem/column_bias.spice
set bench build/benches/params.spice
set kit_models [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
set kit_capacitors [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_capacitors.spice]
set operating_names {gm gmbs gds id vgs vds vbs vth vdsat vgsteff vdseff weff leff nf nrd nrs sa sb}
set model_names {version fnoimod tnoimod tempmod binunit noia noib noic em ef af kf tnoia tnoib rnoia rnoib
    toxe epsrox ndep phin cit xj vsat at tnom rsh lmin lmax wmin wmax}

# Model values that the bins scale with the device's size, each with its length, width and area terms
set sized_names {vsat at xj cit ndep phin}
foreach name $sized_names {
    lappend model_names l$name w$name p$name
}

proc fail_noise {message} {
    error "noise hand: $message"
}

# Each .subckt of a netlist as its name, ports and device lines
proc netlist_cells {path} {
    set cells {}
    set name ""
    foreach line [netlist_lines $path fail_noise] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set name [lindex $words 1]
            dict set cells $name ports [lrange $words 2 end]
            dict set cells $name lines {}
            dict set cells $name text "$line\n"
        } elseif {$name ne ""} {
            dict set cells $name text "[dict get $cells $name text]$line\n"
            if {[lindex $words 0] eq ".ends"} {
                set name ""
            } else {
                dict set cells $name lines [linsert [dict get $cells $name lines] end $words]
            }
        }
    }
    if {$name ne ""} {
        fail_noise "$path: .subckt $name has no .ends"
    }
    if {[dict size $cells] == 0} {
        fail_noise "$path holds no .subckt"
    }
    return $cells
}

# Top-level element lines of the params testbench, outside cells and control
proc bench_elements {path} {
    set elements {}
    set inside 0
    foreach line [netlist_lines $path fail_noise] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set word [lindex $words 0]
        switch -glob -- $word {
            .subckt - .control {set inside 1}
            .ends - .endc {set inside 0}
            .* {}
            default {
                if {!$inside} {
                    lappend elements $words
                }
            }
        }
    }
    return $elements
}

# Build the noise deck from the cell netlists and the bench's instances
proc noise_deck {cells_path bias_path bench_path} {
    global column_capacitance
    set cells [dict merge [netlist_cells $cells_path] [netlist_cells $bias_path]]
    foreach name {pixel comparator column_bias} {
        if {![dict exists $cells $name]} {
            fail_noise "no .subckt $name in $cells_path or $bias_path"
        }
    }
    set instances {}
    foreach element [bench_elements $bench_path] {
        if {[regexp {^(xbias|xdut|vsink\S*)$} [lindex $element 0]]} {
            lappend instances $element
        }
    }
    foreach name {xbias xdut} {
        if {[lsearch -index 0 $instances $name] < 0} {
            fail_noise "$bench_path has no instance $name"
        }
    }
    set deck [deck_at_tt "OUT1 chain noise" ".option gmin=1e-18\n" 1.62]
    dict for {name cell} $cells {
        append deck [dict get $cell text]
    }
    append deck "vsupply vdd 0 {vdd}\n"
    append deck "vreset_rail vrst 0 {vdd-0.15}\n"
    append deck "vthreshold vcomp 0 {vdd-0.70}\n"
    append deck "vramp vts 0 1.0\n"
    append deck "vreset rst 0 0\n"
    append deck "vreset_b rst_b 0 {vdd}\n"
    append deck "vselect sel 0 {vdd}\n"
    append deck "cout1 out1 0 $column_capacitance\n"
    append deck "cout2 out2 0 $column_capacitance\n"
    foreach instance $instances {
        append deck "[join $instance]\n"
    }
    append deck "vpd_level xdut.pd 0 {vdd-0.15}\n"
    append deck "vhold_level xdut.hold 0 1.0\n"
    append deck "vreference reference 0 dc 0 ac 1\n"
    append deck "rreference reference 0 1k\n"
    append deck "@PROBE@\n.control\n@CONTROL@\n.endc\n.end\n"
    return [list $deck $cells $instances]
}

# Nets, model and simulator name of a device given by its instance path
proc device_of {cells instances path} {
    set names [split [string tolower $path] .]
    set lines $instances
    set nets {0 0}
    set prefix ""
    foreach name [lrange $names 0 end-1] {
        set found [lsearch -inline -index 0 $lines $name]
        if {$found eq ""} {
            fail_noise "no instance $name on the way to $path"
        }
        set words [lsearch -all -inline -not -glob $found *=*]
        set cell [lindex $words end]
        if {![dict exists $cells $cell]} {
            fail_noise "$path: $name instantiates $cell, which no netlist defines"
        }
        set ports [dict get $cells $cell ports]
        set connected [lrange $words 1 end-1]
        if {[llength $ports] != [llength $connected]} {
            fail_noise "$path: $name connects [llength $connected] nets to the [llength $ports] ports of $cell"
        }
        set inner {0 0}
        foreach port $ports net $connected {
            set outer [expr {[dict exists $nets $net] ? [dict get $nets $net] : "$prefix$net"}]
            dict set inner $port $outer
        }
        set nets $inner
        append prefix "$name."
        set lines [dict get $cells $cell lines]
    }
    set found [lsearch -inline -index 0 $lines [lindex $names end]]
    if {$found eq ""} {
        fail_noise "no device [lindex $names end] in the cell of $path"
    }
    set terminals {}
    foreach node [lrange $found 1 4] {
        lappend terminals [expr {[dict exists $nets $node] ? [dict get $nets $node] : "$prefix$node"}]
    }
    set model [lindex $found 5]
    return [dict create drain [lindex $terminals 0] gate [lindex $terminals 1] \
        source [lindex $terminals 2] body [lindex $terminals 3] model $model \
        simulator "m.[string tolower $path].m$model"]
}

# Runs of kit resistors from a net, each as its far net and the indices of its segments
# A run goes on through each inner net that joins only two lines, both of them resistors, and stops at a port.
proc resistor_chains {resistors usage ports start} {
    set chains {}
    set count [llength $resistors]
    for {set first 0} {$first < $count} {incr first} {
        set here $start
        set index $first
        set chain {}
        while {$index >= 0 && [llength $chain] < $count} {
            lassign [lindex $resistors $index] one other
            if {$here eq $one} {
                set here $other
            } elseif {$here eq $other} {
                set here $one
            } else {
                break
            }
            lappend chain $index
            set index -1
            if {[dict get $usage $here] == 2 && $here ni $ports} {
                for {set next 0} {$next < $count} {incr next} {
                    if {$next != [lindex $chain end] && $here in [lrange [lindex $resistors $next] 0 1]} {
                        set index $next
                    }
                }
            }
        }
        if {[llength $chain]} {
            lappend chains [list $here $chain]
        }
    }
    return $chains
}

# Low-pass from the reference's gate to the sink's gate, with the string that feeds the reference
# The filter must be one run of kit resistors into a net that joins only its capacitors to ground
# and gates, and its segments must be like the feeding string's, whose drop gives their resistance.
proc gate_filter {cells instances reference sink} {
    global kit_capacitors
    set from [dict get $reference gate]
    set to [dict get $sink gate]
    if {![regexp {^([^.]+)\.([^.]+)$} $from -> name local_from] || ![regexp {^([^.]+)\.([^.]+)$} $to -> sink_name local_to]
            || $sink_name ne $name} {
        fail_noise "the reference's gate $from and the sink's gate $to are not nets of one cell instance"
    }
    set instance [lsearch -inline -index 0 $instances $name]
    set words [lsearch -all -inline -not -glob $instance *=*]
    set cell [lindex $words end]
    if {![dict exists $cells $cell]} {
        fail_noise "$name instantiates $cell, which no netlist defines"
    }
    set outer {}
    foreach port [dict get $cells $cell ports] net [lrange $words 1 end-1] {
        dict set outer $port $net
    }

    # Sort the cell's lines into resistors, capacitors and gates
    set usage {}
    set resistors {}
    set capacitors {}
    set gates 0
    foreach words [dict get $cells $cell lines] {
        set last [lsearch -glob $words *=*]
        set named [expr {$last < 0 ? $words : [lrange $words 0 $last-1]}]
        set nets [lrange $named 1 end-1]
        set model [lindex $named end]
        foreach net $nets {
            dict incr usage $net
        }
        if {[string match sky130_fd_pr__res_* $model] && [llength $nets] == 3} {
            lappend resistors [list {*}[lrange $nets 0 1] [lindex $words 0] [lrange $words 4 end]]
        } elseif {[string match sky130_fd_pr__cap_* $model] && [llength $nets] == 2} {
            lappend capacitors [list {*}$nets [lindex $words 0] $model]
        } elseif {[string match sky130_fd_pr__*fet_* $model] && [llength $nets] == 4 && [lindex $nets 1] eq $local_to} {
            incr gates
        }
    }

    # Follow the runs from the reference's gate
    set filters {}
    set feeds {}
    foreach chain [resistor_chains $resistors $usage [dict keys $outer] $local_from] {
        lassign $chain far segments
        if {$far eq $local_to} {
            lappend filters $segments
        } elseif {[dict exists $outer $far] && [dict get $outer $far] eq "vdd"} {
            lappend feeds $segments
        }
    }
    if {[llength $filters] != 1 || [llength $feeds] != 1} {
        fail_noise "$cell: [llength $filters] runs of resistors from $local_from to $local_to and [llength $feeds] from vdd, not one of each"
    }
    set filter [lindex $filters 0]
    set feed [lindex $feeds 0]
    set kinds [lsort -unique [lmap index [concat $filter $feed] {lindex $resistors $index 3}]]
    if {[llength $kinds] != 1} {
        fail_noise "$cell: the segments from $local_from differ, [join $kinds {; }], so the feeding string's drop gives no filter segment"
    }

    # Take the capacitors from the sink's gate to ground
    set grounded {}
    foreach capacitor $capacitors {
        lassign $capacitor one other element model
        set far [expr {$one eq $local_to ? $other : ($other eq $local_to ? $one : "")}]
        if {$far ne "" && [dict exists $outer $far] && [dict get $outer $far] eq "0"} {
            lappend grounded $element $model
        }
    }
    if {[llength $grounded] == 0} {
        fail_noise "$cell: no capacitor from $local_to to ground"
    }
    if {[dict get $usage $local_to] != 1 + [llength $grounded] / 2 + $gates} {
        fail_noise "$cell: $local_to joins more than the filter's last segment, [expr {[llength $grounded] / 2}] capacitors to ground and $gates gates"
    }
    set elements {}
    foreach {element model} $grounded {
        foreach inner [kit_elements $kit_capacitors $model c] {
            lappend elements "c.$name.$element.$inner"
        }
    }
    return [dict create cell $cell from $from to $to kind [lindex $kinds 0] \
        segments [lmap index $filter {lindex $resistors $index 2}] feeding [llength $feed] \
        capacitors [dict keys $grounded] elements $elements]
}

# Names of the elements of one kind in a kit subcircuit
proc kit_elements {path model letter} {
    set text [string tolower [read_text $path]]
    if {![regexp -indices "\\.subckt\\s+$model\\s" $text found]} {
        fail_noise "$path has no .subckt $model"
    }
    set text [string range $text [lindex $found 0] end]
    set text [string range $text 0 [string first ".ends" $text]]
    set names {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp "^($letter\\S*)\\s" $line -> element]} {
            lappend names $element
        }
    }
    if {[llength $names] == 0} {
        fail_noise "$path: .subckt $model has no element that begins with $letter"
    }
    return $names
}

# Control lines that print the operating point and the model bins, then write the noise plot
# With a filter, a unit AC current into the reference's gate then gives |v(VBS)/v(SREF)| at f0 and the corner of v(VBS).
proc control_text {parts frequency_range filter frequency} {
    global operating_names model_names
    set text "set numdgt = 12\nop\necho noise_hand operating point\n"
    dict for {role part} $parts {
        set simulator [dict get $part simulator]
        foreach name $operating_names {
            append text "print @$simulator\[$name\]\n"
        }
    }
    append text "print v(vdd)\n"
    if {[dict size $filter]} {
        foreach element [dict get $filter elements] {
            append text "print @$element\[capacitance\]\n"
        }
    }
    dict for {role part} $parts {
        append text "echo noise_hand model $role\n"
        append text "showmod [dict get $part simulator] : [join $model_names]\n"
    }
    append text "echo noise_hand end of models\n"
    append text "noise v(out1) vreference $frequency_range 1\n"
    append text "setplot noise1\nset filetype = ascii\nwrite spectrum.raw all\n"
    append text "echo noise_hand written"
    if {[dict size $filter]} {
        # Raise the probe's AC only after the noise analysis, so that the noise run sees the deck as before
        set from [dict get $filter from]
        set to [dict get $filter to]
        append text "\necho noise_hand filter\nalter iprobe acmag = 1\nac dec 100 1 10meg\n"
        append text "let filter_ratio = mag(v($to) / v($from))\nlet transimpedance = mag(v($to))\n"
        append text "let normalized = transimpedance / transimpedance\[0\]\n"
        append text "meas ac filter_at_f0 find filter_ratio at=$frequency\n"
        append text "meas ac transimpedance_at_f0 find transimpedance at=$frequency\n"
        append text "meas ac filter_corner when normalized=[expr {sqrt(0.5)}]\n"
        append text "print filter_at_f0 transimpedance_at_f0 filter_corner\necho noise_hand filter end"
    }
    return $text
}

# Capacitance and AC figures of the filter from the printout
proc filter_response {output filter} {
    set response [dict create capacitance 0.0]
    foreach element [dict get $filter elements] {
        set pattern "^@[string map {. \\.} $element]\\\[capacitance\\\] = (\\S+)\\s*$"
        if {![regexp -line $pattern $output -> value] || ![string is double -strict $value] || $value <= 0} {
            fail_noise "the printout has no capacitance for $element"
        }
        dict set response capacitance [expr {[dict get $response capacitance] + $value}]
    }
    set start [string first "noise_hand filter\n" $output]
    if {$start < 0 || [string first "noise_hand filter end" $output] < $start} {
        fail_noise "the printout has no filter block"
    }
    set block [string range $output $start end]
    foreach {key name} {ratio filter_at_f0 transimpedance transimpedance_at_f0 corner filter_corner} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $block -> value] || ![string is double -strict $value] || $value <= 0} {
            fail_noise "the filter block has no number for $name"
        }
        dict set response $key [expr {double($value)}]
    }
    return $response
}

# Run the deck and return the simulator's printout
proc run_noise {folder deck} {
    file delete [file join $folder spectrum.raw]
    lassign [run_kit_deck $folder $deck] status output
    set channel [open [file join $folder ngspice.log] w]
    puts $channel $output
    close $channel
    set errors [lsearch -all -inline -regexp [split $output \n] {^\s*(Error|ERROR)}]
    if {$status || [llength $errors]} {
        set detail [expr {[llength $errors] ? [join $errors "; "] : [string range $output end-300 end]}]
        fail_noise "ngspice failed in $folder: $detail"
    }
    if {![string match "*noise_hand written*" $output] || ![file isfile [file join $folder spectrum.raw]]} {
        fail_noise "ngspice wrote no noise plot in $folder: [string range $output end-300 end]"
    }
    return $output
}

# Operating-point values of a device from the printout
proc operating_point {output simulator} {
    global operating_names
    set values {}
    foreach name $operating_names {
        set pattern "^@[string map {. \\.} $simulator]\\\[$name\\\] = (\\S+)\\s*$"
        if {![regexp -line $pattern $output -> value] || ![string is double -strict $value]} {
            fail_noise "the printout has no number for $name of $simulator"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# Model values of one device's bin from its showmod block
proc model_bin {output role} {
    global model_names
    set start [string first "noise_hand model $role\n" $output]
    if {$start < 0} {
        fail_noise "the printout has no model block for $role"
    }
    set block [string range $output $start end]
    set block [string range $block 0 [string first "noise_hand " $block 20]]
    set values {}
    foreach name $model_names {
        if {![regexp -line "^\\s*$name\\s+(\\S+)\\s*$" $block -> value]} {
            fail_noise "the model block of $role has no $name"
        }
        if {$name eq "version"} {
            dict set values $name $value
        } elseif {[string is double -strict $value]} {
            dict set values $name [expr {double($value)}]
        } else {
            fail_noise "the model block of $role gives '$value' for $name"
        }
    }
    return $values
}

# A number of the kit card whose bin limits match, read from the device's model subcircuit
proc card_number {path model bin name} {
    set text [read_text $path]
    if {![regexp -indices "\\.subckt\\s+$model\\s" $text found]} {
        fail_noise "$path has no .subckt $model"
    }
    set text [string range $text [lindex $found 0] end]
    set text [string range $text 0 [string first ".ends" $text]]
    set matches {}
    foreach card [lrange [split [string map {".model " \x01} $text] \x01] 1 end] {
        set card [string map {"\n+" " "} $card]
        set limits {}
        foreach limit {lmin lmax wmin wmax} {
            if {[regexp "\\m$limit\\s*=\\s*(\[-+0-9.eE\]+)" $card -> value]} {
                lappend limits $value
            }
        }
        if {[llength $limits] != 4} {
            continue
        }
        set same 1
        foreach limit {lmin lmax wmin wmax} value $limits {
            if {abs($value - [dict get $bin $limit]) > 1e-6 * abs([dict get $bin $limit])} {
                set same 0
            }
        }
        if {$same} {
            lappend matches $card
        }
    }
    if {[llength $matches] != 1} {
        fail_noise "$path: [llength $matches] cards of $model match the bin [dict get $bin lmin] to [dict get $bin lmax] m long"
    }
    if {![regexp "\\m$name\\s*=\\s*(\[-+0-9.eE\]+)" [lindex $matches 0] -> value] || ![string is double -strict $value]} {
        fail_noise "$path: the card of $model has no number for $name"
    }
    return [expr {double($value)}]
}

# Density of one generator at a frequency of the sweep
proc density_at {spectrum name frequency} {
    if {![dict exists $spectrum $name]} {
        fail_noise "the noise plot has no $name"
    }
    set position -1
    set index 0
    foreach point [dict get $spectrum frequency] {
        if {abs($point / $frequency - 1) < 1e-6} {
            set position $index
        }
        incr index
    }
    if {$position < 0} {
        fail_noise "the sweep has no point at $frequency Hz"
    }
    return [lindex [dict get $spectrum $name] $position]
}

# Whether a hand amplitude lies within a fractional tolerance of the simulated one
proc within {hand simulated tolerance} {
    if {![string is double -strict $hand] || ![string is double -strict $simulated] || $simulated <= 0} {
        fail_noise "no ratio of $hand to $simulated"
    }
    return [expr {abs($hand / $simulated - 1) <= $tolerance}]
}

# Card values at the device's size, with vsat also at the simulated temperature
# The bins add the length, width and area terms over Leff, Weff and Leff Weff, in metres, or in
# microns with binunit 1, so a bin's own vsat may be far from the device's, even negative.
proc sized_card {card point} {
    global sized_names kelvin
    set length [dict get $point leff]
    set width [dict get $point weff]
    set unit [expr {[dict get $card binunit] == 1 ? 1e-6 : 1.0}]
    foreach name $sized_names {
        dict set card $name [expr {[dict get $card $name] + [dict get $card l$name] * $unit / $length
            + [dict get $card w$name] * $unit / $width + [dict get $card p$name] * $unit ** 2 / ($length * $width)}]
    }
    dict set card vsattemp [expr {[dict get $card vsat] - [dict get $card at] * ($kelvin / [dict get $card tnom] - 1)}]
    return $card
}

# Effective mobility and bulk charge factor from the operating point
# The drain current less its channel length modulation, taken as a long channel's without
# series resistance or velocity saturation, gives the mobility, and Vdsat = (Vgsteff + 2 vt) / Abulk gives Abulk.
proc channel_terms {point} {
    global boltzmann charge kelvin
    dict with point {}
    set thermal_voltage [expr {$boltzmann * $kelvin / $charge}]
    set current [expr {$id - $gds * ($vds - $vdseff)}]
    set mobility [expr {$current * $leff / ($oxide * $weff * $nf * $vgsteff * $vdseff * (1 - $vdseff / (2 * $vdsat)))}]
    set bulk [expr {($vgsteff + 2 * $thermal_voltage) / $vdsat}]
    return [list $mobility $bulk]
}

# Drain thermal noise of the holistic model, A^2/Hz, with the conductance it is taken against
# The holistic model gives 4 k T [(beta (gm + gmbs) + gds)^2 - theta^2 (gm + gmbs + gds)^2] Vdseff / Id,
# so gamma against gm in saturation is near (rnoia^2 - rnoib^2) (1 + gmbs/gm)^2 gm Vdsat / Id, well
# above the long channel's 2/3. Below saturation the channel conductance gds takes the place of gm.
proc thermal_current {point card} {
    global boltzmann kelvin
    dict with point {}
    lassign [channel_terms $point] mobility
    set field_length [expr {2 * [dict get $card vsattemp] * $leff / $mobility}]
    set squared [expr {($vgsteff / $field_length) ** 2}]
    set beta [expr {[dict get $card rnoia] * (1 + $squared * [dict get $card tnoia] * $leff)}]
    set theta [expr {[dict get $card rnoib] * (1 + $squared * [dict get $card tnoib] * $leff)}]
    set transconductance [expr {$gm + $gmbs}]
    set density [expr {4 * $boltzmann * $kelvin * $vdseff / $id
        * (($beta * $transconductance + $gds) ** 2 - ($theta * ($transconductance + $gds)) ** 2)}]
    set saturated [expr {$vds > $vdsat}]
    set conductance [expr {$saturated ? $gm : $gds}]
    set gamma [expr {$density / (4 * $boltzmann * $kelvin * $conductance)}]
    return [dict create density $density gamma $gamma conductance $conductance saturated $saturated beta $beta theta $theta]
}

# Drain flicker noise of the unified model at a frequency, A^2/Hz
# The inversion part, with its channel length modulation term, and the subthreshold part combine
# as a parallel pair, as in the model. N* counts Coxe, the depletion capacitance at the body bias
# and cit. The carriers at the drain end take Abulk / (Vgsteff + 2 vt) as 1 / Vdsat.
proc flicker_current {point card frequency {exponent ""}} {
    global boltzmann charge kelvin epsilon0
    dict with point {}
    if {$exponent eq ""} {
        set exponent [dict get $card ef]
    }
    set energy [expr {$boltzmann * $kelvin}]
    set silicon [expr {11.7 * $epsilon0}]
    set density_a [dict get $card noia]
    set density_b [dict get $card noib]
    set density_c [dict get $card noic]
    lassign [channel_terms $point] mobility bulk
    set noise_length [expr {$leff - 2 * [dict get $card lintnoi]}]
    set width [expr {$weff * $nf}]
    # Take ni at tnom as the model does
    set nominal [dict get $card tnom]
    set nominal_voltage [expr {$boltzmann * $nominal / $charge}]
    set gap [expr {1.16 - 7.02e-4 * $nominal ** 2 / ($nominal + 1108)}]
    set intrinsic [expr {1.45e10 * ($nominal / 300.15) ** 1.5 * exp(21.5565981 - $gap / (2 * $nominal_voltage))}]
    set surface [expr {0.4 + $nominal_voltage * log([dict get $card ndep] / $intrinsic) + [dict get $card phin]}]
    set depletion [expr {sqrt(2 * $silicon * ($surface - $vbs) / ($charge * [dict get $card ndep] * 1e6))}]
    set star [expr {$energy / $charge ** 2 * ($oxide + $silicon / $depletion + [dict get $card cit])}]
    set source_end [expr {$oxide * $vgsteff / $charge}]
    set drain_end [expr {$source_end * (1 - $vdseff / $vdsat)}]
    set characteristic_length [expr {sqrt(3 * [dict get $card xj] * [dict get $card toxe])}]
    set field [expr {2 * [dict get $card vsattemp] / $mobility}]
    set shortening 0.0
    if {[dict get $card em] > 0} {
        # Floor the log's argument at 1e-38 and the length at zero, as ngspice's BSIM4.5 noise code does
        set argument [expr {(($vds - $vdseff) / $characteristic_length + [dict get $card em]) / $field}]
        set shortening [expr {max(0.0, $characteristic_length * log(max($argument, 1e-38)))}]
    }
    set scale [expr {1e10 * pow($frequency, $exponent)}]
    set traps [expr {$density_a * log(max(($source_end + $star) / ($drain_end + $star), 1e-38))
        + $density_b * ($source_end - $drain_end)
        + $density_c * 0.5 * ($source_end ** 2 - $drain_end ** 2)}]
    set inversion [expr {$charge ** 2 * $energy * $id * $mobility * $traps / ($scale * $bulk * $oxide * $noise_length ** 2)
        + $energy * $id ** 2 * $shortening * ($density_a + $density_b * $drain_end + $density_c * $drain_end ** 2)
        / ($scale * $noise_length ** 2 * $width * ($drain_end + $star) ** 2)}]
    set subthreshold [expr {$density_a * $energy * $id ** 2 / ($scale * $width * $leff * $star ** 2)}]
    set density [expr {$inversion * $subthreshold / ($inversion + $subthreshold)}]
    return [dict create density $density inversion $inversion subthreshold $subthreshold \
        star $star source_end $source_end drain_end $drain_end shortening $shortening]
}

# Corner and amplitude transfer at a frequency of a one-pole RC low-pass
proc low_pass {frequency resistance capacitance} {
    set corner [expr {1 / (2 * acos(-1) * $resistance * $capacitance)}]
    return [list $corner [expr {1 / sqrt(1 + ($frequency / $corner) ** 2)}]]
}

# Transfers from each drain noise current to OUT1, V/A
# The follower's source and OUT1 are the two nodes, joined by the select's channel in series
# with its diffusion resistances, and the sink's output loads OUT1. The string from VDD carries
# the reference's current, so its conductance at the reference's drain is that current over its drop,
# and each of its segments takes an equal share of that drop. The reference's noise sets SREF
# through that conductance and the diode's gm and gds, and reaches the sink's gate through the
# filter, whose resistance is its segments with SREF's own resistance in series.
proc chain_transfers {parts supply frequency filter} {
    set follower [dict get $parts follower point]
    set select [dict get $parts select point]
    set sink [dict get $parts sink point]
    set reference [dict get $parts reference point]
    set source_side [expr {[dict get $follower gm] + [dict get $follower gmbs] + [dict get $follower gds]}]
    set series [expr {[dict get $parts select card rsh] * ([dict get $select nrd] + [dict get $select nrs])}]
    set switch [expr {1 / (1 / [dict get $select gds] + $series)}]
    set control [expr {[dict get $select gm] + [dict get $select gmbs]}]
    set load [dict get $sink gds]
    set determinant [expr {($source_side + $switch) * ($switch + $control + $load) - $switch * ($switch + $control)}]
    set feed [expr {[dict get $reference id] / ($supply - [dict get $reference vds])}]
    set bias [expr {[dict get $reference gm] + [dict get $reference gds] + $feed}]
    set sink_transfer [expr {($source_side + $switch) / $determinant}]
    set filtered 1.0
    set figures {}
    if {[dict size $filter]} {
        set segment [expr {1 / ($feed * [dict get $filter feeding])}]
        set own [expr {1 / $bias}]
        set resistance [expr {$segment * [llength [dict get $filter segments]] + $own}]
        lassign [low_pass $frequency $resistance [dict get $filter capacitance]] corner filtered
        set figures [list segment $segment own $own resistance $resistance corner $corner]
    }
    return [dict create follower [expr {$switch / $determinant}] \
        select [expr {$switch / [dict get $select gds] * $source_side / $determinant}] \
        sink $sink_transfer reference [expr {[dict get $sink gm] / $bias * $filtered * $sink_transfer}] \
        conductance [expr {$determinant / ($source_side + $switch)}] switch $switch series $series \
        feed $feed bias $bias filtered $filtered {*}$figures]
}

# Share of the OUT1 power that the simulated generators outside the hand figures carry
proc rest_share {total parts} {
    if {![string is double -strict $total] || $total <= 0} {
        fail_noise "no total density to share, got '$total'"
    }
    set power 0.0
    foreach part $parts {
        set power [expr {$power + $part ** 2}]
    }
    return [expr {1 - $power / $total ** 2}]
}

proc ratio_text {hand simulated} {
    format "hand %.4g, simulated %.4g V/sqrt(Hz), ratio %.3f" $hand $simulated [expr {$hand / $simulated}]
}

set start [clock milliseconds]

step "building the noise deck from the cell netlists"
set missing {}
foreach path [list $cells $bias_cells $bench] {
    if {![file isfile $path]} {
        lappend missing $path
    }
}
check noise_hand_netlists [expr {[llength $missing] == 0}] "no [join $missing], run make"
if {[llength $missing]} {
    exit
}
set parts {}
set unresolved [catch {
    lassign [noise_deck $cells $bias_cells $bench] deck cell_list instances
    foreach role {follower select sink reference} {
        if {![dict exists $devices $role]} {
            fail_noise "the device table names no $role"
        }
        dict set parts $role [device_of $cell_list $instances [dict get $devices $role]]
    }
} message]
check noise_hand_deck_built [expr {!$unresolved}] $message
if {$unresolved} {
    exit
}
set wrong {}
foreach {role terminal net} {follower drain vdd follower gate xdut.pd select gate sel select source out1
        sink drain out1 sink source 0 reference source 0} {
    if {[dict get $parts $role $terminal] ne $net} {
        lappend wrong "$role $terminal on [dict get $parts $role $terminal], not $net"
    }
}
foreach {role terminal other other_terminal} {follower source select drain reference drain reference gate} {
    if {[dict get $parts $role $terminal] ne [dict get $parts $other $other_terminal]} {
        lappend wrong "$role $terminal on [dict get $parts $role $terminal], $other $other_terminal on [dict get $parts $other $other_terminal]"
    }
}
check noise_hand_chain_nets [expr {[llength $wrong] == 0}] [join $wrong "; "]
if {[llength $wrong]} {
    exit
}
set direct [expr {[dict get $parts reference gate] eq [dict get $parts sink gate]}]
set hand_roles {follower select sink reference}
set filter {}
set probe ""
if {$direct} {
    puts "note the reference's gate [dict get $parts reference gate] drives the sink's gate, so its noise reaches OUT1 through its diode and the sink"
} else {
    set filter_failed [catch {
        set filter [gate_filter $cell_list $instances [dict get $parts reference] [dict get $parts sink]]
    } message]
    check reference_filter_read [expr {!$filter_failed}] $message
    if {!$filter_failed} {
        set probe "iprobe 0 [dict get $filter from] dc 0 ac 0"
        puts "note the sink's gate [dict get $filter to] takes the reference's [dict get $filter from] through\
            [llength [dict get $filter segments]] segments of [dict get $filter kind] ([join [dict get $filter segments] {, }])\
            and [join [dict get $filter capacitors] {, }] to ground, and vdd feeds the reference through [dict get $filter feeding] like segments"
    }
}
set folder [fresh_folder noise_hand]
set deck [string map [list @PROBE@ $probe @CONTROL@ [control_text $parts "dec 10 1m 10G" $filter $frequency]] $deck]

step "running the operating point and the noise of OUT1 at tt, 27 C, 1.62 V"
set run_start [clock milliseconds]
set ran [catch {run_noise $folder $deck} output]
check noise_hand_ran [expr {!$ran}] $output
if {$ran} {
    exit
}
puts "note ngspice ran in [format %.1f [expr {([clock milliseconds] - $run_start) / 1000.0}]] s"
set spectrum {}
set read_failed [catch {
    set spectrum [readout::read_raw [file join $folder spectrum.raw]]
    if {![regexp -line {^v\(vdd\) = (\S+)\s*$} $output -> supply] || ![string is double -strict $supply]} {
        fail_noise "the printout has no v(vdd)"
    }
} message]
check noise_hand_printout_read [expr {!$read_failed}] $message
set response {}
if {[dict size $filter]} {
    set read_failed [catch {set response [filter_response $output $filter]} message]
    check reference_filter_printout_read [expr {!$read_failed}] $message
}
foreach role [dict keys $parts] {
    set read_failed [catch {
        set simulator [dict get $parts $role simulator]
        set point [operating_point $output $simulator]
        set card [model_bin $output $role]
        dict set card lintnoi [card_number $kit_models [dict get $parts $role model] $card lintnoi]
        set card [sized_card $card $point]
        dict set point oxide [expr {[dict get $card epsrox] * $epsilon0 / [dict get $card toxe]}]
        dict set parts $role point $point
        dict set parts $role card $card
    } message]
    check ${role}_printout_read [expr {!$read_failed}] $message
    if {$read_failed} {
        continue
    }
    puts "note $role $simulator: [join [lmap name $operating_names {format "%s %.4g" $name [dict get $point $name]}] ", "]"
    puts "note $role model bin [dict get $card lmin] to [dict get $card lmax] m long, [dict get $card wmin] to [dict get $card wmax] m wide:\
        [join [lmap name {version fnoimod tnoimod noia noib noic em ef af kf lintnoi rnoia rnoib tnoia tnoib toxe rsh} {
            format "%s %s" $name [dict get $card $name]}] ", "]"
    puts "note $role at its size: [join [lmap name $sized_names {format "%s %.6g" $name [dict get $card $name]}] ", "],\
        vsat at 27 C [format %.6g [dict get $card vsattemp]] m/s"
}

# The hand forms are those of the BSIM4.5 noise code that ngspice runs for version 4.5 cards.
set unlike {}
foreach role $hand_roles {
    if {![dict exists $parts $role card]} {
        lappend unlike "$role: no model bin"
        continue
    }
    set card [dict get $parts $role card]
    set point [dict get $parts $role point]
    if {[dict get $card version] ne "4.5" || [dict get $card fnoimod] != 1 || [dict get $card tnoimod] != 1 || [dict get $card tempmod] != 0} {
        lappend unlike "$role: version [dict get $card version], fnoimod [dict get $card fnoimod], tnoimod [dict get $card tnoimod], tempmod [dict get $card tempmod]"
    }
    if {[dict get $point sa] > 0 && [dict get $point sb] > 0} {
        lappend unlike "$role: sa [dict get $point sa] and sb [dict get $point sb] turn on the stress terms of vsat"
    }
}
check noise_hand_model_forms [expr {[llength $unlike] == 0}] \
    "the hand forms need BSIM4.5 with fnoimod 1, tnoimod 1, tempmod 0 and no stress terms, [join $unlike {; }]"
puts "note af and kf take no part in fnoimod 1, whose flicker noise comes from noia, noib, noic, em, ef and lintnoi"

step "referring each drain current to OUT1 at [format %g $frequency] Hz"
set transfers {}
set transfer_failed [catch {
    set transfers [chain_transfers $parts $supply $frequency [expr {[dict size $response] ? [dict merge $filter $response] : {}}]]
    set column_pole [expr {[dict get $transfers conductance] / (2 * acos(-1) * $column_capacitance)}]
} message]
if {!$transfer_failed && !$direct && [dict size $response] == 0} {
    dict unset transfers reference
}
if {$transfer_failed} {
    set transfers {}
    check noise_hand_below_column_pole 0 "no transfers to OUT1: $message"
} else {
    puts "note OUT1 conductance [format %.4g [dict get $transfers conductance]] S, select [format %.4g [dict get $transfers switch]] S\
        with [format %.0f [dict get $transfers series]] ohm of diffusion, string [format %.4g [dict get $transfers feed]] S,\
        column pole [format %.4g $column_pole] Hz"
    check noise_hand_below_column_pole [expr {$frequency <= $column_pole / 100}] "f0 $frequency Hz against the pole at $column_pole Hz"
    foreach role $hand_roles {
        if {[dict exists $transfers $role]} {
            puts "note $role to OUT1 [format %.4g [dict get $transfers $role]] V/A"
        }
    }
}
if {!$direct && [guarded {reference_filter_against_hand reference_filter_corner_against_hand} {
    if {![dict exists $transfers corner]} {
        fail_noise "no hand figures for the filter"
    }
    set hand_filter [dict get $transfers filtered]
    set hand_corner [dict get $transfers corner]
    set simulated_filter [dict get $response ratio]
    set simulated_corner [dict get $response corner]
    set hand_transimpedance [expr {[dict get $transfers own] * $hand_filter}]
    set filter_text [format "hand %.7f, AC %.7f, ratio %.6f" $hand_filter $simulated_filter [expr {$hand_filter / $simulated_filter}]]
    set corner_text [format "hand %.5g, AC %.5g Hz, ratio %.3f" $hand_corner $simulated_corner [expr {$hand_corner / $simulated_corner}]]
}]} {
    puts "note filter: [format %.5g [dict get $transfers segment]] ohm a segment from the feeding string's drop,\
        [llength [dict get $filter segments]] segments with SREF's own [format %.5g [dict get $transfers own]] ohm make\
        [format %.5g [dict get $transfers resistance]] ohm, [join [dict get $filter capacitors] {, }] [format %.5g [dict get $response capacitance]] F"
    puts "note filter corner $corner_text, the AC one of v(VBS) for a unit current into SREF"
    puts "note filter |H(f0)| $filter_text, the AC one |v(VBS)/v(SREF)|"
    # Print the transimpedance as a note only, because the AC probe sees the diode's gm degenerated by
    # its source diffusion resistance, while the reference's own noise current sees that resistance
    # only through the string's share of SREF's conductance.
    puts "note SREF to VBS at f0 [format "hand %.6g, AC %.6g V/A, ratio %.5f" $hand_transimpedance [dict get $response transimpedance]\
        [expr {$hand_transimpedance / [dict get $response transimpedance]}]], the hand one being |H(f0)| over SREF's conductance"
    check reference_filter_against_hand [within $hand_filter $simulated_filter $filter_tolerance] $filter_text
    check reference_filter_corner_against_hand [within $hand_corner $simulated_corner $corner_tolerance] $corner_text
}

step "comparing each device's thermal and flicker parts at OUT1"
set thermal_voltage [expr {$boltzmann * $kelvin / $charge}]
set hand_power 0.0
set simulated_parts {}
set stopped {}
foreach role $hand_roles {
    set names [list ${role}_thermal_against_hand ${role}_flicker_against_hand]
    set ran [guarded $names {
        if {![dict exists $parts $role card]} {
            fail_noise "the printout gave no operating point or model bin for $role"
        }
        if {![dict exists $transfers $role]} {
            fail_noise "no transfer from $role to OUT1"
        }
        set simulator [dict get $parts $role simulator]
        set point [dict get $parts $role point]
        set card [dict get $parts $role card]
        set thermal [thermal_current $point $card]
        set flicker [flicker_current $point $card $frequency]
        set transfer [dict get $transfers $role]
        set hand_thermal [expr {sqrt([dict get $thermal density]) * $transfer}]
        set hand_flicker [expr {sqrt([dict get $flicker density]) * $transfer}]
        set simulated_thermal [density_at $spectrum onoise.$simulator.id $frequency]
        set simulated_flicker [density_at $spectrum onoise.$simulator.1overf $frequency]

        set inversion [expr {[dict get $point vgsteff] / (2 * $thermal_voltage)}]
        set level [expr {$inversion < 0.5 ? "weak" : ($inversion > 2 ? "strong" : "moderate")}]
        if {[dict get $thermal saturated]} {
            set region "saturated"
            set against "gm"
            set textbooks [list "4kT(2/3)gm" [expr {4 * $boltzmann * $kelvin * 2.0 / 3 * [dict get $point gm]}] \
                "2qId" [expr {2 * $charge * [dict get $point id]}]]
        } else {
            set region "below saturation"
            set against "gds"
            set textbooks [list "4kT gds" [expr {4 * $boltzmann * $kelvin * [dict get $point gds]}]]
        }
        set comparisons [lmap {text value} $textbooks {
            format "%.3f times %s" [expr {sqrt([dict get $thermal density] / $value)}] $text
        }]
        set notes [list "note $role in $level inversion, Vgsteff/2vt [format %.2f $inversion], $region:\
            holistic gamma [format %.3f [dict get $thermal gamma]] against $against (beta [format %.3f [dict get $thermal beta]],\
            theta [format %.3f [dict get $thermal theta]]), [join $comparisons " and "] in amplitude" \
            "note $role flicker: N* [format %.4g [dict get $flicker star]], N0 [format %.4g [dict get $flicker source_end]],\
            Nl [format %.4g [dict get $flicker drain_end]] per m2, clm [format %.3g [dict get $flicker shortening]] m,\
            inversion part [format %.4g [dict get $flicker inversion]], subthreshold part [format %.4g [dict get $flicker subthreshold]] A2/Hz" \
            "note $role thermal [ratio_text $hand_thermal $simulated_thermal]" \
            "note $role flicker [ratio_text $hand_flicker $simulated_flicker]"]
    }]
    if {!$ran} {
        lappend stopped $role
        continue
    }
    dict set parts $role thermal $thermal
    dict set parts $role flicker $flicker
    dict set parts $role hand [list $hand_thermal $hand_flicker]
    dict set parts $role simulated [list $simulated_thermal $simulated_flicker]
    lappend simulated_parts $simulated_thermal $simulated_flicker
    set hand_power [expr {$hand_power + $hand_thermal ** 2 + $hand_flicker ** 2}]
    puts [join $notes \n]
    check ${role}_thermal_against_hand [within $hand_thermal $simulated_thermal $thermal_tolerance] [ratio_text $hand_thermal $simulated_thermal]
    check ${role}_flicker_against_hand [within $hand_flicker $simulated_flicker $flicker_tolerance] [ratio_text $hand_flicker $simulated_flicker]
}

step "comparing the OUT1 total with the hand sum"
if {[guarded reference_share_by_hand {
    set total [density_at $spectrum onoise_spectrum $frequency]
    set reference_total [density_at $spectrum onoise.[dict get $parts reference simulator] $frequency]
    set reference_share [expr {($reference_total / $total) ** 2}]
}]} {
    set by_hand [dict exists $parts reference hand]
    set share_text "[format %.3f $reference_share] of the power"
    if {$by_hand} {
        puts "note the reference carries [format %.2f [expr {100 * $reference_share}]] % of the OUT1 power, in the hand sum,\
            so the limit of $filtered_reference_limit on its share, which held while it was left to the simulator, no longer applies"
    }
    check reference_share_by_hand $by_hand "the reference has no hand figures and carries $share_text"
    if {!$by_hand} {
        check reference_share_below_limit [expr {$reference_share < $filtered_reference_limit}] "$share_text, limit $filtered_reference_limit"
    }
}
set summed [guarded {rest_share_below_limit total_against_hand} {
    if {[llength $stopped]} {
        fail_noise "no hand figures for [join $stopped {, }], so no hand sum"
    }
    set total [density_at $spectrum onoise_spectrum $frequency]
    set share [rest_share $total $simulated_parts]
    set hand_total [expr {sqrt($hand_power + $share * $total ** 2)}]
}]
if {$summed} {
    puts "note the generators outside the hand figures carry [format %.4f [expr {100 * $share}]] % of the OUT1 power"
    check rest_share_below_limit [expr {$share >= 0 && $share < $rest_limit}] "[format %.4f $share] of the power, limit $rest_limit"
    puts "note OUT1 total [ratio_text $hand_total $total]"
    check total_against_hand [within $hand_total $total $total_tolerance] [ratio_text $hand_total $total]
}

# Each planted figure is a deliberately wrong copy of a hand figure, and the figures checked above stay as they are.
step "checking that planted errors in the hand figures fall outside the tolerances"
set planted_names {planted_gm_doubled_caught planted_sink_gm_caught planted_exponent_doubled_caught planted_frequency_doubled_caught}
if {[guarded $planted_names {
    if {![dict exists $parts follower hand] || ![dict exists $parts sink point]} {
        fail_noise "no hand figures for the follower or no operating point for the sink, so nothing to plant"
    }
    set follower [dict get $parts follower]
    set transfer [dict get $transfers follower]
    lassign [dict get $follower simulated] simulated_thermal simulated_flicker
    set gamma [dict get $follower thermal gamma]
    set conductance [dict get $follower thermal conductance]
    set doubled [expr {sqrt(4 * $boltzmann * $kelvin * $gamma * 2 * $conductance) * $transfer}]
    set swapped [expr {sqrt(4 * $boltzmann * $kelvin * $gamma * [dict get $parts sink point gm]) * $transfer}]
    set card [dict get $follower card]
    set steeper [expr {sqrt([dict get [flicker_current [dict get $follower point] $card $frequency [expr {2 * [dict get $card ef]}]] density]) * $transfer}]
    set shifted [expr {sqrt([dict get [flicker_current [dict get $follower point] $card [expr {2 * $frequency}]] density]) * $transfer}]
}]} {
    puts "note follower thermal with gm doubled: [ratio_text $doubled $simulated_thermal]"
    check planted_gm_doubled_caught [expr {![within $doubled $simulated_thermal $thermal_tolerance]}] [ratio_text $doubled $simulated_thermal]
    # Expect the swap to be caught, because the sink carries the follower's current at a sixteenth of
    # its W/L and so sits in strong inversion, with a gm well below the follower's.
    puts "note follower thermal with the sink's gm [format %.4g [dict get $parts sink point gm]] S against its own\
        [format %.4g [dict get $follower point gm]] S at [format %.4g [dict get $follower point id]] A: [ratio_text $swapped $simulated_thermal]"
    check planted_sink_gm_caught [expr {![within $swapped $simulated_thermal $thermal_tolerance]}] [ratio_text $swapped $simulated_thermal]
    puts "note follower flicker with the exponent ef doubled: [ratio_text $steeper $simulated_flicker]"
    check planted_exponent_doubled_caught [expr {![within $steeper $simulated_flicker $flicker_tolerance]}] [ratio_text $steeper $simulated_flicker]
    puts "note follower flicker taken at twice f0: [ratio_text $shifted $simulated_flicker]"
    check planted_frequency_doubled_caught [expr {![within $shifted $simulated_flicker $flicker_tolerance]}] [ratio_text $shifted $simulated_flicker]
}
if {[guarded planted_exponent_doubled_caught_in_total {
    if {!$summed} {
        fail_noise "no hand sum to plant in"
    }
    set steeper_power [expr {$share * $total ** 2}]
    foreach role $hand_roles {
        set card [dict get $parts $role card]
        set flicker [flicker_current [dict get $parts $role point] $card $frequency [expr {2 * [dict get $card ef]}]]
        set steeper_power [expr {$steeper_power + ([dict get $flicker density] + [dict get $parts $role thermal density]) * [dict get $transfers $role] ** 2}]
    }
    set steeper_total [expr {sqrt($steeper_power)}]
}]} {
    puts "note OUT1 total with every exponent doubled: [ratio_text $steeper_total $total]"
    check planted_exponent_doubled_caught_in_total [expr {![within $steeper_total $total $total_tolerance]}] [ratio_text $steeper_total $total]
}

if {!$direct && [guarded {planted_one_segment_caught planted_own_resistance_left_out_caught} {
    if {![dict exists $transfers corner]} {
        fail_noise "no hand filter to plant in"
    }
    set capacitance [dict get $response capacitance]
    set simulated_corner [dict get $response corner]
    set one_segment [lindex [low_pass $frequency [expr {[dict get $transfers segment] + [dict get $transfers own]}] $capacitance] 0]
    set without_own [lindex [low_pass $frequency [expr {[dict get $transfers resistance] - [dict get $transfers own]}] $capacitance] 0]
}]} {
    foreach {name planted text} [list planted_one_segment_caught $one_segment "one segment" \
            planted_own_resistance_left_out_caught $without_own "SREF's own resistance left out"] {
        set corner_text [format "hand %.5g, AC %.5g Hz, ratio %.3f" $planted $simulated_corner [expr {$planted / $simulated_corner}]]
        puts "note filter corner with $text: $corner_text"
        check $name [expr {![within $planted $simulated_corner $corner_tolerance]}] $corner_text
    }
}

step "refusing missing and garbled inputs"
check_refused noise_deck_refuses_missing_netlist {noise_deck nokit/pixel.spice $bias_cells $bench} "noise hand: no nokit/pixel.spice*"
check_refused noise_deck_refuses_missing_bench {noise_deck $cells $bias_cells nokit/params.spice} "noise hand: no nokit/params.spice*"
check_refused device_refuses_unknown_path {device_of $cell_list $instances xdut.xnothing} "noise hand: no device xnothing*"
set failing [file join $folder failing]
file mkdir $failing
set failing_deck [string map [list "$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" "$env(PDK_ROOT)/nokit/sky130.lib.spice"] $deck]
check_refused noise_run_refuses_failing_deck {run_noise $failing $failing_deck} "noise hand: ngspice *"
set unknown_deck [regsub -line {^(xbias .*) column_bias$} $deck {\1 nokit_bias}]
check noise_run_unknown_cell_deck_edited [expr {$unknown_deck ne $deck}] "the xbias line was not found in the deck"
check_refused noise_run_refuses_unknown_cell {run_noise $failing $unknown_deck} "noise hand: ngspice *"
check_refused operating_point_refuses_missing_value {operating_point "" [dict get $parts follower simulator]} "noise hand: *"
check_refused model_bin_refuses_missing_block {model_bin "" follower} "noise hand: *"
check_refused card_refuses_unknown_bin {card_number $kit_models sky130_fd_pr__nfet_01v8 {lmin 1 lmax 2 wmin 1 wmax 2} lintnoi} "noise hand: *"
check_refused density_refuses_frequency_off_the_sweep {density_at $spectrum onoise_spectrum 1.5e3} "noise hand: the sweep has no point*"
check_refused density_refuses_missing_generator {density_at $spectrum onoise.nokit.id $frequency} "noise hand: *"
set text ""
guarded {spectrum_refuses_garbled spectrum_refuses_truncated} {
    set text [read_text [file join $folder spectrum.raw]]
}
foreach {name edit} [expr {$text eq "" ? {} : {garbled {1 garbled} truncated {2 ""}}}] {
    lassign $edit mode replacement
    set lines [split [string trimright $text \n] \n]
    if {$mode == 1} {
        lset lines end "\t$replacement"
    } else {
        set lines [lrange $lines 0 end-1]
    }
    set path [file join $folder $name.raw]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    check_refused spectrum_refuses_$name {readout::read_raw $path} "measure: *"
}
check_refused spectrum_refuses_missing_file {readout::read_raw [file join $folder nokit.raw]} "measure: *no such readable file"
check_refused kit_elements_refuses_unknown_model {kit_elements $kit_capacitors nokit_cap c} "noise hand: *no .subckt nokit_cap*"
set filter_names {filter_refuses_missing_capacitor filter_refuses_branched_string filter_refuses_unlike_segments
    filter_response_refuses_missing_block filter_response_refuses_garbled}
if {!$direct && [guarded $filter_names {
    if {[dict size $filter] == 0} {
        fail_noise "no filter to edit"
    }
    set cell [dict get $filter cell]
    set lines [dict get $cell_list $cell lines]
    set stripped $cell_list
    dict set stripped $cell lines [lsearch -all -inline -not -index 0 $lines [lindex [dict get $filter capacitors] 0]]
    set first [lsearch -inline -index 0 $lines [lindex [dict get $filter segments] 0]]
    set local_from [lindex [split [dict get $filter from] .] end]
    set inner [expr {[lindex $first 1] eq $local_from ? [lindex $first 2] : [lindex $first 1]}]
    set branched $cell_list
    dict set branched $cell lines [linsert $lines end [list xbranch $inner [lindex $first 3] [lindex $first 3] {*}[lrange $first 4 end]]]
    set unlike_lines {}
    foreach words $lines {
        if {[lindex $words 0] eq [lindex $first 0]} {
            set words [lmap word $words {expr {[string match l=* $word] ? "l=[expr {2 * [string range $word 2 end]}]" : $word}}]
        }
        lappend unlike_lines $words
    }
    set unlike_cells $cell_list
    dict set unlike_cells $cell lines $unlike_lines
    if {$unlike_lines eq $lines} {
        fail_noise "the first segment [lindex $first 0] has no length to change"
    }
    set garbled_output [regsub -line {^filter_corner = (\S+)$} $output {filter_corner = \1x}]
    if {$garbled_output eq $output} {
        fail_noise "the printout has no filter_corner line to garble"
    }
}]} {
    set sides [list [dict get $parts reference] [dict get $parts sink]]
    check_refused filter_refuses_missing_capacitor {gate_filter $stripped $instances {*}$sides} "noise hand: *no capacitor*"
    check_refused filter_refuses_branched_string {gate_filter $branched $instances {*}$sides} "noise hand: *runs of resistors*"
    check_refused filter_refuses_unlike_segments {gate_filter $unlike_cells $instances {*}$sides} "noise hand: *segments from*differ*"
    check_refused filter_response_refuses_missing_block {filter_response "" $filter} "noise hand: *"
    check_refused filter_response_refuses_garbled {filter_response $garbled_output $filter} "noise hand: *no number for filter_corner*"
}

step "checking the floor on the flicker figure's length modulation"
if {[guarded {flicker_negative_field_gives_no_shortening flicker_field_below_edge_shortens flicker_field_above_edge_gives_no_shortening} {
    set point [dict get $parts follower point]
    set card [dict get $parts follower card]
    set mobility [lindex [channel_terms $point] 0]
    set characteristic_length [expr {sqrt(3 * [dict get $card xj] * [dict get $card toxe])}]
    set edge [expr {(([dict get $point vds] - [dict get $point vdseff]) / $characteristic_length + [dict get $card em]) * $mobility / 2}]
    set cases {}
    foreach velocity [list [expr {-[dict get $card vsattemp]}] [expr {$edge * (1 - 1e-4)}] [expr {$edge * (1 + 1e-4)}]] {
        dict set card vsattemp $velocity
        lappend cases [flicker_current $point $card $frequency]
    }
}]} {
    foreach name {flicker_negative_field_gives_no_shortening flicker_field_below_edge_shortens flicker_field_above_edge_gives_no_shortening} \
            flicker $cases expected {0 1 0} {
        set density [dict get $flicker density]
        set shortening [dict get $flicker shortening]
        check $name [expr {($expected ? $shortening > 0 : $shortening == 0) && $density > 0 && $density < 1}] \
            "clm $shortening m, density $density A2/Hz"
    }
}

step "checking the tolerance and share limits just past each edge"
foreach {kind tolerance} [list thermal $thermal_tolerance flicker $flicker_tolerance filter $filter_tolerance corner $corner_tolerance] {
    foreach {name step expected} {above_inside -1e-4 1 above_outside 1e-4 0 below_inside -1e-4 1 below_outside 1e-4 0} {
        set offset [expr {$tolerance + $step}]
        set hand [expr {[string match above* $name] ? 1e-7 * (1 + $offset) : 1e-7 * (1 - $offset)}]
        check within_${kind}_$name [expr {[within $hand 1e-7 $tolerance] == $expected}]  "within $hand 1e-7 $tolerance gave [within $hand 1e-7 $tolerance]"
    }
}
check_refused within_refuses_zero {within 1e-7 0.0 $flicker_tolerance} "noise hand: *"
check_refused within_refuses_garbled {within 1e-7 1e-7x $flicker_tolerance} "noise hand: *"
set edge [expr {sqrt(1 - $rest_limit)}]
foreach {name part expected} [list inside [expr {$edge * 1.0001}] 1 outside [expr {$edge * 0.9999}] 0] {
    set edge_share [rest_share 1.0 [list $part]]
    check rest_share_$name [expr {($edge_share < $rest_limit) == $expected}] "share $edge_share against $rest_limit"
}
check_refused rest_share_refuses_zero_total {rest_share 0 {1e-9}} "noise hand: *"

puts "note the test ran in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
