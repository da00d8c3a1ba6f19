# Transfer table and plot

namespace eval transfer {
    variable columns {pixel frame photocurrent_a output tripped reset_level_v pd_drop_v pd_drop_hand_v
        trip_time_s trip_time_hand_s out1_cds_v out2_v readback_a readback_error_pct}
    variable measured {reset_level_v pd_drop_v pd_drop_hand_v trip_time_s trip_time_hand_s
        out1_cds_v out2_v readback_a readback_error_pct}

    # Photocurrent axis, decades of A
    variable lowest_decade -16
    variable highest_decade -9

    # Plot geometry, px
    variable width 800
    variable decade_width 42
    variable plot_top 36
    variable plot_height 300
    variable panels {
        out1_cds_v {70 "(a) OUT1 after CDS" "OUT1 after CDS (V)"}
        out2_v {470 "(b) OUT2" "OUT2 (V)"}
    }
    variable caption_characters 112

    variable colours {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b #e377c2 #7f7f7f #bcbd22 #17becf}
    variable shapes {circle square triangle diamond}
    variable usage "usage: tclsh doc/transfer_plot.tcl OUTPUT_BASENAME LABEL=FOLDER \[LABEL=FOLDER ...\]"
}

proc transfer::fail {reason} {
    return -code error -errorcode TRANSFER $reason
}

proc transfer::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

# Runs of the command line as a list of label and folder pairs
proc transfer::arguments {arguments} {
    variable usage
    variable colours
    if {[llength $arguments] == 0} {
        fail "no arguments\n$usage"
    }
    set base [lindex $arguments 0]
    if {[string first = $base] >= 0} {
        fail "the first argument '$base' is LABEL=FOLDER, where the output basename belongs\n$usage"
    }
    if {![file isdirectory [file dirname $base]]} {
        fail "no folder [file dirname $base] for the output basename '$base'"
    }
    if {[llength $arguments] == 1} {
        fail "no LABEL=FOLDER after the output basename\n$usage"
    }
    if {[llength $arguments] - 1 > [llength $colours]} {
        fail "[expr {[llength $arguments] - 1}] runs, more than the [llength $colours] colours of the plot"
    }
    set runs {}
    set labels {}
    set position 1
    foreach argument [lrange $arguments 1 end] {
        incr position
        if {![regexp {^([^=]*)=(.*)$} $argument -> label folder]
                || [string trim $label] eq "" || [string trim $folder] eq ""} {
            fail "argument $position '$argument' is not LABEL=FOLDER\n$usage"
        }
        set label [string trim $label]
        if {$label in $labels} {
            fail "argument $position names the label '$label' a second time"
        }
        lappend labels $label
        lappend runs $label $folder
    }
    return [list $base $runs]
}

# Points of a folder's transfer.txt, each a dict of its columns and its line
proc transfer::read_table {folder} {
    variable columns
    variable measured
    if {![file isdirectory $folder]} {
        fail "$folder: no such folder"
    }
    set path [file join $folder transfer.txt]
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: no such readable file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # Find the header
    set number 0
    set header {}
    foreach line $lines {
        incr number
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {[llength $header] == 0} {
        fail "$path: no header line"
    }
    set header_line $number
    foreach name [lsort -unique $header] {
        if {[llength [lsearch -all -exact $header $name]] > 1} {
            fail "$path line $header_line: the header names column $name twice"
        }
    }
    set missing {}
    foreach name $columns {
        if {$name ni $header} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        fail "$path line $header_line: the header lacks column[expr {[llength $missing] > 1 ? "s" : ""}] [join $missing {, }]"
    }

    # Read the rows
    set points {}
    set seen [dict create]
    foreach line [lrange $lines $header_line end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set where "$path line $number"
        if {[llength $fields] != [llength $header]} {
            fail "$where: [llength $fields] fields where the header names [llength $header]"
        }
        set point [dict create line $number]
        foreach name $header field $fields {
            dict set point $name $field
        }
        dict with point {
            if {$pixel ni {00 01 10 11}} {
                fail "$where: pixel '$pixel' is not 00, 01, 10 or 11"
            }
            if {$frame ni {0 1 2 3 4}} {
                fail "$where: frame '$frame' is not 0, 1, 2, 3 or 4"
            }
            if {![is_number $photocurrent_a]} {
                fail "$where: photocurrent_a is '$photocurrent_a', not a number"
            }
            if {$photocurrent_a < 0} {
                fail "$where: photocurrent_a is '$photocurrent_a', below zero"
            }
            if {$output ni {out1 out2 saturated drooped}} {
                fail "$where: output '$output' is not out1, out2, saturated or drooped"
            }
            if {$tripped ni {0 1}} {
                fail "$where: tripped '$tripped' is not 0 or 1"
            }
        }
        foreach name $measured {
            set field [dict get $point $name]
            if {$field ne "-" && ![is_number $field]} {
                fail "$where: $name is '$field', neither a number nor '-'"
            }
        }
        set key "[dict get $point pixel] [dict get $point frame]"
        if {[dict exists $seen $key]} {
            fail "$where: pixel [dict get $point pixel] frame [dict get $point frame] is also on line [dict get $seen $key]"
        }
        dict set seen $key $number
        lappend points $point
    }
    if {[llength $points] == 0} {
        fail "$path: a header on line $header_line and no row"
    }
    return [sort_points $points]
}

# Points in order of photocurrent, then pixel and frame, because lsort keeps the order of equal keys
proc transfer::sort_points {points} {
    set keyed [lmap point $points {
        list [expr {double([dict get $point photocurrent_a])}] [dict get $point pixel] [dict get $point frame] $point
    }]
    set keyed [lsort -integer -index 2 $keyed]
    set keyed [lsort -ascii -index 1 $keyed]
    set keyed [lsort -real -index 0 $keyed]
    return [lmap entry $keyed {lindex $entry 3}]
}

# A value to a number of significant digits, trailing zeros kept
proc transfer::significant {value {digits 4}} {
    if {$value == 0} {
        return 0
    }
    set text [format %.*e [expr {$digits - 1}] $value]
    regexp {^(-?)([0-9])\.?([0-9]*)e([-+][0-9]+)$} $text -> sign first rest exponent
    scan $exponent %d exponent
    set mantissa $first$rest
    if {$exponent >= $digits - 1} {
        return $sign$mantissa[string repeat 0 [expr {$exponent - $digits + 1}]]
    }
    if {$exponent >= 0} {
        return "$sign[string range $mantissa 0 $exponent].[string range $mantissa $exponent+1 end]"
    }
    return "${sign}0.[string repeat 0 [expr {-$exponent - 1}]]$mantissa"
}

# A value with the SI prefix of its thousands, among the prefixes given as exponent and prefix pairs
proc transfer::quantity {value unit prefixes} {
    if {$value eq "-"} {
        return "\u2013"
    }
    if {$value == 0} {
        return "0 $unit"
    }
    regexp {e([-+][0-9]+)$} [format %.3e $value] -> exponent
    scan $exponent %d exponent
    set thousands [expr {3 * int(floor($exponent / 3.0))}]
    lassign $prefixes power prefix
    foreach {candidate name} $prefixes {
        if {$candidate <= $thousands} {
            set power $candidate
            set prefix $name
        }
    }
    return "[significant [expr {$value / pow(10, $power)}]] $prefix$unit"
}

proc transfer::current {value} {
    return [quantity $value A {-15 f -12 p -9 n -6 \u00b5 -3 m 0 ""}]
}

proc transfer::voltage {value} {
    return [quantity $value V {-6 \u00b5 -3 m 0 ""}]
}

proc transfer::duration {value} {
    return [quantity $value s {-9 n -6 \u00b5 -3 m 0 ""}]
}

proc transfer::ratio {value hand} {
    if {$value eq "-" || $hand eq "-" || $hand == 0} {
        return "\u2013"
    }
    return [significant [expr {double($value) / $hand}]]
}

proc transfer::percent {value} {
    if {$value eq "-"} {
        return "\u2013"
    }
    set decimals [expr {abs($value) < 9.995 ? 2 : abs($value) < 99.95 ? 1 : 0}]
    return "[format %.*f $decimals $value] %"
}

proc transfer::photocurrent {value} {
    if {$value == 0} {
        return "0 (dark)"
    }
    return [current $value]
}

proc transfer::rst_text {text} {
    return [regsub -all {([\\*`_|])} $text {\\\1}]
}

# List tables of every run, sorted by photocurrent
proc transfer::table_text {runs tables} {
    set text ".. Generated by doc/transfer_plot.tcl from the transfer.txt of these folders. Do not edit.\n"
    foreach {label folder} $runs {
        append text "   [rst_text $label] from $folder\n"
    }
    set headings {Pixel Frame Photocurrent Output Tripped "Reset level" "PD drop" "Hand PD drop" "PD drop ratio"
        "Trip time" "Hand trip time" "Trip time ratio" "OUT1 after CDS" OUT2 Read-back "Read-back error"}
    foreach {label folder} $runs {
        append text "\n.. list-table:: Transfer points of [rst_text $label], from [rst_text [file join $folder transfer.txt]]\n"
        append text "   :header-rows: 1\n\n"
        append text "   * - [join $headings "\n     - "]\n"
        foreach point [dict get $tables $label] {
            dict with point {
                set cells [list $pixel $frame [photocurrent $photocurrent_a] \
                    [dict get {out1 OUT1 out2 OUT2 saturated saturated drooped drooped} $output] \
                    [expr {$tripped ? "yes" : "no"}] [voltage $reset_level_v] [voltage $pd_drop_v] \
                    [voltage $pd_drop_hand_v] [ratio $pd_drop_v $pd_drop_hand_v] [duration $trip_time_s] \
                    [duration $trip_time_hand_s] [ratio $trip_time_s $trip_time_hand_s] \
                    [voltage $out1_cds_v] [voltage $out2_v] [current $readback_a] [percent $readback_error_pct]]
            }
            append text "   * - [join $cells "\n     - "]\n"
        }
    }
    return $text
}

proc transfer::xml_text {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc transfer::coordinate {value} {
    return [format %.2f $value]
}

# Horizontal position of a photocurrent in a panel
proc transfer::axis_x {left current} {
    variable lowest_decade
    variable decade_width
    return [expr {$left + (log10($current) - $lowest_decade) * $decade_width}]
}

# Round step, lowest and highest tick of a linear axis over values
proc transfer::linear_axis {values} {
    if {[llength $values] == 0} {
        return {0.2 0 1}
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 1e-9} {
        set margin [expr {max(abs($high) * 0.05, 0.01)}]
        set low [expr {$low - $margin}]
        set high [expr {$high + $margin}]
    }
    set raw [expr {($high - $low) / 5.0}]
    set power [expr {pow(10, floor(log10($raw)))}]
    set step [expr {$power * 10}]
    foreach factor {1 2 5} {
        if {$raw <= $factor * $power * (1 + 1e-9)} {
            set step [expr {$factor * $power}]
            break
        }
    }
    set first [expr {int(floor($low / $step + 1e-9))}]
    set last [expr {int(ceil($high / $step - 1e-9))}]
    return [list $step $first $last]
}

proc transfer::marker {shape x y colour title} {
    set x [expr {double($x)}]
    set y [expr {double($y)}]
    set style "fill=\"$colour\" stroke=\"$colour\""
    switch $shape {
        circle {
            set element "<circle cx=\"[coordinate $x]\" cy=\"[coordinate $y]\" r=\"3.5\" $style>"
            set end </circle>
        }
        square {
            set element "<rect x=\"[coordinate [expr {$x - 3.2}]]\" y=\"[coordinate [expr {$y - 3.2}]]\" width=\"6.4\" height=\"6.4\" $style>"
            set end </rect>
        }
        triangle {
            set corners [list [expr {$x - 4}] [expr {$y + 3.5}] [expr {$x + 4}] [expr {$y + 3.5}] $x [expr {$y - 4}]]
            set element "<polygon points=\"[join [lmap {a b} $corners {string cat [coordinate $a] , [coordinate $b]}]]\" $style>"
            set end </polygon>
        }
        diamond {
            set corners [list [expr {$x - 4.5}] $y $x [expr {$y - 4.5}] [expr {$x + 4.5}] $y $x [expr {$y + 4.5}]]
            set element "<polygon points=\"[join [lmap {a b} $corners {string cat [coordinate $a] , [coordinate $b]}]]\" $style>"
            set end </polygon>
        }
    }
    return "$element<title>[xml_text $title]</title>$end"
}

# Lines of at most a number of characters, broken between words
proc transfer::wrap {text characters} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $characters} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return $lines
}

proc transfer::point_name {label point} {
    return "$label pixel [dict get $point pixel] frame [dict get $point frame]"
}

proc transfer::point_values {point} {
    set out1 [unbroken [voltage [dict get $point out1_cds_v]]]
    set out2 [unbroken [voltage [dict get $point out2_v]]]
    return "OUT1 after CDS $out1, OUT2 $out2"
}

# A quantity whose number and unit stay on one caption line
proc transfer::unbroken {text} {
    return [string map [list " " \u00a0] $text]
}

# Plot of both outputs against photocurrent, every run a polyline with markers
proc transfer::plot_text {runs tables} {
    variable width
    variable panels
    variable plot_top
    variable plot_height
    variable decade_width
    variable lowest_decade
    variable highest_decade
    variable colours
    variable shapes
    variable caption_characters
    set low [expr {pow(10, $lowest_decade)}]
    set high [expr {pow(10, $highest_decade)}]
    set plot_width [expr {($highest_decade - $lowest_decade) * $decade_width}]
    set plot_bottom [expr {$plot_top + $plot_height}]

    # Sort the points into plotted, dark and off the axis
    set plotted [dict create]
    set captions {}
    foreach {label folder} $runs {
        dict set plotted $label {}
        foreach point [dict get $tables $label] {
            set current [dict get $point photocurrent_a]
            if {$current == 0} {
                lappend captions "Dark, not on the log axis: [point_name $label $point], [point_values $point]."
            } elseif {$current < $low || $current > $high} {
                lappend captions "Beyond the axis, left out: [point_name $label $point] at [unbroken [current $current]], [point_values $point]."
            } else {
                dict lappend plotted $label $point
            }
        }
    }

    # Lay out the legend
    set legend_top [expr {$plot_bottom + 60}]
    set legend {}
    set x 70
    set y $legend_top
    foreach {label folder} $runs {
        set entry_width [expr {44 + 7 * [string length $label]}]
        if {$x > 70 && $x + $entry_width > $width - 10} {
            set x 70
            incr y 20
        }
        lappend legend $label $x $y
        incr x $entry_width
    }
    set caption_top [expr {$y + 28}]
    set caption_lines {}
    foreach caption $captions {
        lappend caption_lines {*}[wrap $caption $caption_characters]
    }
    set height [expr {$caption_top + 16 * [llength $caption_lines] + 8}]

    set svg "<?xml version=\"1.0\" encoding=\"UTF-8\"?>\n"
    append svg "<!-- Generated by doc/transfer_plot.tcl from the transfer.txt of these folders. Do not edit.\n"
    foreach {label folder} $runs {
        append svg "     [string map {-- "- -"} [xml_text "$label from $folder"]]\n"
    }
    append svg "-->\n"
    append svg "<svg xmlns=\"http://www.w3.org/2000/svg\" version=\"1.1\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\">\n"
    append svg "<title>Pixel outputs against photocurrent</title>\n"
    append svg "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>\n"
    append svg "<g font-family=\"sans-serif\" font-size=\"12\" fill=\"black\">\n"

    foreach {column panel} $panels {
        lassign $panel left title axis_title
        set right [expr {$left + $plot_width}]
        set name [lindex [split $column _] 0]
        append svg "<g id=\"panel_$name\">\n"
        append svg "<text x=\"[expr {$left + $plot_width / 2}]\" y=\"[expr {$plot_top - 14}]\" text-anchor=\"middle\" font-size=\"13\" font-weight=\"bold\">[xml_text $title]</text>\n"

        # Draw the photocurrent grid
        for {set decade $lowest_decade} {$decade <= $highest_decade} {incr decade} {
            set x [coordinate [axis_x $left [expr {pow(10, $decade)}]]]
            append svg "<line x1=\"$x\" y1=\"$plot_top\" x2=\"$x\" y2=\"$plot_bottom\" stroke=\"#c8c8c8\" stroke-width=\"1\"/>\n"
            append svg "<line x1=\"$x\" y1=\"$plot_bottom\" x2=\"$x\" y2=\"[expr {$plot_bottom + 6}]\" stroke=\"black\" stroke-width=\"1\"/>\n"
            set names {-16 0.1f -15 1f -14 10f -13 100f -12 1p -11 10p -10 100p -9 1n -8 10n -7 100n -6 1\u00b5}
            append svg "<text x=\"$x\" y=\"[expr {$plot_bottom + 20}]\" text-anchor=\"middle\">[dict get $names $decade]</text>\n"
            if {$decade < $highest_decade} {
                foreach factor {2 3 4 5 6 7 8 9} {
                    set minor [coordinate [axis_x $left [expr {$factor * pow(10, $decade)}]]]
                    append svg "<line x1=\"$minor\" y1=\"$plot_bottom\" x2=\"$minor\" y2=\"[expr {$plot_bottom + 3}]\" stroke=\"black\" stroke-width=\"1\"/>\n"
                }
            }
        }
        append svg "<text x=\"[expr {$left + $plot_width / 2}]\" y=\"[expr {$plot_bottom + 40}]\" text-anchor=\"middle\">Photocurrent (A)</text>\n"

        # Draw the voltage grid
        set values {}
        foreach {label folder} $runs {
            foreach point [dict get $plotted $label] {
                if {[dict get $point $column] ne "-"} {
                    lappend values [dict get $point $column]
                }
            }
        }
        lassign [linear_axis $values] step first last
        set bottom_value [expr {$first * $step}]
        set span [expr {($last - $first) * $step}]
        set decimals [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
        for {set tick $first} {$tick <= $last} {incr tick} {
            set y [coordinate [expr {$plot_bottom - ($tick - $first) * $plot_height / double($last - $first)}]]
            set tick_label [format %.*f $decimals [expr {$tick * $step}]]
            if {[regexp {^-0\.?0*$} $tick_label]} {
                set tick_label [string range $tick_label 1 end]
            }
            append svg "<line x1=\"$left\" y1=\"$y\" x2=\"$right\" y2=\"$y\" stroke=\"#c8c8c8\" stroke-width=\"1\"/>\n"
            append svg "<line x1=\"[expr {$left - 6}]\" y1=\"$y\" x2=\"$left\" y2=\"$y\" stroke=\"black\" stroke-width=\"1\"/>\n"
            append svg "<text x=\"[expr {$left - 9}]\" y=\"[coordinate [expr {$y + 4}]]\" text-anchor=\"end\">$tick_label</text>\n"
        }
        set middle [expr {$plot_top + $plot_height / 2}]
        append svg "<text x=\"[expr {$left - 50}]\" y=\"$middle\" text-anchor=\"middle\" transform=\"rotate(-90 [expr {$left - 50}] $middle)\">[xml_text $axis_title]</text>\n"
        append svg "<rect x=\"$left\" y=\"$plot_top\" width=\"$plot_width\" height=\"$plot_height\" fill=\"none\" stroke=\"black\" stroke-width=\"1\"/>\n"
        if {[llength $values] == 0} {
            append svg "<text x=\"[expr {$left + $plot_width / 2}]\" y=\"$middle\" text-anchor=\"middle\">No point to plot</text>\n"
        }

        # Draw every run
        set index 0
        foreach {label folder} $runs {
            set colour [lindex $colours $index]
            set shape [lindex $shapes [expr {$index % [llength $shapes]}]]
            incr index
            set corners {}
            set markers ""
            foreach point [dict get $plotted $label] {
                set value [dict get $point $column]
                if {$value eq "-"} {
                    continue
                }
                set x [axis_x $left [dict get $point photocurrent_a]]
                set y [expr {$plot_bottom - ($value - $bottom_value) * $plot_height / $span}]
                lappend corners "[coordinate $x],[coordinate $y]"
                set title "[point_name $label $point], [current [dict get $point photocurrent_a]], [voltage $value]"
                append markers "[marker $shape $x $y $colour $title]\n"
            }
            append svg "<g id=\"${name}_run$index\">\n"
            if {[llength $corners] > 1} {
                append svg "<polyline points=\"[join $corners]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"/>\n"
            }
            append svg $markers
            append svg "</g>\n"
        }
        append svg "</g>\n"
    }

    # Draw the legend and caption
    set index 0
    foreach {label x y} $legend {
        set colour [lindex $colours $index]
        set shape [lindex $shapes [expr {$index % [llength $shapes]}]]
        incr index
        append svg "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$x + 26}]\" y2=\"$y\" stroke=\"$colour\" stroke-width=\"1.5\"/>\n"
        append svg "[marker $shape [expr {$x + 13}] $y $colour $label]\n"
        append svg "<text x=\"[expr {$x + 32}]\" y=\"[expr {$y + 4}]\">[xml_text $label]</text>\n"
    }
    set y $caption_top
    foreach line $caption_lines {
        append svg "<text x=\"20\" y=\"$y\">[xml_text $line]</text>\n"
        incr y 16
    }
    append svg "</g>\n</svg>\n"
    return $svg
}

proc transfer::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc transfer::main {arguments} {
    lassign [arguments $arguments] base runs

    # Read every run
    set tables [dict create]
    foreach {label folder} $runs {
        dict set tables $label [read_table $folder]
    }

    # Build both files, then write them
    set svg [plot_text $runs $tables]
    set rst [table_text $runs $tables]
    set written {}
    if {[catch {
        foreach {extension text} [list svg $svg rst $rst] {
            write_text $base.$extension.part $text
            lappend written $base.$extension.part
        }
        foreach extension {svg rst} {
            file rename -force $base.$extension.part $base.$extension
        }
    } message]} {
        foreach path $written {
            file delete $path
        }
        fail "writing $base: $message"
    }
    puts "wrote $base.svg and $base.rst from [expr {[llength $runs] / 2}] runs"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {transfer::main $argv} message options]} {
        if {[dict get $options -errorcode] eq "TRANSFER"} {
            puts stderr "transfer_plot: $message"
        } else {
            puts stderr "transfer_plot: [dict get $options -errorinfo]"
        }
        exit 1
    }
}
