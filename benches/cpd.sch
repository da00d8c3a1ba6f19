v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Photodiode capacitance bench} 0 -520 0 0 0.5 0.5 {}
T {A known current of 0.5 nA discharges PD with the comparator attached and biased through reset. A second run enables the comparator after the reset.} 0 -460 0 0 0.3 0.3 {}
N 0 -250 0 -230 {lab=vdd}
N 0 -170 0 -150 {lab=0}
N 160 -250 160 -230 {lab=vbias_dd}
N 160 -170 160 -150 {lab=0}
N 380 -250 380 -230 {lab=vrst}
N 380 -170 380 -150 {lab=0}
N 540 -250 540 -230 {lab=vcomp}
N 540 -170 540 -150 {lab=0}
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
N 200 100 200 120 {lab=vbias_dd}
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
C {vsource.sym} 160 -200 0 0 {name=vbias_supply value="pwl(0 \{vdd\} 1 \{vdd\})"}
C {lab_pin.sym} 160 -250 1 0 {name=l3 lab=vbias_dd}
C {lab_pin.sym} 160 -150 3 0 {name=l4 lab=0}
C {vsource.sym} 380 -200 0 0 {name=vreset_rail value=\{v_rail\}}
C {lab_pin.sym} 380 -250 1 0 {name=l5 lab=vrst}
C {lab_pin.sym} 380 -150 3 0 {name=l6 lab=0}
C {vsource.sym} 540 -200 0 0 {name=vthreshold value=\{v_threshold\}}
C {lab_pin.sym} 540 -250 1 0 {name=l7 lab=vcomp}
C {lab_pin.sym} 540 -150 3 0 {name=l8 lab=0}
C {iopin.sym} 700 -200 0 0 {name=p1 lab=vts}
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
C {lab_pin.sym} 200 100 1 0 {name=l17 lab=vbias_dd}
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
C {code_shown.sym} 0 420 0 0 {name=control only_toplevel=false value=".param v_min=0.9 dv2=0.7 t_min=345u t_int=30m v_antibloom=0.6
.param v_rail=\{vdd-0.15\} v_threshold=\{vdd-0.70\}
.option gmin=1e-18
bramp vts 0 v = \{v_min\} + \{dv2\} * \{t_min\} / max(time - 1u, \{t_min\})
iphoto xdut.pd 0 pwl(0 0 1.5u 0 1.51u 0.5n)
.control
tran 10n 50u
let reset_level = v(vrst)[0]
let threshold = v(vcomp)[0]
let reset_upper = reset_level - 0.02
let reset_lower = reset_level - 0.12
let trip_upper = threshold + 0.02
let trip_lower = threshold - 0.02
set reset_upper_level = \\"$&reset_upper\\"
set reset_lower_level = \\"$&reset_lower\\"
set trip_upper_level = \\"$&trip_upper\\"
set trip_lower_level = \\"$&trip_lower\\"
meas tran reset_start when v(xdut.pd)=$reset_upper_level fall=1
meas tran reset_end when v(xdut.pd)=$reset_lower_level fall=1
meas tran trip_start when v(xdut.pd)=$trip_upper_level fall=1
meas tran trip_end when v(xdut.pd)=$trip_lower_level fall=1
let cpd_reset_ff = 0.5n * (reset_end - reset_start) / 0.1 * 1e15
let cpd_trip_ff = 0.5n * (trip_end - trip_start) / 0.04 * 1e15
echo \\"cpd_reset_ff = $&cpd_reset_ff\\"
echo \\"cpd_trip_ff = $&cpd_trip_ff\\"
meas tran release_before find v(xdut.pd) at=0.99u
meas tran release_after find v(xdut.pd) at=1.4u
let release_step_mv = (release_after - release_before) * 1000
echo \\"release_step_mv = $&release_step_mv\\"
alter iphoto pwl = [ 0 0 1 0 ]
let supply_level = v(vdd)[0]
alter vbias_supply pwl = [ 0 0 3u 0 3.02u $&supply_level 1 $&supply_level ]
tran 10n 8u
meas tran enable_before find v(xdut.pd) at=2.9u
meas tran enable_after find v(xdut.pd) at=7.9u
let enable_step_mv = (enable_after - enable_before) * 1000
echo \\"enable_step_mv = $&enable_step_mv\\"
.endc"}
