# Test helpers

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

proc step {text} {
    puts "step $text"
    flush stdout
}

proc check {name condition {detail ""}} {
    if {$condition} {
        puts "pass $name"
    } else {
        puts "fail $name: $detail"
    }
    flush stdout
}

# Whether a value lies within an absolute tolerance, or a relative one given as "N%"
proc near {value expected tolerance} {
    if {[string index $tolerance end] eq "%"} {
        set tolerance [expr {abs($expected) * [string range $tolerance 0 end-1] / 100.0}]
    }
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc check_near {name value expected tolerance} {
    check $name [near $value $expected $tolerance] "got $value, expected $expected within $tolerance"
}

# Check that a call fails with a message that matches the pattern
proc check_refused {name script {pattern "measure: *"}} {
    set failed [catch {uplevel 1 $script} message]
    check $name [expr {$failed && [string match $pattern $message]}] \
        [expr {$failed ? "wrong message '$message'" : "not refused, returned '$message'"}]
}

# Print a known weakness as a listed miss instead of a failure
proc check_known {name condition detail} {
    if {$condition} {
        puts "pass $name"
    } else {
        puts "miss $name: $detail"
    }
    flush stdout
}

# Run a Tcl script in batch Magic and return its lines tagged RESULT
proc run_magic {folder script} {
    global magicrc
    set path [file join $folder run.tcl]
    set channel [open $path w]
    puts $channel $script
    puts $channel "quit -noprompt"
    close $channel
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $path < /dev/null 2>@1} output]
    set results {}
    foreach line [split $output \n] {
        if {[string match "RESULT *" $line]} {
            lappend results [string range $line 7 end]
        }
    }
    if {$status && [llength $results] == 0} {
        error "magic failed in $folder: [string range $output end-400 end]"
    }
    return $results
}

proc fresh_folder {name} {
    set folder [file normalize [file join build tests $name]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Draw cases in one Magic session and return each one's outcome, files and message
# Each case is {name procedure options ?prologue?}, and the prologue runs before its call.
proc draw_cases {top cases {header ""}} {
    global root
    set script "source [file join $root layout prims.tcl]\n$header\n"
    foreach case $cases {
        lassign $case name procedure options prologue
        set folder [file join $top $name]
        file mkdir $folder
        if {![dict exists $options -folder]} {
            dict set options -folder $folder
        }
        if {![dict exists $options -name]} {
            dict set options -name case_cell
        }
        append script $prologue\n
        append script [string map [list @NAME@ $name @PROC@ $procedure @OPTIONS@ [list $options] @FOLDER@ $folder] {
            set failed [catch {prim::@PROC@ {*}@OPTIONS@} message]
            set files [llength [glob -nocomplain -directory @FOLDER@ *]]
            puts "RESULT @NAME@ [expr {$failed ? "refused" : "built"}] $files [list $message]"
        }]
    }
    step "running [llength $cases] cases in Magic"

    set outcomes {}
    foreach line [run_magic $top $script] {
        lassign $line name outcome files message
        dict set outcomes $name [list $outcome $files $message]
    }
    return $outcomes
}

# Run parameter cases in one Magic session and check each outcome
# Each case is {name expect procedure options}, and expect is built or refused.
proc run_cases {top cases} {
    set drawn {}
    foreach case $cases {
        lassign $case name expect procedure options
        lappend drawn [list $name $procedure $options]
    }
    set outcomes [draw_cases $top $drawn]
    foreach case $cases {
        lassign $case name expect
        if {![dict exists $outcomes $name]} {
            check $name 0 "no outcome came back from Magic"
            continue
        }
        lassign [dict get $outcomes $name] outcome files message
        if {$expect eq "built"} {
            check $name [expr {$outcome eq "built" && $files == 2}] "$outcome with $files files: $message"
        } else {
            check $name [expr {$outcome eq "refused" && $files == 0 && [string match "*: *" $message]}] \
                "$outcome with $files files: $message"
        }
    }
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read a bench, with more values to print before its .endc
proc read_bench {path {prints {}}} {
    set bench [read_text $path]
    if {[llength $prints]} {
        set bench [string map [list "\n.endc" "\nprint [join $prints]\n.endc"] $bench]
    }
    return $bench
}

# Copy built cells, edit each copy in one Magic session and return the names drawn
# Each edit is a name, the built cell to copy and the Magic commands that change it.
proc edit_copies {folder edits} {
    set script ""
    foreach {name cell edit} $edits {
        file copy -force build/layout/$cell.mag [file join $folder $name.mag]
        append script "load [list [file join $folder $name]]\nselect top cell\n$edit\nsave\nputs \"RESULT $name\"\n"
    }
    return [run_magic $folder $script]
}

# Write a deck as deck.sp beside the kit's spinit, set to one thread
proc write_kit_deck {folder deck} {
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
}

# Write a deck beside the kit's spinit, run ngspice on one thread, and return its status and output
proc run_kit_deck {folder deck} {
    write_kit_deck $folder $deck
    set status [catch {exec sh -c "cd $folder && ngspice -b deck.sp" 2>@1} output]
    return [list $status $output]
}

# Run a post script on a run folder and return its exit status, stdout and stderr
# Leave SIGNOFF_DIR or SIGNOFF_TEMP unset for an empty folder or temperature
proc run_post {script folder {temperature ""}} {
    foreach {name value} [list SIGNOFF_DIR $folder SIGNOFF_TEMP $temperature] {
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set output [file normalize [file join build tests post]]
    file mkdir $output
    set printed [file join $output $script.stdout]
    set errors [file join $output $script.stderr]
    set failed [catch {exec tclsh benches/post/$script.tcl > $printed 2> $errors} message options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [string trimright [read_text $printed]] [string trimright [read_text $errors]]]
}

# Run a bench on extracted netlists at tt, 27 C, 1.8 V and return its printed figures
proc run_extracted_bench {folder bench cells} {
    set title [string trimleft [lindex [split $bench \n] 0] "* "]
    set deck "* $title on extracted netlists\n"
    append deck ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    append deck ".temp 27\n.param vdd=1.8\n.option gmin=1e-18\n"
    foreach cell $cells {
        append deck ".include [file normalize build/extracted/$cell.spice]\n"
    }
    append deck [join [lrange [split $bench \n] 1 end] \n]
    lassign [run_kit_deck $folder $deck] status output
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    if {$status || [dict size $values] == 0} {
        error "the bench failed in $folder: [string range $output end-300 end]"
    }
    return $values
}

# Run a deck with its log kept as ngspice.log, and raise an error when an output is missing
proc run_deck {folder deck outputs} {
    foreach file $outputs {
        file delete [file join $folder $file]
    }
    lassign [run_kit_deck $folder $deck] status output
    set channel [open [file join $folder ngspice.log] w]
    puts $channel $output
    close $channel
    foreach file $outputs {
        if {![file isfile [file join $folder $file]]} {
            error "ngspice status $status wrote no $file in $folder: [string range $output end-300 end]"
        }
    }
}

# Deck of a testbench's body at tt, 27 C, on the PDK's combined library
proc deck_at_tt {title body supply} {
    global env
    set deck "* $title at tt, 27 C, $supply V\n"
    append deck ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    append deck ".temp 27\n.param vdd=$supply\n$body"
    return $deck
}

# Run the params testbench at tt, 27 C, 1.62 V in a fresh folder, and return the folder, status and output
# Write the deck also as the folder's cells.spice, because the post scripts read the diodes from there.
proc run_params_at_tt {name bench} {
    set folder [fresh_folder $name]
    set body [join [lrange [split [read_text $bench] \n] 1 end] \n]
    set deck [deck_at_tt "Params testbench" $body 1.62]
    set channel [open [file join $folder cells.spice] w]
    puts $channel $deck
    close $channel
    lassign [run_kit_deck $folder $deck] status simulated
    return [list $folder $status $simulated]
}

# Lines of a netlist with continuations joined and comments dropped, or the caller's failure for a missing file
proc netlist_lines {path fail} {
    if {![file isfile $path]} {
        {*}$fail "no $path, run make"
    }
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {[string trim $line] ne "" && ![string match "\\**" [string trim $line]]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# Subcircuits of the cell netlists, each once, with comment lines dropped
proc cell_blocks {paths} {
    set blocks [dict create]
    foreach path $paths {
        if {![file isfile $path]} {
            error "netlist: no $path, run make"
        }
        set name ""
        foreach line [split [read_text $path] \n] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {[lindex $words 0] eq ".subckt"} {
                if {$name ne ""} {
                    error "netlist: $path: .subckt [lindex $words 1] inside .subckt $name"
                }
                set name [lindex $words 1]
                set block {}
            }
            if {$name eq ""} {
                continue
            }
            if {[string trim $line] ne "" && ![string match "\\**" [string trim $line]]} {
                lappend block $line
            }
            if {[lindex $words 0] eq ".ends"} {
                set text [join $block \n]
                if {[dict exists $blocks $name] && [dict get $blocks $name] ne $text} {
                    error "netlist: $path: .subckt $name differs from its copy in an earlier netlist"
                }
                dict set blocks $name $text
                set name ""
            }
        }
        if {$name ne ""} {
            error "netlist: $path: .subckt $name has no .ends"
        }
    }
    return $blocks
}

# Bench netlist without its title, its own copies of the cells and .end
proc bench_body {path} {
    if {![file isfile $path]} {
        error "netlist: no $path, run make"
    }
    set lines {}
    set inside 0
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".subckt"} {
            set inside 1
        } elseif {$word eq ".ends"} {
            set inside 0
        } elseif {!$inside && $word ne ".end"} {
            lappend lines $line
        }
    }
    if {$inside} {
        error "netlist: $path: a .subckt has no .ends"
    }
    return [join $lines \n]
}

# Run a script in the caller's scope and return whether it finished, failing the named checks with its error
proc guarded {names script} {
    if {[catch {uplevel 1 $script} message]} {
        foreach name $names {
            check $name 0 "stopped: $message"
        }
        return 0
    }
    return 1
}

# Value of a piecewise-linear waveform at each of the sorted times, held flat past its ends
proc sample_pwl {points times} {
    set values {}
    set position 0
    set last [expr {[llength $points] - 1}]
    foreach time $times {
        while {$position < $last && [lindex $points $position+1 0] <= $time} {
            incr position
        }
        lassign [lindex $points $position] start first
        if {$time <= $start || $position == $last} {
            lappend values $first
            continue
        }
        lassign [lindex $points $position+1] end later
        lappend values [expr {$first + ($later - $first) * ($time - $start) / ($end - $start)}]
    }
    return $values
}

# Value of a piecewise-linear waveform at one time
proc pwl_at {points time} {
    return [lindex [sample_pwl $points [list $time]] 0]
}
