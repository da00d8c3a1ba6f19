# Limits file reader checks

source [file join [file dirname [info script]] lib.tcl]
source benches/post/measure.tcl
source benches/post/limits.tcl

set cases [file normalize tests/cases/limits]
set output [fresh_folder limits]

step "reading the bounds of a good limits file"
check_near good_swing_min [limits::bound $cases/good.toml swing min] 0.5 0
check_near good_inl_max_with_comment [limits::bound $cases/good.toml inl max] 2 0
check_near good_both_min [limits::bound $cases/good.toml trip_error min] -50 0
check_near good_both_max_signed_exponent [limits::bound $cases/good.toml trip_error max] 50 0
check_near good_grouped_digits [limits::bound $cases/good.toml grouped max] 1000.5 0

step "reading the bounds that the integration post takes from the specification"
check_near pixel_inl_max [limits::bound $limits::pixel inl max] 2 0
check_near pixel_swing_min [limits::bound $limits::pixel swing min] 0.5 0
check_near pixel_trip_error_min [limits::bound $limits::pixel mc_trip_error min] -50 0
check_near pixel_trip_error_max [limits::bound $limits::pixel mc_trip_error max] 50 0

step "refusing a missing file, row or bound"
check_refused missing_file {limits::bound $cases/nowhere.toml swing min} "limits: *no such readable file"
check_refused folder {limits::bound $cases swing min} "limits: *no such readable file"
check_refused empty_file {limits::bound $cases/empty.toml swing min} "limits: *no \\\[\\\[spec\\\]\\\] named swing"
check_refused missing_row {limits::bound $cases/good.toml dynamic_range min} "limits: *no \\\[\\\[spec\\\]\\\] named dynamic_range"
check_refused row_of_a_corner_only {limits::bound $cases/good.toml read_noise min} "limits: *no \\\[\\\[spec\\\]\\\] named read_noise"
check_refused missing_max {limits::bound $cases/good.toml swing max} "limits: *swing has no max"
check_refused missing_min {limits::bound $cases/good.toml inl min} "limits: *inl has no min"
check_refused unknown_side {limits::bound $cases/good.toml swing least} "limits: unknown side 'least'*"

step "refusing garbled bounds"
foreach {name text} {letter 2O quoted {"2"} infinite inf overflow 1e999 trailing {2 %} empty_exponent 5e
        double_underscore 1__000 inl 2,5} {
    set side [expr {$name in {empty_exponent double_underscore} ? "min" : "max"}]
    check_refused garbled_$name [list limits::bound $cases/garbled_values.toml $name $side] "limits: *'$text'*"
}
check good_row_beside_garbled [expr {[limits::bound $cases/garbled_values.toml swing min] == 0.5}] \
    "a good row beside garbled ones was not read"

step "refusing garbled files"
check_refused garbled_line {limits::bound $cases/garbled_line.toml swing min} "limits: *line 8: *not a table header*"
check_refused repeated_row {limits::bound $cases/repeated_row.toml swing min} "limits: *2 \\\[\\\[spec\\\]\\\] rows named swing"
check_refused repeated_key {limits::bound $cases/repeated_key.toml swing min} "limits: *line 7: the key min appears twice*"
check_refused row_without_name {limits::bound $cases/no_name.toml swing min} "limits: *without a name"

# Copy the post scripts into a tree of their own, beside a limits file of the case or none
proc post_copy {name limits} {
    global output
    set tree [file join $output $name]
    file mkdir [file join $tree benches post]
    foreach script {measure limits integration} {
        file copy -force benches/post/$script.tcl [file join $tree benches post]
    }
    if {$limits ne ""} {
        file mkdir [file join $tree signoff]
        file copy -force $limits [file join $tree signoff pixel.limits.toml]
    }
    return $tree
}

# Run a copy of the integration post on a run folder and return its exit status, stdout and stderr
proc run_copy {tree folder} {
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh [file join $tree benches post integration.tcl] \
        > [file join $tree stdout.txt] 2> [file join $tree stderr.txt]} message options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [string trimright [read_text [file join $tree stdout.txt]]] \
        [string trimright [read_text [file join $tree stderr.txt]]]]
}

step "running the integration post on other limits"
set run [file normalize tests/cases/measure/integration_good]
set table [measure::read_table $run/integration.txt {charge pd_swing out1_cds}]
set transfer [list [dict get $table charge] [dict get $table pd_swing] [dict get $table out1_cds]]
set swing [measure::swing {*}$transfer 0.2]
set inl [measure::inl_over {*}$transfer 0.3]
set endpoint [measure::inl_endpoint_over {*}$transfer 0.3]
check other_limits_change_figures [expr {$swing != 0.6 && $inl != 0.4 && $endpoint != 0.5}] \
    "swing $swing V, INL $inl %, end-point INL $endpoint % equal the figures at the specification's limits"
lassign [run_copy [post_copy other $cases/other.toml] $run] status text errors
set expected [join [list "swing_v = [measure::figure $swing]" "inl_pct = [measure::figure $inl]" \
    "inl_endpoint_pct = [measure::figure $endpoint]" "freeze_step_mv = -1.0000"] \n]
check integration_other_limits [expr {$status == 0 && $text eq $expected && $errors eq ""}] \
    "status $status, output '$text', expected '$expected', errors '$errors'"

step "refusing to run the integration post without good limits"
foreach {name limits pattern} [list \
    no_limits_file "" "*no such readable file" \
    no_inl_row $cases/no_inl.toml "*no \\\[\\\[spec\\\]\\\] named inl" \
    garbled_inl $cases/garbled_values.toml "*'2,5'*" \
    garbled_file $cases/garbled_line.toml "*not a table header*"] {
    lassign [run_copy [post_copy $name $limits] $run] status text errors
    check integration_${name}_fails [expr {$status == 1 && $text eq "" && [llength [split $errors \n]] == 1
        && [string match "integration post: limits: $pattern" $errors]}] \
        "status $status, output '$text', errors '$errors'"
}
