# Reset bench against a DC simulation

source [file join [file dirname [info script]] lib.tcl]

# Span of the reset error under light and tolerance of the clamp level
# At the end of a 4 us reset from the clamp, PD under 5 nA sits at the DC drop across the reset pair
# plus what is left of the settling, which was 0.12 mV on 0.31 mV at tt, 27 C, 1.62 V. The span
# takes the DC drop up to 1.6 times it, so a doubled or halved error, or one read before the reset
# ends, falls outside. The clamp of the overload frame sits at the DC level of MRN carrying 5 nA
# within 5 mV.
set reset_least 1.0
set reset_most 1.6
set clamp_tolerance 5e-3

set cells [cell_blocks [lmap cell {column_bias comparator pixel tile2x2} {file join build xschem $cell.spice}]]
set folder [fresh_folder reset_hand]

# Number that a run printed as name = value
proc printed {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "reset hand: no figure $name in the output"
    }
    return $value
}

step "running the reset testbench at tt, 27 C, 1.62 V"
set deck [deck_at_tt "Reset testbench" "[join [dict values $cells] \n]\n[bench_body build/benches/reset.spice]\n.end" 1.62]
run_deck $folder $deck {reset.txt setting.txt}
lassign [run_post reset $folder] status text errors
check reset_bench_runs [expr {$status == 0}] "status $status, $errors"
set lit [expr {abs([printed $text reset_error_lit_mv]) * 1e-3}]
set clamp [printed $text clamp_level_v]

step "solving the same tile at DC, in reset and on the clamp, with 5 nA into PD"
set dc [file join $folder dc]
file mkdir $dc
set body {
vsupply vdd 0 {vdd}
vreset_rail vrst 0 {vdd-0.15}
vthreshold vcomp 0 {vdd-0.70}
vramp vts 0 1.6
vreset rst 0 {vdd}
vreset_b rst_b 0 0
vselect0 sel0 0 0
vselect1 sel1 0 0
xdut vdd 0 vrst rst rst_b sel0 sel1 vcomp vts out1_0 out2_0 out1_1 out2_1 tile2x2
iphoto xdut.xpix00.pd 0 5n
.option gmin=1e-18
.control
set numdgt = 10
op
let drop = v(vrst) - v(xdut.xpix00.pd)
print drop > drop.txt
alter vreset dc = 0.6
let supply = v(vdd)
alter vreset_b dc = $&supply
op
let clamp = v(xdut.xpix00.pd)
print clamp > clamp.txt
.endc
}
run_deck $dc [deck_at_tt "Reset pair at DC" "[join [dict values $cells] \n]\n$body\n.end" 1.62] {drop.txt clamp.txt}
regexp {drop\s*=\s*(\S+)} [read_text $dc/drop.txt] -> drop
regexp {clamp\s*=\s*(\S+)} [read_text $dc/clamp.txt] -> level
puts "note reset error under 5 nA: bench [format %.4f [expr {$lit * 1e3}]] mV, DC drop [format %.4f [expr {$drop * 1e3}]] mV"
puts "note clamp level: bench [format %.4f $clamp] V, DC [format %.4f $level] V"

step "comparing the bench with the DC figures"
proc within_span {value drop} {
    global reset_least reset_most
    expr {$value >= $reset_least * $drop && $value <= $reset_most * $drop}
}
check reset_error_matches_dc [within_span $lit $drop] "bench $lit V, DC $drop V"
check clamp_matches_dc [expr {abs($clamp - $level) <= $clamp_tolerance}] "bench $clamp V, DC $level V"

# A reset error read with the light's sign lost, or a clamp read from the next frame, falls outside
check reset_error_doubled_falls_outside [expr {![within_span [expr {2 * $lit}] $drop]}] \
    "twice the bench figure, [expr {2 * $lit}] V, against $drop V"
check reset_error_halved_falls_outside [expr {![within_span [expr {0.5 * $lit}] $drop]}] \
    "half the bench figure, [expr {0.5 * $lit}] V, against $drop V"
check clamp_at_reset_falls_outside [expr {abs(1.47 - $level) > $clamp_tolerance}] "VRST against $level V"
