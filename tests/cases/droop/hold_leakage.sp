* Leakage and capacitance of HOLD in a tripped pixel
* The test puts the models, the temperature and the parameters vdd, v_max, v_handover,
* hold_top, hold_bottom and hold_step in front of this body, and the cells after it.
vsupply vdd 0 {vdd}
vreset_rail vrst 0 {vdd-0.15}
vthreshold vcomp 0 {vdd-0.70}
vramp vts 0 {v_handover}
vreset rst 0 0.6
vreset_b rst_b 0 {vdd}
vselect sel 0 0
xbias vdd 0 vbn out1 out2 sink2 sink3 column_bias
cout1 out1 0 2p
cout2 out2 0 2p
vsink2 sink2 0 0.5
vsink3 sink3 0 0.5
xdut vdd 0 vrst rst rst_b sel vcomp vts vbn out1 out2 pixel
* A 1e23 H inductor holds its node at DC and lets it float at 1 kHz.
vpd_level pd_level 0 {vdd-0.90}
lpd pd_level xdut.pd 1e23
vhold_level hold_level 0 {v_max}
lhold hold_level xdut.hold 1e23
itest_pd xdut.pd 0 dc 0 ac 0
itest_hold xdut.hold 0 dc 0 ac 1
.option gmin=1e-18
.csparam hold_top={hold_top} hold_bottom={hold_bottom} hold_step={hold_step}
.csparam reset_level={vdd-0.15} threshold_level={vdd-0.70} tripped_level={vdd-0.90}
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12

* Take C at HOLD
* The imaginary part of the admittance leaves out the leakage conductance.
op
let tripped = v(xdut.cmp)
print tripped > tripped.txt
ac lin 1 1k 1k
let admittance = -1 / v(xdut.hold)
let hold_capacitance = imag(admittance) / (2 * pi * real(frequency))
print hold_capacitance > capacitance.txt

* Take C at PD over the well
alter itest_hold acmag = 0
alter itest_pd acmag = 1
setplot const
let pd_levels = vector(3)
let pd_levels[0] = reset_level
let pd_levels[2] = threshold_level + 0.02
let pd_levels[1] = (pd_levels[0] + pd_levels[2]) / 2
let pd_capacitances = vector(3)
let index = 0
while index < 3
  let level = pd_levels[index]
  alter vpd_level dc = $&level
  ac lin 1 1k 1k
  let admittance = -1 / v(xdut.pd)
  let pd_capacitances[index] = imag(admittance) / (2 * pi * real(frequency))
  let index = index + 1
end
let pd_reset_level = pd_levels[0]
let pd_middle_level = pd_levels[1]
let pd_threshold_level = pd_levels[2]
let pd_reset_capacitance = pd_capacitances[0]
let pd_middle_capacitance = pd_capacitances[1]
let pd_threshold_capacitance = pd_capacitances[2]
print pd_reset_level pd_middle_level pd_threshold_level > pd.txt
print pd_reset_capacitance pd_middle_capacitance pd_threshold_capacitance >> pd.txt

* Step HOLD over the droop
alter itest_pd acmag = 0
setplot const
let level = tripped_level
alter vpd_level dc = $&level
let count = floor((hold_top - hold_bottom) / hold_step + 0.5) + 1
let level_list = vector(count)
let leakage_list = vector(count)
let index = 0
while index < count
  let level = hold_top - hold_step * index
  alter vhold_level dc = $&level
  op
  let level_list[index] = v(xdut.hold)
  let leakage_list[index] = -i(vhold_level)
  let index = index + 1
end
setplot new
let hold = level_list
let leakage = leakage_list
wrdata leakage.txt hold leakage
.endc
