* Lone photodiode leakage
* The pixel's diode alone, 1.47 V reverse as PD stands at the reset level, at 27 C and at 85 C.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-20
.temp 27
vreverse cathode 0 1.47
xdiode 0 cathode sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
.control
op
let leakage = -i(vreverse)
echo "leakage_27 = $&leakage"
option temp=85
op
let leakage = -i(vreverse)
echo "leakage_85 = $&leakage"
.endc
.end
