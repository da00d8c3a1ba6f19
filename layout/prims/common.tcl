# Primitive drawing helpers

namespace eval prim {
    variable step 0.005 ;# um

    # Rules of the sky130 periphery
    variable rules [dict create] ;# um
    dict set rules gate_width                 0.42  ;# diff/tap.2
    dict set rules gate_length                0.15  ;# poly.1a
    dict set rules lvt_pmos_gate_length       0.35  ;# poly.1b
    dict set rules diff_spacing               0.27  ;# diff/tap.3
    dict set rules nwell_tap_enclosure        0.18  ;# diff/tap.10
    dict set rules poly_spacing               0.21  ;# poly.2
    dict set rules poly_endcap                0.13  ;# poly.8
    dict set rules resistor_width             0.35  ;# P+ poly.1a
    dict set rules resistor_diff_spacing      0.48  ;# poly.9
    dict set rules contact_size               0.17  ;# licon.1
    dict set rules resistor_contact_length    2.0   ;# licon.1c
    dict set rules contact_spacing            0.17  ;# licon.2
    dict set rules diff_contact_enclosure     0.06  ;# licon.5c
    dict set rules poly_contact_enclosure     0.05  ;# licon.8
    dict set rules poly_contact_end_enclosure 0.08  ;# licon.8a
    dict set rules poly_contact_pdiff_spacing 0.235 ;# licon.9 + psdm.5a
    dict set rules contact_gate_spacing       0.055 ;# licon.11
    dict set rules poly_contact_diff_spacing  0.19  ;# licon.14
    dict set rules li_spacing                 0.17  ;# li.3
    dict set rules li_contact_enclosure       0.08  ;# li.5
    dict set rules mcon_size                  0.17  ;# mcon.1
    dict set rules mcon_spacing               0.19  ;# mcon.2
    dict set rules met1_width                 0.14  ;# met1.1
    dict set rules met1_spacing               0.14  ;# met1.2
    dict set rules met1_mcon_enclosure        0.03  ;# met1.4
    dict set rules met1_mcon_end_enclosure    0.06  ;# met1.5
    dict set rules met1_area                  0.083 ;# met1.6, um2
    dict set rules via3_size                  0.2   ;# via3.1
    dict set rules via3_spacing               0.2   ;# via3.2
    dict set rules met4_width                 0.3   ;# met4.1
    dict set rules met4_via3_enclosure        0.005 ;# met4.3 - via3.4
    dict set rules met4_wide_spacing          0.4   ;# met4.5a
    dict set rules met4_wide_halo             0.4   ;# met4.5a
    dict set rules mim_spacing                0.84  ;# capm.2a
    dict set rules mim_plate_enclosure        0.14  ;# capm.3
    dict set rules mim_contact_enclosure      0.08  ;# capm.4 - via3.4
    dict set rules mim_via3_spacing           0.08  ;# capm.5 - via3.4

    # Margins over the rules
    dict set rules contact_gate_margin        0.025 ;# holds poly.2 beside a dummy gate's pad
    dict set rules gate_bar_margin            0.005 ;# spare over licon.9 + psdm.5a
    dict set rules gate_strap_margin          0.06  ;# spare over li.3
    dict set rules strap_track_gap            0.07  ;# spare, gate bar to the first gate track
    dict set rules track_rise                 0.17  ;# spare, contact straps to the first drain track
    dict set rules ring_row_margin            0.07  ;# spare over diff/tap.3
    dict set rules ring_bar_margin            0.04  ;# spare over li.3
    dict set rules ring_track_margin          0.06  ;# holds met1.2 past the ring strap's widening
    dict set rules ring_contact_margin        0.12  ;# spare over mcon.2
    dict set rules resistor_via_margin        0.04  ;# spare over met1.5
    dict set rules resistor_length_delta      0.08  ;# l_delta of the kit's res_xhigh_po generator
    dict set rules top_plate_inset            0.05  ;# spare, met4 plate inside the MiM cap
    dict set rules mim_contact_margin         0.02  ;# spare over capm.4
    dict set rules top_strap_margin           0.2   ;# spare over met4.1
    dict set rules tie_gap_margin             0.07  ;# spare over capm.5
    dict set rules tie_end_margin             0.045 ;# spare over met4.3
    dict set rules plate_margin               0.06  ;# spare over capm.3

    variable devices {
        nfet_01v8 {
            model sky130_fd_pr__nfet_01v8 gate nmos diffusion ndiff contact ndiffc
            min_w gate_width min_l gate_length ring substrate rail VSS
        }
        nfet_01v8_lvt {
            model sky130_fd_pr__nfet_01v8_lvt gate nmoslvt diffusion ndiff contact ndiffc
            min_w gate_width min_l gate_length ring substrate rail VSS
        }
        pfet_01v8 {
            model sky130_fd_pr__pfet_01v8 gate pmos diffusion pdiff contact pdiffc
            min_w gate_width min_l gate_length ring nwell rail VDD
        }
        pfet_01v8_lvt {
            model sky130_fd_pr__pfet_01v8_lvt gate pmoslvt diffusion pdiff contact pdiffc
            min_w gate_width min_l lvt_pmos_gate_length ring nwell rail VDD
        }
    }

    variable rings {
        substrate {tap psubdiff contact psubdiffcont well "" port VSS}
        nwell {tap nsubdiff contact nsubdiffcont well nwell port VDD}
    }
}

# Rules in grid steps

proc prim::rule {name} {
    return [steps prim "rule $name" [rule_um $name]]
}

proc prim::rule_um {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "prim: unknown rule '$name'"
    }
    set value [dict get $rules $name]
    if {![string is double -strict $value] || $value < 0} {
        error "prim: rule $name '$value' is not a length in um"
    }
    return $value
}

# Return an area rule in square grid steps
proc prim::area_rule {name} {
    variable step
    return [expr {int(ceil([rule_um $name] / ($step * $step) - 1e-9))}]
}

# Parameter checks

proc prim::refuse {cell message} {
    error "$cell: $message" {} [list PRIM REFUSED]
}

proc prim::number {cell what value} {
    if {![string is double -strict $value]} {
        refuse $cell "$what '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc prim::whole {cell what value minimum} {
    if {![string is integer -strict $value]} {
        refuse $cell "$what '$value' is not a whole number"
    }
    if {$value < $minimum} {
        refuse $cell "$what $value is under the minimum $minimum"
    }
    return [expr {int($value)}]
}

# Return a length in grid steps
proc prim::steps {cell what value} {
    variable step
    set value [number $cell $what $value]
    set count [expr {round($value / $step)}]
    if {abs($count * $step - $value) > 1e-9} {
        refuse $cell "$what $value um is off the $step um grid"
    }
    return $count
}

proc prim::at_least {cell what value minimum} {
    set count [steps $cell $what $value]
    if {$count < [steps $cell minimum $minimum]} {
        refuse $cell "$what $value um is under the minimum $minimum um"
    }
    return $count
}

proc prim::device {cell name} {
    variable devices
    if {![dict exists $devices $name]} {
        refuse $cell "unknown device '$name', known: [dict keys $devices]"
    }
    return [dict get $devices $name]
}

proc prim::cell_name {name} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        refuse $name "cell name must be lower case letters, digits and underscores"
    }
    return $name
}

proc prim::box_steps {cell what box} {
    if {[llength $box] != 4} {
        refuse $cell "$what '$box' is not a box of four numbers"
    }
    set result {}
    foreach value $box {
        lappend result [steps $cell $what $value]
    }
    lassign $result x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        refuse $cell "$what '$box' has no area"
    }
    return $result
}

proc prim::output_folder {cell folder} {
    if {![file isdirectory $folder]} {
        refuse $cell "output folder '$folder' does not exist"
    }
    return $folder
}

# Drawing in grid steps

proc prim::um {count} {
    variable step
    return [format %.3fum [expr {$count * $step}]]
}

proc prim::paint {layer x1 y1 x2 y2} {
    magic::box [um $x1] [um $y1] [um $x2] [um $y2]
    magic::paint $layer
}

proc prim::label_port {name index x1 y1 x2 y2} {
    magic::box [um $x1] [um $y1] [um $x2] [um $y2]
    magic::label $name c metal1
    magic::port make $index
}

proc prim::start_cell {name} {
    if {[lsearch -exact [magic::cellname list allcells] $name] >= 0} {
        magic::cellname delete $name
    }
    magic::cellname create $name
    magic::load $name
    magic::drc off
}

proc prim::finish_cell {name folder netlist} {
    magic::select top cell
    magic::save [file join $folder $name.mag]
    set channel [open [file join $folder $name.spice] w]
    puts -nonewline $channel $netlist
    close $channel
    magic::cellname create prim_scratch
    magic::load prim_scratch
    magic::cellname delete $name
}

# Ring of taps

# Paint a ring around an opening
proc prim::draw_ring {kind x1 y1 x2 y2 width} {
    variable rings
    set ring [dict get $rings $kind]
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]

    # Paint well under the whole ring
    if {[dict get $ring well] ne ""} {
        set enclosure [rule nwell_tap_enclosure]
        paint [dict get $ring well] [expr {$ox1 - $enclosure}] [expr {$oy1 - $enclosure}] \
            [expr {$ox2 + $enclosure}] [expr {$oy2 + $enclosure}]
    }

    # Paint tap and li sides
    foreach layer [list [dict get $ring tap] locali] {
        paint $layer $ox1 $oy1 $ox2 $y1
        paint $layer $ox1 $y2 $ox2 $oy2
        paint $layer $ox1 $y1 $x1 $y2
        paint $layer $x2 $y1 $ox2 $y2
    }

    # Paint tap contacts clear of the corners
    set inset [ring_contact_inset]
    set contact [dict get $ring contact]
    paint $contact [expr {$x1 + $inset}] $oy1 [expr {$x2 - $inset}] $y1
    paint $contact [expr {$x1 + $inset}] $y2 [expr {$x2 - $inset}] $oy2
    paint $contact $ox1 [expr {$y1 + $inset}] $x1 [expr {$y2 - $inset}]
    paint $contact $x2 [expr {$y1 + $inset}] $ox2 [expr {$y2 - $inset}]

    # Widen the strap for its vias
    set via [rule mcon_size]
    set need [expr {$via + 2 * [rule met1_mcon_enclosure]}]
    set grow [expr {max(0, int(ceil(($need - $width) / 2.0)))}]
    set metal [expr {$width + 2 * $grow}]
    set mx1 [expr {$ox1 - $grow}]
    set my1 [expr {$oy1 - $grow}]
    set mx2 [expr {$ox2 + $grow}]
    set my2 [expr {$oy2 + $grow}]
    set ix1 [expr {$mx1 + $metal}]
    set iy1 [expr {$my1 + $metal}]
    set ix2 [expr {$mx2 - $metal}]
    set iy2 [expr {$my2 - $metal}]
    paint metal1 $mx1 $my1 $mx2 $iy1
    paint metal1 $mx1 $iy2 $mx2 $my2
    paint metal1 $mx1 $iy1 $ix1 $iy2
    paint metal1 $ix2 $iy1 $mx2 $iy2

    # Paint vias along each side
    set half [expr {$via / 2}]
    set cx1 [expr {$ox1 + $width / 2 - $half}]
    set cy1 [expr {$oy1 + $width / 2 - $half}]
    set cx2 [expr {$ox2 - $width / 2 - $half}]
    set cy2 [expr {$oy2 - $width / 2 - $half}]
    paint viali [expr {$x1 + $inset}] $cy1 [expr {$x2 - $inset}] [expr {$cy1 + $via}]
    paint viali [expr {$x1 + $inset}] $cy2 [expr {$x2 - $inset}] [expr {$cy2 + $via}]
    paint viali $cx1 [expr {$y1 + $inset}] [expr {$cx1 + $via}] [expr {$y2 - $inset}]
    paint viali $cx2 [expr {$y1 + $inset}] [expr {$cx2 + $via}] [expr {$y2 - $inset}]

    return [list $mx1 $my1 $mx2 [expr {$my1 + $metal}]]
}

# Check the ring width
proc prim::ring_width {cell value} {
    return [at_least $cell "ring width" $value [rule_um contact_size]]
}

# Return the corner inset of tap contacts
proc prim::ring_contact_inset {} {
    return [expr {max([rule contact_spacing], [rule mcon_spacing]) + [rule ring_contact_margin]}]
}

# Return the least ring opening
proc prim::ring_opening {} {
    return [expr {2 * [ring_contact_inset] + [rule contact_size]}]
}

# Rows of gates

# Return the spacings along a row
proc prim::row_spacing {length} {
    set gap [expr {[rule contact_gate_spacing] + [rule contact_gate_margin]}]
    set end [expr {[rule diff_contact_enclosure] + [rule contact_size] + $gap}]
    set middle [expr {2 * $gap + [rule contact_size]}]
    return [list $gap $end $middle [expr {$length + $middle}]]
}

# Return the contact columns
proc prim::contact_columns {length gate_count} {
    lassign [row_spacing $length] gap end middle pitch
    set columns [list [rule diff_contact_enclosure]]
    for {set region 1} {$region <= $gate_count} {incr region} {
        lappend columns [expr {$end + ($region - 1) * $pitch + $length + $gap}]
    }
    return $columns
}

# Return the track height
proc prim::track_height {} {
    return [expr {max([rule met1_width], [rule mcon_size] + 2 * [rule met1_mcon_enclosure])}]
}

# Keep a track at least a track pitch long, and long enough for met1.6.
proc prim::track_length {} {
    set height [track_height]
    set area [area_rule met1_area]
    return [expr {max($height + [rule met1_spacing], int(ceil(double($area) / $height)))}]
}

# Read options against their defaults
proc prim::options {what defaults arguments} {
    if {[llength $arguments] % 2} {
        refuse $what "options must come in -name value pairs"
    }
    set result $defaults
    foreach {key value} $arguments {
        set key [string trimleft $key -]
        if {![dict exists $defaults $key]} {
            refuse $what "unknown option -$key, known: [join [dict keys $defaults] {, }]"
        }
        dict set result $key $value
    }
    dict for {key value} $result {
        if {$value eq "required"} {
            refuse $what "option -$key is required"
        }
    }
    return $result
}
