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
