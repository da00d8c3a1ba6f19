# Common-centroid pairs

# Draw a differential pair in two complementary rows, or ABBA in one row
proc prim::pair {args} {
    variable rings
    set options [options pair {
        name required device nfet_01v8 w required l required fingers 4 pattern AB/BA
        ring 0.17 folder build/layout
    } $args]
    dict with options {}
    set cell [cell_name $name]

    # check parameters
    set kind [device $cell $device]
    set width [at_least $cell W $w [dict get $kind min_w]]
    set length [at_least $cell L $l [dict get $kind min_l]]
    # The second row holds B where the first holds A, so both halves see the same diffusion ends and positions.
    switch -- $pattern {
        AB/BA {set row_patterns {AB BA}}
        ABBA/BAAB {set row_patterns {ABBA BAAB}}
        ABBA {set row_patterns {ABBA}}
        default {refuse $cell "pattern '$pattern' is not AB/BA, ABBA/BAAB or ABBA"}
    }
    set finger_count [whole $cell "fingers per side" $fingers 4]
    set group [expr {[string length [lindex $row_patterns 0]] * [llength $row_patterns]}]
    if {$finger_count % $group} {
        refuse $cell "fingers per side $fingers is no multiple of $group, which pattern $pattern needs\
            with two fingers for each letter"
    }
    set ring_width [ring_width $cell $ring]
    set folder [output_folder $cell $folder]

    # spell each row as one letter for each two-finger unit
    set repeats [expr {$finger_count / $group}]
    set rows {}
    foreach row_pattern $row_patterns {
        lappend rows [split [string repeat $row_pattern $repeats] ""]
    }

    # place gates and contact columns along the row
    set end 62
    set middle 66
    set pitch [expr {$length + $middle}]
    set unit_count [llength [lindex $rows 0]]
    set gate_count [expr {2 * $unit_count + 2}]
    set row_end [expr {2 * $end + $gate_count * $length + ($gate_count - 1) * $middle}]
    set columns {}
    for {set region 0} {$region <= $gate_count} {incr region} {
        if {$region == 0} {
            lappend columns 12
        } else {
            lappend columns [expr {$end + ($region - 1) * $pitch + $length + 16}]
        }
    }
    set drain_columns {}
    set source_columns {}
    for {set region 1} {$region < $gate_count} {incr region} {
        if {$region % 2} {
            lappend source_columns [lindex $columns $region]
        } else {
            lappend drain_columns [lindex $columns $region]
        }
    }

    # stack the tracks of one row in its own frame
    set track_height 46
    set inner_gate -176
    set outer_gate -250
    set inner_drain [expr {$width + 38}]
    set outer_drain [expr {$width + 112}]
    set source_track -324
    set low_edge [expr {$source_track - 40}]
    set high_edge [expr {$outer_drain + $track_height + 40}]

    # Swap the inner and outer tracks in the second row, so that each half's tracks have the same neighbours.
    set frames [list {0 1}]
    set gate_tracks [list [dict create GA $inner_gate GB $outer_gate]]
    set drain_tracks [list [dict create DA $inner_drain DB $outer_drain]]
    if {[llength $rows] == 2} {
        lappend frames [list [expr {2 * $width + 344}] -1]
        lappend gate_tracks [dict create GA $outer_gate GB $inner_gate]
        lappend drain_tracks [dict create DA $outer_drain DB $inner_drain]
    }

    # keep one li riser for each net left of the rows when there are two
    set nets {GA GB DA DB S}
    set risers [dict create]
    set track_left [expr {[lindex $drain_columns 0] - 12}]
    set source_left [expr {[lindex $source_columns 0] - 12}]
    if {[llength $rows] == 2} {
        foreach net $nets position {0 1 2 3 4} {
            dict set risers $net [expr {-102 - $position * 68}]
        }
        set x1 [expr {[dict get $risers S] - 12 - 40}]
    } else {
        set x1 -68
    }
    set x2 [expr {$row_end + 68}]
    set y1 $low_edge
    if {[llength $rows] == 2} {
        set y2 [expr {2 * $width + 344 - $low_edge}]
    } else {
        set y2 $high_edge
    }

    start_cell $cell
    set diffusion [dict get $kind diffusion]
    set contact [dict get $kind contact]
    set ring_kind [dict get $kind ring]
    set rail [dict get $rings $ring_kind port]
    set track_right [expr {[lindex $drain_columns end] + 46}]
    set source_right [expr {[lindex $source_columns end] + 46}]

    set labels [dict create]
    foreach letters $rows frame $frames gate_track $gate_tracks drain_track $drain_tracks {
        lassign $frame base sense

        # paint diffusion and gates
        row_paint $frame $diffusion 0 0 $row_end $width
        for {set gate 0} {$gate < $gate_count} {incr gate} {
            set left [expr {$end + $gate * $pitch}]
            row_paint $frame poly $left -116 [expr {$left + $length}] [expr {$width + 26}]
            row_paint $frame [dict get $kind gate] $left 0 [expr {$left + $length}] $width
        }

        # tie end dummies to the rail through the outer columns
        set outer_left [lindex $columns 0]
        set outer_right [lindex $columns end]
        set last_gate [expr {$end + ($gate_count - 1) * $pitch}]
        row_paint $frame poly 2 -116 [expr {$end + $length}] -50
        row_paint $frame poly $last_gate -116 [expr {$outer_right + 44}] -50
        foreach left [list $outer_left $outer_right] {
            row_paint $frame $contact $left 12 [expr {$left + 34}] [expr {$width - 12}]
            row_paint $frame polycont $left -100 [expr {$left + 34}] -66
            row_paint $frame locali $left $low_edge [expr {$left + 34}] [expr {$width + 4}]
        }

        # join the two gates of each unit and run its gate strap down
        foreach letter $letters left $drain_columns unit [range $unit_count] {
            set first_gate [expr {$end + (2 * $unit + 1) * $pitch}]
            row_paint $frame poly $first_gate -116 [expr {$first_gate + $pitch + $length}] -50
            row_paint $frame polycont $left -100 [expr {$left + 34}] -66
            row_paint $frame locali $left -244 [expr {$left + 34}] -50
            set bottom [dict get $gate_track G$letter]
            row_paint $frame viali $left [expr {$bottom + 6}] [expr {$left + 34}] [expr {$bottom + 40}]

            # run the drain strap up across both drain tracks
            row_paint $frame $contact $left 12 [expr {$left + 34}] [expr {$width - 12}]
            row_paint $frame locali $left -4 [expr {$left + 34}] [expr {$width + 152}]
            set bottom [dict get $drain_track D$letter]
            row_paint $frame viali $left [expr {$bottom + 6}] [expr {$left + 34}] [expr {$bottom + 40}]
        }

        # run every source strap down to the source track
        foreach left $source_columns {
            row_paint $frame $contact $left 12 [expr {$left + 34}] [expr {$width - 12}]
            row_paint $frame locali $left [expr {$source_track + 6}] [expr {$left + 34}] [expr {$width + 4}]
            row_paint $frame viali $left [expr {$source_track + 6}] [expr {$left + 34}] [expr {$source_track + 40}]
        }

        # paint the tracks of this row
        foreach net {GA GB DA DB S} {
            switch $net {
                S {set bottom $source_track; set left $source_left; set right $source_right}
                GA - GB {set bottom [dict get $gate_track $net]; set left $track_left; set right $track_right}
                DA - DB {set bottom [dict get $drain_track $net]; set left $track_left; set right $track_right}
            }
            if {[dict exists $risers $net]} {
                set left [expr {[dict get $risers $net] - 12}]
                set via [dict get $risers $net]
                row_paint $frame viali $via [expr {$bottom + 6}] [expr {$via + 34}] [expr {$bottom + 40}]
            }
            row_paint $frame metal1 $left $bottom $right [expr {$bottom + $track_height}]
            if {$base == 0} {
                dict set labels $net [list $left $bottom $right [expr {$bottom + $track_height}]]
            }
        }
    }

    # join the two rows through the risers
    if {[llength $rows] == 2} {
        set top_frame [lindex $frames 1]
        foreach net $nets {
            set heights {}
            foreach gate_track $gate_tracks drain_track $drain_tracks {
                switch $net {
                    S {lappend heights $source_track}
                    GA - GB {lappend heights [dict get $gate_track $net]}
                    DA - DB {lappend heights [dict get $drain_track $net]}
                }
            }
            set low [expr {[lindex $heights 0] + 6}]
            set high [row_y $top_frame [expr {[lindex $heights 1] + 6}]]
            set left [dict get $risers $net]
            paint locali $left [expr {min($low, $high)}] [expr {$left + 34}] [expr {max($low, $high)}]
        }
    }

    # label the ports on the first row
    set index 0
    foreach net {GA GB DA DB S} {
        label_port $net [incr index] {*}[dict get $labels $net]
    }

    # close the ring around the rows
    lassign [draw_ring $ring_kind $x1 $y1 $x2 $y2 $ring_width] px1 py1 px2 py2
    label_port $rail [incr index] $px1 $py1 $px2 $py2
    magic::property centroid_halves {GA GB}
    magic::property guard_ring $ring_kind

    set model [dict get $kind model]
    set size "W=[format %g $w] L=[format %g $l]"
    set netlist "* $cell: $device common-centroid pair $pattern, generated by layout/prims/pair.tcl\n"
    append netlist ".subckt $cell GA GB DA DB S $rail\n"
    set count 0
    foreach letters $rows {
        append netlist "XM[incr count] S $rail $rail $rail $model $size\n"
        foreach letter $letters {
            append netlist "XM[incr count] D$letter G$letter S $rail $model $size\n"
            append netlist "XM[incr count] D$letter G$letter S $rail $model $size\n"
        }
        append netlist "XM[incr count] S $rail $rail $rail $model $size\n"
    }
    append netlist ".ends\n"
    finish_cell $cell $folder $netlist
    return $cell
}

# Map a height in a row's frame to the cell
proc prim::row_y {frame y} {
    lassign $frame base sense
    return [expr {$base + $sense * $y}]
}

proc prim::row_paint {frame layer x1 y1 x2 y2} {
    set a [row_y $frame $y1]
    set b [row_y $frame $y2]
    paint $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}
