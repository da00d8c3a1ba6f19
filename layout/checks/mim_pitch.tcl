# MiM pitch check

namespace eval mim_pitch {
    variable pitch 15.0
    variable diode_size 1.0
    # Keep the MiM layers 0.5 um clear of the diode on each side, a margin of the project and not a kit rule.
    variable diode_margin 0.5
    variable model sky130_fd_pr__cap_mim_m3_1
    variable subcircuit pixel
    variable mim_layers metal3,via3,mimcap,mimcc,metal4
    variable rule_tags {capm.2a capm.3 capm.11 met3.3d met4.5b}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc mim_pitch::fail {message} {
    puts "mim_pitch: FAIL $message"
    flush stdout
    exit 1
}

proc mim_pitch::report {text} {
    puts "mim_pitch: $text"
    flush stdout
}

# Netlist

# Read the MiM sizes
proc mim_pitch::read_sizes {path names} {
    variable model
    variable subcircuit
    if {![file isfile $path]} {
        fail "there is no netlist $path, run make"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set text [regsub -all {\n\+} $text " "]
    set body {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subcircuit}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [llength $words]} {
            lappend body $words
        }
    }
    if {[llength $body] == 0} {
        fail "$path has no .subckt $subcircuit with devices"
    }

    set sizes {}
    foreach name $names {
        set found [lsearch -all -inline -exact -nocase -index 0 $body $name]
        if {[llength $found] == 0} {
            fail "$path has no instance $name in .subckt $subcircuit"
        }
        if {[llength $found] > 1} {
            fail "$path has [llength $found] instances named $name in .subckt $subcircuit"
        }
        set words [lindex $found 0]
        set parameters {}
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend positional $word
            }
        }
        if {[lindex $positional end] ne $model} {
            fail "$name is a '[lindex $positional end]', not a $model"
        }
        foreach key {mf m} {
            if {[dict exists $parameters $key] && [dict get $parameters $key] ne "1"} {
                fail "$name has [string toupper $key]=[dict get $parameters $key], and the check draws one unit"
            }
        }
        set size {}
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                fail "$name has no [string toupper $key]"
            }
            set value [dict get $parameters $key]
            if {![string is double -strict $value] || $value <= 0} {
                fail "$name [string toupper $key] '$value' is not a positive number of um"
            }
            lappend size [expr {double($value)}]
        }
        dict set sizes $name $size
    }
    return $sizes
}

# Kit rules

# Read the tagged rules
proc mim_pitch::kit_rules {tags} {
    set path [magic::tech filename]
    if {![file isfile $path]} {
        fail "Magic names the tech file '$path', which does not exist"
    }
    set channel [open $path]
    set text [regsub -all {\\\n\s*} [read $channel] " "]
    close $channel

    set values {}
    foreach tag $tags {
        foreach line [split $text \n] {
            if {[string first "($tag)\"" $line] < 0 || ![regexp {^([^"]*)"} $line -> head]} {
                continue
            }
            set numbers [lsearch -all -inline -regexp [regexp -all -inline {\S+} $head] {^[0-9]+$}]
            if {[llength $numbers]} {
                dict set values $tag [lindex $numbers end]
                break
            }
        }
        if {![dict exists $values $tag]} {
            fail "the tech file $path has no rule ($tag)"
        }
    }

    # Scale the file's values by capm.2a as Magic reports it, because the drc section counts in its own scalefactor.
    set known [magic::tech drc spacing mimcap mimcap]
    if {![string is integer -strict $known] || $known <= 0 || ![dict exists $values capm.2a]} {
        fail "Magic reports no capm.2a spacing to scale the tech file's rules by, got '$known'"
    }
    set scale [expr {double($known) / [dict get $values capm.2a]}]
    dict for {tag value} $values {
        dict set values $tag [expr {int(ceil($value * $scale - 1e-9))}]
    }
    return $values
}

# Drawing

proc mim_pitch::um {count} {
    variable per_um
    return [format %.3fum [expr {double($count) / $per_um}]]
}

proc mim_pitch::figure {count} {
    variable per_um
    return [format %g [expr {double($count) / $per_um}]]
}

# Convert um to internal units
proc mim_pitch::internal {what value} {
    variable per_um
    set count [expr {round($value * $per_um)}]
    if {abs($count - $value * $per_um) > 1e-6} {
        fail "$what $value um is off the [format %g [expr {1.0 / $per_um}]] um grid"
    }
    return $count
}

# Draw one unit
proc mim_pitch::draw_unit {name size folder} {
    lassign $size w l
    if {[catch {prim::mim_array -name $name -w $w -l $l -folder $folder} message]} {
        fail "the MiM primitive refused $name: $message"
    }
    magic::load $name
    magic::select top cell
    set bounds [magic::box values]
    magic::select clear
    magic::select area mimcap
    set layers [lindex [magic::what -list] 0]
    if {$layers ne "mimcap"} {
        fail "$name has layers '$layers' where its capm should be"
    }
    set capm [magic::select bbox]
    magic::select clear
    return [list $bounds $capm]
}

# Place and confirm a cell
proc mim_pitch::place {cell x y expected} {
    magic::box 0 0 0 0
    magic::getcell $cell child 0 0 parent [um $x] [um $y]
    set placed [magic::box values]
    if {$placed ne $expected} {
        fail "Magic placed $cell at '$placed', not at '$expected'"
    }
}

proc mim_pitch::shift {box x y} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc mim_pitch::overlap {one two} {
    lassign $one a1 b1 a2 b2
    lassign $two c1 d1 c2 d2
    return [expr {$a1 < $c2 && $c1 < $a2 && $b1 < $d2 && $d1 < $b2}]
}

# Run full DRC
proc mim_pitch::drc_errors {} {
    magic::select top cell
    magic::drc on
    magic::drc check
    magic::drc catchup
    set count 0
    set rules {}
    foreach {why boxes} [magic::drc listall why] {
        incr count [llength $boxes]
        lappend rules [llength $boxes] $why
    }
    magic::drc off
    return [list $count $rules]
}

proc mim_pitch::main {} {
    variable pitch
    variable diode_size
    variable diode_margin
    variable mim_layers
    variable rule_tags
    variable root
    variable per_um

    # Read the inputs
    set netlist [file normalize [file join $root build xschem pixel.spice]]
    if {[info exists ::mim_pitch_netlist]} {
        set netlist [file normalize $::mim_pitch_netlist]
    }
    set folder [file normalize [file join $root build checks mim_pitch]]
    if {[info exists ::mim_pitch_folder]} {
        set folder [file normalize $::mim_pitch_folder]
    }
    report "netlist $netlist"
    set sizes [read_sizes $netlist {XCHOLD XCPD}]
    if {[catch {source [file join $root layout prims.tcl]} message]} {
        fail "the primitive library did not load: $message"
    }
    file mkdir $folder
    cd $folder
    set cells {mim_pitch_chold mim_pitch_cpd mim_pitch_cell mim_pitch_array mim_pitch_flat}
    foreach cell $cells {
        file delete -force $cell.mag
    }

    # Set full DRC
    magic::drc euclidean on
    magic::drc style drc(full)
    if {[magic::drc list style] ne "drc(full)"} {
        fail "Magic's DRC style is '[magic::drc list style]', not drc(full)"
    }
    magic::cellname create mim_pitch_scratch
    magic::load mim_pitch_scratch
    magic::box 0 0 1um 1um
    set per_um [lindex [magic::box values] 2]
    if {![string is integer -strict $per_um] || $per_um <= 0} {
        fail "Magic gave '$per_um' internal units for 1 um"
    }
    set rules [kit_rules $rule_tags]
    set listed {}
    foreach tag $rule_tags {
        lappend listed "$tag [figure [dict get $rules $tag]] um"
    }
    report "kit rules [join $listed {, }]"

    # Draw the capacitors
    set units {}
    set margin 0
    foreach {key name} {chold XCHOLD cpd XCPD} {
        set unit [draw_unit mim_pitch_$key [dict get $sizes $name] $folder]
        dict set units $key $unit
        lassign $unit bounds capm
        foreach side {0 1} {
            set margin [expr {max($margin, [lindex $capm $side] - [lindex $bounds $side])}]
            set margin [expr {max($margin, [lindex $bounds $side+2] - [lindex $capm $side+2])}]
        }
    }

    # Keep each plate half the kit's plate spacing from the cell edges, so that abutting copies keep the capm and wide met3 spacings.
    set edge [expr {max([dict get $rules capm.2a], [dict get $rules capm.11] + $margin, [dict get $rules met3.3d] + 2 * $margin)}]
    set edge [expr {($edge + 1) / 2}]
    if {[info exists ::mim_pitch_edge]} {
        if {![string is double -strict $::mim_pitch_edge] || $::mim_pitch_edge < 0} {
            fail "edge '$::mim_pitch_edge' is not a distance in um"
        }
        set edge [internal edge $::mim_pitch_edge]
    }
    set size [internal pitch $pitch]
    set chold_capm [lindex [dict get $units chold] 1]
    set cpd_capm [lindex [dict get $units cpd] 1]
    set cpd_width [expr {[lindex $cpd_capm 2] - [lindex $cpd_capm 0]}]
    set offsets [dict create \
        chold [list [expr {$edge - [lindex $chold_capm 0]}] [expr {$edge - [lindex $chold_capm 1]}]] \
        cpd [list [expr {$size - $edge - $cpd_width - [lindex $cpd_capm 0]}] [expr {$edge - [lindex $cpd_capm 1]}]]]

    # Place CHOLD and CPD
    magic::cellname create mim_pitch_cell
    magic::load mim_pitch_cell
    magic::drc off
    set placed {}
    foreach key {chold cpd} {
        lassign [dict get $units $key] bounds capm
        lassign [dict get $offsets $key] x y
        place mim_pitch_$key $x $y [shift $bounds $x $y]
        dict set placed $key [list [shift $bounds $x $y] [shift $capm $x $y]]
    }
    magic::save mim_pitch_cell
    set where {}
    foreach key {chold cpd} {
        lassign [dict get $placed $key] bounds capm
        lappend where "$key at [figure [lindex $capm 0]] [figure [lindex $capm 1]] um"
    }
    report "placement capm [figure $edge] um from the cell edges beside it, [join $where {, }]"

    # Check the fit
    set faults {}
    foreach key {chold cpd} {
        lassign [dict get $placed $key] bounds
        lassign $bounds x1 y1 x2 y2
        if {$x1 < 0 || $y1 < 0 || $x2 > $size || $y2 > $size} {
            lappend faults "$key leaves the [figure $size] um cell"
        }
    }
    if {[overlap [lindex [dict get $placed chold] 0] [lindex [dict get $placed cpd] 0]]} {
        lappend faults "chold and cpd overlap"
    }

    # Tile 2 x 2 at the pitch
    magic::cellname create mim_pitch_array
    magic::load mim_pitch_array
    magic::drc off
    set first ""
    foreach {column row} {0 0 1 0 0 1 1 1} {
        set x [expr {$column * $size}]
        set y [expr {$row * $size}]
        magic::box 0 0 0 0
        magic::getcell mim_pitch_cell child 0 0 parent [um $x] [um $y]
        set box [magic::box values]
        if {$first eq ""} {
            set first $box
        } elseif {$box ne [shift $first $x $y]} {
            fail "Magic placed the pixel cell at '$box', not at '[shift $first $x $y]'"
        }
    }
    magic::save mim_pitch_array

    # Check a flat copy too, so that the verdict does not rest on how Magic lists the errors of subcells.
    set tile [drc_errors]
    magic::flatten mim_pitch_flat
    magic::load mim_pitch_flat
    set flat [drc_errors]
    magic::save mim_pitch_flat
    set errors [lindex $tile 0]
    set wide [figure [expr {[lindex [dict get $placed chold] 1 2] - [lindex [dict get $placed chold] 1 0]}]]
    set high [figure [expr {[lindex [dict get $placed chold] 1 3] - [lindex [dict get $placed chold] 1 1]}]]
    set cpd_high [figure [expr {[lindex $cpd_capm 3] - [lindex $cpd_capm 1]}]]
    report "chold $wide x $high um, cpd [figure $cpd_width] x $cpd_high um, pitch [figure $size] um, drc errors $errors"
    foreach {count why} [lindex $tile 1] {
        report "drc $count $why"
    }
    report "drc errors in a flat copy [lindex $flat 0]"
    foreach {count why} [lindex $flat 1] {
        report "drc in a flat copy $count $why"
    }
    if {$errors} {
        lappend faults "$errors drc errors"
    }
    if {[lindex $flat 0]} {
        lappend faults "[lindex $flat 0] drc errors in a flat copy"
    }

    # Measure the edge distance
    set least_x ""
    set least_y ""
    foreach key {chold cpd} {
        lassign [lindex [dict get $placed $key] 1] x1 y1 x2 y2
        foreach distance [list $x1 [expr {$size - $x2}]] {
            if {$least_x eq "" || $distance < $least_x} {
                set least_x $distance
            }
        }
        foreach distance [list $y1 [expr {$size - $y2}]] {
            if {$least_y eq "" || $distance < $least_y} {
                set least_y $distance
            }
        }
    }
    report "capm to cell edge [figure $least_x] um in x, [figure $least_y] um in y"

    # Search the diode windows
    set diode [internal "diode size" $diode_size]
    set clearance [internal "diode margin" $diode_margin]
    set low [expr {$size - $diode - 2 * $clearance}]
    set window [list $low $low $size $size]
    set covering {}
    foreach {column row} {0 0 1 0 0 1 1 1} {
        lassign [shift $window [expr {$column * $size}] [expr {$row * $size}]] x1 y1 x2 y2
        magic::box [um $x1] [um $y1] [um $x2] [um $y2]
        magic::select clear
        magic::select area $mim_layers
        foreach layer [lindex [magic::what -list] 0] {
            if {$layer ni $covering} {
                lappend covering $layer
            }
        }
        magic::select clear
    }
    set corners [lmap count $window {figure $count}]
    if {[llength $covering]} {
        report "diode window [join $corners] um, covered by [join $covering {, }]"
        lappend faults "diode window covered"
    } else {
        report "diode window [join $corners] um, clear"
    }

    if {[llength $faults]} {
        fail [join $faults "; "]
    }
    report "pass"
}

if {[catch {mim_pitch::main} message]} {
    mim_pitch::fail "the check stopped: $message"
}
exit 0
