# MiM capacitor arrays

namespace eval prim {
    # Unit limits of the kit's cap_mim_m3_1 generator
    variable mim_min_size 2.0 ;# um
    variable mim_max_size 30.0 ;# um
}

# Draw a MiM capacitor array
proc prim::mim_array {args} {
    variable mim_min_size
    variable mim_max_size
    set options [options mim_array {
        name required w required l required rows 1 columns 1 dummies 0 folder build/layout
    } $args]
    dict with options {}
    set cell [cell_name $name]

    # Check parameters
    set width [at_least $cell W $w $mim_min_size]
    set length [at_least $cell L $l $mim_min_size]
    set largest [steps $cell maximum $mim_max_size]
    if {$width > $largest} {
        refuse $cell "W $w um is over the maximum $mim_max_size um"
    }
    if {$length > $largest} {
        refuse $cell "L $l um is over the maximum $mim_max_size um"
    }
    set row_count [whole $cell rows $rows 1]
    set column_count [whole $cell columns $columns 1]
    if {$dummies ni {0 1}} {
        refuse $cell "dummies '$dummies' is not 0 or 1"
    }
    set ring [expr {int($dummies)}]
    set folder [output_folder $cell $folder]

    # Place units on a grid
    # Keep the halos of met4 plates wider than 3 um apart (met4.5a), which needs more than capm.2a.
    set halo [rule met4_wide_halo]
    set gap [expr {max([rule mim_spacing], 2 * $halo + [rule met4_wide_spacing])}]
    set contact_inset [expr {[rule mim_contact_enclosure] + [rule mim_contact_margin]}]
    set top_inset [rule top_plate_inset]
    set strap [expr {[rule met4_width] + [rule top_strap_margin]}]
    # Draw each dummy tie via two via3 pitches square, so that Magic's via3 grid always places a cut in it.
    set tie [expr {2 * ([rule via3_size] + [rule via3_spacing])}]
    set tie_gap [expr {[rule mim_via3_spacing] + [rule tie_gap_margin]}]
    set tie_end [expr {[rule met4_via3_enclosure] + [rule tie_end_margin]}]
    set surround [expr {[rule mim_plate_enclosure] + [rule plate_margin]}]
    set pitch_x [expr {$width + $gap}]
    set pitch_y [expr {$length + $gap}]
    set all_rows [expr {$row_count + 2 * $ring}]
    set all_columns [expr {$column_count + 2 * $ring}]
    if {$ring} {
        set margin [expr {$tie_gap + $tie + $tie_end + $surround}]
    } else {
        set margin $surround
    }

    start_cell $cell

    # Paint the shared bottom plate
    set plate_x2 [expr {$all_columns * $pitch_x - $gap + $margin}]
    set plate_y2 [expr {$all_rows * $pitch_y - $gap + $margin}]
    paint metal3 -$margin -$margin $plate_x2 $plate_y2

    # Paint each unit
    for {set row 0} {$row < $all_rows} {incr row} {
        for {set column 0} {$column < $all_columns} {incr column} {
            set x1 [expr {$column * $pitch_x}]
            set y1 [expr {$row * $pitch_y}]
            set x2 [expr {$x1 + $width}]
            set y2 [expr {$y1 + $length}]
            paint mimcap $x1 $y1 $x2 $y2
            paint metal4 [expr {$x1 + $top_inset}] [expr {$y1 + $top_inset}] \
                [expr {$x2 - $top_inset}] [expr {$y2 - $top_inset}]
            paint mimcc [expr {$x1 + $contact_inset}] [expr {$y1 + $contact_inset}] \
                [expr {$x2 - $contact_inset}] [expr {$y2 - $contact_inset}]
        }
    }

    # Join the active top plates on met4
    set first $ring
    set last_row [expr {$ring + $row_count - 1}]
    set last_column [expr {$ring + $column_count - 1}]
    set half [expr {$strap / 2}]
    for {set row $first} {$row <= $last_row} {incr row} {
        for {set column $first} {$column <= $last_column} {incr column} {
            set x1 [expr {$column * $pitch_x}]
            set y1 [expr {$row * $pitch_y}]
            set middle_x [expr {$x1 + $width / 2}]
            set middle_y [expr {$y1 + $length / 2}]
            if {$column < $last_column} {
                paint metal4 [expr {$x1 + $width - $top_inset}] [expr {$middle_y - $half}] \
                    [expr {$x1 + $pitch_x + $top_inset}] [expr {$middle_y + $half}]
            }
            if {$row < $last_row} {
                paint metal4 [expr {$middle_x - $half}] [expr {$y1 + $length - $top_inset}] \
                    [expr {$middle_x + $half}] [expr {$y1 + $pitch_y + $top_inset}]
            }
        }
    }

    # Tie dummy plates down
    if {$ring} {
        for {set row 0} {$row < $all_rows} {incr row} {
            for {set column 0} {$column < $all_columns} {incr column} {
                if {$row >= $first && $row <= $last_row && $column >= $first && $column <= $last_column} {
                    continue
                }
                set x1 [expr {$column * $pitch_x}]
                set y1 [expr {$row * $pitch_y}]
                set x2 [expr {$x1 + $width}]
                set y2 [expr {$y1 + $length}]
                set middle_x [expr {$x1 + $width / 2}]
                set middle_y [expr {$y1 + $length / 2}]
                set low_x [expr {$middle_x - $tie / 2}]
                set low_y [expr {$middle_y - $tie / 2}]
                if {$column == 0} {
                    set via [list [expr {$x1 - $tie_gap - $tie}] $low_y [expr {$x1 - $tie_gap}] [expr {$low_y + $tie}]]
                    set inner [list [expr {$x1 + $contact_inset}] $low_y [expr {$x1 + $contact_inset}] [expr {$low_y + $tie}]]
                } elseif {$column == $all_columns - 1} {
                    set via [list [expr {$x2 + $tie_gap}] $low_y [expr {$x2 + $tie_gap + $tie}] [expr {$low_y + $tie}]]
                    set inner [list [expr {$x2 - $contact_inset}] $low_y [expr {$x2 - $contact_inset}] [expr {$low_y + $tie}]]
                } elseif {$row == 0} {
                    set via [list $low_x [expr {$y1 - $tie_gap - $tie}] [expr {$low_x + $tie}] [expr {$y1 - $tie_gap}]]
                    set inner [list $low_x [expr {$y1 + $contact_inset}] [expr {$low_x + $tie}] [expr {$y1 + $contact_inset}]]
                } else {
                    set via [list $low_x [expr {$y2 + $tie_gap}] [expr {$low_x + $tie}] [expr {$y2 + $tie_gap + $tie}]]
                    set inner [list $low_x [expr {$y2 - $contact_inset}] [expr {$low_x + $tie}] [expr {$y2 - $contact_inset}]]
                }

                # Run a met4 arm over the via
                lassign $via via_x1 via_y1 via_x2 via_y2
                lassign $inner inner_x1 inner_y1 inner_x2 inner_y2
                paint metal4 [expr {min($via_x1, $inner_x1) - $tie_end}] [expr {min($via_y1, $inner_y1) - $tie_end}] \
                    [expr {max($via_x2, $inner_x2) + $tie_end}] [expr {max($via_y2, $inner_y2) + $tie_end}]
                paint via3 {*}$via
            }
        }
    }

    # Label the ports
    set x1 [expr {$first * $pitch_x}]
    set y1 [expr {$first * $pitch_y}]
    label_metal TOP 1 metal4 [expr {$x1 + $top_inset}] [expr {$y1 + $contact_inset}] \
        [expr {$x1 + $contact_inset}] [expr {$y1 + $length - $contact_inset}]
    label_metal BOT 2 metal3 -$margin -$margin [expr {-$margin + $surround}] [expr {-$margin + $surround}]

    set model sky130_fd_pr__cap_mim_m3_1
    set size "W=[format %g $w] L=[format %g $l]"
    set netlist "* $cell: $row_count by $column_count cap_mim_m3_1 array"
    if {$ring} {
        append netlist " with a dummy ring"
    }
    append netlist ", generated by layout/prims/mim.tcl\n"
    append netlist ".subckt $cell TOP BOT\n"
    for {set unit 1} {$unit <= $row_count * $column_count} {incr unit} {
        append netlist "XC$unit TOP BOT $model $size\n"
    }
    append netlist ".ends\n"
    finish_cell $cell $folder $netlist
    return $cell
}

proc prim::label_metal {name index layer x1 y1 x2 y2} {
    magic::box [um $x1] [um $y1] [um $x2] [um $y2]
    magic::label $name c $layer
    magic::port make $index
}
