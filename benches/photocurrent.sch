v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Photocurrent testbench} 0 -520 0 0 0.5 0.5 {}
T {Five 30 ms frames at real time and a sixth that freezes every pixel twice to calibrate OUT2 with HOLD floating. Pixel 00 holds two dark frames, 100 pA, a dark frame and the overload frame, and the other pixels step through the photocurrent sweep, one value a frame. The ramp restarts at every release, and RST falls to the anti-blooming level.} 0 -460 0 0 0.3 0.3 {}
N 0 -250 0 -230 {lab=vdd}
N 0 -170 0 -150 {lab=0}
N 200 -250 200 -230 {lab=vrst}
N 200 -170 200 -150 {lab=0}
N 400 -250 400 -230 {lab=vcomp}
N 400 -170 400 -150 {lab=0}
N 600 -250 600 -230 {lab=rst}
N 600 -170 600 -150 {lab=rst_frame}
N 800 -250 800 -230 {lab=rst_frame}
N 800 -170 800 -150 {lab=0}
N 1000 -250 1000 -230 {lab=rst_b}
N 1000 -170 1000 -150 {lab=rst_b_frame}
N 1200 -250 1200 -230 {lab=rst_b_frame}
N 1200 -170 1200 -150 {lab=0}
N 1400 -250 1400 -230 {lab=sel0}
N 1400 -170 1400 -150 {lab=sel0_frame}
N 1600 -250 1600 -230 {lab=sel0_frame}
N 1600 -170 1600 -150 {lab=0}
N 1800 -250 1800 -230 {lab=sel1}
N 1800 -170 1800 -150 {lab=sel1_frame}
N 2000 -250 2000 -230 {lab=sel1_frame}
N 2000 -170 2000 -150 {lab=0}
N 2400 -250 2400 -230 {lab=out1_0}
N 2400 -170 2400 -150 {lab=0}
N 2560 -250 2560 -230 {lab=out2_0}
N 2560 -170 2560 -150 {lab=0}
N 2720 -250 2720 -230 {lab=out1_1}
N 2720 -170 2720 -150 {lab=0}
N 2880 -250 2880 -230 {lab=out2_1}
N 2880 -170 2880 -150 {lab=0}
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
C {vsource.sym} 0 -200 0 0 {name=vsupply value="\{vdd\}"}
C {lab_pin.sym} 0 -250 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -150 3 0 {name=l2 lab=0}
C {vsource.sym} 200 -200 0 0 {name=vreset_rail value="pwl(0 \{v_rail\} \{t_sweep_start+2u\} \{v_rail\} \{t_sweep_start+3u\} \{vdd-0.05\} \{t_sweep_start+8u\} \{vdd-0.05\} \{t_sweep_start+8u+t_sweep\} \{vdd-1.05\} \{t_sweep_start+9u+t_sweep\} \{vdd-0.05\} \{t_sweep_start+14u+t_sweep\} \{vdd-0.05\} \{t_sweep_start+14u+2*t_sweep\} \{vdd-1.05\})"}
C {lab_pin.sym} 200 -250 1 0 {name=l3 lab=vrst}
C {lab_pin.sym} 200 -150 3 0 {name=l4 lab=0}
C {vsource.sym} 400 -200 0 0 {name=vthreshold value="pwl(0 \{v_threshold\} \{5*t_frame+t_freeze_high\} \{v_threshold\} \{5*t_frame+t_freeze_high+20n\} \{vdd\} \{5*t_frame+t_freeze_high+t_sample1+1u\} \{vdd\} \{5*t_frame+t_freeze_high+t_sample1+1.02u\} \{v_threshold\} \{5*t_frame+t_freeze_low\} \{v_threshold\} \{5*t_frame+t_freeze_low+20n\} \{vdd\} \{t_sweep_start\} \{vdd\} \{t_sweep_start+20n\} \{v_threshold\})"}
C {lab_pin.sym} 400 -250 1 0 {name=l5 lab=vcomp}
C {lab_pin.sym} 400 -150 3 0 {name=l6 lab=0}
C {vsource.sym} 600 -200 0 0 {name=vreset_hold value="pwl(0 0 \{t_sweep_start\} 0 \{t_sweep_start+20n\} \{vdd-v_antibloom\})"}
C {lab_pin.sym} 600 -250 1 0 {name=l7 lab=rst}
C {lab_pin.sym} 600 -150 3 0 {name=l8 lab=rst_frame}
C {vsource.sym} 800 -200 0 0 {name=vreset value="pwl(0 \{vdd\} \{t_reset\} \{vdd\} \{t_reset+20n\} \{v_antibloom\} \{t_frame-20n\} \{v_antibloom\} \{t_frame\} \{vdd\}) r=0"}
C {lab_pin.sym} 800 -250 1 0 {name=l9 lab=rst_frame}
C {lab_pin.sym} 800 -150 3 0 {name=l10 lab=0}
C {vsource.sym} 1000 -200 0 0 {name=vreset_b_hold value="pwl(0 0 \{t_sweep_start\} 0 \{t_sweep_start+20n\} \{-vdd\})"}
C {lab_pin.sym} 1000 -250 1 0 {name=l11 lab=rst_b}
C {lab_pin.sym} 1000 -150 3 0 {name=l12 lab=rst_b_frame}
C {vsource.sym} 1200 -200 0 0 {name=vreset_b value="pwl(0 0 \{t_reset\} 0 \{t_reset+20n\} \{vdd\} \{t_frame-20n\} \{vdd\} \{t_frame\} 0) r=0"}
C {lab_pin.sym} 1200 -250 1 0 {name=l13 lab=rst_b_frame}
C {lab_pin.sym} 1200 -150 3 0 {name=l14 lab=0}
C {vsource.sym} 1400 -200 0 0 {name=vcalibrate0 value="pwl(0 0 \{5*t_frame+t_freeze_high+t_sample0-1.8u\} 0 \{5*t_frame+t_freeze_high+t_sample0-1.78u\} \{vdd\} \{5*t_frame+t_freeze_high+t_sample0\} \{vdd\} \{5*t_frame+t_freeze_high+t_sample0+20n\} 0 \{5*t_frame+t_freeze_low+t_sample0-1.8u\} 0 \{5*t_frame+t_freeze_low+t_sample0-1.78u\} \{vdd\} \{5*t_frame+t_freeze_low+t_sample0\} \{vdd\} \{5*t_frame+t_freeze_low+t_sample0+20n\} 0 \{t_sweep_start+1u\} 0 \{t_sweep_start+1.02u\} \{vdd\} \{t_sweep_start+8.5u+t_sweep\} \{vdd\} \{t_sweep_start+8.52u+t_sweep\} 0)"}
C {lab_pin.sym} 1400 -250 1 0 {name=l15 lab=sel0}
C {lab_pin.sym} 1400 -150 3 0 {name=l16 lab=sel0_frame}
C {vsource.sym} 1600 -200 0 0 {name=vselect0 value="pwl(0 0 \{t_sample0-1.8u\} 0 \{t_sample0-1.78u\} \{vdd\} \{t_sample0\} \{vdd\} \{t_sample0+20n\} 0 \{t_sample0+t_int-1.8u\} 0 \{t_sample0+t_int-1.78u\} \{vdd\} \{t_sample0+t_int\} \{vdd\} \{t_sample0+t_int+20n\} 0 \{t_frame\} 0) r=0"}
C {lab_pin.sym} 1600 -250 1 0 {name=l17 lab=sel0_frame}
C {lab_pin.sym} 1600 -150 3 0 {name=l18 lab=0}
C {vsource.sym} 1800 -200 0 0 {name=vcalibrate1 value="pwl(0 0 \{5*t_frame+t_freeze_high+t_sample1-1.8u\} 0 \{5*t_frame+t_freeze_high+t_sample1-1.78u\} \{vdd\} \{5*t_frame+t_freeze_high+t_sample1\} \{vdd\} \{5*t_frame+t_freeze_high+t_sample1+20n\} 0 \{5*t_frame+t_freeze_low+t_sample1-1.8u\} 0 \{5*t_frame+t_freeze_low+t_sample1-1.78u\} \{vdd\} \{5*t_frame+t_freeze_low+t_sample1\} \{vdd\} \{5*t_frame+t_freeze_low+t_sample1+20n\} 0 \{t_sweep_start+8.6u+t_sweep\} 0 \{t_sweep_start+8.62u+t_sweep\} \{vdd\} \{t_sweep_start+14.5u+2*t_sweep\} \{vdd\} \{t_sweep_start+14.52u+2*t_sweep\} 0)"}
C {lab_pin.sym} 1800 -250 1 0 {name=l19 lab=sel1}
C {lab_pin.sym} 1800 -150 3 0 {name=l20 lab=sel1_frame}
C {vsource.sym} 2000 -200 0 0 {name=vselect1 value="pwl(0 0 \{t_sample1-1.8u\} 0 \{t_sample1-1.78u\} \{vdd\} \{t_sample1\} \{vdd\} \{t_sample1+20n\} 0 \{t_sample1+t_int-1.8u\} 0 \{t_sample1+t_int-1.78u\} \{vdd\} \{t_sample1+t_int\} \{vdd\} \{t_sample1+t_int+20n\} 0 \{t_frame\} 0) r=0"}
C {lab_pin.sym} 2000 -250 1 0 {name=l21 lab=sel1_frame}
C {lab_pin.sym} 2000 -150 3 0 {name=l22 lab=0}
C {iopin.sym} 2200 -200 0 0 {name=p1 lab=vts}
C {capa.sym} 2400 -200 0 0 {name=cout1_0 value=2p}
C {lab_pin.sym} 2400 -250 1 0 {name=l23 lab=out1_0}
C {lab_pin.sym} 2400 -150 3 0 {name=l24 lab=0}
C {capa.sym} 2560 -200 0 0 {name=cout2_0 value=2p}
C {lab_pin.sym} 2560 -250 1 0 {name=l25 lab=out2_0}
C {lab_pin.sym} 2560 -150 3 0 {name=l26 lab=0}
C {capa.sym} 2720 -200 0 0 {name=cout1_1 value=2p}
C {lab_pin.sym} 2720 -250 1 0 {name=l27 lab=out1_1}
C {lab_pin.sym} 2720 -150 3 0 {name=l28 lab=0}
C {capa.sym} 2880 -200 0 0 {name=cout2_1 value=2p}
C {lab_pin.sym} 2880 -250 1 0 {name=l29 lab=out2_1}
C {lab_pin.sym} 2880 -150 3 0 {name=l30 lab=0}
C {tile2x2.sym} 200 200 0 0 {name=xdut}
C {lab_pin.sym} 200 80 1 0 {name=l31 lab=vdd}
C {lab_pin.sym} 200 320 3 0 {name=l32 lab=0}
C {lab_pin.sym} 60 140 0 0 {name=l33 lab=vrst}
C {lab_pin.sym} 60 160 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 60 180 0 0 {name=l35 lab=rst_b}
C {lab_pin.sym} 60 200 0 0 {name=l36 lab=sel0}
C {lab_pin.sym} 60 220 0 0 {name=l37 lab=sel1}
C {lab_pin.sym} 60 240 0 0 {name=l38 lab=vcomp}
C {lab_pin.sym} 60 260 0 0 {name=l39 lab=vts}
C {lab_pin.sym} 340 170 0 1 {name=l40 lab=out1_0}
C {lab_pin.sym} 340 190 0 1 {name=l41 lab=out2_0}
C {lab_pin.sym} 340 210 0 1 {name=l42 lab=out1_1}
C {lab_pin.sym} 340 230 0 1 {name=l43 lab=out2_1}
C {code_shown.sym} 0 420 0 0 {name=control only_toplevel=false value=".param v_min=0.9 dv2=0.7 t_min=345u t_int=30m v_antibloom=0.6
.param v_rail=\{vdd-0.15\} v_threshold=\{vdd-0.70\}
.param t_reset=4u t_frame=30.01m t_sample0=\{t_reset+2u\} t_sample1=\{t_reset+4u\} i_overload=5n
.param t_freeze_high=\{t_reset+5u\} t_freeze_low=\{t_reset+30*t_min\}
.param t_sweep_start=\{5*t_frame+t_freeze_low+t_sample1+2u\} t_sweep=200u
.param iph_00_0=0 iph_00_1=0 iph_00_2=100p iph_00_3=0 iph_00_4=\{i_overload\}
.param iph_01_0=0.5f iph_01_1=1f iph_01_2=2f iph_01_3=5f iph_01_4=10f
.param iph_10_0=20f iph_10_1=50f iph_10_2=100f iph_10_3=200f iph_10_4=500f
.param iph_11_0=1p iph_11_1=2p iph_11_2=5p iph_11_3=10p iph_11_4=20p
.csparam t_reset=\{t_reset\} t_frame=\{t_frame\} t_sample0=\{t_sample0\} t_sample1=\{t_sample1\} t_int=\{t_int\}
.csparam t_freeze_high=\{t_freeze_high\} t_freeze_low=\{t_freeze_low\} t_sweep_start=\{t_sweep_start\} t_sweep=\{t_sweep\}
.csparam v_min=\{v_min\} dv2=\{dv2\} t_min=\{t_min\} v_antibloom=\{v_antibloom\} i_overload=\{i_overload\}
.csparam iph_00_0=\{iph_00_0\} iph_00_1=\{iph_00_1\} iph_00_2=\{iph_00_2\} iph_00_3=\{iph_00_3\} iph_00_4=\{iph_00_4\}
.csparam iph_01_0=\{iph_01_0\} iph_01_1=\{iph_01_1\} iph_01_2=\{iph_01_2\} iph_01_3=\{iph_01_3\} iph_01_4=\{iph_01_4\}
.csparam iph_10_0=\{iph_10_0\} iph_10_1=\{iph_10_1\} iph_10_2=\{iph_10_2\} iph_10_3=\{iph_10_3\} iph_10_4=\{iph_10_4\}
.csparam iph_11_0=\{iph_11_0\} iph_11_1=\{iph_11_1\} iph_11_2=\{iph_11_2\} iph_11_3=\{iph_11_3\} iph_11_4=\{iph_11_4\}
bramp vts 0 v = \{v_min\} + \{dv2\} * \{t_min\} / max(time - \{t_frame\} * floor(time / \{t_frame\}) - \{t_reset\}, \{t_min\})
.option gmin=1e-18
iphoto00 xdut.xpix00.pd 0 pwl(0 \{iph_00_0\} \{1*t_frame\} \{iph_00_0\} \{1*t_frame+10n\} \{iph_00_1\} \{2*t_frame\} \{iph_00_1\} \{2*t_frame+10n\} \{iph_00_2\} \{3*t_frame\} \{iph_00_2\} \{3*t_frame+10n\} \{iph_00_3\} \{4*t_frame\} \{iph_00_3\} \{4*t_frame+10n\} \{iph_00_4\} \{5*t_frame\} \{iph_00_4\} \{5*t_frame+10n\} 0)
iphoto01 xdut.xpix01.pd 0 pwl(0 \{iph_01_0\} \{1*t_frame\} \{iph_01_0\} \{1*t_frame+10n\} \{iph_01_1\} \{2*t_frame\} \{iph_01_1\} \{2*t_frame+10n\} \{iph_01_2\} \{3*t_frame\} \{iph_01_2\} \{3*t_frame+10n\} \{iph_01_3\} \{4*t_frame\} \{iph_01_3\} \{4*t_frame+10n\} \{iph_01_4\} \{5*t_frame\} \{iph_01_4\} \{5*t_frame+10n\} 0)
iphoto10 xdut.xpix10.pd 0 pwl(0 \{iph_10_0\} \{1*t_frame\} \{iph_10_0\} \{1*t_frame+10n\} \{iph_10_1\} \{2*t_frame\} \{iph_10_1\} \{2*t_frame+10n\} \{iph_10_2\} \{3*t_frame\} \{iph_10_2\} \{3*t_frame+10n\} \{iph_10_3\} \{4*t_frame\} \{iph_10_3\} \{4*t_frame+10n\} \{iph_10_4\} \{5*t_frame\} \{iph_10_4\} \{5*t_frame+10n\} 0)
iphoto11 xdut.xpix11.pd 0 pwl(0 \{iph_11_0\} \{1*t_frame\} \{iph_11_0\} \{1*t_frame+10n\} \{iph_11_1\} \{2*t_frame\} \{iph_11_1\} \{2*t_frame+10n\} \{iph_11_2\} \{3*t_frame\} \{iph_11_2\} \{3*t_frame+10n\} \{iph_11_3\} \{4*t_frame\} \{iph_11_3\} \{4*t_frame+10n\} \{iph_11_4\} \{5*t_frame\} \{iph_11_4\} \{5*t_frame+10n\} 0)
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
print t_reset t_frame t_sample0 t_sample1 t_int t_freeze_high t_freeze_low t_sweep_start t_sweep v_min dv2 t_min v_antibloom i_overload > setting.txt
print iph_00_0 iph_00_1 iph_00_2 iph_00_3 iph_00_4 >> setting.txt
print iph_01_0 iph_01_1 iph_01_2 iph_01_3 iph_01_4 >> setting.txt
print iph_10_0 iph_10_1 iph_10_2 iph_10_3 iph_10_4 >> setting.txt
print iph_11_0 iph_11_1 iph_11_2 iph_11_3 iph_11_4 >> setting.txt
* Run five frames, a sixth that freezes the pixels twice and a sweep of PD through VRST
let stop_time = t_sweep_start + 15u + 2 * t_sweep
tran 10u $&stop_time
let pd00 = v(xdut.xpix00.pd)
let pd01 = v(xdut.xpix01.pd)
let pd10 = v(xdut.xpix10.pd)
let pd11 = v(xdut.xpix11.pd)
let cmp00 = v(xdut.xpix00.cmp)
let cmp01 = v(xdut.xpix01.cmp)
let cmp10 = v(xdut.xpix10.cmp)
let cmp11 = v(xdut.xpix11.cmp)
let reset_rail = v(vrst)
let threshold = v(vcomp)
let supply = v(vdd)
let rail_current = -i(vreset_rail)
wrdata photocurrent.txt pd00 pd01 pd10 pd11 cmp00 cmp01 cmp10 cmp11 out1_0 out1_1 out2_0 out2_1 vts reset_rail threshold supply rail_current
.endc"}
