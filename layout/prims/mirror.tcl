# Current mirrors

# Draw a mirror row
proc prim::mirror {args} {
    variable rings
    set options [options mirror {
        name required device nfet_01v8 w required l required fingers 2 ratios {1} pattern centroid
        ring 0.17 ring_size {} folder build/layout
    } $args]
    dict with options {}
    set cell [cell_name $name]
    if {$pattern ni {centroid grouped}} {
        refuse $cell "pattern '$pattern' is neither centroid nor grouped"
    }

    # Check parameters
    set kind [device $cell $device]
    set width [at_least $cell W $w [rule_um [dict get $kind min_w]]]
    set length [at_least $cell L $l [rule_um [dict get $kind min_l]]]
    set finger_count [whole $cell fingers $fingers 2]
    if {$finger_count % 2} {
        refuse $cell "fingers $fingers is odd, and each device needs its fingers in pairs"
    }
    if {[llength $ratios] == 0} {
        refuse $cell "the ratio list is empty"
    }
    set multiples {1}
    foreach ratio $ratios {
        lappend multiples [whole $cell ratio $ratio 1]
    }
    set ring_width [ring_width $cell $ring]
    set folder [output_folder $cell $folder]

    # Place gates along the row
    lassign [row_spacing $length] gap end middle pitch
    set gates [list dummy]
    if {$pattern eq "grouped"} {
        foreach multiple $multiples device_index [range [llength $multiples]] {
            for {set finger 0} {$finger < $finger_count * $multiple} {incr finger} {
                lappend gates $device_index
            }
        }
        set row_end [expr {2 * $end + ([llength $gates] + 1) * $length + [llength $gates] * $middle}]
    } else {
        set counts {}
        foreach multiple $multiples {
            lappend counts [expr {$finger_count * $multiple}]
        }
        lappend gates {*}[centroid_order $counts]
        set island [expr {2 * $end + $length}]
        set island_gap [rule diff_spacing]
        set island_pitch [expr {$island + $island_gap}]
        set dummy_gap [expr {2 * $end + $island_gap}]
        set first_island [expr {$length + $dummy_gap - $end}]
        set island_count [expr {[llength $gates] - 1}]
        set row_end [expr {$first_island + $island_count * $island_pitch - $island_gap + $dummy_gap - $end + $length}]
    }
    lappend gates dummy

    # Find the ring opening
    set device_count [llength $multiples]
    set bar [gate_bar $width]
    set track_height [track_height]
    set track_pitch [expr {$track_height + [rule met1_spacing]}]
    set first_track [expr {[dict get $bar strap_high] + [rule track_rise]}]
    set top_track [expr {$first_track + ($device_count - 1) * $track_pitch + $track_height}]
    set side [expr {[rule diff_spacing] + [rule ring_row_margin]}]
    set x1 [expr {-$side}]
    set y1 [expr {[dict get $bar bottom] - [rule li_spacing] - [rule ring_bar_margin]}]
    set x2 [expr {$row_end + $side}]
    set y2 [expr {$top_track + [rule met1_spacing] + [rule ring_track_margin]}]
    if {$ring_size ne ""} {
        if {[llength $ring_size] != 2} {
            refuse $cell "ring size '$ring_size' is not a width and a height"
        }
        lassign $ring_size size_x size_y
        set size_x [steps $cell "ring width inside" $size_x]
        set size_y [steps $cell "ring height inside" $size_y]
        if {$size_x < $x2 - $x1 || $size_y < $y2 - $y1} {
            refuse $cell "ring size '$ring_size' is too small for its contents,\
                which need [um [expr {$x2 - $x1}]] by [um [expr {$y2 - $y1}]]"
        }
        # Centre the row
        set x1 [expr {$x1 - ($size_x - ($x2 - $x1)) / 2}]
        set y1 [expr {$y1 - ($size_y - ($y2 - $y1)) / 2}]
        set x2 [expr {$x1 + $size_x}]
        set y2 [expr {$y1 + $size_y}]
    }

    start_cell $cell
    set ring_kind [dict get $kind ring]
    set rail [dict get $rings $ring_kind port]

    if {$pattern eq "centroid"} {
        set drains [draw_islands $kind $gates $width $length $first_island $island_pitch $row_end $y1 \
            $first_track $track_pitch]
    } else {
        set drains [draw_grouped $kind $gates $width $length $row_end $y1 $first_track $track_pitch]
    }

    # Run a track per device
    set names [list IREF]
    for {set index 1} {$index < $device_count} {incr index} {
        lappend names OUT$index
    }
    set metal_end [rule met1_mcon_end_enclosure]
    set index 0
    foreach owner [range $device_count] port_name $names {
        set lefts [dict get $drains $owner]
        set bottom [expr {$first_track + $owner * $track_pitch}]
        set left [expr {[tcl::mathfunc::min {*}$lefts] - $metal_end}]
        set right [expr {[tcl::mathfunc::max {*}$lefts] + [rule mcon_size] + $metal_end}]
        set right [expr {max($right, $left + [track_length])}]
        paint metal1 $left $bottom $right [expr {$bottom + $track_height}]
        label_port $port_name [incr index] $left $bottom $right [expr {$bottom + $track_height}]
    }

    # Close the ring
    lassign [draw_ring $ring_kind $x1 $y1 $x2 $y2 $ring_width] px1 py1 px2 py2
    label_port $rail [incr index] $px1 $py1 $px2 $py2
    magic::property guard_ring $ring_kind
    if {$pattern eq "centroid"} {
        magic::property centroid_drains [join $names]
    }

    set model [dict get $kind model]
    set netlist "* $cell: $device mirror, generated by layout/prims/mirror.tcl\n"
    append netlist ".subckt $cell [join $names] $rail\n"
    set count 0
    foreach gate $gates {
        if {$gate eq "dummy" && $pattern eq "centroid"} {
            continue
        }
        incr count
        if {$gate eq "dummy"} {
            set terminals "$rail $rail $rail"
        } else {
            set drain [lindex $names $gate]
            set terminals "$drain IREF $rail"
        }
        append netlist "XM$count $terminals $rail $model W=[format %g $w] L=[format %g $l]\n"
    }
    append netlist ".ends\n"
    finish_cell $cell $folder $netlist
    return $cell
}

# Return strap and gate bar heights
proc prim::gate_bar {width} {
    set enclosure [rule diff_contact_enclosure]
    set li_over [rule li_contact_enclosure]
    set spacing [expr {max([rule poly_contact_diff_spacing], [rule poly_contact_pdiff_spacing])}]
    set contact_top [expr {-$spacing - [rule gate_bar_margin]}]
    set contact_bottom [expr {$contact_top - [rule contact_size]}]
    return [dict create \
        strap_low [expr {$enclosure - $li_over}] strap_high [expr {$width - $enclosure + $li_over}] \
        contact_bottom $contact_bottom contact_top $contact_top \
        bottom [expr {$contact_bottom - [rule poly_contact_end_enclosure]}] top [expr {$contact_top + [rule poly_contact_end_enclosure]}]]
}

# Paint a dummy gate and pad
proc prim::draw_dummy_gate {left width length bar} {
    dict with bar {}
    set cut [rule contact_size]
    set half [expr {$cut / 2}]
    set centre [expr {$left + $length / 2}]
    set pad [expr {max($half + [rule poly_contact_end_enclosure], int(ceil($length / 2.0)))}]
    paint poly $left $top [expr {$left + $length}] [expr {$width + [rule poly_endcap]}]
    paint poly [expr {$centre - $pad}] $bottom [expr {$centre + $pad}] $top
    paint polycont [expr {$centre - $half}] $contact_bottom [expr {$centre - $half + $cut}] $contact_top
    return [expr {$centre - $half}]
}

# Paint a drain strap
proc prim::draw_drain {left owner bar first_track track_pitch} {
    dict with bar {}
    set cut [rule contact_size]
    set via [rule mcon_size]
    set via_bottom [expr {$first_track + $owner * $track_pitch + [rule met1_mcon_enclosure]}]
    set low $strap_low

    # Tie the reference drain to the gate bar
    if {$owner == 0} {
        set low $bottom
        paint polycont $left $contact_bottom [expr {$left + $cut}] $contact_top
    }
    paint locali $left $low [expr {$left + $cut}] [expr {$via_bottom + $via}]
    paint viali $left $via_bottom [expr {$left + $via}] [expr {$via_bottom + $via}]
}

# Paint a grouped row
proc prim::draw_grouped {kind gates width length row_end y1 first_track track_pitch} {
    lassign [row_spacing $length] gap end middle pitch
    set bar [gate_bar $width]
    set gate_count [llength $gates]
    set contact [dict get $kind contact]
    set cut [rule contact_size]
    set enclosure [rule diff_contact_enclosure]
    paint [dict get $kind diffusion] 0 0 $row_end $width
    set drains [dict create]
    set first_active [expr {$end + $pitch}]
    set last_active [expr {$end + ($gate_count - 2) * $pitch + $length}]
    paint poly $first_active [dict get $bar bottom] $last_active [dict get $bar top]
    for {set gate 0} {$gate < $gate_count} {incr gate} {
        set left [expr {$end + $gate * $pitch}]
        if {[lindex $gates $gate] eq "dummy"} {
            draw_dummy_gate $left $width $length $bar
        } else {
            paint poly $left [dict get $bar bottom] [expr {$left + $length}] [expr {$width + [rule poly_endcap]}]
        }
        paint [dict get $kind gate] $left 0 [expr {$left + $length}] $width
    }

    # Contact every region
    set columns [contact_columns $length $gate_count]
    foreach left $columns region [range [llength $columns]] {
        paint $contact $left $enclosure [expr {$left + $cut}] [expr {$width - $enclosure}]
        if {$region % 2 || $region == 0 || $region == $gate_count} {
            # Tie the source down to the ring
            paint locali $left $y1 [expr {$left + $cut}] [dict get $bar strap_high]
        } else {
            set owner [lindex $gates $region]
            draw_drain $left $owner $bar $first_track $track_pitch
            dict lappend drains $owner $left
        }
    }

    # Tie dummy gates to the rail
    paint locali [lindex $columns 0] [dict get $bar bottom] [expr {[lindex $columns 1] + $cut}] [dict get $bar top]
    paint locali [lindex $columns end-1] [dict get $bar bottom] [expr {[lindex $columns end] + $cut}] [dict get $bar top]

    return $drains
}

# Paint a row of islands
proc prim::draw_islands {kind gates width length first_island island_pitch row_end y1 first_track track_pitch} {
    lassign [row_spacing $length] gap end middle pitch
    set bar [gate_bar $width]
    set contact [dict get $kind contact]
    set cut [rule contact_size]
    set enclosure [rule diff_contact_enclosure]
    set actives [lrange $gates 1 end-1]
    set island_count [llength $actives]
    set drains [dict create]

    # Tie field dummies to the ring
    foreach left [list 0 [expr {$row_end - $length}]] {
        set pad_left [draw_dummy_gate $left $width $length $bar]
        paint locali $pad_left $y1 [expr {$pad_left + $cut}] [dict get $bar top]
    }

    # Join every gate below the row
    set first_gate [expr {$first_island + $end}]
    set last_gate [expr {$first_island + ($island_count - 1) * $island_pitch + $end + $length}]
    paint poly $first_gate [dict get $bar bottom] $last_gate [dict get $bar top]

    # Paint fingers, sources outward
    foreach owner $actives island [range $island_count] {
        set x0 [expr {$first_island + $island * $island_pitch}]
        set gate [expr {$x0 + $end}]
        paint [dict get $kind diffusion] $x0 0 [expr {$x0 + 2 * $end + $length}] $width
        paint poly $gate [dict get $bar bottom] [expr {$gate + $length}] [expr {$width + [rule poly_endcap]}]
        paint [dict get $kind gate] $gate 0 [expr {$gate + $length}] $width
        set near [expr {$x0 + $enclosure}]
        set far [expr {$gate + $length + $gap}]
        if {2 * $island < $island_count} {
            set source $near
            set drain $far
        } else {
            set source $far
            set drain $near
        }
        foreach left [list $source $drain] {
            paint $contact $left $enclosure [expr {$left + $cut}] [expr {$width - $enclosure}]
        }
        paint locali $source $y1 [expr {$source + $cut}] [dict get $bar strap_high]
        draw_drain $drain $owner $bar $first_track $track_pitch
        dict lappend drains $owner $drain
    }
    return $drains
}

# Order fingers in pairs about the centre
proc prim::centroid_order {counts} {
    set pairs {}
    set used {}
    foreach count $counts {
        lappend pairs [expr {$count / 2}]
        lappend used 0
    }
    set total [expr {[tcl::mathop::+ {*}$counts] / 2}]
    set outward {}
    for {set step 0} {$step < $total} {incr step} {
        set best -1
        set best_share -1.0
        foreach count $pairs taken $used device [range [llength $pairs]] {
            set share [expr {double($count - $taken) / $count}]
            if {$share > $best_share} {
                set best $device
                set best_share $share
            }
        }
        lset used $best [expr {[lindex $used $best] + 1}]
        lappend outward $best
    }
    return [concat [lreverse $outward] $outward]
}

proc prim::range {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}
