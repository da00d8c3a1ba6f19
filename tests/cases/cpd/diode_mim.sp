* Photodiode and CPD alone
* The same discharge as the cpd bench, on the pixel's diode and MiM with no transistor attached.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-18
.temp 27
xdiode 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
xcpd pd 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
iphoto pd 0 0.5n
.ic v(pd)=1.5
.control
tran 10n 8u uic
meas tran start when v(pd)=1.45 fall=1
meas tran end when v(pd)=1.35 fall=1
let capacitance_ff = 0.5n * (end - start) / 0.1 * 1e15
echo "capacitance_ff = $&capacitance_ff"
.endc
.end
