# Diffusion-end stress netlists

source [file join [file dirname [file normalize [info script]]] .. .. layout checks geometry.tcl]

namespace eval stress {
    # Swept pairs and mirrors, whose extracted fingers get their drawn sa and sb
    variable pairs {npair_min npair_lvt npair_grid ppair_load ppair_odd}
    variable mirrors {nmirror_min nmirror_multi nmirror_sink nmirror_wide pmirror_min pmirror_multi pmirror_load pmirror_odd}

    # Layers of one diffusion, found from the gate layer that lies on it
    variable diffusions {
        nmos {ndiff ndiffc nmos nmoslvt}
        nmoslvt {ndiff ndiffc nmos nmoslvt}
        pmos {pdiff pdiffc pmos pmoslvt}
        pmoslvt {pdiff pdiffc pmos pmoslvt}
    }

    variable columns {model gate terminals substrate w l sa sb x y}
}

# Return each transistor of a flat cell with its nets, size, sa, sb and gate centre, all lengths in um
proc stress::fingers {mag_path ext_path} {
    variable diffusions
    set layout [geometry::read_mag $mag_path]
    if {[llength [dict get $layout uses]]} {
        error "$mag_path holds subcells, and sa and sb are read from a flat cell"
    }
    lassign [dict get $layout scale] numerator denominator
    if {($numerator * $geometry::lambda_steps) % $denominator} {
        error "$mag_path has magscale '$numerator $denominator', whose unit is not a whole number of grid steps"
    }
    set factor [expr {$numerator * $geometry::lambda_steps / $denominator}]
    set layers [dict create]
    dict for {layer rects} [dict get $layout layers] {
        dict set layers $layer [lmap rect $rects {lmap value $rect {expr {$value * $factor}}}]
    }

    # Group each diffusion kind into its islands once
    set islands [dict create]
    dict for {gate_layer names} $diffusions {
        set rects {}
        foreach name $names {
            if {[dict exists $layers $name]} {
                lappend rects {*}[dict get $layers $name]
            }
        }
        dict set islands $gate_layer [geometry::pieces $rects]
    }

    set result {}
    foreach device [geometry::read_ext $ext_path] {
        lassign $device class model box substrate gate l w terminals
        if {$class ne "msubckt"} {
            error "$ext_path: a device of class $class, model $model, in a cell of transistors only"
        }

        # Find the gate under the device's corner box
        set found ""
        dict for {gate_layer names} $diffusions {
            if {![dict exists $layers $gate_layer]} {
                continue
            }
            foreach rect [dict get $layers $gate_layer] {
                if {[geometry::contains $rect $box]} {
                    set found $gate_layer
                    set gate_rect $rect
                }
            }
        }
        if {$found eq ""} {
            error "$ext_path: the device $model at box $box lies on no gate layer"
        }
        lassign $gate_rect gx1 gy1 gx2 gy2

        # Find the island that holds the gate, and refuse one that is no rectangle
        set island ""
        foreach piece [dict get $islands $found] {
            foreach rect $piece {
                if {[geometry::contains $rect $gate_rect]} {
                    set island $piece
                }
            }
        }
        lassign [geometry::bounds $island] ix1 iy1 ix2 iy2
        if {[geometry::area $island] != ($ix2 - $ix1) * ($iy2 - $iy1)} {
            error "$ext_path: the diffusion of the device at box $box is no rectangle, so sa and sb are undefined"
        }

        # Measure along the channel
        if {$gx2 - $gx1 == $l && $gy2 - $gy1 == $w} {
            set sa [expr {$gx1 - $ix1}]
            set sb [expr {$ix2 - $gx2}]
        } elseif {$gy2 - $gy1 == $l && $gx2 - $gx1 == $w} {
            set sa [expr {$gy1 - $iy1}]
            set sb [expr {$iy2 - $gy2}]
        } else {
            error "$ext_path: the gate at box $box is [expr {$gx2 - $gx1}] by [expr {$gy2 - $gy1}] steps, not l=$l by w=$w"
        }
        lappend result [dict create model $model gate $gate terminals [lsort $terminals] substrate $substrate \
            w [geometry::um $w] l [geometry::um $l] sa [geometry::um $sa] sb [geometry::um $sb] \
            x [geometry::um [expr {($gx1 + $gx2) / 2.0}]] y [geometry::um [expr {($gy1 + $gy2) / 2.0}]]]
    }
    if {[llength $result] == 0} {
        error "$ext_path holds no transistor"
    }
    return $result
}

# Key of a transistor by model, nets and size, under which parallel fingers share one key
proc stress::key {model gate terminals substrate w l} {
    return [list $model $gate [lsort $terminals] $substrate [format %g $w] [format %g $l]]
}

# Read the transistor lines of an extracted subcircuit as {line key}
proc stress::netlist_devices {text cell} {
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt ${cell}( |\$)" $line]} {
            set inside 1
        } elseif {[regexp {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [string match X* $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 8} {
                error "$cell: the device line '$line' is too short"
            }
            lassign $fields name drain gate source body model
            set sizes [dict create]
            foreach field [lrange $fields 6 end] {
                if {[regexp {^([a-z]+)=(\S+)$} $field -> key value]} {
                    dict set sizes $key $value
                }
            }
            foreach key {w l} {
                if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]} {
                    error "$cell: the device line '$line' has no number $key"
                }
            }
            lappend devices [list $line [key $model $gate [list $drain $source] $body [dict get $sizes w] [dict get $sizes l]]]
        }
    }
    if {[llength $devices] == 0} {
        error "the extracted netlist holds no device of $cell"
    }
    return $devices
}

# Return the extracted subcircuit renamed with a suffix, each device line rewritten with its drawn finger
# The command is called with the line, the finger and the line's number, and returns the lines that replace it.
proc stress::rewrite {text cell fingers suffix command} {
    set queues [dict create]
    foreach finger $fingers {
        dict with finger {
            dict lappend queues [key $model $gate $terminals $substrate $w $l] $finger
        }
    }
    set lines {}
    set number 0
    foreach device [netlist_devices $text $cell] {
        lassign $device line key
        if {![dict exists $queues $key] || [llength [dict get $queues $key]] == 0} {
            error "$cell: the device line '$line' has no drawn finger left of its kind"
        }
        set queue [dict get $queues $key]
        dict set queues $key [lrange $queue 1 end]
        dict set lines $line [{*}$command $line [lindex $queue 0] [incr number]]
    }
    dict for {key queue} $queues {
        if {[llength $queue]} {
            error "$cell: [llength $queue] drawn fingers of kind '$key' have no device line"
        }
    }

    # Copy the subcircuit with the rewritten lines
    set result {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt ${cell}( |\$)(.*)" $line -> space ports]} {
            set inside 1
            lappend result ".subckt ${cell}$suffix$space$ports"
        } elseif {$inside && [regexp {^\.ends} $line]} {
            lappend result ".ends ${cell}$suffix"
            set inside 0
        } elseif {$inside} {
            if {[dict exists $lines $line]} {
                lappend result {*}[dict get $lines $line]
            } else {
                lappend result $line
            }
        }
    }
    return [join $result \n]\n
}

# Return the extracted subcircuit renamed, each finger given its drawn sa and sb
proc stress::annotate {text cell fingers suffix} {
    return [rewrite $text $cell $fingers $suffix [list apply {{line finger number} {
        list "$line sa=[format %.4g [dict get $finger sa]] sb=[format %.4g [dict get $finger sb]]"
    }}]]
}

# Return the extracted subcircuit renamed, each finger's gate behind a source of slope times its x from the centre, in V
proc stress::gradient {text cell fingers suffix slope centre} {
    return [rewrite $text $cell $fingers $suffix [list apply {{slope centre line finger number} {
        set fields [regexp -all -inline {\S+} $line]
        set gate [lindex $fields 2]
        lset fields 2 gradient_$number
        set offset [expr {$slope * ([dict get $finger x] - $centre)}]
        list [join $fields] "vgradient_$number gradient_$number $gate [format %.6g $offset]"
    }} $slope $centre]]
}

# Write a finger table with a header line
proc stress::write_fingers {path fingers} {
    variable columns
    set channel [open $path w]
    puts $channel [join $columns \t]
    foreach finger $fingers {
        puts $channel [join [lmap column $columns {dict get $finger $column}] \t]
    }
    close $channel
}

# Return a bench deck that runs each swept cell twice, as drawn with its fingers' sa and sb and as extracted
# The extracted copy's elements, nodes and figures carry the suffix _off, a figure's before its unit.
proc stress::deck {bench cells subckts suffix} {
    set channel [open $bench]
    set text [read $channel]
    close $channel
    set at [string first "\n.control" $text]
    if {$at < 0} {
        error "$bench has no .control line"
    }
    set body [split [string range $text 0 $at] \n]
    set control [split [string range $text [expr {$at + 1}] end] \n]

    # Run the annotated cells on the bench's own nodes, and the extracted cells on copies of them
    set annotated {}
    set extracted {}
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string match {[*.]*} $line]} {
            lappend annotated $line
            continue
        }
        set kind [string tolower [string index [lindex $fields 0] 0]]
        switch -- $kind {
            i - v {set nodes 2}
            e {set nodes 4}
            x {set nodes [expr {[llength $fields] - 2}]}
            default {error "$bench: the line '$line' is no source, controlled source or subcircuit"}
        }
        set copy [list "[lindex $fields 0]_off"]
        foreach node [lrange $fields 1 $nodes] {
            lappend copy [expr {$node eq "0" ? $node : "${node}_off"}]
        }
        lappend copy {*}[lrange $fields [expr {$nodes + 1}] end]
        lappend extracted [join $copy]
        if {$kind eq "x" && [lindex $fields end] in $cells} {
            lset fields end "[lindex $fields end]$suffix"
            set line [join $fields]
        }
        lappend annotated $line
    }
    foreach cell $cells {
        if {[lsearch -regexp $annotated "^\[Xx\]\\S+ .* ${cell}$suffix\$"] < 0} {
            error "$bench has no instance of $cell"
        }
    }

    # Measure both runs, the extracted one under figures with _off before their unit
    set measured {}
    foreach line $control {
        if {[regexp {^let (\S+)_([a-z]+) = (.*)$} $line -> name unit expression]} {
            lappend measured $line
            regsub -all {([vi])\(([^)]+)\)} $expression {\1(\2_off)} expression
            lappend measured "let ${name}_off_$unit = $expression"
        } elseif {[regexp {^print (.*)$} $line -> names]} {
            lappend measured $line
            lappend measured "print [join [lmap name $names {regsub {_([a-z]+)$} $name {_off_\1}}]]"
        } else {
            lappend measured $line
        }
    }
    set title "* Generated by benches/stress/stress.tcl from $bench, each cell with and without its drawn sa and sb\n"
    return "$title[join $annotated \n]\n[join $extracted \n]\n$subckts[join $measured \n]"
}

proc stress::read_file {path} {
    if {![file isfile $path]} {
        error "there is no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Extract the drawn cells of a folder with Magic, for their fingers
proc stress::extract_drawn {layout_folder ext_folder cells} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $magicrc]} {
        error "there is no Magic start-up file $magicrc"
    }
    file mkdir $ext_folder
    set script [file join $ext_folder extract.tcl]
    set channel [open $script w]
    puts $channel "extract path [list [file normalize $ext_folder]]"
    foreach cell $cells {
        if {![file isfile [file join $layout_folder $cell.mag]]} {
            close $channel
            error "there is no layout [file join $layout_folder $cell.mag]"
        }
        puts $channel "load [list [file normalize [file join $layout_folder $cell]]]"
        puts $channel "extract no all"
        puts $channel "extract all"
    }
    puts $channel "quit -noprompt"
    close $channel
    exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null > [file join $ext_folder magic.out] 2>@1
}

# Return the drawn fingers of each cell, with the text of its extracted netlist
proc stress::gather {layout_folder extracted_folder ext_folder cells} {
    extract_drawn $layout_folder $ext_folder $cells
    set result [dict create]
    foreach cell $cells {
        set fingers [fingers [file join $layout_folder $cell.mag] [file join $ext_folder $cell.ext]]
        set text [read_file [file join $extracted_folder $cell.spice]]
        dict set result $cell [list $fingers $text]
    }
    return $result
}

proc stress::main {} {
    variable pairs
    variable mirrors
    set cells [concat $pairs $mirrors]
    set folder build/stress
    file delete -force $folder
    file mkdir $folder

    puts "stress: extracting [llength $cells] cells with signoff"
    exec signoff extract signoff/primitives.toml {*}$cells >@ stdout 2>@ stderr

    puts "stress: extracting the drawn fingers with Magic"
    set gathered [gather build/layout build/extracted [file join $folder ext] $cells]
    set subckts [dict create pair "" mirror ""]
    dict for {cell entry} $gathered {
        lassign $entry fingers text
        write_fingers [file join $folder $cell.fingers] $fingers
        set bench [expr {$cell in $pairs ? "pair" : "mirror"}]
        dict append subckts $bench [annotate $text $cell $fingers _stress]
        puts "stress: $cell, [llength $fingers] fingers"
    }
    foreach bench {pair mirror} list [list $pairs $mirrors] {
        set channel [open [file join $folder $bench.sp] w]
        puts -nonewline $channel [deck benches/$bench.sp $list [dict get $subckts $bench] _stress]
        close $channel
        puts "stress: wrote $folder/$bench.sp"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {stress::main} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
