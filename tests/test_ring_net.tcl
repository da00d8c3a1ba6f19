# Ring net check

source [file join [file dirname [info script]] lib.tcl]

proc ring_net {layout port} {
    set status [catch {exec tclsh layout/checks/ring_net.tcl $layout $port 2>@1} output]
    return [list [expr {$status == 0 && [string match "*ring_net: PASS*" $output]}] $output]
}

step "checking the swept rings"
foreach {cell port} {
    subring_min VSS subring_wide VSS subring_pixel VSS subring_odd VSS
    nwring_min VDD nwring_wide VDD nwring_pixel VDD nwring_odd VDD
} {
    lassign [ring_net build/layout/$cell.mag $port] passed output
    check ring_net_$cell $passed $output
}

step "drawing faulty copies"
set folder [fresh_folder ring_net]
set edits {
    floating_metal subring_min {box 0.2um 0.2um 0.6um 0.6um; paint metal1}
    separate_tap nwring_wide {box 8um 1um 8.8um 1.8um; paint nwell; box 8.2um 1.2um 8.6um 1.6um; paint nsubdiffcont}
    inner_device subring_wide {box 1um 1um 2um 1.5um; paint ndiff; box 1.4um 0.8um 1.6um 1.7um; paint poly}
    no_label subring_min {erase labels}
}
set drawn [edit_copies $folder $edits]
check ring_net_copies_drawn [expr {[llength $drawn] == 4}] "Magic drew $drawn"

step "checking that each faulty copy fails"
foreach {name port} {floating_metal VSS separate_tap VDD inner_device VSS no_label VSS} {
    lassign [ring_net [file join $folder $name.mag] $port] passed output
    check ring_net_fails_$name [expr {!$passed}] $output
}
lassign [ring_net build/layout/subring_min.mag VDD] passed output
check ring_net_fails_wrong_port [expr {!$passed}] $output

step "checking missing and garbled input"
lassign [ring_net [file join $folder missing.mag] VSS] passed output
check ring_net_fails_missing [expr {!$passed}] $output
set channel [open [file join $folder garbled.mag] w]
puts $channel "this is not a layout"
close $channel
lassign [ring_net [file join $folder garbled.mag] VSS] passed output
check ring_net_fails_garbled [expr {!$passed}] $output
