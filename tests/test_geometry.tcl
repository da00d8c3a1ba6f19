# Geometry check

source [file join [file dirname [info script]] lib.tcl]

# Run the check and return whether it passed, whether it failed cleanly, and its output
proc geometry {arguments} {
    set status [catch {exec tclsh layout/checks/geometry.tcl {*}$arguments 2>@1} output]
    # drop the line that exec adds for a non-zero exit
    set output [string trimright [regsub {\nchild process exited abnormally$} $output ""]]
    set last [lindex [split $output \n] end]
    set passed [expr {$status == 0 && [string match "geometry: pass, *" $last]}]
    set failed [expr {$status != 0 && [string match "geometry: FAIL*" $last]}]
    return [list $passed $failed $output]
}

proc must_pass {name layout {expected ""}} {
    lassign [geometry [list $layout]] passed failed output
    check $name [expr {$passed && [string first $expected $output] >= 0}] $output
}

proc must_fail {name layout expected} {
    lassign [geometry [list $layout]] passed failed output
    check $name [expr {$failed && [string first $expected $output] >= 0}] $output
}

step "drawing the pair cases"
set folder [fresh_folder geometry]
set drawn [run_magic $folder "set geometry_cases_folder [list $folder]\nsource tests/cases/geometry_pairs.tcl"]
check geometry_pairs_drawn [expr {[llength $drawn] == 14}] "Magic drew $drawn"

step "checking the pairs that share a centroid"
# In ABBA the A gates start at 0.79 um and 2.23 um and the B gates at 1.27 um and 1.75 um,
# each 0.15 um long and 0.42 um wide, so both centroids are at (1.585, 0.21) um.
must_pass geometry_pair_abba [file join $folder pair_abba.mag] \
    "half GA: 2 gates, 0.126000 um2, centroid (1.58500, 0.21000) um"
must_pass geometry_pair_abba_b [file join $folder pair_abba.mag] \
    "half GB: 2 gates, 0.126000 um2, centroid (1.58500, 0.21000) um"
must_pass geometry_pair_baab [file join $folder pair_baab.mag] "pass, 1 pair and 0 rings"
must_pass geometry_pair_abbaabba [file join $folder pair_abbaabba.mag] "pass, 1 pair and 0 rings"
# one of four A gates one step right moves half A by a quarter step, inside the limit
must_pass geometry_pair_quarter_step [file join $folder pair_abbaabba_a_quarter_step.mag] \
    "centroids of GA and GB differ by (0.00125, 0.00000) um"

step "checking the pairs that do not"
# both A gates one step right move half A to 1.590 um
must_fail geometry_fails_abba_a_right [file join $folder pair_abba_a_right.mag] \
    "half GA: 2 gates, 0.126000 um2, centroid (1.59000, 0.21000) um"
foreach {name expected} {
    abba_a_right "centroids of GA and GB differ by (0.00500, 0.00000) um"
    abba_b_right "centroids of GA and GB differ by (-0.00500, 0.00000) um"
    baab_a_right "centroids of GA and GB differ by (0.00500, 0.00000) um"
    baab_b_right "centroids of GA and GB differ by (-0.00500, 0.00000) um"
    abba_a_left "centroids of GA and GB differ by (-0.00500, 0.00000) um"
    abba_a_up "centroids of GA and GB differ by (0.00000, 0.00500) um"
    baab_b_up "centroids of GA and GB differ by (0.00000, -0.00500) um"
    abba_a_half_step "centroids of GA and GB differ by (0.00250, 0.00000) um"
    missing_b "half GB has no gate"
    one_name "centroid_halves is 'GA', not two gate net names"
} {
    must_fail geometry_fails_$name [file join $folder pair_$name.mag] $expected
}

step "checking the swept mirror rings and centroids"
foreach cell {
    nmirror_min nmirror_multi nmirror_sink nmirror_wide
    pmirror_min pmirror_multi pmirror_load pmirror_odd
} {
    must_pass geometry_ring_$cell build/layout/$cell.mag "pass ring $cell"
    must_pass geometry_mirror_$cell build/layout/$cell.mag "pass mirror $cell"
}

step "checking grouped mirrors that carry the centroid mark"
set grouped [fresh_folder geometry_grouped]
set script "source [list [file normalize layout/prims.tcl]]"
foreach {name ratios drains} {grouped_sink {1 1 1 1} {IREF OUT1 OUT2 OUT3 OUT4} grouped_pair {1} {IREF OUT1}} {
    append script "
prim::mirror -name $name -device nfet_01v8 -w 1 -l 2 -fingers 2 -ratios [list $ratios] -pattern grouped -folder [list $grouped]
load [list [file join $grouped $name]]
property centroid_drains [list $drains]
save
puts \"RESULT $name\""
}
set drawn [run_magic $grouped $script]
check geometry_grouped_drawn [expr {[llength $drawn] == 2}] "Magic drew $drawn"
# The reference's two fingers sit at gates 1 and 2 of the row and OUT1's at gates 3 and 4, 2 * 2.33 um further right,
# and the shift is the reference's centroid less OUT1's.
must_fail geometry_fails_grouped_sink [file join $grouped grouped_sink.mag] "centroids of IREF and OUT1 differ by (-4.66000, 0.00000) um"
must_fail geometry_fails_grouped_pair [file join $grouped grouped_pair.mag] "centroids of IREF and OUT1 differ by (-4.66000, 0.00000) um"

step "checking every other swept cell that carries a mark"
set mirrors [glob -nocomplain build/layout/?mirror_*.mag]
foreach layout [lsort [glob -nocomplain build/layout/*.mag]] {
    set channel [open $layout]
    set text [read $channel]
    close $channel
    if {$layout ni $mirrors && [regexp {\nstring (centroid_halves|guard_ring) } $text]} {
        must_pass geometry_swept_[file rootname [file tail $layout]] $layout "geometry: pass, "
    }
}

step "checking a hierarchy"
file copy build/layout/nmirror_min.mag [file join $folder nmirror_min.mag]
set script "source [list [file normalize layout/prims.tcl]]\ncd [list $folder]"
foreach {top pair} {hier_good pair_abba hier_bad pair_abba_a_right} {
    append script "
load $top
box 0 0 0 0
getcell $pair
box 0 10um 0 10um
getcell nmirror_min
prim::draw_ring substrate -800 -800 2400 3200 34
property guard_ring substrate
save $top
puts \"RESULT $top\""
}
set drawn [run_magic $folder $script]
check geometry_hierarchy_drawn [expr {[llength $drawn] == 2}] "Magic drew $drawn"
must_pass geometry_hierarchy [file join $folder hier_good.mag] "pass, 1 pair, 1 mirror and 2 rings"
must_fail geometry_fails_hierarchy [file join $folder hier_bad.mag] "pair pair_abba_a_right: centroids of GA and GB differ"

step "checking the layout review's comparator without a mark"
# One npair_min in its ring, a bare nfet outside any ring and a met2 wire over one A gate, in a top without a mark
file copy -force build/layout/npair_min.mag [file join $folder npair_min.mag]
set script "cd [list $folder]"
foreach {top mark} {review_unmarked "" review_marked "property guard_ring substrate"} {
    append script "
load $top
box 0 0 0 0
getcell npair_min
box -6um 0 -5um 0.42um
paint ndiff
box -5.6um -0.2um -5.45um 0.62um
paint poly
box 0.3um -0.5um 0.5um 3um
paint metal2
$mark
save $top
puts \"RESULT $top\""
}
set drawn [run_magic $folder $script]
check geometry_review_drawn [expr {[llength $drawn] == 2}] "Magic drew $drawn"
must_fail geometry_fails_review_unmarked [file join $folder review_unmarked.mag] \
    "block review_unmarked: holds the matched cell npair_min but carries no guard_ring mark"
must_fail geometry_fails_review_marked [file join $folder review_marked.mag] \
    "ring review_marked: open, no single piece of substrate tap encloses all"

step "checking a ring whose tap is cut and bridged by metal"
set edits {
    ring_metal_bridge nmirror_min {
        set bounds [box values]
        lassign $bounds x1 y1 x2 y2
        set middle [expr {($y1 + $y2) / 2}]
        box [expr {$x2 - 80}]i [expr {$middle - 20}]i ${x2}i [expr {$middle + 20}]i
        erase psubdiff
        erase psubdiffcont
    }
}
set bridged [fresh_folder geometry_bridge]
check geometry_bridge_drawn [expr {[edit_copies $bridged $edits] eq "ring_metal_bridge"}] "Magic edited nothing"
must_fail geometry_fails_metal_bridge [file join $bridged ring_metal_bridge.mag] \
    "ring ring_metal_bridge: open, no single piece of substrate tap encloses all 4 devices"

step "drawing mirrors from a clean copy and from a copy with an open ring"
set copies [fresh_folder geometry_fault]
set patch [file normalize tests/faults/open_guard_ring.patch]
foreach copy {clean open} {
    file mkdir [file join $copies $copy out]
    file copy layout [file join $copies $copy layout]
}
set applied [expr {![catch {exec patch -p1 -d [file join $copies open] -i $patch} message]}]
check geometry_fault_patch_applies $applied $message
foreach copy {clean open} {
    set prims [file join $copies $copy layout prims.tcl]
    set out [file join $copies $copy out]
    set script "source [list $prims]
prim::mirror -name ring_${copy}_n -device nfet_01v8 -w 0.42 -l 0.15 -fingers 2 -ratios {1} -folder [list $out]
prim::mirror -name ring_${copy}_p -device pfet_01v8 -w 1 -l 0.5 -fingers 4 -ratios {1 2} -folder [list $out]
puts \"RESULT $copy\""
    set drawn [run_magic $out $script]
    check geometry_fault_${copy}_drawn [expr {$drawn eq $copy}] "Magic drew '$drawn'"
}

step "checking that only the open rings fail"
must_pass geometry_fault_clean_n [file join $copies clean out ring_clean_n.mag] "encloses 4 of 4 devices"
must_pass geometry_fault_clean_p [file join $copies clean out ring_clean_p.mag] "pass ring ring_clean_p"
must_fail geometry_fault_open_n [file join $copies open out ring_open_n.mag] \
    "ring ring_open_n: open, no single piece of substrate tap encloses all 4 devices"
must_fail geometry_fault_open_p [file join $copies open out ring_open_p.mag] \
    "ring ring_open_p: open, no single piece of nwell tap encloses all"

step "checking marks that can't be met"
set edits {
    ring_stray_above nmirror_min {box 0 3um 0.5um 3.5um; paint psubdiff}
    ring_stray_below nmirror_min {box 0 -3.5um 0.5um -3um; paint psubdiff}
    ring_device_outside nmirror_min {box -3um 0 -2um 0.5um; paint ndiff; box -2.6um -0.2um -2.4um 0.7um; paint poly}
    ring_wrong_kind nmirror_min {property guard_ring nwell}
    ring_no_device subring_min {property guard_ring substrate}
    ring_unknown_kind nmirror_min {property guard_ring nokit}
}
set drawn [edit_copies $folder $edits]
check geometry_marks_drawn [expr {[llength $drawn] == 6}] "Magic drew $drawn"
# a stray piece of tap read before or after the ring leaves the ring to pass
must_pass geometry_ring_stray_above [file join $folder ring_stray_above.mag] "piece 2 of 2 of psubdiff"
must_pass geometry_ring_stray_below [file join $folder ring_stray_below.mag] "piece 1 of 2 of psubdiff"
must_fail geometry_fails_device_outside [file join $folder ring_device_outside.mag] "encloses 4 of 5 devices"
must_fail geometry_fails_wrong_kind [file join $folder ring_wrong_kind.mag] "ring ring_wrong_kind: no nsubdiff or nsubdiffcont"
must_fail geometry_fails_no_device [file join $folder ring_no_device.mag] "ring ring_no_device: no device to guard"
must_fail geometry_fails_unknown_kind [file join $folder ring_unknown_kind.mag] "guard_ring is 'nokit'"
must_fail geometry_fails_nothing_marked build/layout/subring_min.mag "nothing to check"

step "checking missing and garbled input"
lassign [geometry {}] passed failed output
check geometry_fails_no_argument $failed $output
lassign [geometry [list build/layout/nmirror_min.mag build/layout/pmirror_min.mag]] passed failed output
check geometry_fails_two_arguments $failed $output
must_fail geometry_fails_missing [file join $folder missing.mag] "there is no layout"

set channel [open build/layout/nmirror_min.mag]
set text [read $channel]
close $channel
set garbled [dict create \
    random "this is not a layout\n" \
    broken_rect [regsub {\nrect (-?[0-9]+) } $text "\nrect \\1x "] \
    truncated [string range $text 0 [expr {[string first "<< labels >>" $text] - 1}]] \
    other_kit [string map {"tech sky130A" "tech nokit"} $text] \
]
dict for {name content} $garbled {
    set channel [open [file join $folder garbled_$name.mag] w]
    puts -nonewline $channel $content
    close $channel
}
must_fail geometry_fails_random [file join $folder garbled_random.mag] "is not a Magic layout"
must_fail geometry_fails_broken_rect [file join $folder garbled_broken_rect.mag] "is unparsed"
must_fail geometry_fails_truncated [file join $folder garbled_truncated.mag] "has no end line"
must_fail geometry_fails_other_kit [file join $folder garbled_other_kit.mag] "not sky130A"

# a garbled child fails its parent
set child_folder [fresh_folder geometry_child]
file copy [file join $folder hier_good.mag] [file join $folder pair_abba.mag] $child_folder
set channel [open [file join $child_folder nmirror_min.mag] w]
puts -nonewline $channel [dict get $garbled broken_rect]
close $channel
must_fail geometry_fails_garbled_child [file join $child_folder hier_good.mag] "nmirror_min.mag line"

step "checking a Magic that crashes or gives no result"
set stubs [fresh_folder geometry_stubs]
foreach {name body} {
    crash {kill -SEGV $$}
    silent {exit 0}
} {
    file mkdir [file join $stubs $name]
    set stub [file join $stubs $name magic]
    set channel [open $stub w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $stub -permissions 0755
    set status [catch {exec env PATH=[file join $stubs $name]:$env(PATH) \
        tclsh layout/checks/geometry.tcl build/layout/nmirror_min.mag 2>@1} output]
    check geometry_fails_magic_$name [expr {$status && [string match "*geometry: FAIL nmirror_min: Magic*" $output]}] $output
}

step "checking the readers and the flood on made-up shapes"
source layout/checks/geometry.tcl
set extraction [file join $folder made_up.ext]
foreach {name text expected} {
    unknown_line "tech sky130A\nscale 1000 1 500000\nwidget 1 2 3\n" "is unparsed"
    no_scale "tech sky130A\n" "has no scale line"
    odd_scale "tech sky130A\nscale 1000 1 333333\n" "whole number of 0.005 um steps"
    other_kit "tech nokit\nscale 1000 1 500000\n" "not sky130A"
    no_box "tech sky130A\nscale 1000 1 500000\ndevice msubckt sky130_fd_pr__nfet_01v8 a b c d l=30 w=84 \"VSS\" \"G\"\n" "has no device box"
} {
    set channel [open $extraction w]
    puts -nonewline $channel [subst -nocommands -novariables $text]
    close $channel
    set refused [catch {geometry::read_ext $extraction} message]
    check geometry_ext_$name [expr {$refused && [string first $expected $message] >= 0}] $message
}
set closed {{0 0 10 2} {0 8 10 10} {0 2 2 8} {8 2 10 8}}
set gate {{4 4 6 6}}
check geometry_flood_closed [expr {[geometry::enclosed $closed $gate] eq {1}}] "closed ring judged open"
set open_side {{0 0 10 2} {0 8 10 10} {0 2 2 8}}
check geometry_flood_open_side [expr {[geometry::enclosed $open_side $gate] eq {0}}] "ring open on one side judged closed"
# four sides that meet only at their corners leave a gap of no width
set corners {{2 0 8 2} {2 8 8 10} {0 2 2 8} {8 2 10 8}}
check geometry_flood_corners [expr {[llength [geometry::pieces $corners]] == 4}] "corner-touching sides counted as one piece"
check geometry_flood_corner_gap [expr {[geometry::enclosed $corners $gate] eq {0}}] "a ring closed only at corners judged closed"
