# Primitive parameter checks

source [file join [file dirname [info script]] lib.tcl]

# Each case: name, expected outcome, procedure and options
set mirror {-device nfet_01v8 -w 0.42 -l 0.15 -fingers 2 -ratios {1}}
set cases {}
proc case {name expect procedure args} {
    lappend ::cases [list $name $expect $procedure $args]
}
proc mirror_case {name expect args} {
    case $name $expect mirror {*}[dict merge $::mirror $args]
}

step "listing mirror cases"
mirror_case mirror_w_at_minimum built -w 0.42
mirror_case mirror_w_under_minimum refused -w 0.415
mirror_case mirror_w_off_grid refused -w 0.4225
mirror_case mirror_w_garbled refused -w 0.4x2
mirror_case mirror_l_at_minimum built -l 0.15
mirror_case mirror_l_under_minimum refused -l 0.145
mirror_case mirror_l_off_grid refused -l 0.1525
mirror_case mirror_l_garbled refused -l wide
mirror_case pmirror_w_under_minimum refused -device pfet_01v8 -w 0.415
mirror_case pmirror_l_under_minimum refused -device pfet_01v8 -l 0.145
mirror_case mirror_fingers_at_minimum built -fingers 2
mirror_case mirror_fingers_under_minimum refused -fingers 0
mirror_case mirror_fingers_one refused -fingers 1
mirror_case mirror_fingers_odd refused -fingers 3
mirror_case mirror_fingers_garbled refused -fingers two
mirror_case mirror_centroid built -pattern centroid
mirror_case mirror_grouped built -pattern grouped
mirror_case mirror_grouped_odd refused -pattern grouped -fingers 3
mirror_case mirror_pattern_unknown refused -pattern ABBA
mirror_case mirror_ratios_empty refused -ratios {}
mirror_case mirror_ratio_at_minimum built -ratios {1 1}
mirror_case mirror_ratio_under_minimum refused -ratios {1 0}
mirror_case mirror_ratio_not_whole refused -ratios {1.5}
mirror_case mirror_ratio_garbled refused -ratios {x}
mirror_case mirror_device_pfet built -device pfet_01v8
mirror_case mirror_device_unknown refused -device nokit_nfet_01v8
mirror_case mirror_ring_at_minimum built -ring 0.17
mirror_case mirror_ring_under_minimum refused -ring 0.165
mirror_case mirror_ring_garbled refused -ring thin
mirror_case mirror_ring_size_garbled refused -ring_size {20}
mirror_case mirror_unknown_option refused -kit nokit
case mirror_missing_option refused mirror -device nfet_01v8 -w 0.42 -fingers 2 -ratios {1}

step "listing ring cases"
foreach kind {substrate_ring nwell_ring} {
    case ${kind}_width_at_minimum built $kind -inner {0 0 1 1} -width 0.17
    case ${kind}_width_under_minimum refused $kind -inner {0 0 1 1} -width 0.165
    case ${kind}_width_off_grid refused $kind -inner {0 0 1 1} -width 0.1725
    case ${kind}_width_garbled refused $kind -inner {0 0 1 1} -width 0.2a
    case ${kind}_opening_at_minimum built $kind -inner {0 0 0.79 0.79}
    case ${kind}_opening_x_under_minimum refused $kind -inner {0 0 0.785 2}
    case ${kind}_opening_y_under_minimum refused $kind -inner {0 0 2 0.785}
    case ${kind}_inner_garbled refused $kind -inner {0 0 a 1}
    case ${kind}_inner_short refused $kind -inner {0 0 1}
    case ${kind}_inner_off_grid refused $kind -inner {0 0 1.0025 1}
}
case ring_missing_folder refused substrate_ring -inner {0 0 1 1} -folder build/tests/nowhere
case ring_bad_name refused substrate_ring -inner {0 0 1 1} -name Bad-Name

# Run every case in one Magic session, each in a folder of its own
run_cases [fresh_folder prim_params] $cases

# The ring size limit is the size that the refusal names
step "finding the opening that a minimum mirror needs"
set folder [fresh_folder prim_params_size]
set probe [run_magic $folder "source [file join $root layout prims.tcl]
catch {prim::mirror -name sized {*}$mirror -ring_size {1 1} -folder $folder} message
puts \"RESULT \[list \$message\]\""]
set need [lindex $probe 0 0]
if {![regexp {need ([0-9.]+)um by ([0-9.]+)um} $need -> need_x need_y]} {
    check mirror_ring_size_message 0 "no size in '$need'"
} else {
    check mirror_ring_size_message 1
    set size_cases [list \
        mirror_ring_size_at_minimum built [list $need_x $need_y] \
        mirror_ring_size_x_under refused [list [expr {$need_x - 0.005}] $need_y] \
        mirror_ring_size_y_under refused [list $need_x [expr {$need_y - 0.005}]]]
    set script "source [file join $root layout prims.tcl]\n"
    set expected {}
    foreach {name expect size} $size_cases {
        dict set expected $name $expect
        file mkdir [file join $folder $name]
        append script "set failed \[catch {prim::mirror -name sized $mirror -ring_size {$size} -folder [file join $folder $name]} message\]
puts \"RESULT $name \[expr {\$failed ? {refused} : {built}}\] \[llength \[glob -nocomplain -directory [file join $folder $name] *\]\]\"\n"
    }
    foreach line [run_magic $folder $script] {
        lassign $line name outcome files
        set expect [dict get $expected $name]
        check $name [expr {$outcome eq $expect && $files == ($expect eq "built" ? 2 : 0)}] "$outcome with $files files"
    }
}
