# Rule set checks

source [file join [file dirname [info script]] lib.tcl]
source layout/checks/geometry.tcl

# Width and height in um of the rects on the given layers of a .mag file
proc extent {path layers} {
    set layout [geometry::read_mag $path]
    lassign [dict get $layout scale] numerator denominator
    set rects {}
    foreach layer $layers {
        if {[dict exists $layout layers $layer]} {
            lappend rects {*}[dict get $layout layers $layer]
        }
    }
    if {[llength $rects] == 0} {
        error "$path has no rect on $layers"
    }
    lassign [geometry::bounds $rects] x1 y1 x2 y2
    set unit [expr {0.01 * $numerator / $denominator}]
    return [list [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}]]
}

# Each case: name, expected outcome, rules changed in a copy of the dict, procedure and options
# A rule changed to "none" is taken out of the copy.
set pair {-device nfet_01v8 -w 0.42 -l 0.15 -fingers 4}
set resistor {-w 0.35 -l 17 -segments 8}
set mirror {-device pfet_01v8 -w 0.42 -l 0.15 -fingers 2 -ratios {1}}
set ring {-inner {0 0 0.79 0.79} -width 0.17}
set cases [list \
    pair_today built {} pair $pair \
    pair_licon11_wide built {contact_gate_spacing 0.07} pair $pair \
    pair_licon11_one_step built {contact_gate_spacing 0.06} pair $pair \
    pair_licon11_off_grid refused {contact_gate_spacing 0.0575} pair $pair \
    pair_licon11_garbled refused {contact_gate_spacing wide} pair $pair \
    pair_licon11_empty refused {contact_gate_spacing {}} pair $pair \
    pair_licon11_missing refused {contact_gate_spacing none} pair $pair \
    resistor_today built {} res_array $resistor \
    resistor_poly2_wide built {poly_spacing 0.225} res_array $resistor \
    mirror_today built {} mirror $mirror \
    mirror_licon14_wide built {poly_contact_diff_spacing 0.25} mirror $mirror \
    mirror_licon9_wide built {poly_contact_pdiff_spacing 0.25} mirror $mirror \
    ring_today built {} substrate_ring $ring \
    ring_licon2_wide refused {contact_spacing 0.2} substrate_ring $ring \
    ring_mcon2_wide refused {mcon_spacing 0.2} substrate_ring $ring \
]

# Draw every case in one Magic session, each with its own copy of the rules
set top [fresh_folder rules]
set drawn {}
foreach {name expect changes procedure options} $cases {
    set prologue "set prim::rules \$today"
    dict for {rule value} $changes {
        if {$value eq "none"} {
            append prologue "\nset prim::rules \[dict remove \$prim::rules $rule\]"
        } else {
            append prologue "\ndict set prim::rules $rule [list $value]"
        }
    }
    lappend drawn [list $name $procedure [dict merge $options [list -name $name]] $prologue]
}
set outcomes [draw_cases $top $drawn {set today $prim::rules}]
set sizes {}
foreach {name expect changes procedure options} $cases {
    if {![dict exists $outcomes $name]} {
        check $name 0 "no outcome came back from Magic"
        continue
    }
    lassign [dict get $outcomes $name] outcome files message
    set written [expr {$expect eq "built" ? 2 : 0}]
    check $name [expr {$outcome eq $expect && $files == $written}] "$outcome with $files files: $message"
    if {$outcome eq "built"} {
        set path [file join $top $name $name.mag]
        dict set sizes $name cell [extent $path {ndiff pdiff psubdiff nsubdiff xpolyres xpolycontact poly metal1}]
        switch $procedure {
            pair {dict set sizes $name row [extent $path {ndiff nmos ndiffc}]}
            res_array {dict set sizes $name row [extent $path {xpolyres xpolycontact}]}
            mirror {dict set sizes $name row [extent $path {poly}]}
        }
    }
}

proc size {name what axis} {
    if {![dict exists $::sizes $name $what]} {
        return -1
    }
    return [lindex [dict get $::sizes $name $what] [expr {$axis eq "x" ? 0 : 1}]]
}

# Six gates with a contact column on each side make twelve gate gaps of 0.08 um.
# The row is 2 x 0.31 um of ends, 6 x 0.15 um of gates and 5 x 0.33 um between them.
step "measuring the pair rows"
check_near pair_today_row [size pair_today row x] 3.17 0.001
check_near pair_licon11_wide_row [size pair_licon11_wide row x] [expr {3.17 + 12 * 0.015}] 0.001
check_near pair_licon11_one_step_row [size pair_licon11_one_step row x] [expr {3.17 + 12 * 0.005}] 0.001
check_near pair_licon11_wide_cell [expr {[size pair_licon11_wide cell x] - [size pair_today cell x]}] \
    [expr {12 * 0.015}] 0.001
foreach name {pair_licon11_off_grid pair_licon11_garbled pair_licon11_empty pair_licon11_missing} {
    set message [lindex [dict get $outcomes $name] 2]
    check ${name}_message [string match "prim: *rule*contact_gate_spacing*" $message] $message
}

# Ten segments of 0.35 um sit 0.21 um apart.
step "measuring the resistor rows"
check_near resistor_today_row [size resistor_today row x] [expr {10 * 0.35 + 9 * 0.21}] 0.001
check_near resistor_poly2_wide_row [size resistor_poly2_wide row x] [expr {10 * 0.35 + 9 * 0.225}] 0.001

# The gate bar hangs 0.24 um below the diffusion, the larger of licon.9 + psdm.5a and licon.14
# with 0.005 um spare, so the poly runs 0.24 + 0.17 + 0.08 + 0.42 + 0.13 um from bar to endcap.
step "measuring the mirror gate bars"
check_near mirror_today_poly [size mirror_today row y] 1.04 0.001
check_near mirror_licon14_wide_poly [size mirror_licon14_wide row y] 1.055 0.001
check_near mirror_licon9_wide_poly [size mirror_licon9_wide row y] 1.055 0.001

# A 0.79 um opening holds 2 x 0.31 um of corner insets and one 0.17 um contact.
step "reading the ring refusals"
check_near ring_today_cell [size ring_today cell x] [expr {0.79 + 2 * (0.17 + 0.03)}] 0.001
foreach name {ring_licon2_wide ring_mcon2_wide} {
    set message [lindex [dict get $outcomes $name] 2]
    check ${name}_opening [string match "*minimum opening of 0.81 um" $message] $message
}
