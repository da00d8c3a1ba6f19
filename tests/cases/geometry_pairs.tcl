# Pair cases for the geometry check

# Draws small nfet pair cells that carry the property centroid_halves, for tests/test_geometry.tcl.
# Run by batch Magic from the project root after setting geometry_cases_folder.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout prims.tcl]

namespace eval pair_case {
    namespace path ::prim
}

# Draw one row of gates, a dummy at each end, from a pattern such as ABBA
# A shift is a list of gate number (1 for the first letter), x steps and y steps.
proc pair_case::draw {name pattern folder args} {
    set options [dict merge {shifts {} halves {GA GB} nets {GA GB}} $args]
    dict with options {}
    set width 84
    set length 30
    set end 62
    set pitch [expr {$length + 66}]

    # list the gates and their shifts
    set gates [list dummy {*}[split $pattern ""] dummy]
    set gate_count [llength $gates]
    set row_end [expr {2 * $end + $gate_count * $length + ($gate_count - 1) * 66}]
    set moves [lrepeat $gate_count {0 0}]
    foreach {gate step_x step_y} $shifts {
        lset moves $gate [list $step_x $step_y]
    }

    # give each region between gates its net
    set regions {}
    for {set region 0} {$region <= $gate_count} {incr region} {
        if {$region % 2 == 0} {
            lappend regions S
            continue
        }
        set left [lindex $gates [expr {$region - 1}]]
        set right [lindex $gates $region]
        set owners [lsort -unique [lsearch -all -inline -not -exact [list $left $right] dummy]]
        if {[llength $owners] != 1} {
            error "$name: pattern $pattern puts the drains of both halves in region $region"
        }
        lappend regions D[lindex $owners 0]
    }

    start_cell $name
    paint ndiff 0 0 $row_end $width

    # paint gates, the A gates running down to their bar and the B gates up to theirs
    set spans [dict create]
    for {set gate 0} {$gate < $gate_count} {incr gate} {
        lassign [lindex $moves $gate] step_x step_y
        set left [expr {$end + $gate * $pitch + $step_x}]
        set right [expr {$left + $length}]
        switch [lindex $gates $gate] {
            A {paint poly $left -136 $right [expr {$width + 26}]}
            B {paint poly $left -26 $right [expr {$width + 136}]}
            dummy {
                paint poly $left -26 $right [expr {$width + 98}]
                if {$gate == 0} {
                    paint poly -70 [expr {$width + 32}] $right [expr {$width + 98}]
                    set pad -60
                } else {
                    paint poly $left [expr {$width + 32}] [expr {$row_end + 70}] [expr {$width + 98}]
                    set pad [expr {$row_end + 26}]
                }
                paint polycont $pad [expr {$width + 48}] [expr {$pad + 34}] [expr {$width + 82}]
                paint locali $pad [expr {$width + 32}] [expr {$pad + 34}] [expr {$width + 360}]
                paint viali $pad [expr {$width + 326}] [expr {$pad + 34}] [expr {$width + 360}]
            }
        }
        if {$step_y > 0} {
            # jog the diffusion under the gate up by the shift, keeping the gate's size
            set jog_left [expr {$left - 8}]
            set jog_right [expr {$right + 8}]
            paint ndiff $jog_left $width $jog_right [expr {$width + $step_y}]
            magic::box [prim::um $jog_left] 0 [prim::um $jog_right] [prim::um $step_y]
            magic::erase ndiff
            magic::erase nmos
            paint poly $left 0 $right $step_y
        }
        set half [lindex $gates $gate]
        if {$half ne "dummy"} {
            dict lappend spans $half $gate $left $right
        }
    }

    # contact every region and run it to its track
    set tracks {S {-220 -174} DA {164 210} DB {238 284}}
    set track_lefts [dict create]
    for {set region 0} {$region <= $gate_count} {incr region} {
        if {$region == 0} {
            set left 12
        } else {
            set left [expr {$end + ($region - 1) * $pitch + $length + 16}]
        }
        set right [expr {$left + 34}]
        paint ndiffc $left 12 $right [expr {$width - 12}]
        set net [lindex $regions $region]
        lassign [dict get $tracks $net] bottom top
        if {$net eq "S"} {
            paint locali $left $bottom $right [expr {$width + 4}]
        } else {
            set bottom [expr {$width + $bottom}]
            set top [expr {$width + $top}]
            paint locali $left -4 $right $top
        }
        paint viali $left [expr {$bottom + 6}] $right [expr {$top - 6}]
        dict lappend track_lefts $net $left
    }
    set index 0
    foreach net {S DA DB} {
        lassign [dict get $tracks $net] bottom top
        if {$net ne "S"} {
            set bottom [expr {$width + $bottom}]
            set top [expr {$width + $top}]
        }
        set lefts [dict get $track_lefts $net]
        set left [expr {[tcl::mathfunc::min {*}$lefts] - 12}]
        set right [expr {max([tcl::mathfunc::max {*}$lefts] + 46, $left + 74)}]
        paint metal1 $left $bottom $right $top
        label_port $net [incr index] $left $bottom $right $top
    }
    paint metal1 -80 [expr {$width + 320}] [expr {$row_end + 80}] [expr {$width + 366}]
    label_port VSS [incr index] -80 [expr {$width + 320}] [expr {$row_end + 80}] [expr {$width + 366}]

    # tie the body to the rail with a tap beyond it
    paint psubdiff -66 [expr {$width + 396}] [expr {$row_end + 66}] [expr {$width + 466}]
    paint psubdiffcont -42 [expr {$width + 414}] [expr {$row_end + 42}] [expr {$width + 448}]
    paint locali -60 [expr {$width + 326}] [expr {$row_end + 60}] [expr {$width + 452}]

    # tie each half's gates with a bar, contacted over a region whose li runs the other way
    foreach half {A B} net $nets {
        set gate_numbers {}
        set edges {}
        foreach {gate left right} [dict get $spans $half] {
            lappend gate_numbers $gate
            lappend edges $left $right
        }
        set first [tcl::mathfunc::min {*}$gate_numbers]
        set last [tcl::mathfunc::max {*}$gate_numbers]
        set bar_left [tcl::mathfunc::min {*}$edges]
        set bar_right [tcl::mathfunc::max {*}$edges]
        set wanted [expr {$half eq "A" ? "D" : "S"}]
        set chosen ""
        for {set region [expr {$first + 1}]} {$region <= $last} {incr region} {
            if {$chosen eq "" && [string index [lindex $regions $region] 0] eq $wanted} {
                set chosen $region
            }
        }
        foreach region [list $first [expr {$last + 1}]] {
            if {$chosen eq "" && [string index [lindex $regions $region] 0] eq $wanted} {
                set chosen $region
            }
        }
        if {$chosen eq ""} {
            error "$name: no region beside the $half gates to contact their bar"
        }
        set left [expr {$end + ($chosen - 1) * $pitch + $length + 16}]
        set right [expr {$left + 34}]
        set bar_left [expr {min($bar_left, $left - 10)}]
        set bar_right [expr {max($bar_right, $right + 10)}]
        if {$half eq "A"} {
            set bottom -136
            set pad -120
        } else {
            set bottom [expr {$width + 70}]
            set pad [expr {$width + 86}]
        }
        paint poly $bar_left $bottom $bar_right [expr {$bottom + 66}]
        paint polycont $left $pad $right [expr {$pad + 34}]
        paint locali $left [expr {$pad - 16}] $right [expr {$pad + 50}]
        paint viali $left $pad $right [expr {$pad + 34}]
        paint metal1 [expr {$left - 20}] [expr {$pad - 12}] [expr {$right + 20}] [expr {$pad + 46}]
        label_port $net [incr index] [expr {$left - 20}] [expr {$pad - 12}] [expr {$right + 20}] [expr {$pad + 46}]
    }

    magic::property centroid_halves $halves
    magic::select top cell
    magic::save [file join $folder $name.mag]
    magic::cellname create pair_case_scratch
    magic::load pair_case_scratch
    magic::cellname delete $name
    puts "RESULT $name"
}

# gate numbers count from 1, so in ABBA the A gates are 1 and 4
set folder $geometry_cases_folder
pair_case::draw pair_abba ABBA $folder
pair_case::draw pair_baab BAAB $folder
pair_case::draw pair_abbaabba ABBAABBA $folder
pair_case::draw pair_abba_a_right ABBA $folder shifts {1 1 0 4 1 0}
pair_case::draw pair_abba_b_right ABBA $folder shifts {2 1 0 3 1 0}
pair_case::draw pair_baab_a_right BAAB $folder shifts {2 1 0 3 1 0}
pair_case::draw pair_baab_b_right BAAB $folder shifts {1 1 0 4 1 0}
pair_case::draw pair_abba_a_left ABBA $folder shifts {1 -1 0 4 -1 0}
pair_case::draw pair_abba_a_up ABBA $folder shifts {1 0 1 4 0 1}
pair_case::draw pair_baab_b_up BAAB $folder shifts {1 0 1 4 0 1}
pair_case::draw pair_abba_a_half_step ABBA $folder shifts {1 1 0}
pair_case::draw pair_abbaabba_a_quarter_step ABBAABBA $folder shifts {1 1 0}
pair_case::draw pair_missing_b ABBA $folder nets {GA GC}
pair_case::draw pair_one_name ABBA $folder halves {GA}
