# Geometry check

namespace eval geometry {
    # Gate layers
    variable gate_layers {
        nmos pmos nmoslvt pmoslvt pmosmvt pmoshvt scnmos scpmos scpmoshvt npd npass ppu
        nnmos mvnmos mvpmos mvnnmos mvnmosesd mvpmosesd
    }
    # Body layers of other devices
    variable body_layers {
        npolyres ppolyres xpolyres ndiffres pdiffres mvndiffres mvpdiffres rmp
        varactor mvvaractor varactorhvt mimcap mimcap2 photodiode pbase nbase
        pdiode ndiode nndiode pdiodelvt pdiodehvt ndiodelvt mvpdiode mvndiode
    }
    variable tap_layers {
        substrate {psubdiff psubdiffcont}
        nwell {nsubdiff nsubdiffcont}
    }

    # Bring .mag units, a/b of the 0.01 um lambda under magscale a b, and .ext units, lscale/1E6 of lambda, to grid steps.
    variable lambda_steps 2
    variable ext_lambda 1000000
    variable unit_um 0.005
}

proc geometry::plural {count word} {
    if {$count == 1} {
        return "$count $word"
    }
    return "$count ${word}s"
}

# Reading files

# Read a .mag file
proc geometry::read_mag {path} {
    if {![file isfile $path]} {
        error "there is no layout $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set number 0
    set layers [dict create]
    set properties [dict create]
    set uses {}
    set tech ""
    set scale {1 1}
    set section ""
    set ended 0
    set integer {-?[0-9]+}
    foreach line $lines {
        incr number
        if {$line eq ""} {
            continue
        }
        if {$ended} {
            error "$path line $number follows the end: '$line'"
        }
        if {$number == 1} {
            if {$line ne "magic"} {
                error "$path is not a Magic layout, its first line is '[string range $line 0 60]'"
            }
            continue
        }
        if {[regexp {^tech (\S+)$} $line -> tech]} {
        } elseif {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> numerator denominator]} {
            set scale [list $numerator $denominator]
        } elseif {[regexp "^timestamp $integer$" $line]} {
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
        } elseif {[regexp "^rect ($integer) ($integer) ($integer) ($integer)$" $line -> x1 y1 x2 y2]} {
            if {$section in {"" labels properties}} {
                error "$path line $number: a rect outside a layer section: '$line'"
            }
            if {$x2 <= $x1 || $y2 <= $y1} {
                error "$path line $number: a rect with no area: '$line'"
            }
            dict lappend layers $section [list $x1 $y1 $x2 $y2]
        } elseif {[regexp "^rlabel \\S+ (s )?($integer ){5}\\S+$" $line]} {
        } elseif {[regexp "^flabel \\S+ (s )?($integer ){5}\\S+ ($integer ){4}\\S+$" $line]} {
        } elseif {[regexp {^port [0-9]+ [nsewc]*( \S+)*$} $line]} {
        } elseif {[regexp {^use (\S+) +\S+( +\S+)?$} $line -> child]} {
            lappend uses $child
        } elseif {[regexp "^array ($integer ){5}$integer$" $line]} {
        } elseif {[regexp "^transform ($integer ){5}$integer$" $line]} {
        } elseif {[regexp "^box ($integer ){3}$integer$" $line]} {
        } elseif {[regexp {^string (\S+) ?(.*)$} $line -> key value]} {
            if {$section ne "properties"} {
                error "$path line $number: a property outside the properties section: '$line'"
            }
            dict set properties $key $value
        } else {
            error "$path line $number is unparsed: '$line'"
        }
    }
    if {!$ended} {
        error "$path has no end line"
    }
    if {$tech ne "sky130A"} {
        error "$path is for technology '$tech', not sky130A"
    }
    return [dict create tech $tech scale $scale layers $layers properties $properties uses $uses]
}

# Read the devices of a .ext file
proc geometry::read_ext {path} {
    variable lambda_steps
    variable ext_lambda
    if {![file isfile $path]} {
        error "Magic wrote no extraction $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set devices {}
    set tech ""
    set scale ""
    set number 0
    foreach line $lines {
        incr number
        if {$line eq ""} {
            continue
        }
        if {[catch {lindex $line 0} keyword]} {
            error "$path line $number is unparsed: '$line'"
        }
        switch -- $keyword {
            timestamp - version - style - resistclasses - parameters - port - node - substrate -
            equiv - cap - attr - subcap - merge - killnode {}
            tech {set tech [lindex $line 1]}
            scale {
                set scale [lrange $line 1 end]
                set lscale [lindex $scale 2]
                if {[llength $scale] != 3 || ![string is double -strict $lscale] || $lscale <= 0} {
                    error "$path has the scale line '$line'"
                }
                set factor [expr {$lscale * $lambda_steps / $ext_lambda}]
                if {$factor != round($factor) || $factor < 1} {
                    error "$path has scale '$scale', whose unit is not a whole number of 0.005 um steps"
                }
                set factor [expr {int(round($factor))}]
            }
            device {
                if {![info exists factor]} {
                    error "$path has a device before its scale line"
                }
                lassign $line -> class model x1 y1 x2 y2
                set box {}
                foreach value [list $x1 $y1 $x2 $y2] {
                    if {![string is integer -strict $value]} {
                        error "$path line $number has no device box: '$line'"
                    }
                    lappend box [expr {$value * $factor}]
                }
                # Skip the parameters
                set parameters [dict create]
                set position 7
                while {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} [lindex $line $position] -> key value]} {
                    dict set parameters $key $value
                    incr position
                }
                set substrate [lindex $line $position]
                set gate [lindex $line [expr {$position + 1}]]
                set terminals [lmap offset {4 7} {lindex $line [expr {$position + $offset}]}]
                if {$class eq "msubckt" && !([dict exists $parameters l] && [dict exists $parameters w])} {
                    error "$path line $number: a transistor without l and w: '$line'"
                }
                set l ""
                set w ""
                if {$class eq "msubckt"} {
                    foreach key {l w} {
                        set value [dict get $parameters $key]
                        if {![string is integer -strict $value]} {
                            error "$path line $number: $key '$value' is not a whole number of units"
                        }
                        set $key [expr {$value * $factor}]
                    }
                }
                lappend devices [list $class $model $box $substrate $gate $l $w $terminals]
            }
            default {error "$path line $number is unparsed: '$line'"}
        }
    }
    if {$tech ne "sky130A"} {
        error "$path is an extraction for technology '$tech', not sky130A"
    }
    if {$scale eq ""} {
        error "$path has no scale line"
    }
    return $devices
}

# Shapes

# Group touching rectangles
proc geometry::pieces {rects} {
    set count [llength $rects]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $rects $first] ax1 ay1 ax2 ay2
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $rects $second] bx1 by1 bx2 by2
            set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$overlap_x >= 0 && $overlap_y >= 0 && $overlap_x + $overlap_y > 0} {
                set root_first [root $parent $first]
                set root_second [root $parent $second]
                if {$root_first != $root_second} {
                    lset parent $root_second $root_first
                }
            }
        }
    }
    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [root $parent $index] [lindex $rects $index]
    }
    return [dict values $groups]
}

proc geometry::root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

proc geometry::bounds {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc geometry::area {rects} {
    set total 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        incr total [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $total
}

proc geometry::contains {rect box} {
    lassign $rect x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    return [expr {$x1 <= $bx1 && $bx2 <= $x2 && $y1 <= $by1 && $by2 <= $y2}]
}

# Judge each shape enclosed or open
proc geometry::enclosed {piece shapes} {
    # Compress the coordinates
    set xs {}
    set ys {}
    foreach rect [concat $piece $shapes] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set column_of [dict create]
    set row_of [dict create]
    foreach x $xs index [range [llength $xs]] {
        dict set column_of $x $index
    }
    foreach y $ys index [range [llength $ys]] {
        dict set row_of $y $index
    }

    # Mark the tap
    set grid [lrepeat [expr {$columns * $rows}] 0]
    foreach rect $piece {
        lassign $rect x1 y1 x2 y2
        for {set column [dict get $column_of $x1]} {$column < [dict get $column_of $x2]} {incr column} {
            for {set row [dict get $row_of $y1]} {$row < [dict get $row_of $y2]} {incr row} {
                lset grid [expr {$row * $columns + $column}] 1
            }
        }
    }

    # Flood through corners too, so that tap meeting only at a corner counts as open.
    lset grid 0 2
    set frontier {0}
    while {[llength $frontier]} {
        set next {}
        foreach cell $frontier {
            set row [expr {$cell / $columns}]
            set column [expr {$cell % $columns}]
            foreach {step_x step_y} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                set new_column [expr {$column + $step_x}]
                set new_row [expr {$row + $step_y}]
                if {$new_column < 0 || $new_row < 0 || $new_column >= $columns || $new_row >= $rows} {
                    continue
                }
                set neighbour [expr {$new_row * $columns + $new_column}]
                if {[lindex $grid $neighbour] == 0} {
                    lset grid $neighbour 2
                    lappend next $neighbour
                }
            }
        }
        set frontier $next
    }

    # Judge each shape
    set result {}
    foreach rect $shapes {
        lassign $rect x1 y1 x2 y2
        set closed 1
        for {set column [dict get $column_of $x1]} {$column < [dict get $column_of $x2] && $closed} {incr column} {
            for {set row [dict get $row_of $y1]} {$row < [dict get $row_of $y2]} {incr row} {
                if {[lindex $grid [expr {$row * $columns + $column}]] == 2} {
                    set closed 0
                    break
                }
            }
        }
        lappend result $closed
    }
    return $result
}

proc geometry::range {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

proc geometry::um {units} {
    variable unit_um
    return [format %.5f [expr {$units * $unit_um}]]
}

# Sum area and first moments
proc geometry::moments {rects} {
    set area 0
    set sum_x 0
    set sum_y 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set part [expr {($x2 - $x1) * ($y2 - $y1)}]
        incr area $part
        incr sum_x [expr {$part * ($x1 + $x2)}]
        incr sum_y [expr {$part * ($y1 + $y2)}]
    }
    return [list $area $sum_x $sum_y]
}

# Work in Magic

# List the hierarchy
proc geometry::hierarchy {cell} {
    set result [list $cell]
    set queue [list $cell]
    while {[llength $queue]} {
        set queue [lassign $queue parent]
        foreach child [magic::cellname list children $parent] {
            if {$child ni $result} {
                lappend result $child
                lappend queue $child
            }
        }
    }
    return $result
}

# Flatten and extract a cell
proc geometry::flatten {cell folder} {
    variable gate_layers
    variable body_layers
    variable lambda_steps
    set flat geometry_flat_$cell
    magic::load $cell
    magic::flatten $flat
    magic::load $flat
    magic::select top cell
    magic::save $flat
    magic::extract path $folder
    magic::extract no all
    magic::extract all
    set layout [read_mag [file join $folder $flat.mag]]

    # Scale to grid steps
    lassign [dict get $layout scale] numerator denominator
    if {$denominator == 0 || ($numerator * $lambda_steps) % $denominator} {
        error "the flat layout has magscale '$numerator $denominator', whose unit is not a whole number of 0.005 um steps"
    }
    set factor [expr {$numerator * $lambda_steps / $denominator}]
    dict for {layer rects} [dict get $layout layers] {
        set scaled {}
        foreach rect $rects {
            set values {}
            foreach value $rect {
                lappend values [expr {$value * $factor}]
            }
            lappend scaled $values
        }
        dict set layout layers $layer $scaled
    }
    set devices [read_ext [file join $folder $flat.ext]]

    # Gather device pieces
    set bodies {}
    dict for {layer rects} [dict get $layout layers] {
        if {$layer in $gate_layers || $layer in $body_layers} {
            foreach piece [pieces $rects] {
                lappend bodies [dict create layer $layer rects $piece model "" gate "" terminals {}]
            }
        }
    }

    # Match devices to pieces
    foreach device $devices {
        lassign $device class model box substrate gate l w terminals
        set found -1
        foreach index [range [llength $bodies]] {
            foreach rect [dict get [lindex $bodies $index] rects] {
                if {[contains $rect $box]} {
                    set found $index
                }
            }
        }
        if {$found < 0} {
            error "$cell: the device $model at box $box lies on no known device layer"
        }
        set piece [lindex $bodies $found]
        if {[dict get $piece model] ne ""} {
            error "$cell: two devices claim the [dict get $piece layer] at box $box"
        }
        set transistor [expr {[dict get $piece layer] in $gate_layers}]
        if {$transistor && $class ne "msubckt"} {
            error "$cell: the device line of $model at box $box is of class $class, not a transistor"
        }

        # Confirm the scales
        set rects [dict get $piece rects]
        lassign [bounds $rects] x1 y1 x2 y2
        if {$transistor && [area $rects] == ($x2 - $x1) * ($y2 - $y1)} {
            if {[lsort -integer [list $l $w]] ne [lsort -integer [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]]} {
                error "$cell: the device at box $box has l=$l w=$w, but its gate is\
                    [expr {$x2 - $x1}] by [expr {$y2 - $y1}] units"
            }
        }
        dict set piece model $model
        if {$transistor} {
            dict set piece gate $gate
            dict set piece terminals $terminals
        }
        lset bodies $found $piece
    }

    # Keep the devices
    set result {}
    foreach piece $bodies {
        if {[dict get $piece model] ne ""} {
            lappend result $piece
        } elseif {[dict get $piece layer] in $gate_layers} {
            error "$cell: the [dict get $piece layer] gate at [bounds [dict get $piece rects]] has no device in the extraction"
        }
    }
    return [list $layout $result]
}

proc geometry::check_pair {cell halves devices} {
    if {[llength $halves] != 2 || [lindex $halves 0] eq [lindex $halves 1]} {
        return [list 0 "pair $cell: centroid_halves is '$halves', not two gate net names"]
    }
    set groups {}
    foreach net $halves {
        set pieces {}
        foreach piece $devices {
            if {[dict get $piece gate] eq $net} {
                lappend pieces $piece
            }
        }
        lappend groups $net $pieces
    }
    return [same_centroids "pair $cell" half gate $groups]
}

# Judge a mirror's drains
proc geometry::check_mirror {cell drains devices} {
    if {[llength $drains] < 2 || [llength [lsort -unique $drains]] != [llength $drains]} {
        return [list 0 "mirror $cell: centroid_drains is '$drains', not two or more drain net names"]
    }
    set groups {}
    foreach net $drains {
        set pieces {}
        foreach piece $devices {
            if {$net in [dict get $piece terminals]} {
                lappend pieces $piece
            }
        }
        lappend groups $net $pieces
    }
    return [same_centroids "mirror $cell" device gate $groups]
}

# Compare centroids with the first
proc geometry::same_centroids {what member noun groups} {
    variable unit_um
    set sums {}
    foreach {net pieces} $groups {
        set rects {}
        foreach piece $pieces {
            lappend rects {*}[dict get $piece rects]
        }
        if {[llength $pieces] == 0} {
            puts "geometry: $what $member $net: no $noun"
            return [list 0 "$what: $member $net has no $noun"]
        }
        lassign [moments $rects] area sum_x sum_y
        set x [expr {double($sum_x) / (2 * $area)}]
        set y [expr {double($sum_y) / (2 * $area)}]
        puts "geometry: $what $member $net: [plural [llength $pieces] $noun], [format %.6f [expr {$area * $unit_um * $unit_um}]] um2,\
            centroid ([um $x], [um $y]) um"
        lappend sums [list $net $area $sum_x $sum_y]
    }

    # Compare in exact integers
    lassign [lindex $sums 0] first_net area_a x_a y_a
    foreach sum [lrange $sums 1 end] {
        lassign $sum net area_b x_b y_b
        set cross_x [expr {$x_a * $area_b - $x_b * $area_a}]
        set cross_y [expr {$y_a * $area_b - $y_b * $area_a}]
        set scale [expr {2 * $area_a * $area_b}]
        set shift "([um [expr {double($cross_x) / $scale}]], [um [expr {double($cross_y) / $scale}]]) um"
        # Half a step is |cross| < area_a * area_b
        set limit [expr {$area_a * $area_b}]
        if {abs($cross_x) >= $limit || abs($cross_y) >= $limit} {
            return [list 0 "$what: centroids of $first_net and $net differ by $shift, half the $unit_um um grid or more"]
        }
        puts "geometry: $what: centroids of $first_net and $net differ by $shift, under half the $unit_um um grid"
    }
    return [list 1 ""]
}

proc geometry::check_ring {cell kind layout devices} {
    variable tap_layers
    if {![dict exists $tap_layers $kind]} {
        return [list 0 "ring $cell: guard_ring is '$kind', not one of [dict keys $tap_layers]"]
    }
    set layers [dict get $tap_layers $kind]
    set taps {}
    foreach layer $layers {
        if {[dict exists $layout layers $layer]} {
            lappend taps {*}[dict get $layout layers $layer]
        }
    }
    if {[llength $devices] == 0} {
        return [list 0 "ring $cell: no device to guard"]
    }
    if {[llength $taps] == 0} {
        return [list 0 "ring $cell: no [join $layers { or }]"]
    }

    # Try each piece of tap
    set rects {}
    set owners {}
    foreach piece $devices index [range [llength $devices]] {
        foreach rect [dict get $piece rects] {
            lappend rects $rect
            lappend owners $index
        }
    }
    set pieces [pieces $taps]
    set best -1
    set best_count -1
    foreach piece $pieces number [range [llength $pieces]] {
        set open {}
        foreach closed [enclosed $piece $rects] owner $owners {
            if {!$closed} {
                dict set open $owner 1
            }
        }
        set count [expr {[llength $devices] - [dict size $open]}]
        if {$count > $best_count} {
            set best $number
            set best_count $count
        }
    }
    set piece [lindex $pieces $best]
    lassign [bounds $piece] x1 y1 x2 y2
    set total [llength $devices]
    puts "geometry: ring $cell $kind: piece [expr {$best + 1}] of [llength $pieces] of [join $layers { and }],\
        [plural [llength $piece] rectangle], from ([um $x1], [um $y1]) to ([um $x2], [um $y2]) um,\
        encloses $best_count of [plural $total device]"
    if {$best_count == $total} {
        return [list 1 ""]
    }
    return [list 0 "ring $cell: open, no single piece of $kind tap encloses all [plural $total device]"]
}

# Check the marked cells
proc geometry::work {layout folder} {
    set top [file rootname [file tail $layout]]
    cd $folder
    magic::load [file rootname $layout]
    set cells [hierarchy $top]
    puts "geometry: [plural [llength $cells] cell] in the hierarchy of $top"

    # Read the marks
    set marked {}
    foreach cell $cells {
        set path [magic::cellname list filepath $cell]
        if {$path eq "" || $path eq "(none)"} {
            error "$cell has no file"
        }
        # Magic gives the top cell's path without .mag and a child's with it, so add the extension where it lacks.
        if {[file extension $path] ne ".mag"} {
            append path .mag
        }
        read_mag $path
        magic::load $cell
        set halves [magic::property centroid_halves]
        set drains [magic::property centroid_drains]
        set kind [magic::property guard_ring]
        if {$halves ne "" || $drains ne "" || $kind ne ""} {
            lappend marked [list $cell $halves $drains $kind]
        }
    }
    if {[llength $marked] == 0} {
        return "FAIL, nothing to check: no cell of $top has the property centroid_halves, centroid_drains or guard_ring"
    }

    set counts [dict create pair 0 mirror 0 ring 0]
    set failures {}

    # Refuse an unringed parent
    set matched {}
    set ringed {}
    foreach mark $marked {
        lassign $mark cell halves drains kind
        if {$halves ne "" || $drains ne ""} {
            lappend matched $cell
        }
        if {$kind ne ""} {
            lappend ringed $cell
        }
    }
    foreach cell $cells {
        foreach child [magic::cellname list children $cell] {
            if {$child in $matched && $cell ni $ringed} {
                set message "block $cell: holds the matched cell $child but carries no guard_ring mark"
                puts "geometry: FAIL $message"
                lappend failures $message
            }
        }
    }

    foreach mark $marked {
        lassign $mark cell halves drains kind
        lassign [flatten $cell $folder] flat devices
        foreach check {pair mirror ring} value [list $halves $drains $kind] {
            if {$value eq ""} {
                continue
            }
            dict incr counts $check
            switch $check {
                pair {lassign [check_pair $cell $value $devices] passed message}
                mirror {lassign [check_mirror $cell $value $devices] passed message}
                ring {lassign [check_ring $cell $value $flat $devices] passed message}
            }
            if {$passed} {
                puts "geometry: pass $check $cell"
            } else {
                puts "geometry: FAIL $message"
                lappend failures $message
            }
        }
    }
    set counted "[plural [dict get $counts pair] pair] and [plural [dict get $counts ring] ring]"
    if {[dict get $counts mirror]} {
        set counted "[plural [dict get $counts pair] pair], [plural [dict get $counts mirror] mirror] and [plural [dict get $counts ring] ring]"
    }
    if {[llength $failures]} {
        return "FAIL, [plural [llength $failures] failure] in $counted, the first: [lindex $failures 0]"
    }
    return "pass, $counted"
}

# Run from tclsh

proc geometry::fail {message} {
    puts "geometry: FAIL $message"
    exit 1
}

proc geometry::main {arguments} {
    global env
    if {[llength $arguments] != 1} {
        fail "usage: tclsh layout/checks/geometry.tcl CELL.mag"
    }
    set layout [file normalize [lindex $arguments 0]]
    set cell [file rootname [file tail $layout]]
    if {[file extension $layout] ne ".mag"} {
        fail "$layout is not a .mag file"
    }
    if {[catch {read_mag $layout} message]} {
        fail "$cell: $message"
    }
    if {![info exists env(PDK_ROOT)]} {
        fail "$cell: PDK_ROOT is not set"
    }
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $magicrc]} {
        fail "$cell: there is no Magic start-up file $magicrc"
    }

    # Work in a folder of its own
    set folder [file normalize [file join build checks geometry $cell]]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel "set geometry_layout [list $layout]"
    puts $channel "set geometry_folder [list $folder]"
    puts $channel "source [list [file normalize [info script]]]"
    puts $channel "quit -noprompt"
    close $channel
    puts "geometry: checking $cell in $folder"
    set log [file join $folder magic.out]
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null >& $log} message]} {
        fail "$cell: Magic stopped: $message, see $log"
    }

    # Judge by the last line
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    set result ""
    foreach line $lines {
        if {[string match "geometry: *" $line]} {
            puts $line
            set result $line
        }
    }
    if {![regexp {^geometry: (pass|FAIL), } $result -> verdict]} {
        fail "$cell: Magic gave no result line, see $log"
    }
    exit [expr {$verdict ne "pass"}]
}

if {[info commands magic::load] ne ""} {
    if {[catch {geometry::work $::geometry_layout $::geometry_folder} result]} {
        set result "FAIL, $result"
    }
    puts "geometry: $result"
} elseif {[file normalize [info script]] eq [file normalize $argv0]} {
    geometry::main $argv
}
