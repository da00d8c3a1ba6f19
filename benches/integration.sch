v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integration testbench} 0 -520 0 0 0.5 0.5 {}
T {Each photocurrent gets its own reset, reset sample, 10 us of integration and signal sample, and it flows only in the 10 us window at 3000 times its value, so that its charge equals that of the 30 ms frame. PD is read at both samples, as OUT1 reads it, and its reset level before the first select edge. VCOMP freezes the pixel 2 us before the end of the window, rising 15 mV and then to VDD, so that PD has settled from that edge before the signal sample's select edge. PD is read on both sides of the freeze, and the step takes the slope of the microsecond before it away. The B source of the code block drives the pin vts with the ramp in time scaled by 3000.} 0 -460 0 0 0.3 0.3 {}
N 0 -250 0 -230 {lab=vdd}
N 0 -170 0 -150 {lab=0}
N 160 -250 160 -230 {lab=vrst}
N 160 -170 160 -150 {lab=0}
N 320 -250 320 -230 {lab=vcomp}
N 320 -170 320 -150 {lab=0}
N 640 -250 640 -230 {lab=rst}
N 640 -170 640 -150 {lab=0}
N 920 -250 920 -230 {lab=rst_b}
N 920 -170 920 -150 {lab=0}
N 1180 -250 1180 -230 {lab=sel0}
N 1180 -170 1180 -150 {lab=0}
N 1840 -250 1840 -230 {lab=sel1}
N 1840 -170 1840 -150 {lab=0}
N 2000 -250 2000 -230 {lab=out1_0}
N 2000 -170 2000 -150 {lab=0}
N 2160 -250 2160 -230 {lab=out2_0}
N 2160 -170 2160 -150 {lab=0}
N 2320 -250 2320 -230 {lab=out1_1}
N 2320 -170 2320 -150 {lab=0}
N 2480 -250 2480 -230 {lab=out2_1}
N 2480 -170 2480 -150 {lab=0}
N 200 80 200 100 {lab=vdd}
N 200 300 200 320 {lab=0}
N 60 140 100 140 {lab=vrst}
N 60 160 100 160 {lab=rst}
N 60 180 100 180 {lab=rst_b}
N 60 200 100 200 {lab=sel0}
N 60 220 100 220 {lab=sel1}
N 60 240 100 240 {lab=vcomp}
N 60 260 100 260 {lab=vts}
N 300 170 340 170 {lab=out1_0}
N 300 190 340 190 {lab=out2_0}
N 300 210 340 210 {lab=out1_1}
N 300 230 340 230 {lab=out2_1}
C {vsource.sym} 0 -200 0 0 {name=vsupply value=\{vdd\}}
C {lab_pin.sym} 0 -250 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -150 3 0 {name=l2 lab=0}
C {vsource.sym} 160 -200 0 0 {name=vreset_rail value=\{v_rail\}}
C {lab_pin.sym} 160 -250 1 0 {name=l3 lab=vrst}
C {lab_pin.sym} 160 -150 3 0 {name=l4 lab=0}
C {vsource.sym} 320 -200 0 0 {name=vthreshold value="pwl(0 \{v_threshold\} 11.105u \{v_threshold\} 11.115u \{v_threshold+0.015\} 11.135u \{vdd\})"}
C {lab_pin.sym} 320 -250 1 0 {name=l5 lab=vcomp}
C {lab_pin.sym} 320 -150 3 0 {name=l6 lab=0}
C {iopin.sym} 480 -200 0 0 {name=p1 lab=vts}
C {vsource.sym} 640 -200 0 0 {name=vreset value="pwl(0 \{vdd\} 1u \{vdd\} 1.02u \{v_antibloom\})"}
C {lab_pin.sym} 640 -250 1 0 {name=l9 lab=rst}
C {lab_pin.sym} 640 -150 3 0 {name=l10 lab=0}
C {vsource.sym} 920 -200 0 0 {name=vreset_b value="pwl(0 0 1u 0 1.02u \{vdd\})"}
C {lab_pin.sym} 920 -250 1 0 {name=l11 lab=rst_b}
C {lab_pin.sym} 920 -150 3 0 {name=l12 lab=0}
C {vsource.sym} 1180 -200 0 0 {name=vselect0 value="pwl(0 0 1.2u 0 1.22u \{vdd\} 3u \{vdd\} 3.02u 0 13.2u 0 13.22u \{vdd\} 15u \{vdd\} 15.02u 0)"}
C {lab_pin.sym} 1180 -250 1 0 {name=l13 lab=sel0}
C {lab_pin.sym} 1180 -150 3 0 {name=l14 lab=0}
C {vsource.sym} 1840 -200 0 0 {name=vselect1 value=0}
C {lab_pin.sym} 1840 -250 1 0 {name=l15 lab=sel1}
C {lab_pin.sym} 1840 -150 3 0 {name=l16 lab=0}
C {tile2x2.sym} 200 200 0 0 {name=xdut}
C {lab_pin.sym} 200 80 1 0 {name=l17 lab=vdd}
C {lab_pin.sym} 200 320 3 0 {name=l18 lab=0}
C {lab_pin.sym} 60 140 0 0 {name=l19 lab=vrst}
C {lab_pin.sym} 60 160 0 0 {name=l20 lab=rst}
C {lab_pin.sym} 60 180 0 0 {name=l21 lab=rst_b}
C {lab_pin.sym} 60 200 0 0 {name=l22 lab=sel0}
C {lab_pin.sym} 60 220 0 0 {name=l23 lab=sel1}
C {lab_pin.sym} 60 240 0 0 {name=l24 lab=vcomp}
C {lab_pin.sym} 60 260 0 0 {name=l25 lab=vts}
C {lab_pin.sym} 340 170 0 1 {name=l26 lab=out1_0}
C {lab_pin.sym} 340 190 0 1 {name=l27 lab=out2_0}
C {lab_pin.sym} 340 210 0 1 {name=l28 lab=out1_1}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=out2_1}
C {capa.sym} 2000 -200 0 0 {name=cout1_0 value=2p}
C {lab_pin.sym} 2000 -250 1 0 {name=l30 lab=out1_0}
C {lab_pin.sym} 2000 -150 3 0 {name=l31 lab=0}
C {capa.sym} 2160 -200 0 0 {name=cout2_0 value=2p}
C {lab_pin.sym} 2160 -250 1 0 {name=l32 lab=out2_0}
C {lab_pin.sym} 2160 -150 3 0 {name=l33 lab=0}
C {capa.sym} 2320 -200 0 0 {name=cout1_1 value=2p}
C {lab_pin.sym} 2320 -250 1 0 {name=l34 lab=out1_1}
C {lab_pin.sym} 2320 -150 3 0 {name=l35 lab=0}
C {capa.sym} 2480 -200 0 0 {name=cout2_1 value=2p}
C {lab_pin.sym} 2480 -250 1 0 {name=l36 lab=out2_1}
C {lab_pin.sym} 2480 -150 3 0 {name=l37 lab=0}
C {code_shown.sym} 0 420 0 0 {name=control only_toplevel=false value=".param v_min=0.9 dv2=0.7 t_min=345u t_int=30m v_antibloom=0.6 time_scale=3000
.param v_rail=\{vdd-0.15\} v_threshold=\{vdd-0.70\}
.option gmin=1e-18
bramp vts 0 v = \{v_min\} + \{dv2\} * \{t_min\} / max(\{time_scale\} * (time - 3.1u), \{t_min\})
iphoto xdut.xpix00.pd 0 pwl(0 0 3.1u 0 3.11u 0 13.1u 0 13.11u 0)
.control
set wr_singlescale
set wr_vecnames
compose charges_fc values 2 5 8 10.5 12.5 14 15.5 17 19 22
let count = length(charges_fc)
let charge_list = vector(count)
let swing_list = vector(count)
let cds_list = vector(count)
let freeze_list = vector(count)
let k = 0
while k < count
  let photocurrent = charges_fc[k] * 1e-15 / 10u
  * Gate the photocurrent to the window, because the reset sample must sit at the reset level.
  alter iphoto pwl = [ 0 0 3.1u 0 3.11u $&photocurrent 13.1u $&photocurrent 13.11u 0 ]
  tran 50n 15.05u
  meas tran pd_level find v(xdut.xpix00.pd) at=1.15u
  meas tran pd_reset find v(xdut.xpix00.pd) at=2.99u
  meas tran pd_signal find v(xdut.xpix00.pd) at=14.99u
  meas tran out_reset find v(out1_0) at=2.99u
  meas tran out_signal find v(out1_0) at=14.99u
  meas tran pd_earlier find v(xdut.xpix00.pd) at=10.104u
  meas tran pd_unfrozen find v(xdut.xpix00.pd) at=11.104u
  meas tran pd_frozen find v(xdut.xpix00.pd) at=13.104u
  let charge_list[k] = photocurrent * 10u
  let swing_list[k] = pd_reset - pd_signal
  let cds_list[k] = out_reset - out_signal
  * Take the integration slope of the microsecond before the freeze away from the step.
  let freeze_list[k] = pd_frozen - pd_unfrozen - 2 * (pd_unfrozen - pd_earlier)
  let k = k + 1
end
echo \\"reset_level_v = $&pd_level\\"
setplot new
let charge = charge_list
let pd_swing = swing_list
let out1_cds = cds_list
let freeze_step = freeze_list
wrdata integration.txt charge pd_swing out1_cds freeze_step
.endc"}
