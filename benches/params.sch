v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pixel parameter bench} 0 -520 0 0 0.5 0.5 {}
T {A transient times the well from the reset release to the trip and measures C_pd. Then inductors hold PD and HOLD at DC while they float at every noise frequency, for the dark current, the anti-blooming leakage, the gains, C at HOLD and the noise of both readout chains.} 0 -460 0 0 0.3 0.3 {}
N 0 -250 0 -230 {lab=vdd}
N 0 -170 0 -150 {lab=0}
N 160 -250 160 -230 {lab=reference}
N 160 -170 160 -150 {lab=0}
N 380 -250 380 -230 {lab=vrst}
N 380 -170 380 -150 {lab=0}
N 540 -250 540 -230 {lab=vcomp}
N 540 -170 540 -150 {lab=0}
N 700 -250 700 -230 {lab=vts}
N 700 -170 700 -150 {lab=vts_ramp}
N 860 -250 860 -230 {lab=rst}
N 860 -170 860 -150 {lab=0}
N 1140 -250 1140 -230 {lab=rst_b}
N 1140 -170 1140 -150 {lab=0}
N 1400 -250 1400 -230 {lab=sel}
N 1400 -170 1400 -150 {lab=0}
N 1560 -250 1560 -230 {lab=out1}
N 1560 -170 1560 -150 {lab=0}
N 1720 -250 1720 -230 {lab=out2}
N 1720 -170 1720 -150 {lab=0}
N 1880 -250 1880 -230 {lab=sink2}
N 1880 -170 1880 -150 {lab=0}
N 2040 -250 2040 -230 {lab=sink3}
N 2040 -170 2040 -150 {lab=0}
N 200 100 200 120 {lab=vdd}
N 200 280 200 300 {lab=0}
N 300 200 340 200 {lab=vbn}
N 60 170 100 170 {lab=out1}
N 60 190 100 190 {lab=out2}
N 60 210 100 210 {lab=sink2}
N 60 230 100 230 {lab=sink3}
N 700 80 700 100 {lab=vdd}
N 700 300 700 320 {lab=0}
N 560 140 600 140 {lab=vrst}
N 560 160 600 160 {lab=rst}
N 560 180 600 180 {lab=rst_b}
N 560 200 600 200 {lab=sel}
N 560 220 600 220 {lab=vcomp}
N 560 240 600 240 {lab=vts}
N 560 260 600 260 {lab=vbn}
N 800 180 840 180 {lab=out1}
N 800 220 840 220 {lab=out2}
C {vsource.sym} 0 -200 0 0 {name=vsupply value=\{vdd\}}
C {lab_pin.sym} 0 -250 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -150 3 0 {name=l2 lab=0}
C {vsource.sym} 160 -200 0 0 {name=vreference value="dc 0 ac 1"}
C {lab_pin.sym} 160 -250 1 0 {name=l3 lab=reference}
C {lab_pin.sym} 160 -150 3 0 {name=l4 lab=0}
C {vsource.sym} 380 -200 0 0 {name=vreset_rail value=\{v_rail\}}
C {lab_pin.sym} 380 -250 1 0 {name=l5 lab=vrst}
C {lab_pin.sym} 380 -150 3 0 {name=l6 lab=0}
C {vsource.sym} 540 -200 0 0 {name=vthreshold value=\{v_threshold\}}
C {lab_pin.sym} 540 -250 1 0 {name=l7 lab=vcomp}
C {lab_pin.sym} 540 -150 3 0 {name=l8 lab=0}
C {vsource.sym} 700 -200 0 0 {name=vramp value=0}
C {lab_pin.sym} 700 -250 1 0 {name=l9 lab=vts}
C {lab_pin.sym} 700 -150 3 0 {name=l10 lab=vts_ramp}
C {vsource.sym} 860 -200 0 0 {name=vreset value="pwl(0 \{vdd\} 1u \{vdd\} 1.02u \{v_antibloom\})"}
C {lab_pin.sym} 860 -250 1 0 {name=l11 lab=rst}
C {lab_pin.sym} 860 -150 3 0 {name=l12 lab=0}
C {vsource.sym} 1140 -200 0 0 {name=vreset_b value="pwl(0 0 1u 0 1.02u \{vdd\})"}
C {lab_pin.sym} 1140 -250 1 0 {name=l13 lab=rst_b}
C {lab_pin.sym} 1140 -150 3 0 {name=l14 lab=0}
C {vsource.sym} 1400 -200 0 0 {name=vselect value=0}
C {lab_pin.sym} 1400 -250 1 0 {name=l15 lab=sel}
C {lab_pin.sym} 1400 -150 3 0 {name=l16 lab=0}
C {column_bias.sym} 200 200 0 0 {name=xbias}
C {lab_pin.sym} 200 100 1 0 {name=l17 lab=vdd}
C {lab_pin.sym} 200 300 3 0 {name=l18 lab=0}
C {lab_pin.sym} 340 200 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 60 170 0 0 {name=l20 lab=out1}
C {lab_pin.sym} 60 190 0 0 {name=l21 lab=out2}
C {lab_pin.sym} 60 210 0 0 {name=l22 lab=sink2}
C {lab_pin.sym} 60 230 0 0 {name=l23 lab=sink3}
C {capa.sym} 1560 -200 0 0 {name=cout1 value=2p}
C {lab_pin.sym} 1560 -250 1 0 {name=l24 lab=out1}
C {lab_pin.sym} 1560 -150 3 0 {name=l25 lab=0}
C {capa.sym} 1720 -200 0 0 {name=cout2 value=2p}
C {lab_pin.sym} 1720 -250 1 0 {name=l26 lab=out2}
C {lab_pin.sym} 1720 -150 3 0 {name=l27 lab=0}
C {vsource.sym} 1880 -200 0 0 {name=vsink2 value=0.5}
C {lab_pin.sym} 1880 -250 1 0 {name=l28 lab=sink2}
C {lab_pin.sym} 1880 -150 3 0 {name=l29 lab=0}
C {vsource.sym} 2040 -200 0 0 {name=vsink3 value=0.5}
C {lab_pin.sym} 2040 -250 1 0 {name=l30 lab=sink3}
C {lab_pin.sym} 2040 -150 3 0 {name=l31 lab=0}
C {pixel.sym} 700 200 0 0 {name=xdut}
C {lab_pin.sym} 700 80 1 0 {name=l32 lab=vdd}
C {lab_pin.sym} 700 320 3 0 {name=l33 lab=0}
C {lab_pin.sym} 560 140 0 0 {name=l34 lab=vrst}
C {lab_pin.sym} 560 160 0 0 {name=l35 lab=rst}
C {lab_pin.sym} 560 180 0 0 {name=l36 lab=rst_b}
C {lab_pin.sym} 560 200 0 0 {name=l37 lab=sel}
C {lab_pin.sym} 560 220 0 0 {name=l38 lab=vcomp}
C {lab_pin.sym} 560 240 0 0 {name=l39 lab=vts}
C {lab_pin.sym} 560 260 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 840 180 0 1 {name=l41 lab=out1}
C {lab_pin.sym} 840 220 0 1 {name=l42 lab=out2}
N 2200 -250 2200 -230 {lab=reference}
N 2200 -170 2200 -150 {lab=0}
C {res.sym} 2200 -200 0 0 {name=rreference value=1k}
C {lab_pin.sym} 2200 -250 1 0 {name=l43 lab=reference}
C {lab_pin.sym} 2200 -150 3 0 {name=l44 lab=0}
C {code_shown.sym} 0 420 0 0 {name=control only_toplevel=false value=".param v_min=0.9 dv2=0.7 t_min=345u t_int=30m v_antibloom=0.6 calibration_frames=16
.param v_rail=\{vdd-0.15\} v_threshold=\{vdd-0.70\}
.csparam v_min=\{v_min\} dv2=\{dv2\} t_min=\{t_min\} t_int=\{t_int\} v_antibloom=\{v_antibloom\} calibration_frames=\{calibration_frames\}
.option gmin=1e-18
bramp vts_ramp 0 v = \{v_min\} + \{dv2\} * \{t_min\} / max(time - 1u, \{t_min\})
vpd_level pd_level 0 \{v_rail\}
lpd pd_level xdut.pd 1e12
vhold_level hold_level 0 \{v_min + dv2\}
lhold hold_level xdut.hold 1e12
iphoto xdut.pd photo_return pwl(0 0 1.5u 0 1.51u 0.5n 21u 0.5n 21.01u 38p)
vphoto photo_return 0 0
itest_pd xdut.pd 0 dc 0 ac 1
itest_hold xdut.hold 0 dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
print v_min dv2 t_min t_int calibration_frames > ramp.txt

* Time the well and C_pd
tran 0.5u 400u
let pd = v(xdut.pd)
let cmp = v(xdut.cmp)
let supply = v(vdd)
let reset_level = v(vrst)
let photocurrent = i(vphoto)
wrdata well.txt pd cmp rst supply reset_level photocurrent
let supply_value = v(vdd)[0]
set supply_level = \\"$&supply_value\\"
let tripped_value = v(vcomp)[0] - 0.2
set tripped_level = \\"$&tripped_value\\"
let threshold_value = v(vcomp)[0]
set threshold_level = \\"$&threshold_value\\"
let rail_value = v(vrst)[0]
set rail_level = \\"$&rail_value\\"
let antibloom_value = const.v_antibloom
set antibloom_level = \\"$&antibloom_value\\"

* Hold VTS and HOLD at the handover level
* The B source gives Vmax at DC, where time is 0, so vramp takes VTS down to where the pixel is read.
let handover_value = const.v_min + const.dv2 * const.t_min / const.t_int
let ramp_offset = handover_value - const.v_min - const.dv2
alter vramp dc = $&ramp_offset
alter vhold_level dc = $&handover_value

* Float PD and HOLD above a few uHz
alter lpd = 1e23
alter lhold = 1e23
alter iphoto pwl = [ 0 0 1 0 ]
alter vreset pwl = [ 0 $antibloom_level 1 $antibloom_level ]
alter vreset_b pwl = [ 0 $supply_level 1 $supply_level ]

* Take the dark current at the reset level
setplot const
let pd_currents = vector(3)
op
let dark_current = -i(vpd_level)
print dark_current > dark.txt
let pd_currents[0] = dark_current

* Take the current into PD at VCOMP with RST at 0 V and at v_antibloom
alter vpd_level dc = $threshold_level
alter vreset pwl = [ 0 0 1 0 ]
op
let pd_currents[1] = -i(vpd_level)
alter vreset pwl = [ 0 $antibloom_level 1 $antibloom_level ]
op
let pd_currents[2] = -i(vpd_level)
let dark_current_vcomp = pd_currents[1]
let antibloom_current = pd_currents[2]
print dark_current_vcomp antibloom_current > antibloom.txt
let antibloom_leakage = abs(pd_currents[2] - pd_currents[1])
let antibloom_leakage_fa = antibloom_leakage * 1e15
let antibloom_leakage_ratio = antibloom_leakage / pd_currents[0]
echo \\"antibloom_leakage_fa = $&antibloom_leakage_fa\\"
echo \\"antibloom_leakage_ratio = $&antibloom_leakage_ratio\\"
alter vpd_level dc = $rail_level

* Measure the OUT1 chain
alter vselect dc = $supply_level
ac dec 1 10 10
print frequency v(out1) v(xdut.pd) > out1_ac.txt
noise v(out1) vreference dec 10 1m 10G 1
print all > out1_noise.txt
* Write the spectrum, the plot before the totals
setplot previous
set filetype = ascii
write out1_spectrum.raw all
setplot next

* Trip the pixel and hold HOLD at the handover level
alter vpd_level dc = $tripped_level
let handover_value = const.v_min + const.dv2 * const.t_min / const.t_int
alter vhold_level dc = $&handover_value
alter itest_pd acmag = 0
alter itest_hold acmag = 1
alter vselect dc = 0
ac dec 1 10 10
print frequency v(xdut.hold) > hold_sample_ac.txt

* Measure the OUT2 chain
alter vselect dc = $supply_level
ac dec 1 10 10
print frequency v(out2) v(xdut.hold) > out2_ac.txt
noise v(out2) vreference dec 10 1m 10G 1
print all > out2_noise.txt

* Step HOLD over the ramp
* A dc sweep hands the ramp's B source the swept value as its time, so op points stand in for it.
setplot const
let hold_count = floor(const.dv2 / 0.01 + 0.5) + 1
let hold_list = vector(hold_count)
let out2_list = vector(hold_count)
let index = 0
while index < hold_count
  let hold_value = const.v_min + 0.01 * index
  alter vhold_level dc = $&hold_value
  op
  let hold_list[index] = v(xdut.hold)
  let out2_list[index] = v(out2)
  let index = index + 1
end
setplot new
let hold = hold_list
let out2 = out2_list
wrdata out2_dc.txt hold out2
.endc"}
