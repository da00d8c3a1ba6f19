# Primitive drawing helpers

namespace eval prim {
    # Geometry is held in whole grid steps of 0.005 um.
    variable step 0.005

    variable devices {
        nfet_01v8 {
            model sky130_fd_pr__nfet_01v8 gate nmos diffusion ndiff contact ndiffc
            min_w 0.42 min_l 0.15 ring substrate rail VSS
        }
        nfet_01v8_lvt {
            model sky130_fd_pr__nfet_01v8_lvt gate nmoslvt diffusion ndiff contact ndiffc
            min_w 0.42 min_l 0.15 ring substrate rail VSS
        }
        pfet_01v8 {
            model sky130_fd_pr__pfet_01v8 gate pmos diffusion pdiff contact pdiffc
            min_w 0.42 min_l 0.15 ring nwell rail VDD
        }
        pfet_01v8_lvt {
            model sky130_fd_pr__pfet_01v8_lvt gate pmoslvt diffusion pdiff contact pdiffc
            min_w 0.42 min_l 0.35 ring nwell rail VDD
        }
    }

    variable rings {
        substrate {tap psubdiff contact psubdiffcont well "" port VSS}
        nwell {tap nsubdiff contact nsubdiffcont well nwell port VDD}
    }

    variable min_ring_width 0.17
    variable min_ring_opening 0.79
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

# Return a length in um as whole grid steps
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

# Paint a closed tap ring whose opening is the given box
proc prim::draw_ring {kind x1 y1 x2 y2 width} {
    variable rings
    set ring [dict get $rings $kind]
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]

    # paint well under the whole ring
    if {[dict get $ring well] ne ""} {
        set enclosure 36
        paint [dict get $ring well] [expr {$ox1 - $enclosure}] [expr {$oy1 - $enclosure}] \
            [expr {$ox2 + $enclosure}] [expr {$oy2 + $enclosure}]
    }

    # paint tap and local interconnect sides
    foreach layer [list [dict get $ring tap] locali] {
        paint $layer $ox1 $oy1 $ox2 $y1
        paint $layer $ox1 $y2 $ox2 $oy2
        paint $layer $ox1 $y1 $x1 $y2
        paint $layer $x2 $y1 $ox2 $y2
    }

    # paint tap contacts clear of the corners
    set inset 62
    set contact [dict get $ring contact]
    paint $contact [expr {$x1 + $inset}] $oy1 [expr {$x2 - $inset}] $y1
    paint $contact [expr {$x1 + $inset}] $y2 [expr {$x2 - $inset}] $oy2
    paint $contact $ox1 [expr {$y1 + $inset}] $x1 [expr {$y2 - $inset}]
    paint $contact $x2 [expr {$y1 + $inset}] $ox2 [expr {$y2 - $inset}]

    # paint metal strap over the ring
    set grow [expr {max(0, (47 - $width) / 2)}]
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

    # paint metal contacts along the middle of each side
    set half 17
    set cx1 [expr {$ox1 + $width / 2}]
    set cy1 [expr {$oy1 + $width / 2}]
    set cx2 [expr {$ox2 - $width / 2}]
    set cy2 [expr {$oy2 - $width / 2}]
    paint viali [expr {$x1 + $inset}] [expr {$cy1 - $half}] [expr {$x2 - $inset}] [expr {$cy1 + $half}]
    paint viali [expr {$x1 + $inset}] [expr {$cy2 - $half}] [expr {$x2 - $inset}] [expr {$cy2 + $half}]
    paint viali [expr {$cx1 - $half}] [expr {$y1 + $inset}] [expr {$cx1 + $half}] [expr {$y2 - $inset}]
    paint viali [expr {$cx2 - $half}] [expr {$y1 + $inset}] [expr {$cx2 + $half}] [expr {$y2 - $inset}]

    return [list $mx1 $my1 $mx2 [expr {$my1 + $metal}]]
}

proc prim::ring_width {cell value} {
    variable min_ring_width
    return [at_least $cell "ring width" $value $min_ring_width]
}

# Read -name value pairs against their defaults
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
