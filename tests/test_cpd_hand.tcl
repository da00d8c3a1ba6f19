# Photodiode capacitance against the kit's junction and MiM figures

source [file join [file dirname [info script]] lib.tcl]

# Kit figures at tt, from the diode and MiM models of the PDK
set junction_ff_per_um2 1.35
set junction_grading 0.44
set junction_potential_v 0.729
set sidewall_ff_per_um 0.036
set mim_ff_per_um2 2.0
set mim_growth_um 0.15

# Pixel's drawn sizes
set diode_area_um2 1.0
set diode_perimeter_um 4.0
set cpd_side_um 3.0

proc hand_capacitance_ff {reverse_v} {
    global junction_ff_per_um2 junction_grading junction_potential_v sidewall_ff_per_um
    global mim_ff_per_um2 mim_growth_um diode_area_um2 diode_perimeter_um cpd_side_um
    set area [expr {$junction_ff_per_um2 * $diode_area_um2 / pow(1 + $reverse_v / $junction_potential_v, $junction_grading)}]
    set sidewall [expr {$sidewall_ff_per_um * $diode_perimeter_um}]
    set mim [expr {$mim_ff_per_um2 * pow($cpd_side_um + $mim_growth_um, 2)}]
    return [expr {$area + $sidewall + $mim}]
}

step "running the discharge of the diode and CPD alone"
set folder [fresh_folder cpd_hand]
lassign [run_kit_deck $folder [string map [list PDK_ROOT $env(PDK_ROOT)] [read_text tests/cases/cpd/diode_mim.sp]]] status output
set measured ""
regexp -line {^capacitance_ff = (\S+)} $output -> measured
check cpd_hand_ran [string is double -strict $measured] "ngspice gave no capacitance: [string range $output end-300 end]"

step "comparing with the junction and MiM figures at 1.4 V"
if {[string is double -strict $measured]} {
    set hand [hand_capacitance_ff 1.4]
    set ratio [expr {$measured / $hand}]
    puts "note measured [format %.2f $measured] fF, hand [format %.2f $hand] fF, ratio [format %.3f $ratio]"
    check cpd_hand_agrees [expr {abs($ratio - 1) < 0.05}] "measured $measured fF against $hand fF"
}
