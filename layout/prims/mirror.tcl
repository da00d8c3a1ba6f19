# Current mirrors

# Draw a mirror row with its reference, outputs, dummies and guard ring
# The centroid pattern gives every finger a diffusion of its own and places each device's fingers in pairs about the row's centre.
# The grouped pattern runs one diffusion with the reference first.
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

    # check parameters
    set kind [device $cell $device]
    set width [at_least $cell W $w [dict get $kind min_w]]
    set length [at_least $cell L $l [dict get $kind min_l]]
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

    # place gates along the row
    set end 62
    set middle 66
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
        set island_gap 54
        set island_pitch [expr {$island + $island_gap}]
        set dummy_gap [expr {2 * $end + $island_gap}]
        set first_island [expr {$length + $dummy_gap - $end}]
        set island_count [expr {[llength $gates] - 1}]
        set row_end [expr {$first_island + $island_count * $island_pitch - $island_gap + $dummy_gap - $end + $length}]
    }
    lappend gates dummy

    # find the box that the ring must clear
    set device_count [llength $multiples]
    set track_height 46
    set track_pitch 74
    set first_track [expr {$width + 38}]
    set top_track [expr {$first_track + ($device_count - 1) * $track_pitch + $track_height}]
    set need [list -68 -140 [expr {$row_end + 68}] [expr {$top_track + 40}]]
    lassign $need x1 y1 x2 y2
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
        # centre the row in the larger opening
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

    # run one metal track for each device
    set names [list IREF]
    for {set index 1} {$index < $device_count} {incr index} {
        lappend names OUT$index
    }
    set index 0
    foreach owner [range $device_count] port_name $names {
        set lefts [dict get $drains $owner]
        set bottom [expr {$first_track + $owner * $track_pitch}]
        set left [expr {[tcl::mathfunc::min {*}$lefts] - 12}]
        set right [expr {max([tcl::mathfunc::max {*}$lefts] + 46, $left + 74)}]
        paint metal1 $left $bottom $right [expr {$bottom + $track_height}]
        label_port $port_name [incr index] $left $bottom $right [expr {$bottom + $track_height}]
    }

    # close the ring around the row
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

# Paint one diffusion with end dummies, and return the drain columns of each device
proc prim::draw_grouped {kind gates width length row_end y1 first_track track_pitch} {
    set end 62
    set middle 66
    set pitch [expr {$length + $middle}]
    set gate_count [llength $gates]
    set contact [dict get $kind contact]
    paint [dict get $kind diffusion] 0 0 $row_end $width
    set drains [dict create]
    set first_active [expr {$end + $pitch}]
    set last_active [expr {$end + ($gate_count - 2) * $pitch + $length}]
    paint poly $first_active -98 $last_active -32
    for {set gate 0} {$gate < $gate_count} {incr gate} {
        set left [expr {$end + $gate * $pitch}]
        if {[lindex $gates $gate] eq "dummy"} {
            paint poly $left -32 [expr {$left + $length}] [expr {$width + 26}]
            set centre [expr {$left + $length / 2}]
            set pad [expr {max(33, ($length + 1) / 2)}]
            paint poly [expr {$centre - $pad}] -98 [expr {$centre + $pad}] -32
            paint polycont [expr {$centre - 17}] -82 [expr {$centre + 17}] -48
        } else {
            paint poly $left -98 [expr {$left + $length}] [expr {$width + 26}]
        }
        paint [dict get $kind gate] $left 0 [expr {$left + $length}] $width
    }

    # contact every source and drain region
    for {set region 0} {$region <= $gate_count} {incr region} {
        if {$region == 0} {
            set left 12
        } else {
            set left [expr {$end + ($region - 1) * $pitch + $length + 16}]
        }
        set right [expr {$left + 34}]
        paint $contact $left 12 $right [expr {$width - 12}]
        if {$region % 2 || $region == 0 || $region == $gate_count} {
            # tie source down to the ring
            paint locali $left $y1 $right [expr {$width + 4}]
        } else {
            set owner [lindex $gates $region]
            set track_bottom [expr {$first_track + $owner * $track_pitch}]
            set bottom -4
            if {$owner == 0} {
                # tie reference drain to the shared gate
                set bottom -98
                paint polycont $left -82 $right -48
            }
            paint locali $left $bottom $right [expr {$track_bottom + 40}]
            paint viali $left [expr {$track_bottom + 6}] $right [expr {$track_bottom + 40}]
            dict lappend drains $owner $left
        }
    }

    # tie dummy gates to the rail
    paint locali 12 -98 [expr {$end + $length + 16 + 34}] -32
    set last_left [expr {$end + ($gate_count - 2) * $pitch + $length + 16}]
    paint locali $last_left -98 [expr {$row_end - 12}] -32

    return $drains
}

# Paint a diffusion for each finger between two field dummies
proc prim::draw_islands {kind gates width length first_island island_pitch row_end y1 first_track track_pitch} {
    set end 62
    set contact [dict get $kind contact]
    set actives [lrange $gates 1 end-1]
    set island_count [llength $actives]
    set drains [dict create]

    # tie both field dummies down to the ring
    foreach left [list 0 [expr {$row_end - $length}]] {
        paint poly $left -32 [expr {$left + $length}] [expr {$width + 26}]
        set centre [expr {$left + $length / 2}]
        set pad [expr {max(33, ($length + 1) / 2)}]
        paint poly [expr {$centre - $pad}] -98 [expr {$centre + $pad}] -32
        paint polycont [expr {$centre - 17}] -82 [expr {$centre + 17}] -48
        paint locali [expr {$centre - 17}] $y1 [expr {$centre + 17}] -32
    }

    # join every gate below the row
    set first_gate [expr {$first_island + $end}]
    set last_gate [expr {$first_island + ($island_count - 1) * $island_pitch + $end + $length}]
    paint poly $first_gate -98 $last_gate -32

    # paint each finger with its source away from the row's centre
    foreach owner $actives island [range $island_count] {
        set x0 [expr {$first_island + $island * $island_pitch}]
        set gate [expr {$x0 + $end}]
        paint [dict get $kind diffusion] $x0 0 [expr {$x0 + 2 * $end + $length}] $width
        paint poly $gate -98 [expr {$gate + $length}] [expr {$width + 26}]
        paint [dict get $kind gate] $gate 0 [expr {$gate + $length}] $width
        set near [expr {$x0 + 12}]
        set far [expr {$gate + $length + 16}]
        if {2 * $island < $island_count} {
            set source $near
            set drain $far
        } else {
            set source $far
            set drain $near
        }
        foreach left [list $source $drain] {
            paint $contact $left 12 [expr {$left + 34}] [expr {$width - 12}]
        }
        paint locali $source $y1 [expr {$source + 34}] [expr {$width + 4}]
        set track_bottom [expr {$first_track + $owner * $track_pitch}]
        set bottom -4
        if {$owner == 0} {
            # tie reference drain to the shared gate
            set bottom -98
            paint polycont $drain -82 [expr {$drain + 34}] -48
        }
        paint locali $drain $bottom [expr {$drain + 34}] [expr {$track_bottom + 40}]
        paint viali $drain [expr {$track_bottom + 6}] [expr {$drain + 34}] [expr {$track_bottom + 40}]
        dict lappend drains $owner $drain
    }
    return $drains
}

# Order the fingers of each device in pairs about the centre, each device spread along the row by its share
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
