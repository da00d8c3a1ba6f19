v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator bench} 0 -520 0 0 0.5 0.5 {}
T {A coarse sweep of the PD input finds the trip, and a fine sweep around it gives the offset.} 0 -460 0 0 0.3 0.3 {}
N 0 -250 0 -230 {lab=vdd}
N 0 -170 0 -150 {lab=0}
N 160 -250 160 -230 {lab=vbias_dd}
N 160 -170 160 -150 {lab=0}
N 320 -250 320 -230 {lab=vcomp}
N 320 -170 320 -150 {lab=0}
N 480 -250 480 -230 {lab=pd}
N 480 -170 480 -150 {lab=0}
N 640 -250 640 -230 {lab=sink0}
N 640 -170 640 -150 {lab=0}
N 800 -250 800 -230 {lab=sink1}
N 800 -170 800 -150 {lab=0}
N 960 -250 960 -230 {lab=sink2}
N 960 -170 960 -150 {lab=0}
N 1120 -250 1120 -230 {lab=sink3}
N 1120 -170 1120 -150 {lab=0}
N 200 100 200 120 {lab=vbias_dd}
N 200 280 200 300 {lab=0}
N 300 200 340 200 {lab=vbn}
N 60 170 100 170 {lab=sink0}
N 60 190 100 190 {lab=sink1}
N 60 210 100 210 {lab=sink2}
N 60 230 100 230 {lab=sink3}
N 560 180 600 180 {lab=pd}
N 560 200 600 200 {lab=vcomp}
N 800 180 840 180 {lab=cmp}
N 800 220 840 220 {lab=cmp_b}
N 560 220 600 220 {lab=vbn}
N 700 120 700 140 {lab=vdd}
N 700 260 700 280 {lab=0}
C {vsource.sym} 0 -200 0 0 {name=vsupply value=\{vdd\}}
C {lab_pin.sym} 0 -250 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -150 3 0 {name=l2 lab=0}
C {vsource.sym} 160 -200 0 0 {name=vbias_supply value=\{vdd\}}
C {lab_pin.sym} 160 -250 1 0 {name=l3 lab=vbias_dd}
C {lab_pin.sym} 160 -150 3 0 {name=l4 lab=0}
C {vsource.sym} 320 -200 0 0 {name=vthreshold value=\{v_threshold\}}
C {lab_pin.sym} 320 -250 1 0 {name=l5 lab=vcomp}
C {lab_pin.sym} 320 -150 3 0 {name=l6 lab=0}
C {vsource.sym} 480 -200 0 0 {name=vinput value=\{v_threshold\}}
C {lab_pin.sym} 480 -250 1 0 {name=l7 lab=pd}
C {lab_pin.sym} 480 -150 3 0 {name=l8 lab=0}
C {column_bias.sym} 200 200 0 0 {name=xbias}
C {lab_pin.sym} 200 100 1 0 {name=l9 lab=vbias_dd}
C {lab_pin.sym} 200 300 3 0 {name=l10 lab=0}
C {lab_pin.sym} 340 200 0 1 {name=l11 lab=vbn}
C {lab_pin.sym} 60 170 0 0 {name=l12 lab=sink0}
C {lab_pin.sym} 60 190 0 0 {name=l13 lab=sink1}
C {lab_pin.sym} 60 210 0 0 {name=l14 lab=sink2}
C {lab_pin.sym} 60 230 0 0 {name=l15 lab=sink3}
C {vsource.sym} 640 -200 0 0 {name=vsink0 value=0.5}
C {lab_pin.sym} 640 -250 1 0 {name=l16 lab=sink0}
C {lab_pin.sym} 640 -150 3 0 {name=l17 lab=0}
C {vsource.sym} 800 -200 0 0 {name=vsink1 value=0.5}
C {lab_pin.sym} 800 -250 1 0 {name=l18 lab=sink1}
C {lab_pin.sym} 800 -150 3 0 {name=l19 lab=0}
C {vsource.sym} 960 -200 0 0 {name=vsink2 value=0.5}
C {lab_pin.sym} 960 -250 1 0 {name=l20 lab=sink2}
C {lab_pin.sym} 960 -150 3 0 {name=l21 lab=0}
C {vsource.sym} 1120 -200 0 0 {name=vsink3 value=0.5}
C {lab_pin.sym} 1120 -250 1 0 {name=l22 lab=sink3}
C {lab_pin.sym} 1120 -150 3 0 {name=l23 lab=0}
C {comparator.sym} 700 200 0 0 {name=xdut}
C {lab_pin.sym} 560 180 0 0 {name=l24 lab=pd}
C {lab_pin.sym} 560 200 0 0 {name=l25 lab=vcomp}
C {lab_pin.sym} 840 180 0 1 {name=l26 lab=cmp}
C {lab_pin.sym} 840 220 0 1 {name=l27 lab=cmp_b}
C {lab_pin.sym} 560 220 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 700 120 1 0 {name=l29 lab=vdd}
C {lab_pin.sym} 700 280 3 0 {name=l30 lab=0}
C {code_shown.sym} 0 420 0 0 {name=control only_toplevel=false value=".param v_threshold=\{vdd-0.70\}
.option gmin=1e-18
.control
set wr_singlescale
set wr_vecnames
op
let threshold = v(vcomp)
let half_supply = v(vdd) / 2
set level = \\"$&half_supply\\"
let low = threshold - 0.1
let high = threshold + 0.1
dc vinput $&low $&high 2m
meas dc coarse_trip when v(cmp)=$level cross=1
let last = length(v(cmp)) - 1
let supply_integration_ua = -i(vsupply)[last] * 1e6
let supply_tripped_ua = -i(vsupply)[0] * 1e6
echo \\"supply_integration_ua = $&supply_integration_ua\\"
echo \\"supply_tripped_ua = $&supply_tripped_ua\\"
let low = coarse_trip - 4m
let high = coarse_trip + 4m
dc vinput $&low $&high 0.05m
let vin = v(pd)
let supply = v(vdd)
wrdata comparator.txt vin vcomp cmp supply
meas dc first_stage_v find v(xdut.first) when v(cmp)=$level cross=1
meas dc inverter_threshold_v find v(cmp_b) when v(cmp)=$level cross=1
let headroom = v(xdut.diode) - v(xdut.tail)
meas dc headroom_v find headroom when v(cmp)=$level cross=1
.endc"}
