# Schematic netlisting checks

source [file join [file dirname [info script]] lib.tcl]

# Ports in the documented order and device counts of the design
set cells {
    comparator {ports {PD VCOMP CMP CMP_B VBN VDD VSS} devices 9}
    pixel {ports {VDD VSS VRST RST RST_B SEL VCOMP VTS VBN OUT1 OUT2} devices 14}
    column_bias {ports {VDD VSS VBN SINK0 SINK1 SINK2 SINK3} devices 44}
    tile2x2 {ports {VDD VSS VRST RST RST_B SEL0 SEL1 VCOMP VTS OUT1_0 OUT2_0 OUT1_1 OUT2_1} devices 5}
}

proc copy_project {name} {
    set folder [fresh_folder [file join xschem $name]]
    file copy xschem [file join $folder xschem]
    file copy Makefile [file join $folder Makefile]
    return $folder
}

proc netlist {folder cell} {
    return [file join $folder build xschem $cell.spice]
}

proc run_make {folder cells} {
    set targets {}
    foreach cell $cells {
        lappend targets build/xschem/$cell.spice
    }
    set status [catch {exec make -C $folder {*}$targets 2>@1} output]
    return [list $status $output]
}

# Return each .subckt of a netlist with its ports and device lines
proc read_subckts {path} {
    set text [string map [list "\n+" " "] [read_text $path]]
    set subckts [dict create]
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set subckts $name [dict create ports [lrange $words 2 end] devices {}]
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [regexp {^[A-Za-z]} $first]} {
            dict with subckts $name {
                lappend devices $line
            }
        }
    }
    return $subckts
}

# Edit one file of the copy and refuse an edit that changed nothing
proc plant {folder file edit} {
    set path [file join $folder xschem $file]
    set before [read_text $path]
    set after [{*}$edit $before]
    if {$after eq $before} {
        error "the edit of $file changed nothing"
    }
    set channel [open $path w]
    puts -nonewline $channel $after
    close $channel
}

proc header_only {text} {
    return [join [lrange [split $text \n] 0 5] \n]\n
}

step "building the four cells in a copy"
set good [copy_project good]
lassign [run_make $good [dict keys $cells]] status output
check xschem_good_builds [expr {$status == 0}] [string range $output end-400 end]

step "checking ports, device counts and devices of each netlist"
foreach {cell figures} $cells {
    set path [netlist $good $cell]
    if {![file exists $path]} {
        check ${cell}_netlist_written 0 "no $path"
        continue
    }
    set subckts [read_subckts $path]
    if {![dict exists $subckts $cell]} {
        check ${cell}_subckt 0 "no .subckt $cell in $path"
        continue
    }
    set ports [dict get $subckts $cell ports]
    check ${cell}_ports [expr {$ports eq [dict get $figures ports]}] \
        "ports '$ports', documented '[dict get $figures ports]'"
    set devices [dict get $subckts $cell devices]
    check ${cell}_device_count [expr {[llength $devices] == [dict get $figures devices]}] \
        "[llength $devices] devices, the design has [dict get $figures devices]"

    # compare each lower cell's ports with the documented ones
    foreach {name subckt} $subckts {
        if {$name ne $cell} {
            set expected [expr {[dict exists $cells $name] ? [dict get $cells $name ports] : "none"}]
            check ${cell}_holds_${name}_ports [expr {[dict get $subckt ports] eq $expected}] \
                "ports '[dict get $subckt ports]', documented '$expected'"
        }
    }

    # find devices that are not kit devices or cells, or have mult or m other than 1
    set strays {}
    foreach line $devices {
        if {![string match {X*} $line]} {
            lappend strays $line
        }
        foreach {match key value} [regexp -all -inline {\s(mult|m)=(\S+)} $line] {
            if {$value ne "1"} {
                lappend strays $line
            }
        }
    }
    check ${cell}_kit_devices_only [expr {[llength $strays] == 0}] [join [lsort -unique $strays] "; "]
}

# Deliberate test bugs, each planted in a copy of its own
# Each fault is a name, the cell built, the file edited, the edit and the message that names it.
set faults {
    missing_symbol pixel pixel.sch
        {string map {nfet_01v8.sym nfet_01v9.sym}}
        {Symbol not found: sky130_fd_pr/nfet_01v9.sym}
    brace_pair pixel pixel.sch
        {string map {"name=MRN\nW=0.42\nL=0.5\n" "name=MRN\nW=0.42\nL={0.5}\n"}}
        {SKIP RECORD}
    empty_schematic pixel pixel.sch
        header_only
        {its schematic has 0 pins}
    pin_mismatch pixel pixel.sym
        {string map {"name=OUT2 dir=out" "name=OUT3 dir=out"}}
        {schematic pin: OUT2 not in symbol}
    shorting_label pixel pixel.sch
        {string map {"{name=l16 lab=N1}\n" "{name=l16 lab=N1}\nC {lab_pin.sym} 800 -130 0 0 {name=l46 lab=N2}\n"}}
        {Net shorted: N1 - N2}
    repeated_name pixel pixel.sch
        {string map {"name=MR2\n" "name=MR1\n"}}
        {repeated name XMR1}
}

foreach {name cell file edit cause} $faults {
    step "planting $name in $file"
    set folder [copy_project $name]
    if {[catch {plant $folder $file $edit} message]} {
        check ${name}_planted 0 $message
        continue
    }
    lassign [run_make $folder [list $cell]] status output
    check ${name}_make_fails [expr {$status != 0}] "make passed"
    check ${name}_no_netlist [expr {![file exists [netlist $folder $cell]]}] "[netlist $folder $cell] was left"
    check ${name}_cause_named [expr {[string first $cause $output] >= 0}] "no '$cause' in: [string range $output end-300 end]"
}

# xschem writes an unmatched opening brace into the netlist, so the cell rule greps for braces.
step "planting an unmatched opening brace in pixel.sch"
set folder [copy_project open_brace]
if {[catch {plant $folder pixel.sch [list string map [list "name=MRN\nW=0.42\nL=0.5\n" "name=MRN\nW=0.42\nL=\{0.5\n"]]} message]} {
    check open_brace_planted 0 $message
} else {
    lassign [run_make $folder pixel] status output
    check open_brace_make_fails [expr {$status != 0 && ![file exists [netlist $folder pixel]]}] \
        "make passed or left a netlist: [string range $output end-300 end]"
}
