* MiM array capacitance bench
* Each array's TOP is driven at 1 MHz and the current into BOT is read, so that wiring from TOP to the substrate is left out.

vdrive drive 0 dc 0 ac 1

xmin drive min_bot mim_min
vmeter_min min_bot 0 0

xpixel drive pixel_bot mim_pixel
vmeter_pixel pixel_bot 0 0

xhold drive hold_bot mim_hold
vmeter_hold hold_bot 0 0

xmatched drive matched_bot mim_matched
vmeter_matched matched_bot 0 0

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let mim_min_cap_ff = real(imag(i(vmeter_min)) / omega * 1e15)
let mim_pixel_cap_ff = real(imag(i(vmeter_pixel)) / omega * 1e15)
let mim_hold_cap_ff = real(imag(i(vmeter_hold)) / omega * 1e15)
let mim_matched_cap_ff = real(imag(i(vmeter_matched)) / omega * 1e15)
print mim_min_cap_ff mim_pixel_cap_ff mim_hold_cap_ff mim_matched_cap_ff
.endc
.end
