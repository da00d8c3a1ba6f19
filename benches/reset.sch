v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset testbench} 0 -520 0 0 0.5 0.5 {}
T {A 5 nA overload drives PD of pixel 00 onto the anti-blooming clamp in each of two 504 us frames. The first reset after it runs with the light off and the second with the light on, as after and during an overload frame. The ramp restarts at every release.} 0 -460 0 0 0.3 0.3 {}
N 0 -250 0 -230 {lab=vdd}
N 0 -170 0 -150 {lab=0}
N 200 -250 200 -230 {lab=vrst}
N 200 -170 200 -150 {lab=0}
N 400 -250 400 -230 {lab=vcomp}
N 400 -170 400 -150 {lab=0}
N 600 -250 600 -230 {lab=rst}
N 600 -170 600 -150 {lab=0}
N 800 -250 800 -230 {lab=rst_b}
N 800 -170 800 -150 {lab=0}
N 1000 -250 1000 -230 {lab=sel0}
N 1000 -170 1000 -150 {lab=0}
N 1200 -250 1200 -230 {lab=sel1}
N 1200 -170 1200 -150 {lab=0}
N 1600 -250 1600 -230 {lab=out1_0}
N 1600 -170 1600 -150 {lab=0}
N 1760 -250 1760 -230 {lab=out2_0}
N 1760 -170 1760 -150 {lab=0}
N 1920 -250 1920 -230 {lab=out1_1}
N 1920 -170 1920 -150 {lab=0}
N 2080 -250 2080 -230 {lab=out2_1}
N 2080 -170 2080 -150 {lab=0}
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
C {vsource.sym} 200 -200 0 0 {name=vreset_rail value="\{v_rail\}"}
C {lab_pin.sym} 200 -250 1 0 {name=l3 lab=vrst}
C {lab_pin.sym} 200 -150 3 0 {name=l4 lab=0}
C {vsource.sym} 400 -200 0 0 {name=vthreshold value="\{v_threshold\}"}
C {lab_pin.sym} 400 -250 1 0 {name=l5 lab=vcomp}
C {lab_pin.sym} 400 -150 3 0 {name=l6 lab=0}
C {vsource.sym} 600 -200 0 0 {name=vreset value="pwl(0 \{vdd\} \{t_reset\} \{vdd\} \{t_reset+20n\} \{v_antibloom\} \{t_frame-20n\} \{v_antibloom\} \{t_frame\} \{vdd\}) r=0"}
C {lab_pin.sym} 600 -250 1 0 {name=l7 lab=rst}
C {lab_pin.sym} 600 -150 3 0 {name=l8 lab=0}
C {vsource.sym} 800 -200 0 0 {name=vreset_b value="pwl(0 0 \{t_reset\} 0 \{t_reset+20n\} \{vdd\} \{t_frame-20n\} \{vdd\} \{t_frame\} 0) r=0"}
C {lab_pin.sym} 800 -250 1 0 {name=l9 lab=rst_b}
C {lab_pin.sym} 800 -150 3 0 {name=l10 lab=0}
C {vsource.sym} 1000 -200 0 0 {name=vselect0 value="0"}
C {lab_pin.sym} 1000 -250 1 0 {name=l11 lab=sel0}
C {lab_pin.sym} 1000 -150 3 0 {name=l12 lab=0}
C {vsource.sym} 1200 -200 0 0 {name=vselect1 value="0"}
C {lab_pin.sym} 1200 -250 1 0 {name=l13 lab=sel1}
C {lab_pin.sym} 1200 -150 3 0 {name=l14 lab=0}
C {iopin.sym} 1400 -200 0 0 {name=p1 lab=vts}
C {capa.sym} 1600 -200 0 0 {name=cout1_0 value=2p}
C {lab_pin.sym} 1600 -250 1 0 {name=l15 lab=out1_0}
C {lab_pin.sym} 1600 -150 3 0 {name=l16 lab=0}
C {capa.sym} 1760 -200 0 0 {name=cout2_0 value=2p}
C {lab_pin.sym} 1760 -250 1 0 {name=l17 lab=out2_0}
C {lab_pin.sym} 1760 -150 3 0 {name=l18 lab=0}
C {capa.sym} 1920 -200 0 0 {name=cout1_1 value=2p}
C {lab_pin.sym} 1920 -250 1 0 {name=l19 lab=out1_1}
C {lab_pin.sym} 1920 -150 3 0 {name=l20 lab=0}
C {capa.sym} 2080 -200 0 0 {name=cout2_1 value=2p}
C {lab_pin.sym} 2080 -250 1 0 {name=l21 lab=out2_1}
C {lab_pin.sym} 2080 -150 3 0 {name=l22 lab=0}
C {tile2x2.sym} 200 200 0 0 {name=xdut}
C {lab_pin.sym} 200 80 1 0 {name=l23 lab=vdd}
C {lab_pin.sym} 200 320 3 0 {name=l24 lab=0}
C {lab_pin.sym} 60 140 0 0 {name=l25 lab=vrst}
C {lab_pin.sym} 60 160 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 60 180 0 0 {name=l27 lab=rst_b}
C {lab_pin.sym} 60 200 0 0 {name=l28 lab=sel0}
C {lab_pin.sym} 60 220 0 0 {name=l29 lab=sel1}
C {lab_pin.sym} 60 240 0 0 {name=l30 lab=vcomp}
C {lab_pin.sym} 60 260 0 0 {name=l31 lab=vts}
C {lab_pin.sym} 340 170 0 1 {name=l32 lab=out1_0}
C {lab_pin.sym} 340 190 0 1 {name=l33 lab=out2_0}
C {lab_pin.sym} 340 210 0 1 {name=l34 lab=out1_1}
C {lab_pin.sym} 340 230 0 1 {name=l35 lab=out2_1}
C {code_shown.sym} 0 420 0 0 {name=control only_toplevel=false value=".param v_min=0.9 dv2=0.7 t_min=345u t_int=30m v_antibloom=0.6
.param v_rail=\{vdd-0.15\} v_threshold=\{vdd-0.70\}
.param t_reset=4u t_frame=504u i_overload=5n
.csparam t_reset=\{t_reset\} t_frame=\{t_frame\} i_overload=\{i_overload\}
bramp vts 0 v = \{v_min\} + \{dv2\} * \{t_min\} / max(time - \{t_frame\} * floor(time / \{t_frame\}) - \{t_reset\}, \{t_min\})
.option gmin=1e-18
iphoto xdut.xpix00.pd 0 pwl(0 \{i_overload\} \{t_frame\} \{i_overload\} \{t_frame+10n\} 0 \{t_frame+t_reset\} 0 \{t_frame+t_reset+10n\} \{i_overload\})
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
print t_reset t_frame i_overload > setting.txt
let stop_time = 2 * t_frame + t_reset + 1u
tran 0.5u $&stop_time
let pd = v(xdut.xpix00.pd)
let reset_rail = v(vrst)
wrdata reset.txt pd reset_rail
.endc"}
