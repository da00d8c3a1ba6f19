# Params bench figures

source [file join [file dirname [file normalize [info script]]] readout.tcl]

# Figures of the pixel model on the measured parameters
# Give the model a gain of 1 for SF2, because the held noise is referred to HOLD, where the ramp's span is dv2.
proc model_figures {folder figures calibration_frames {name pixel}} {
    dict with figures {}
    set path [file join $folder $name.params]
    set channel [open $path w]
    puts $channel "# Parameters measured by the params bench, written by benches/post/params.tcl"
    foreach {name value} [list t_int $t_int temperature [expr {[readout::temperature] + 273.15}] \
        q_ef $well_e i_d $dark_current read_noise $read_noise_e \
        t_min $t_min v_min $v_min dv2 $dv2 \
        c_hold $c_hold gain_sf2 1 sigma_sf2 $sigma_sf2 calibration_frames $calibration_frames] {
        puts $channel "$name = [format %.12g $value]"
    }
    close $channel

    set model [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] model pixel.tcl]
    if {[catch {exec tclsh $model --params $path 2>@1} output]} {
        measure::fail "the pixel model stopped: [string map {\n { }} $output]"
    }
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![measure::is_number $value]} {
            measure::fail "the pixel model printed '$line'"
        }
        lappend result $name $value
    }
    if {![dict exists $result dynamic_range_db] || ![dict exists $result handover_snr_db]} {
        measure::fail "the pixel model printed no dynamic range or handover SNR"
    }
    return $result
}

# Model figures in the bench's units, and the figures that the bench prints already left out
proc model_printed {model} {
    set printed {}
    foreach {name value} $model {
        switch -regexp -matchvar parts -- $name {
            {^(well_e|read_noise_e|t_min_s)$} {}
            {^sigma_v2_v$} {lappend printed sigma_v2_calibrated_uv [expr {1e6 * $value}]}
            {^i_(\w+)_a$} {lappend printed i_[lindex $parts 1]_fa [expr {1e15 * $value}]}
            default {lappend printed $name $value}
        }
    }
    return $printed
}

measure::post params {
    set figures [readout::figures $env(SIGNOFF_DIR)]
    set ramp [measure::read_values [file join $env(SIGNOFF_DIR) ramp.txt]]
    set calibration_frames [measure::value $ramp calibration_frames]
    if {$calibration_frames < 1 || $calibration_frames != round($calibration_frames)} {
        measure::fail "calibration_frames is $calibration_frames, not a whole count of frames"
    }
    set model [model_printed [model_figures $env(SIGNOFF_DIR) $figures $calibration_frames]]

    # Run the model with a reference in every frame
    set per_frame [model_figures $env(SIGNOFF_DIR) $figures 1 per_frame]
    dict with figures {}
    concat [list well_e $well_e \
        trip_swing_v $trip_swing_v \
        dark_current_fa [expr {1e15 * $dark_current}] \
        dark_current_hand_fa [expr {1e15 * $dark_current_hand}] \
        dark_current_ratio $dark_current_ratio \
        read_noise_e $read_noise_e \
        hold_ff [expr {1e15 * $c_hold}] \
        sigma_v2_uv [expr {1e6 * $sigma_v2}] \
        dv2_v $dv2 \
        calibration_frames $calibration_frames \
        out2_inl_pct $out2_inl_pct \
        handover_snr_per_frame_reference_db [dict get $per_frame handover_snr_db] \
        dynamic_range_per_frame_reference_db [dict get $per_frame dynamic_range_db]] $model
}
