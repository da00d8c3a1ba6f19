* Resistor array bench
* Each array holds 0.1 V from R1 to R2 with R2 and its ring at ground, so the figure is the resistance end to end.

vsupply vdd 0 {vdd}

vforce_min min_r1 0 0.1
vmeter_min min_r2 0 0
xmin min_r1 min_r2 0 res_min

vforce_bias bias_r1 0 0.1
vmeter_bias bias_r2 0 0
xbias bias_r1 bias_r2 0 res_bias

vforce_wide wide_r1 0 0.1
vmeter_wide wide_r2 0 0
xwide wide_r1 wide_r2 0 res_wide

vforce_odd odd_r1 0 0.1
vmeter_odd odd_r2 0 0
xodd odd_r1 odd_r2 0 res_odd

.control
op
let res_min_kohm = 0.1 / i(vmeter_min) / 1k
let res_bias_kohm = 0.1 / i(vmeter_bias) / 1k
let res_wide_kohm = 0.1 / i(vmeter_wide) / 1k
let res_odd_kohm = 0.1 / i(vmeter_odd) / 1k
print res_min_kohm res_bias_kohm res_wide_kohm res_odd_kohm
.endc
.end
