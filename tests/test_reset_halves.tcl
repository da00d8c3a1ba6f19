# Reset halves at 1.62 V

source [file join [file dirname [info script]] lib.tcl]
source benches/post/frames.tcl

# Largest reset error of the full pixel, mV
set reset_error_limit 5.0

# Least reset error of the copy without MRP, mV
# MRN alone lifts PD only to a body-affected threshold below its gate at VDD, hundreds of mV
# below VRST, and a pixel that misses VRST by less than this is not the missing pfet's doing.
set without_pfet_least 100.0

# Corners of the runs as name, kit corner and temperature, C
set corners {ss_n40 ss -40 ff_85 ff 85}
set supply 1.62

# Copies of the pixel as name and the device left out
set variants {full {} without_mrp XMRP without_mrn XMRN}

# Runs that ngspice may carry at once
set parallel 2

set cell_names {column_bias comparator pixel tile2x2}
set bench build/benches/photocurrent.spice
set start [clock milliseconds]

proc fail_halves {message} {
    error "reset halves: $message"
}

# Subcircuit text without one device line and its continuation lines
proc without_device {text device} {
    set kept {}
    set removed 0
    set skipping 0
    foreach line [split $text \n] {
        set word [lindex [regexp -all -inline {\S+} $line] 0]
        if {$skipping && [string match "+*" $line]} {
            continue
        }
        set skipping 0
        if {[string equal -nocase $word $device]} {
            incr removed
            set skipping 1
            continue
        }
        lappend kept $line
    }
    if {$removed != 1} {
        fail_halves "$removed lines of device $device, not one"
    }
    return [join $kept \n]
}


# Kit model lines of a corner with its R and C corner, high at ss and low at ff
# The kit's combined library keeps typical R and C in its ss and ff sections, so the corner files are included one by one.
proc corner_head {kit corner} {
    switch -- $corner {
        ss {set rescap high}
        ff {set rescap low}
        default {fail_halves "no R and C corner for $corner"}
    }
    set head ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach file [list continuous/parameters_fet_$corner.spice continuous/parameters_res_$rescap.spice \
            continuous/parameters_cap_$rescap.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$corner.spice corners/$corner/specialized_cells.spice \
            rescap/res_${rescap}__cap_$rescap.spice rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        set path [file join $kit $file]
        if {![file isfile $path]} {
            fail_halves "no $path in the kit"
        }
        append head ".include $path\n"
    }
    return $head
}

# Deck of the photocurrent bench on the cells written into the folder
# ngspice keeps the first .subckt of a name and ignores the rest, so the bench's own copies are left out.
proc photocurrent_deck {folder head temperature blocks body} {
    global supply
    set cells [file join $folder cells.spice]
    set channel [open $cells w]
    puts $channel "* Cells of the photocurrent deck\n[join [dict values $blocks] \n]"
    close $channel
    return "* Photocurrent testbench at $temperature C, $supply V\n$head.temp $temperature\n.param vdd=$supply\n.include $cells\n$body\n.end"
}

# Start ngspice on one thread in the background, as run_kit_deck sets up its folder
proc start_deck {folder deck} {
    write_kit_deck $folder $deck
    return [open |[list sh -c "cd $folder && ngspice -b deck.sp > ngspice.log 2>&1"] r]
}

# Wait for a run and return whether ngspice finished, with the reason where it did not
proc finish_deck {channel folder} {
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set log [file join $folder ngspice.log]
    set text [expr {[file isfile $log] ? [read_text $log] : ""}]
    set reasons {}
    if {$status != 0} {
        lappend reasons "ngspice status $status"
    }
    if {[string match {*simulation(s) aborted*} $text]} {
        lappend reasons "the log says 'simulation(s) aborted'"
    }
    if {![file isfile [file join $folder photocurrent.txt]]} {
        lappend reasons "no photocurrent.txt"
    }
    set trouble ""
    regexp -line {^doAnalyses: .*$} $text trouble
    if {$trouble ne ""} {
        lappend reasons $trouble
    }
    return [list [expr {[llength $reasons] == 0}] [join $reasons {, }]]
}

# Name and value pairs of the post script's lines, every line a number
proc printed_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![measure::is_number $value]} {
            fail_halves "the post script printed '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Reset level of pixel 00 in its first frame from a transfer.txt
proc first_reset_level {path} {
    if {![file isfile $path]} {
        fail_halves "$path: no such file"
    }
    set lines [split [string trimright [read_text $path] \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name {pixel frame reset_level_v} {
        if {$name ni $header} {
            fail_halves "$path: no column $name in the header '[join $header]'"
        }
    }
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $header]} {
            fail_halves "$path: '$line' has [llength $row] fields under [llength $header] names"
        }
        set point [dict create]
        foreach name $header value $row {
            dict set point $name $value
        }
        if {[dict get $point pixel] eq "00" && [dict get $point frame] eq "0"} {
            set level [dict get $point reset_level_v]
            if {![measure::is_number $level]} {
                fail_halves "$path: the reset level of pixel 00 in frame 0 is '$level'"
            }
            return [expr {double($level)}]
        }
    }
    fail_halves "$path: no row for pixel 00 in frame 0"
}

# Value of greatest magnitude in a list, as its magnitude
proc largest_magnitude {values} {
    if {[llength $values] == 0} {
        fail_halves "no values to take the largest of"
    }
    measure::numbers "largest magnitude" $values
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Figures read from the waveforms of a run that the post script could not measure
# The reset error is PD against VRST at the end of every reset that the run reached, the lowest
# PD that of pixel 00 in the overload frame, and the reset level that of pixel 00 in its first frame,
# as the post script takes them.
proc waveform_figures {folder} {
    set setting [frames::setting [measure::read_values [file join $folder setting.txt]]]
    set table [measure::read_table [file join $folder photocurrent.txt]]
    foreach name {time reset_rail pd00 pd01 pd10 pd11} {
        if {![dict exists $table $name]} {
            fail_halves "$folder: photocurrent.txt has no column $name"
        }
    }
    set end [lindex [dict get $table time] end]
    set errors {}
    foreach pixel $frames::pixels {
        foreach frame [concat $frames::frames $frames::last_reset] {
            set time [dict get [frames::times $setting $pixel $frame] reset_end]
            if {$time <= $end} {
                lappend errors [expr {[frames::at $table pd$pixel $time] - [frames::at $table reset_rail $time]}]
            }
        }
    }
    set figures [dict create end_s $end reset_error_mv [expr {1000.0 * [largest_magnitude $errors]}]]
    set first [dict get [frames::times $setting $frames::recovery_pixel 0] level]
    if {$first <= $end} {
        dict set figures reset_level_v [frames::at $table pd$frames::recovery_pixel $first]
    }
    set overload [frames::times $setting $frames::recovery_pixel 4]
    if {[dict get $overload end] <= $end} {
        dict set figures pd_min_v [frames::minimum $table pd$frames::recovery_pixel [dict get $overload level] [dict get $overload end]]
    }
    return $figures
}

# Figure of a run from its post script, or from its waveforms where the post script stopped
proc run_figure {record name} {
    foreach source {figures waveforms} {
        if {[dict exists $record $source $name]} {
            return [dict get $record $source $name]
        }
    }
    return ""
}

# Verdicts of the expectations, each as pass or fail and a detail
proc judge_full {record} {
    global reset_error_limit
    if {![dict get $record finished]} {
        return [list fail "ngspice did not finish: [dict get $record reason]"]
    }
    if {![dict exists $record figures reset_error_mv]} {
        return [list fail "the post script gave no reset_error_mv: [dict get $record post_error]"]
    }
    set error [dict get $record figures reset_error_mv]
    return [list [expr {$error <= $reset_error_limit ? "pass" : "fail"}] "reset error $error mV against $reset_error_limit mV"]
}

proc judge_without_mrp {record} {
    global without_pfet_least
    set error [run_figure $record reset_error_mv]
    if {$error eq ""} {
        return [list fail "no reset error from the post script or the waveforms: [dict get $record reason] [dict get $record post_error]"]
    }
    return [list [expr {$error > $without_pfet_least ? "pass" : "fail"}] "reset error $error mV against at least $without_pfet_least mV"]
}

# The copy without MRN must fail, so a run that stopped counts as caught and an undecided one does not.
proc judge_without_mrn {record} {
    if {![dict get $record finished]} {
        return [list pass "ngspice did not finish: [dict get $record reason]"]
    }
    set lowest [run_figure $record pd_min_v]
    if {$lowest eq ""} {
        return [list fail "ngspice finished, but there is no pd_min_v: [dict get $record post_error]"]
    }
    return [list [expr {$lowest < 0 ? "pass" : "fail"}] "pd_min_v $lowest V"]
}

proc figure_text {value format} {
    expr {$value eq "" ? "-" : [format $format $value]}
}

step "building the copies of the pixel"
set top [fresh_folder reset_halves]
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
if {![guarded reset_halves_decks_built {
    set blocks [cell_blocks [lmap cell $cell_names {file join build xschem $cell.spice}]]
    if {![dict exists $blocks pixel]} {
        fail_halves "no .subckt pixel in the cell netlists"
    }
    set body [bench_body $bench]
    set runs {}
    foreach {corner process temperature} $corners {
        set head [corner_head $kit $process]
        foreach {variant device} $variants {
            set copy $blocks
            if {$device ne ""} {
                dict set copy pixel [without_device [dict get $blocks pixel] $device]
            }
            set name ${variant}_$corner
            set folder [file join $top $name]
            file mkdir $folder
            lappend runs [dict create name $name variant $variant corner $corner temperature $temperature folder $folder \
                deck [photocurrent_deck $folder $head $temperature $copy $body]]
        }
    }
}]} {
    exit
}
check reset_halves_decks_built 1

step "running [llength $runs] photocurrent decks, $parallel at once"
set records [dict create]
set waiting $runs
set running {}
while {[llength $waiting] || [llength $running]} {
    while {[llength $running] < $parallel && [llength $waiting]} {
        set run [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        dict set run started [clock milliseconds]
        dict set run channel [start_deck [dict get $run folder] [dict get $run deck]]
        puts "note started [dict get $run name]"
        flush stdout
        lappend running $run
    }
    set run [lindex $running 0]
    set running [lrange $running 1 end]
    set name [dict get $run name]
    set folder [dict get $run folder]
    lassign [finish_deck [dict get $run channel] $folder] finished reason
    set record [dict create variant [dict get $run variant] corner [dict get $run corner] finished $finished reason $reason \
        seconds [expr {([clock milliseconds] - [dict get $run started]) / 1000.0}] figures {} waveforms {} post_error ""]

    # Measure the run while the next one goes on
    lassign [run_post photocurrent $folder [dict get $run temperature]] status text errors
    if {$status == 0 && $errors eq "" && ![catch {printed_figures $text} figures]} {
        dict set record figures $figures
        if {[catch {first_reset_level [file join $folder transfer.txt]} level]} {
            dict set record post_error $level
        } else {
            dict set record figures reset_level_v $level
        }
    } else {
        dict set record post_error [expr {$errors ne "" ? $errors : "status $status, printed '$text'"}]
        if {[file isfile [file join $folder photocurrent.txt]] && [catch {waveform_figures $folder} waveforms]} {
            dict append record post_error ", and the waveforms gave no figures: $waveforms"
        } elseif {[file isfile [file join $folder photocurrent.txt]]} {
            dict set record waveforms $waveforms
        }
    }
    dict set records $name $record
    puts "note $name: [expr {$finished ? "ngspice finished" : "ngspice did not finish, $reason"}] in [format %.1f [dict get $record seconds]] s,\
        [expr {[dict get $record post_error] eq "" ? "post script measured it" : "post script: [dict get $record post_error]"}]"
    flush stdout
}

step "tabling the runs"
puts "note run finished reset_error_mv lag_e pd_min_v reset_level_00_v source"
dict for {name record} $records {
    set source [expr {[dict size [dict get $record figures]] ? "post" : ([dict size [dict get $record waveforms]] ? "waveforms" : "none")}]
    puts "note $name [expr {[dict get $record finished] ? "yes" : "no"}] [figure_text [run_figure $record reset_error_mv] %.2f]\
        [figure_text [run_figure $record lag_e] %.2f] [figure_text [run_figure $record pd_min_v] %.4f]\
        [figure_text [run_figure $record reset_level_v] %.4f] $source"
}

step "judging the full pixel and its two halves"
foreach {corner process temperature} $corners {
    foreach {variant judge} {full judge_full without_mrp judge_without_mrp without_mrn judge_without_mrn} {
        set name ${variant}_$corner
        if {![dict exists $records $name]} {
            check ${name}_as_expected 0 "no record of the run"
            continue
        }
        lassign [$judge [dict get $records $name]] verdict detail
        check ${name}_as_expected [expr {$verdict eq "pass"}] $detail
    }
}

step "checking the verdicts just past each limit"
set base [dict create variant made corner made finished 1 reason "" figures {} waveforms {} post_error ""]
foreach {name judge record expected} [list \
        full_inside judge_full [dict replace $base figures {reset_error_mv 4.999}] pass \
        full_outside judge_full [dict replace $base figures {reset_error_mv 5.001}] fail \
        full_unfinished judge_full [dict replace $base finished 0 figures {reset_error_mv 0.3}] fail \
        full_post_failed judge_full [dict replace $base waveforms {reset_error_mv 0.3} post_error "post stopped"] fail \
        without_mrp_above judge_without_mrp [dict replace $base figures {reset_error_mv 100.1}] pass \
        without_mrp_below judge_without_mrp [dict replace $base figures {reset_error_mv 99.9}] fail \
        without_mrp_from_waveforms judge_without_mrp [dict replace $base waveforms {reset_error_mv 577.0}] pass \
        without_mrp_no_figure judge_without_mrp [dict replace $base post_error "post stopped"] fail \
        without_mrn_below_ground judge_without_mrn [dict replace $base figures {pd_min_v -0.001}] pass \
        without_mrn_above_ground judge_without_mrn [dict replace $base figures {pd_min_v 0.001}] fail \
        without_mrn_unfinished judge_without_mrn [dict replace $base finished 0 reason "ngspice status 1"] pass \
        without_mrn_from_waveforms judge_without_mrn [dict replace $base waveforms {pd_min_v -0.3}] pass \
        without_mrn_undecided judge_without_mrn [dict replace $base post_error "post stopped"] fail] {
    lassign [$judge $record] verdict detail
    check verdict_$name [expr {$verdict eq $expected}] "$verdict, $detail"
}
check largest_magnitude_negative_first [expr {[largest_magnitude {-3 2}] == 3}] "[largest_magnitude {-3 2}]"
check largest_magnitude_negative_last [expr {[largest_magnitude {2 -3}] == 3}] "[largest_magnitude {2 -3}]"
check_refused largest_magnitude_refuses_empty {largest_magnitude {}} "reset halves: *"
check_refused largest_magnitude_refuses_garbled {largest_magnitude {2 3x}} "measure: *"

step "refusing missing and garbled inputs"
set pixel [dict get $blocks pixel]
check without_mrp_leaves_mrn [expr {[regexp -line -nocase {^XMRN } [without_device $pixel XMRP]] && ![regexp -nocase {\nXMRP } [without_device $pixel XMRP]]}] \
    "the copy without MRP lost MRN or kept MRP"
check without_device_drops_continuation [expr {[llength [split [without_device $pixel XMRP] \n]] == [llength [split $pixel \n]] - 2}] \
    "the copy without MRP kept [llength [split [without_device $pixel XMRP] \n]] of [llength [split $pixel \n]] lines"
check_refused without_device_refuses_unknown {without_device $pixel XNOKIT} "reset halves: 0 lines of device XNOKIT*"
check_refused without_device_refuses_twice {without_device "$pixel\n[lindex [split $pixel \n] 1]" XD1} "reset halves: 2 lines*"
check_refused cells_refuse_missing_netlist {cell_blocks [list nokit/pixel.spice]} "netlist: no nokit/pixel.spice*"
check_refused bench_refuses_missing {bench_body nokit/photocurrent.spice} "netlist: no nokit/photocurrent.spice*"
check_refused corner_refuses_missing_kit {corner_head [file join $env(PDK_ROOT) nokit] ss} "reset halves: no * in the kit"
check_refused corner_refuses_unknown {corner_head $kit nokit} "reset halves: no R and C corner*"
check_refused printed_refuses_garbled {printed_figures "reset_error_mv = 0.3\npost stopped"} "reset halves: *printed 'post stopped'"
set cases [file join $top cases]
file mkdir $cases
set path [file join $cases transfer.txt]
set channel [open $path w]
puts $channel "pixel frame photocurrent_a\n00 0 0.0"
close $channel
check_refused first_level_refuses_missing_column {first_reset_level $path} "reset halves: *no column reset_level_v*"
set channel [open $path w]
puts $channel "pixel frame reset_level_v\n00 1 1.48"
close $channel
check_refused first_level_refuses_missing_row {first_reset_level $path} "reset halves: *no row for pixel 00*"
set channel [open $path w]
puts $channel "pixel frame reset_level_v\n00 0 1.4x"
close $channel
check_refused first_level_refuses_garbled {first_reset_level $path} "reset halves: *is '1.4x'"
check_refused first_level_refuses_missing_file {first_reset_level [file join $cases nokit.txt]} "reset halves: *no such file"
check_refused waveforms_refuse_missing_folder {waveform_figures [file join $cases nokit]} "measure: *"

puts "note the test ran in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
