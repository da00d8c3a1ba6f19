# MiM pitch check

source [file join [file dirname [info script]] lib.tcl]

set design build/xschem/pixel.spice
set cases tests/cases/mim_pitch
set top [fresh_folder mim_pitch]

# Run the check in batch Magic on a netlist, with an edge distance if one is given
# Return whether it passed, whether it failed cleanly, and its lines.
proc mim_pitch {name netlist {edge ""} {script layout/checks/mim_pitch.tcl}} {
    global top magicrc
    set folder [file join $top $name]
    file mkdir $folder
    set path [file join $folder run.tcl]
    set channel [open $path w]
    puts $channel "set mim_pitch_netlist [list [file normalize $netlist]]"
    puts $channel "set mim_pitch_folder [list $folder]"
    if {$edge ne ""} {
        puts $channel "set mim_pitch_edge [list $edge]"
    }
    puts $channel "source [list [file normalize $script]]"
    close $channel
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $path < /dev/null 2>@1} output]
    set lines [lsearch -all -inline -glob [split $output \n] "mim_pitch: *"]
    set last [lindex $lines end]
    set passed [expr {$status == 0 && $last eq "mim_pitch: pass"}]
    set failed [expr {$status != 0 && [string match "mim_pitch: FAIL *" $last]}]
    return [list $passed $failed [join $lines \n]]
}

proc must_pass {name netlist expected {edge ""} {script layout/checks/mim_pitch.tcl}} {
    lassign [mim_pitch $name $netlist $edge $script] passed failed lines
    set found [expr {$passed}]
    foreach text $expected {
        set found [expr {$found && [string first $text $lines] >= 0}]
    }
    check $name $found $lines
}

proc must_fail {name netlist expected {edge ""} {script layout/checks/mim_pitch.tcl}} {
    lassign [mim_pitch $name $netlist $edge $script] passed failed lines
    set found [expr {$failed}]
    foreach text $expected {
        set found [expr {$found && [string first $text $lines] >= 0}]
    }
    check $name $found $lines
}

# Write a copy of the design's netlist with new sizes, given as instance and {W L} pairs
proc resized {name sizes} {
    global design top
    set folder [file join $top $name]
    file mkdir $folder
    set text [read_text $design]
    dict for {instance size} $sizes {
        lassign $size w l
        set count [regsub "(\n$instance \[^\n\]*) W=\\S+ L=\\S+" $text "\\1 W=$w L=$l" text]
        if {$count != 1} {
            error "the netlist $design has no '$instance ... W=... L=...' line to resize"
        }
    }
    set path [file join $folder pixel.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The check reads the pixel's sizes from the design's netlist.
step "checking the design's netlist $design"
if {![file isfile $design]} {
    check mim_pitch_design 0 "there is no $design, run make"
    exit 0
}
set sizes {}
foreach instance {XCHOLD XCPD} {
    if {[regexp -nocase "\n$instance \[^\n\]* W=(\\S+) L=(\\S+)" [read_text $design] -> w l]} {
        lappend sizes $w $l
    }
}
lassign [mim_pitch mim_pitch_design $design] passed failed lines
lassign $sizes hold_w hold_l pd_w pd_l
check mim_pitch_design_sizes \
    [expr {[llength $sizes] == 4 && [string first "chold $hold_w x $hold_l um, cpd $pd_w x $pd_l um, pitch 15 um" $lines] >= 0}] \
    "sizes read here '$sizes', the check printed\n$lines"
check mim_pitch_design_verdict [expr {$passed || $failed}] $lines
set findings [lsearch -all -inline -regexp [split $lines \n] {^mim_pitch: (drc [0-9]|diode|FAIL)}]
check mim_pitch_design_fits \
    [expr {$passed && [string first "drc errors 0" $lines] >= 0 && [string first "um, clear" $lines] >= 0}] \
    "the design's CHOLD and CPD do not fit the 15 um pitch: [join [string map {"mim_pitch: " ""} $findings] {; }]"

# The largest square CHOLD, 8.92 um, is 15 um less the 3 um CPD and twice the 1.34 um of capm.11
# and the 0.2 um of met3 that the primitive draws around each capm.
step "checking the largest square CHOLD beside the 3 x 3 um CPD, 8.92 um as found by running the check, and 8.925 um"
must_pass mim_pitch_largest_square [resized mim_pitch_largest_square {XCHOLD {8.92 8.92} XCPD {3 3}}] {
    "chold 8.92 x 8.92 um, cpd 3 x 3 um, pitch 15 um, drc errors 0"
    "placement capm 0.77 um from the cell edges beside it, chold at 0.77 0.77 um, cpd at 11.23 0.77 um"
    "capm to cell edge 0.77 um in x, 0.77 um in y"
    "diode window 13 13 15 15 um, clear"
}
must_fail mim_pitch_fails_past_square [resized mim_pitch_fails_past_square {XCHOLD {8.925 8.925} XCPD {3 3}}] {
    "chold 8.925 x 8.925 um"
    "MiM cap spacing to unrelated metal3 < 1.34um (capm.11)"
    "diode window 13 13 15 15 um, clear"
}

step "checking a tall CHOLD at the limit across the top edge and one step past, and the wide one"
must_pass mim_pitch_tall [resized mim_pitch_tall {XCHOLD {8 13.46} XCPD {3 3}}] {
    "chold 8 x 13.46 um, cpd 3 x 3 um, pitch 15 um, drc errors 0"
    "capm to cell edge 0.77 um in x, 0.77 um in y"
}
# The top edge of CHOLD is nearer than its bottom edge here, and the least distance must come from it.
must_fail mim_pitch_fails_tall [resized mim_pitch_fails_tall {XCHOLD {8 13.465} XCPD {3 3}}] {
    "chold 8 x 13.465 um"
    "MiM cap spacing to unrelated metal3 < 1.34um (capm.11)"
    "capm to cell edge 0.77 um in x, 0.765 um in y"
}
# CHOLD's met3 reaches 15 um at a length of 14.03 um.
must_fail mim_pitch_fails_leaves_cell [resized mim_pitch_fails_leaves_cell {XCHOLD {8 14.035} XCPD {3 3}}] {
    "chold 8 x 14.035 um"
    "chold leaves the 15 um cell"
}
must_fail mim_pitch_fails_wide [resized mim_pitch_fails_wide {XCHOLD {13.465 8} XCPD {3 3}}] {
    "chold 13.465 x 8 um"
    "capm to cell edge 0.765 um in x, 0.77 um in y"
    "chold and cpd overlap"
}

step "checking placements with the plates nearer the cell edges"
set small [resized mim_pitch_small {XCHOLD {8 8} XCPD {3 3}}]
must_pass mim_pitch_edge_at_limit $small {
    "placement capm 0.77 um from the cell edges beside it"
    "drc errors 0"
} 0.77
must_fail mim_pitch_fails_edge_past_limit $small {
    "placement capm 0.765 um from the cell edges beside it"
    "capm to cell edge 0.765 um in x, 0.765 um in y"
    "MiM cap spacing to unrelated metal3 < 1.34um (capm.11)"
} 0.765
# Under half of capm.2a, 0.42 um, the plates of abutting cells break the capm spacing itself.
must_fail mim_pitch_fails_edge_under_half_spacing $small {
    "capm to cell edge 0.415 um in x, 0.415 um in y"
    "MiM cap spacing < 0.84um (capm.2a)"
} 0.415
must_fail mim_pitch_fails_edge_garbled $small {"FAIL edge '0.7x' is not a distance in um"} 0.7x

# A CPD 12.03 um tall ends its met3 at the diode window's lower edge, at 13 um.
step "checking a tall CPD against the diode window"
must_pass mim_pitch_cpd_at_window [resized mim_pitch_cpd_at_window {XCHOLD {8 8} XCPD {3 12.03}}] {
    "cpd 3 x 12.03 um, pitch 15 um, drc errors 0"
    "diode window 13 13 15 15 um, clear"
}
must_fail mim_pitch_fails_cpd_over_window [resized mim_pitch_fails_cpd_over_window {XCHOLD {8 8} XCPD {3 12.035}}] {
    "cpd 3 x 12.035 um, pitch 15 um, drc errors 0"
    "diode window 13 13 15 15 um, covered by metal3"
    "FAIL diode window covered"
}

step "checking netlists that the check must refuse"
must_fail mim_pitch_fails_no_netlist [file join $top nowhere pixel.spice] {"FAIL there is no netlist"}
must_fail mim_pitch_fails_no_chold [file join $cases no_chold.spice] {"has no instance XCHOLD in .subckt pixel"}
must_fail mim_pitch_fails_no_cpd [file join $cases no_cpd.spice] {"has no instance XCPD in .subckt pixel"}
must_fail mim_pitch_fails_garbled_w [file join $cases garbled_w.spice] {"FAIL XCHOLD W '1O' is not a positive number of um"}
must_fail mim_pitch_fails_two_units [file join $cases two_units.spice] {"FAIL XCHOLD has MF=2, and the check draws one unit"}
must_fail mim_pitch_fails_off_grid [resized mim_pitch_fails_off_grid {XCHOLD {8.0025 8}}] \
    {"FAIL the MiM primitive refused mim_pitch_chold: mim_pitch_chold: W 8.0025 um is off the 0.005 um grid"}

step "checking a copy of the layout whose MiM primitive breaks capm.3 inside its own cell"
set copies [file join $top fault]
set patch [file normalize tests/faults/mim_thin_plate.patch]
foreach copy {clean thin} {
    file mkdir [file join $copies $copy]
    file copy layout [file join $copies $copy layout]
}
set applied [expr {![catch {exec patch -p1 -d [file join $copies thin] -i $patch} message]}]
check mim_pitch_fault_patch_applies $applied $message
must_pass mim_pitch_fault_clean $small {"drc errors 0"} "" [file join $copies clean layout checks mim_pitch.tcl]
must_fail mim_pitch_fails_thin_plate $small {
    "drc 172 Metal3 must surround MiM cap by 0.14um (capm.3)"
    "drc in a flat copy 172 Metal3 must surround MiM cap by 0.14um (capm.3)"
} "" [file join $copies thin layout checks mim_pitch.tcl]
