v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trip bench} 0 -520 0 0 0.5 0.5 {}
T {A second column bias, xreference, draws the reference current alone, so the pixel's share of the tile's current is the difference over four.} 0 -400 0 0 0.3 0.3 {}
T {A photocurrent of 0.5 nA brings PD to within about 0.25 V of VCOMP in 20 us. Then 55 pA makes PD fall at 1.78 mV/us or faster on every corner (ss, -40 C, 1.62 V is the slowest), above the imax rate of 0.55 V in t_min = 345 us, 1.59 mV/us.} 0 -460 0 0 0.3 0.3 {}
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
N 1340 -250 1340 -230 {lab=sel1}
N 1340 -170 1340 -150 {lab=0}
N 1500 -250 1500 -230 {lab=out1_0}
N 1500 -170 1500 -150 {lab=0}
N 1660 -250 1660 -230 {lab=out2_0}
N 1660 -170 1660 -150 {lab=0}
N 1820 -250 1820 -230 {lab=out1_1}
N 1820 -170 1820 -150 {lab=0}
N 1980 -250 1980 -230 {lab=out2_1}
N 1980 -170 1980 -150 {lab=0}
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
N 2140 -250 2140 -230 {lab=reference_dd}
N 2140 -170 2140 -150 {lab=0}
N 800 100 800 120 {lab=reference_dd}
N 800 280 800 300 {lab=0}
N 900 200 940 200 {lab=reference_vbn}
N 660 170 700 170 {lab=0}
N 660 190 700 190 {lab=0}
N 660 210 700 210 {lab=0}
N 660 230 700 230 {lab=0}
C {vsource.sym} 0 -200 0 0 {name=vsupply value=\{vdd\}}
C {lab_pin.sym} 0 -250 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -150 3 0 {name=l2 lab=0}
C {vsource.sym} 160 -200 0 0 {name=vreset_rail value=\{v_rail\}}
C {lab_pin.sym} 160 -250 1 0 {name=l3 lab=vrst}
C {lab_pin.sym} 160 -150 3 0 {name=l4 lab=0}
C {vsource.sym} 320 -200 0 0 {name=vthreshold value=\{v_threshold\}}
C {lab_pin.sym} 320 -250 1 0 {name=l5 lab=vcomp}
C {lab_pin.sym} 320 -150 3 0 {name=l6 lab=0}
C {iopin.sym} 480 -200 0 0 {name=p1 lab=vts}
C {vsource.sym} 640 -200 0 0 {name=vreset value="pwl(0 \{vdd\} 1u \{vdd\} 1.02u \{v_antibloom\})"}
C {lab_pin.sym} 640 -250 1 0 {name=l9 lab=rst}
C {lab_pin.sym} 640 -150 3 0 {name=l10 lab=0}
C {vsource.sym} 920 -200 0 0 {name=vreset_b value="pwl(0 0 1u 0 1.02u \{vdd\})"}
C {lab_pin.sym} 920 -250 1 0 {name=l11 lab=rst_b}
C {lab_pin.sym} 920 -150 3 0 {name=l12 lab=0}
C {vsource.sym} 1180 -200 0 0 {name=vselect0 value=0}
C {lab_pin.sym} 1180 -250 1 0 {name=l13 lab=sel0}
C {lab_pin.sym} 1180 -150 3 0 {name=l14 lab=0}
C {vsource.sym} 1340 -200 0 0 {name=vselect1 value=0}
C {lab_pin.sym} 1340 -250 1 0 {name=l15 lab=sel1}
C {lab_pin.sym} 1340 -150 3 0 {name=l16 lab=0}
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
C {capa.sym} 1500 -200 0 0 {name=cout1_0 value=2p}
C {lab_pin.sym} 1500 -250 1 0 {name=l30 lab=out1_0}
C {lab_pin.sym} 1500 -150 3 0 {name=l31 lab=0}
C {capa.sym} 1660 -200 0 0 {name=cout2_0 value=2p}
C {lab_pin.sym} 1660 -250 1 0 {name=l32 lab=out2_0}
C {lab_pin.sym} 1660 -150 3 0 {name=l33 lab=0}
C {capa.sym} 1820 -200 0 0 {name=cout1_1 value=2p}
C {lab_pin.sym} 1820 -250 1 0 {name=l34 lab=out1_1}
C {lab_pin.sym} 1820 -150 3 0 {name=l35 lab=0}
C {capa.sym} 1980 -200 0 0 {name=cout2_1 value=2p}
C {lab_pin.sym} 1980 -250 1 0 {name=l36 lab=out2_1}
C {lab_pin.sym} 1980 -150 3 0 {name=l37 lab=0}
C {vsource.sym} 2140 -200 0 0 {name=vreference_supply value=\{vdd\}}
C {lab_pin.sym} 2140 -250 1 0 {name=l38 lab=reference_dd}
C {lab_pin.sym} 2140 -150 3 0 {name=l39 lab=0}
C {column_bias.sym} 800 200 0 0 {name=xreference}
C {lab_pin.sym} 800 100 1 0 {name=l40 lab=reference_dd}
C {lab_pin.sym} 800 300 3 0 {name=l41 lab=0}
C {lab_pin.sym} 940 200 0 1 {name=l42 lab=reference_vbn}
C {lab_pin.sym} 660 170 0 0 {name=l43 lab=0}
C {lab_pin.sym} 660 190 0 0 {name=l44 lab=0}
C {lab_pin.sym} 660 210 0 0 {name=l45 lab=0}
C {lab_pin.sym} 660 230 0 0 {name=l46 lab=0}
C {code_shown.sym} 0 420 0 0 {name=control only_toplevel=false value=".param v_min=0.9 dv2=0.7 t_min=345u t_int=30m v_antibloom=0.6
.param v_rail=\{vdd-0.15\} v_threshold=\{vdd-0.70\}
.option gmin=1e-18
bramp vts 0 v = \{v_min\} + \{dv2\} * \{t_min\} / max(time - 1u, \{t_min\})
iphoto xdut.xpix00.pd 0 pwl(0 0.5n 21u 0.5n 21.01u 55p)
.control
set wr_singlescale
set wr_vecnames
tran 1u 400u
let pd = v(xdut.xpix00.pd)
let cmp = v(xdut.xpix00.cmp)
let cmp_b = v(xdut.xpix00.cmp_b)
let supply = v(vdd)
wrdata trip.txt pd vcomp cmp supply
meas tran cmp_high_v find v(xdut.xpix00.cmp) at=30u
meas tran cmp_b_low_v find v(xdut.xpix00.cmp_b) at=30u
meas tran cmp_low_v find v(xdut.xpix00.cmp) at=395u
meas tran cmp_b_high_v find v(xdut.xpix00.cmp_b) at=395u
meas tran tile_supply_a avg i(vsupply) from=30u to=100u
meas tran reference_supply_a avg i(vreference_supply) from=30u to=100u
let tile_supply_ua = -tile_supply_a * 1e6
let pixel_supply_ua = (reference_supply_a - tile_supply_a) * 1e6 / 4
echo \\"tile_supply_ua = $&tile_supply_ua\\"
echo \\"pixel_supply_ua = $&pixel_supply_ua\\"
let upper = v(vcomp)[0] + 0.03
let lower = v(vcomp)[0] + 0.01
set upper_level = \\"$&upper\\"
set lower_level = \\"$&lower\\"
meas tran slew_start when v(xdut.xpix00.pd)=$upper_level fall=1
meas tran slew_end when v(xdut.xpix00.pd)=$lower_level fall=1
let slew_mv_per_us = 20m / (slew_end - slew_start) * 1e-3
echo \\"slew_mv_per_us = $&slew_mv_per_us\\"
.endc"}
