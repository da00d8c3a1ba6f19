# Ring net check

proc fail {message} {
    puts "ring_net: FAIL $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh layout/checks/ring_net.tcl CELL.mag PORT"
}
lassign $argv layout port
set layout [file normalize $layout]
set cell [file rootname [file tail $layout]]
if {![file isfile $layout]} {
    fail "$cell: there is no layout $layout"
}
if {![info exists env(PDK_ROOT)]} {
    fail "$cell: PDK_ROOT is not set"
}

# Extract in a folder of its own
set folder [file normalize [file join build checks ring_net $cell]]
file delete -force $folder
file mkdir $folder
set script [file join $folder extract.tcl]
set channel [open $script w]
puts $channel "cd [list $folder]
if {\[catch {load [list [file rootname $layout]]} message\]} {puts \"load failed: \$message\"; exit 1}
select top cell
extract path [list $folder]
extract no all
extract all
quit -noprompt"
close $channel
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
puts "ring_net: extracting $cell"
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null >& [file join $folder magic.out]} message]} {
    fail "$cell: Magic stopped: $message"
}
set extracted [file join $folder $cell.ext]
if {![file isfile $extracted]} {
    fail "$cell: Magic wrote no extraction"
}

# Read the extraction
set nets {}
set ports {}
set devices 0
set channel [open $extracted]
set lines [split [read $channel] \n]
close $channel
foreach line $lines {
    if {$line eq ""} {
        continue
    }
    if {[catch {lindex $line 0} keyword]} {
        fail "$cell: unparsed line '$line'"
    }
    switch -- $keyword {
        timestamp - version - tech - style - scale - resistclasses - equiv - cap - attr - parameters {}
        port {lappend ports [lindex $line 1]}
        node {lappend nets [lindex $line 1]}
        substrate {
            # Skip the untied substrate
            if {[lindex $line 6] ne "space"} {
                lappend nets [lindex $line 1]
            }
        }
        device - fet - use - subcap {incr devices}
        default {fail "$cell: unparsed line '$line'"}
    }
}
if {![string match "tech sky130A*" [lsearch -inline $lines "tech *"]]} {
    fail "$cell: the extraction is not of sky130A"
}

# Judge the nets
if {$devices} {
    fail "$cell: $devices devices or instances in a ring"
}
if {$ports ne [list $port]} {
    fail "$cell: ports are '$ports', expected '$port'"
}
if {$nets ne [list $port]} {
    fail "$cell: nets are '$nets', expected only '$port'"
}
puts "ring_net: PASS $cell is one net $port with no device"
