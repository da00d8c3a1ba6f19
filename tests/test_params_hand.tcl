# Params testbench against hand figures

source [file join [file dirname [info script]] lib.tcl]
source benches/post/readout.tcl

set q 1.602176634e-19
set k 1.380649e-23
set epsilon0 8.8541878128e-12
set kelvin 300.15
set outputs {ramp.txt well.txt dark.txt out1_ac.txt out1_noise.txt hold_sample_ac.txt
    out2_ac.txt out2_noise.txt out2_dc.txt}

# First number of a kit line that sets a name, read from the text after a start pattern
proc kit_number {path start name} {
    set text [read_text [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous $path]]
    if {![regexp -indices $start $text found]} {
        error "$path: nothing matches '$start'"
    }
    set text [string range $text [lindex $found 0] end]
    set pattern "\\m$name"
    append pattern {\s*=\s*\{?([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
    if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
        error "$path: no number for $name after '$start'"
    }
    return [expr {double($value)}]
}

# W and L of a device in the netlist, um
proc drawn_size {netlist device} {
    if {![regexp -nocase -line "^$device\\s.*\\mW=(\\S+)\\s+L=(\\S+)" $netlist -> width length]
            && ![regexp -nocase -line "^$device\\s.*\\mL=(\\S+)\\s+W=(\\S+)" $netlist -> length width]} {
        error "the netlist has no W and L for $device"
    }
    return [list [expr {double($width)}] [expr {double($length)}]]
}

step "running the params testbench at tt, 27 C, 1.62 V"
set bench build/benches/params.spice
check params_netlist_built [file isfile $bench] "no $bench, run make"
if {![file isfile $bench]} {
    exit
}
lassign [run_params_at_tt params_hand $bench] folder status simulated
set body [read_text [file join $folder cells.spice]]
set missing {}
foreach file $outputs {
    if {![file isfile [file join $folder $file]]} {
        lappend missing $file
    }
}
check params_hand_ran [expr {$status == 0 && [llength $missing] == 0}] \
    "ngspice status $status, missing [join $missing], [string range $simulated end-300 end]"

step "measuring the run folder"
set env(SIGNOFF_TEMP) 27
set measured [catch {readout::figures $folder} figures]
check params_hand_measured [expr {!$measured}] $figures
if {$measured} {
    exit
}
dict with figures {}

# The kit's MiM model widens W and L by sw_cap_mim_dw each, so half of it on each side.
step "comparing C at HOLD with the MiM and the gate of MS2"
set mim_ca [kit_number parameters_cap_nom.spice {sw_cap_mim_ca} sw_cap_mim_ca]
set mim_dw_um [expr {1e6 * [kit_number parameters_cap_nom.spice {sw_cap_mim_dw} sw_cap_mim_dw]}]
set toxe [kit_number models_fet.spice {\.subckt\s+sky130_fd_pr__nfet_01v8\s} toxe]
set cox_ff_per_um2 [expr {1e3 * 3.9 * $epsilon0 / $toxe}]
lassign [drawn_size $body XCHOLD] hold_width hold_length
lassign [drawn_size $body XMS2] gate_width gate_length
set mim_ff [expr {1e15 * $mim_ca * ($hold_width + $mim_dw_um) * ($hold_length + $mim_dw_um)}]
set gate_ff [expr {$cox_ff_per_um2 * $gate_width * $gate_length}]

# The source of MS2 follows HOLD with the follower's gain, so the gate loads HOLD with 1 - gain_sf2 of its oxide.
set bootstrap [expr {1 - $gain_sf2}]
set hand_hold_ff [expr {$mim_ff + $bootstrap * $gate_ff}]
set hold_ff [expr {1e15 * $c_hold}]
puts "note C at HOLD: measured [format %.2f $hold_ff] fF, hand [format %.2f $hand_hold_ff] fF from MiM\
    [format %.2f $mim_ff] fF of ${hold_width} x ${hold_length} um and MS2's gate [format %.2f $gate_ff] fF\
    at [format %.2f $cox_ff_per_um2] fF/um2 times [format %.3f $bootstrap]"
check_near hold_against_hand $hold_ff $hand_hold_ff 10%

step "comparing the well with C_pd times the trip swing"
set hand_well [expr {$c_pd * $trip_swing_v / $q}]
puts "note well: measured [format %.0f $well_e] e, hand [format %.0f $hand_well] e from C_pd\
    [format %.2f [expr {1e15 * $c_pd}]] fF and [format %.4f $trip_swing_v] V"
check_near well_against_hand $well_e $hand_well 10%
set rails [expr {0.70 - 0.15}]
puts "note trip swing: measured [format %.4f $trip_swing_v] V, VRST - VCOMP [format %.4f $rails] V"
check_near trip_swing_against_rails $trip_swing_v $rails 5%
puts "note C_pd: window [format %.2f [expr {1e15 * $c_pd}]] fF, small signal [format %.2f [expr {1e15 * $c_pd_small_signal}]] fF"
check_near cpd_against_small_signal $c_pd $c_pd_small_signal 10%

step "comparing the OUT2 gain from AC with the slope of the DC sweep"
set slope [expr {$out2_span_v / $dv2}]
puts "note gain_sf2: AC [format %.4f $gain_sf2], DC sweep [format %.4f $slope]"
check_near gain_sf2_against_sweep $gain_sf2 $slope 5%

step "comparing the dark current with the diode's saturation current"
puts "note dark current: measured [format %.4g $dark_current] A, hand [format %.4g $dark_current_hand] A,\
    ratio [format %.4f $dark_current_ratio]"
check dark_current_ratio_in_range [expr {$dark_current_ratio >= 0.9 && $dark_current_ratio <= 1.1}] \
    "ratio $dark_current_ratio"

step "comparing kT/C and the read noise with their parts"
set hand_ktc [expr {sqrt($k * $kelvin / $c_hold)}]
set hand_ktc_from_hand_c [expr {sqrt($k * $kelvin / ($hand_hold_ff * 1e-15))}]
puts "note kT/C: measured [format %.2f [expr {1e6 * $ktc}]] uV, at 300.15 K [format %.2f [expr {1e6 * $hand_ktc}]] uV,\
    from the hand C [format %.2f [expr {1e6 * $hand_ktc_from_hand_c}]] uV"
check_near ktc_against_formula $ktc $hand_ktc 1e-9%
check_near ktc_against_hand_c $ktc $hand_ktc_from_hand_c 5%
foreach {name file} {out1_chain out1_noise.txt out2_chain out2_noise.txt} {
    set text [read_text [file join $folder $file]]
    set total ""
    set diode ""
    regexp -line {^onoise_total = (\S+)$} $text -> total
    regexp -line {^onoise_total_d\.xdut\.xd1\.dsky130_fd_pr__diode_pw2nd_05v5 = (\S+)$} $text -> diode
    if {![string is double -strict $total] || ![string is double -strict $diode]} {
        check ${name}_against_parts 0 "$file holds no onoise_total or no XD1 total"
        continue
    }
    set hand_chain [expr {sqrt($total * $total - $diode * $diode)}]
    puts "note $name: measured [format %.2f [expr {1e6 * [set $name]}]] uV, from the total [format %.2f [expr {1e6 * $total}]] uV\
        less XD1 [format %.2f [expr {1e6 * $diode}]] uV [format %.2f [expr {1e6 * $hand_chain}]] uV"
    check_near ${name}_against_parts [set $name] $hand_chain 1e-6%
}
set hand_read_noise [expr {sqrt(2) * $out1_chain / $gain_sf1 * $c_pd / $q}]
puts "note read noise: measured [format %.2f $read_noise_e] e, from the parts [format %.2f $hand_read_noise] e\
    with gain_sf1 [format %.4f $gain_sf1]"
check_near read_noise_against_parts $read_noise_e $hand_read_noise 1e-9%
set hand_sigma_v2 [expr {hypot($hand_ktc, $out2_chain / $gain_sf2)}]
check_near sigma_v2_against_parts $sigma_v2 $hand_sigma_v2 1e-9%
