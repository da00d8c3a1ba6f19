# Pixel budget table

lappend auto_path [file dirname [file normalize [info script]]]
package require pixelmodel

namespace eval budget {
    variable names {
        t_int temperature v_reset v_trip swing c_pd sigma_out1 gain_sf1 i_d
        c_hold gain_sf2 sigma_sf2 dv2 t_min
    }

    # Rows: label, figure, unit, scale, format and the parameters that move it
    variable rows {
        {"Reset level VRST" v_reset V 1 %.3f "v_reset"}
        {"Trip level VCOMP" v_trip V 1 %.3f "v_trip"}
        {"Linear swing" swing V 1 %.3f "swing"}
        {"C_pd" c_pd fF 1e15 %.1f "c_pd"}
        {"Well q_ef" well_e e 1 %.0f "c_pd, v_reset, v_trip"}
        {"SF chain noise at OUT1" sigma_out1 uV 1e6 %.1f "sigma_out1"}
        {"Read noise at PD" read_noise_e e 1 %.1f "sigma_out1, gain_sf1, c_pd"}
        {"Dark current i_d" i_d fA 1e15 %.2f "i_d"}
        {"Dark floor" dark_floor_e e 1 %.1f "i_d, t_int, read noise"}
        {"DR1, well over floor" dr1_db dB 1 %.2f "well, i_d, t_int, read noise"}
        {"CHOLD" c_hold fF 1e15 %.1f "c_hold"}
        {"σ_V2 at HOLD" sigma_v2_v uV 1e6 %.1f "c_hold, sigma_sf2, gain_sf2, temperature"}
        {"ΔV2" dv2 V 1 %.3f "dv2"}
        {"Ramp t_min" t_min us 1e6 %.1f "t_min"}
        {"imax = q_ef / t_min" i_max_a pA 1e12 %.2f "well, t_min"}
        {"DR" dynamic_range_db dB 1 %.2f "well, t_min, i_d, t_int, read noise"}
        {"Handover SNR" handover_snr_db dB 1 %.2f "t_min, ΔV2, σ_V2, well, i_d, read noise"}
        {"Handover SNR, CHOLD halved" handover_snr_half_hold_db dB 1 %.2f "as above, with CHOLD / 2"}
        {"Sum DR1 + 20 log(ΔV2 / σ_V2)" budget_sum_db dB 1 %.2f "well, i_d, t_int, read noise, ΔV2, σ_V2"}
    }

    variable flags {dark_saturated handover_below_floor negative_dark_current trip_outside_swing no_readable_range}
}

# Model figures and inputs of one column
proc budget::column {path {shape linear}} {
    variable names
    set inputs [pixelmodel::read_parameters $path $names]
    foreach name $names {
        if {![dict exists $inputs $name]} {
            error "parameter file $path: '$name' missing"
        }
    }
    foreach name {sigma_out1 gain_sf1} {
        if {[dict get $inputs $name] <= 0} {
            error "parameter file $path: $name must be above zero"
        }
    }

    # read noise from the chain noise at OUT1
    set parameters [dict remove $inputs sigma_out1 gain_sf1]
    dict with inputs {
        if {$c_pd <= 0} {
            error "parameter file $path: c_pd must be above zero"
        }
        dict set parameters read_noise [pixelmodel::read_noise $sigma_out1 $gain_sf1 $c_pd]
    }
    set figures [pixelmodel::evaluate $parameters $shape]
    return [dict merge $inputs $figures]
}

# Index of the least value of a figure over the columns
proc budget::worst {columns figure} {
    set index 0
    set least 0
    foreach column $columns {
        if {[dict get $column $figure] < [dict get [lindex $columns $least] $figure]} {
            set least $index
        }
        incr index
    }
    return $least
}

# Print the table with a column for each parameter file
proc budget::table {paths {shape linear}} {
    variable rows
    variable flags
    set columns [lmap path $paths {column $path $shape}]
    set titles [lmap path $paths {file rootname [file tail $path]}]

    set lines {}
    lappend lines "| Quantity | [join $titles { | }] | Unit | Moved by |"
    lappend lines "|---|[string repeat ---| [llength $paths]]---|---|"
    foreach row $rows {
        lassign $row label figure unit scale format moved
        set cells {}
        foreach column $columns {
            if {[dict exists $column $figure]} {
                lappend cells [format $format [expr {[dict get $column $figure] * $scale}]]
            } else {
                lappend cells "none"
            }
        }
        lappend lines "| $label | [join $cells { | }] | $unit | $moved |"
    }
    set cells {}
    foreach column $columns {
        set raised [lmap flag $flags {expr {[dict get $column $flag] ? $flag : [continue]}}]
        lappend cells [expr {[llength $raised] ? [join $raised {, }] : "none"}]
    }
    lappend lines "| Flags | [join $cells { | }] | | |"

    lappend lines ""
    foreach {label figure} {DR dynamic_range_db "Handover SNR" handover_snr_db "Sum" budget_sum_db} {
        set least [worst $columns $figure]
        lappend lines "Worst column for $label: [lindex $titles $least],\
            [format %.2f [dict get [lindex $columns $least] $figure]] dB"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set shape linear
    if {[lindex $argv 0] eq "--ramp"} {
        set shape [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh model/budget.tcl \[--ramp linear|log\] FILE..."
        exit 1
    }
    if {[catch {puts [budget::table $argv $shape]} message]} {
        puts stderr "budget: $message"
        exit 1
    }
}
