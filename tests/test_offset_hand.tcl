# Comparator offset spread against the kit's mismatch constants

source [file join [file dirname [info script]] lib.tcl]

# Kit threshold mismatch per device, mV um
set input_constant 5.46
set load_constant 10.89

# Comparator's drawn sizes, um
set input_width 2.0
set input_length 1.0
set load_width 4.0
set load_length 4.0

# Both pairs run in weak inversion at equal currents, so the load's threshold
# difference reaches the input with a gain near one.
set input_sigma [expr {sqrt(2) * $input_constant / sqrt($input_width * $input_length)}]
set load_sigma [expr {sqrt(2) * $load_constant / sqrt($load_width * $load_length)}]
set hand_sigma [expr {hypot($input_sigma, $load_sigma)}]
puts "note hand figure [format %.2f $hand_sigma] mV from the pair's [format %.2f $input_sigma] mV and the load's [format %.2f $load_sigma] mV"

step "running the comparator bench on 40 mismatch samples at tt, 27 C, 1.62 V"
set status [catch {exec signoff sim signoff/pixel.toml comparator --corner tt --schematic --at temp=27 --at vdd=1.62 2>@1} output]
set measured ""
regexp {offset_mv=[^ ]*\(sigma ([0-9.eE+-]+)\)} $output -> measured
check offset_hand_ran [string is double -strict $measured] "signoff sim gave no offset sigma: [string range $output end-400 end]"

step "comparing the offset sigma with the hand figure"
if {[string is double -strict $measured]} {
    set ratio [expr {$measured / $hand_sigma}]
    puts "note measured [format %.2f $measured] mV, ratio [format %.3f $ratio]"
    check offset_hand_agrees [expr {abs($ratio - 1) < 0.3}] "measured $measured mV against $hand_sigma mV"
}
