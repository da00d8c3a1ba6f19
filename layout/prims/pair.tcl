# Common-centroid pairs

# Draw a common-centroid pair
proc prim::pair {args} {
    variable rings
    set options [options pair {
        name required device nfet_01v8 w required l required fingers 4 pattern AB/BA
        ring 0.17 folder build/layout
    } $args]
    dict with options {}
    set cell [cell_name $name]

    # Check parameters
    set kind [device $cell $device]
    set width [at_least $cell W $w [rule_um [dict get $kind min_w]]]
    set length [at_least $cell L $l [rule_um [dict get $kind min_l]]]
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

    # Spell each row in units
    set repeats [expr {$finger_count / $group}]
    set rows {}
    foreach row_pattern $row_patterns {
        lappend rows [split [string repeat $row_pattern $repeats] ""]
    }

    # Place gates and contact columns along the row
    lassign [row_spacing $length] gap end middle pitch
    set unit_count [llength [lindex $rows 0]]
    set gate_count [expr {2 * $unit_count + 2}]
    set row_end [expr {2 * $end + $gate_count * $length + ($gate_count - 1) * $middle}]
    set columns [contact_columns $length $gate_count]
    set drain_columns {}
    set source_columns {}
    for {set region 1} {$region < $gate_count} {incr region} {
        if {$region % 2} {
            lappend source_columns [lindex $columns $region]
        } else {
            lappend drain_columns [lindex $columns $region]
        }
    }

    # Read the rules in grid steps
    set cut [rule contact_size]
    set enclosure [rule diff_contact_enclosure]
    set li_over [rule li_contact_enclosure]
    set poly_end [rule poly_contact_end_enclosure]
    set poly_over [rule poly_contact_enclosure]
    set via [rule mcon_size]
    set via_inset [rule met1_mcon_enclosure]
    set metal_end [rule met1_mcon_end_enclosure]

    # Stack the gate bar below the row
    set strap_low [expr {$enclosure - $li_over}]
    set strap_high [expr {$width - $enclosure + $li_over}]
    set contact_top [expr {$strap_low - [rule li_spacing] - $li_over - [rule gate_strap_margin]}]
    set contact_bottom [expr {$contact_top - $cut}]
    set bar_top [expr {$contact_top + $poly_end}]
    set bar_bottom [expr {$contact_bottom - $poly_end}]

    # Stack the tracks of one row
    set track_height [track_height]
    set track_pitch [expr {$track_height + [rule met1_spacing]}]
    set clearance [expr {[rule met1_spacing] + [rule ring_track_margin]}]
    set inner_gate [expr {$bar_bottom - [rule strap_track_gap] - $track_height}]
    set outer_gate [expr {$inner_gate - $track_pitch}]
    set source_track [expr {$outer_gate - $track_pitch}]
    set inner_drain [expr {$strap_high + [rule track_rise]}]
    set outer_drain [expr {$inner_drain + $track_pitch}]
    set low_edge [expr {$source_track - $clearance}]
    set high_edge [expr {$outer_drain + $track_height + $clearance}]
    set second_base [expr {2 * ($outer_drain + $track_height) + [rule met1_spacing]}]
    set side [expr {[rule diff_spacing] + [rule ring_row_margin]}]

    # Swap the inner and outer tracks in the second row, so that each half's tracks have the same neighbours.
    set frames [list {0 1}]
    set gate_tracks [list [dict create GA $inner_gate GB $outer_gate]]
    set drain_tracks [list [dict create DA $inner_drain DB $outer_drain]]
    if {[llength $rows] == 2} {
        lappend frames [list $second_base -1]
        lappend gate_tracks [dict create GA $outer_gate GB $inner_gate]
        lappend drain_tracks [dict create DA $outer_drain DB $inner_drain]
    }

    # Place a riser per net
    set nets {GA GB DA DB S}
    set risers [dict create]
    set track_left [expr {[lindex $drain_columns 0] - $metal_end}]
    set source_left [expr {[lindex $source_columns 0] - $metal_end}]
    set riser_width [expr {max($cut, $via)}]
    if {[llength $rows] == 2} {
        foreach net $nets position [range [llength $nets]] {
            dict set risers $net [expr {-$side - $riser_width - $position * ($riser_width + [rule li_spacing])}]
        }
        set x1 [expr {[dict get $risers S] - $metal_end - $clearance}]
    } else {
        set x1 [expr {-$side}]
    }
    set x2 [expr {$row_end + $side}]
    set y1 $low_edge
    if {[llength $rows] == 2} {
        set y2 [expr {$second_base - $low_edge}]
    } else {
        set y2 $high_edge
    }

    start_cell $cell
    set diffusion [dict get $kind diffusion]
    set contact [dict get $kind contact]
    set ring_kind [dict get $kind ring]
    set rail [dict get $rings $ring_kind port]
    set track_right [expr {[lindex $drain_columns end] + $via + $metal_end}]
    set source_right [expr {[lindex $source_columns end] + $via + $metal_end}]

    set labels [dict create]
    foreach letters $rows frame $frames gate_track $gate_tracks drain_track $drain_tracks {
        lassign $frame base sense

        # Paint diffusion and gates
        row_paint $frame $diffusion 0 0 $row_end $width
        for {set gate 0} {$gate < $gate_count} {incr gate} {
            set left [expr {$end + $gate * $pitch}]
            row_paint $frame poly $left $bar_bottom [expr {$left + $length}] [expr {$width + [rule poly_endcap]}]
            row_paint $frame [dict get $kind gate] $left 0 [expr {$left + $length}] $width
        }

        # Tie end dummies to the rail
        set outer_left [lindex $columns 0]
        set outer_right [lindex $columns end]
        set last_gate [expr {$end + ($gate_count - 1) * $pitch}]
        row_paint $frame poly [expr {$outer_left - $poly_over}] $bar_bottom [expr {$end + $length}] $bar_top
        row_paint $frame poly $last_gate $bar_bottom [expr {$outer_right + $cut + $poly_over}] $bar_top
        foreach left [list $outer_left $outer_right] {
            row_paint $frame $contact $left $enclosure [expr {$left + $cut}] [expr {$width - $enclosure}]
            row_paint $frame polycont $left $contact_bottom [expr {$left + $cut}] $contact_top
            row_paint $frame locali $left $low_edge [expr {$left + $cut}] $strap_high
        }

        # Join each unit's gates
        foreach letter $letters left $drain_columns unit [range $unit_count] {
            set first_gate [expr {$end + (2 * $unit + 1) * $pitch}]
            row_paint $frame poly $first_gate $bar_bottom [expr {$first_gate + $pitch + $length}] $bar_top
            row_paint $frame polycont $left $contact_bottom [expr {$left + $cut}] $contact_top
            row_paint $frame locali $left [expr {$outer_gate + $via_inset}] [expr {$left + $cut}] \
                [expr {$contact_top + $li_over}]
            set bottom [expr {[dict get $gate_track G$letter] + $via_inset}]
            row_paint $frame viali $left $bottom [expr {$left + $via}] [expr {$bottom + $via}]

            # Run the drain strap up
            row_paint $frame $contact $left $enclosure [expr {$left + $cut}] [expr {$width - $enclosure}]
            row_paint $frame locali $left $strap_low [expr {$left + $cut}] [expr {$outer_drain + $via_inset + $via}]
            set bottom [expr {[dict get $drain_track D$letter] + $via_inset}]
            row_paint $frame viali $left $bottom [expr {$left + $via}] [expr {$bottom + $via}]
        }

        # Run source straps down
        foreach left $source_columns {
            set bottom [expr {$source_track + $via_inset}]
            row_paint $frame $contact $left $enclosure [expr {$left + $cut}] [expr {$width - $enclosure}]
            row_paint $frame locali $left $bottom [expr {$left + $cut}] $strap_high
            row_paint $frame viali $left $bottom [expr {$left + $via}] [expr {$bottom + $via}]
        }

        # Paint the row's tracks
        foreach net {GA GB DA DB S} {
            switch $net {
                S {set bottom $source_track; set left $source_left; set right $source_right}
                GA - GB {set bottom [dict get $gate_track $net]; set left $track_left; set right $track_right}
                DA - DB {set bottom [dict get $drain_track $net]; set left $track_left; set right $track_right}
            }
            if {[dict exists $risers $net]} {
                set riser [dict get $risers $net]
                set left [expr {$riser - $metal_end}]
                row_paint $frame viali $riser [expr {$bottom + $via_inset}] [expr {$riser + $via}] \
                    [expr {$bottom + $via_inset + $via}]
            }
            row_paint $frame metal1 $left $bottom $right [expr {$bottom + $track_height}]
            if {$base == 0} {
                dict set labels $net [list $left $bottom $right [expr {$bottom + $track_height}]]
            }
        }
    }

    # Join the rows at the risers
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
            set low [expr {[lindex $heights 0] + $via_inset}]
            set high [row_y $top_frame [expr {[lindex $heights 1] + $via_inset}]]
            set left [dict get $risers $net]
            paint locali $left [expr {min($low, $high)}] [expr {$left + $cut}] [expr {max($low, $high)}]
        }
    }

    # Label ports on the first row
    set index 0
    foreach net {GA GB DA DB S} {
        label_port $net [incr index] {*}[dict get $labels $net]
    }

    # Close the ring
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
