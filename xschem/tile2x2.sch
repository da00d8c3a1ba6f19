v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two by two pixel tile with its column bias} 40 -540 0 0 0.4 0.4 {}
N 400 -360 400 -340 {lab=VDD}
N 400 -140 400 -120 {lab=VSS}
N 260 -300 300 -300 {lab=VRST}
N 260 -280 300 -280 {lab=RST}
N 260 -260 300 -260 {lab=RST_B}
N 260 -240 300 -240 {lab=SEL0}
N 260 -220 300 -220 {lab=VCOMP}
N 260 -200 300 -200 {lab=VTS}
N 260 -180 300 -180 {lab=VBN}
N 500 -260 540 -260 {lab=OUT1_0}
N 500 -220 540 -220 {lab=OUT2_0}
N 900 -360 900 -340 {lab=VDD}
N 900 -140 900 -120 {lab=VSS}
N 760 -300 800 -300 {lab=VRST}
N 760 -280 800 -280 {lab=RST}
N 760 -260 800 -260 {lab=RST_B}
N 760 -240 800 -240 {lab=SEL0}
N 760 -220 800 -220 {lab=VCOMP}
N 760 -200 800 -200 {lab=VTS}
N 760 -180 800 -180 {lab=VBN}
N 1000 -260 1040 -260 {lab=OUT1_1}
N 1000 -220 1040 -220 {lab=OUT2_1}
N 400 80 400 100 {lab=VDD}
N 400 300 400 320 {lab=VSS}
N 260 140 300 140 {lab=VRST}
N 260 160 300 160 {lab=RST}
N 260 180 300 180 {lab=RST_B}
N 260 200 300 200 {lab=SEL1}
N 260 220 300 220 {lab=VCOMP}
N 260 240 300 240 {lab=VTS}
N 260 260 300 260 {lab=VBN}
N 500 180 540 180 {lab=OUT1_0}
N 500 220 540 220 {lab=OUT2_0}
N 900 80 900 100 {lab=VDD}
N 900 300 900 320 {lab=VSS}
N 760 140 800 140 {lab=VRST}
N 760 160 800 160 {lab=RST}
N 760 180 800 180 {lab=RST_B}
N 760 200 800 200 {lab=SEL1}
N 760 220 800 220 {lab=VCOMP}
N 760 240 800 240 {lab=VTS}
N 760 260 800 260 {lab=VBN}
N 1000 180 1040 180 {lab=OUT1_1}
N 1000 220 1040 220 {lab=OUT2_1}
N 1500 -120 1500 -100 {lab=VDD}
N 1500 60 1500 80 {lab=VSS}
N 1600 -20 1640 -20 {lab=VBN}
N 1360 -50 1400 -50 {lab=OUT1_0}
N 1360 -30 1400 -30 {lab=OUT2_0}
N 1360 -10 1400 -10 {lab=OUT1_1}
N 1360 10 1400 10 {lab=OUT2_1}
C {iopin.sym} 60 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 400 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -120 0 0 {name=p3 lab=VRST}
C {ipin.sym} 60 -80 0 0 {name=p4 lab=RST}
C {ipin.sym} 60 -40 0 0 {name=p5 lab=RST_B}
C {ipin.sym} 60 0 0 0 {name=p6 lab=SEL0}
C {ipin.sym} 60 40 0 0 {name=p7 lab=SEL1}
C {ipin.sym} 60 80 0 0 {name=p8 lab=VCOMP}
C {ipin.sym} 60 120 0 0 {name=p9 lab=VTS}
C {opin.sym} 1800 -60 0 0 {name=p10 lab=OUT1_0}
C {opin.sym} 1800 -20 0 0 {name=p11 lab=OUT2_0}
C {opin.sym} 1800 20 0 0 {name=p12 lab=OUT1_1}
C {opin.sym} 1800 60 0 0 {name=p13 lab=OUT2_1}
C {pixel.sym} 400 -240 0 0 {name=XPIX00}
C {lab_pin.sym} 400 -360 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} 400 -120 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} 260 -300 0 0 {name=l3 lab=VRST}
C {lab_pin.sym} 260 -280 0 0 {name=l4 lab=RST}
C {lab_pin.sym} 260 -260 0 0 {name=l5 lab=RST_B}
C {lab_pin.sym} 260 -240 0 0 {name=l6 lab=SEL0}
C {lab_pin.sym} 260 -220 0 0 {name=l7 lab=VCOMP}
C {lab_pin.sym} 260 -200 0 0 {name=l8 lab=VTS}
C {lab_pin.sym} 260 -180 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 540 -260 0 1 {name=l10 lab=OUT1_0}
C {lab_pin.sym} 540 -220 0 1 {name=l11 lab=OUT2_0}
C {pixel.sym} 900 -240 0 0 {name=XPIX01}
C {lab_pin.sym} 900 -360 1 0 {name=l12 lab=VDD}
C {lab_pin.sym} 900 -120 3 0 {name=l13 lab=VSS}
C {lab_pin.sym} 760 -300 0 0 {name=l14 lab=VRST}
C {lab_pin.sym} 760 -280 0 0 {name=l15 lab=RST}
C {lab_pin.sym} 760 -260 0 0 {name=l16 lab=RST_B}
C {lab_pin.sym} 760 -240 0 0 {name=l17 lab=SEL0}
C {lab_pin.sym} 760 -220 0 0 {name=l18 lab=VCOMP}
C {lab_pin.sym} 760 -200 0 0 {name=l19 lab=VTS}
C {lab_pin.sym} 760 -180 0 0 {name=l20 lab=VBN}
C {lab_pin.sym} 1040 -260 0 1 {name=l21 lab=OUT1_1}
C {lab_pin.sym} 1040 -220 0 1 {name=l22 lab=OUT2_1}
C {pixel.sym} 400 200 0 0 {name=XPIX10}
C {lab_pin.sym} 400 80 1 0 {name=l23 lab=VDD}
C {lab_pin.sym} 400 320 3 0 {name=l24 lab=VSS}
C {lab_pin.sym} 260 140 0 0 {name=l25 lab=VRST}
C {lab_pin.sym} 260 160 0 0 {name=l26 lab=RST}
C {lab_pin.sym} 260 180 0 0 {name=l27 lab=RST_B}
C {lab_pin.sym} 260 200 0 0 {name=l28 lab=SEL1}
C {lab_pin.sym} 260 220 0 0 {name=l29 lab=VCOMP}
C {lab_pin.sym} 260 240 0 0 {name=l30 lab=VTS}
C {lab_pin.sym} 260 260 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 540 180 0 1 {name=l32 lab=OUT1_0}
C {lab_pin.sym} 540 220 0 1 {name=l33 lab=OUT2_0}
C {pixel.sym} 900 200 0 0 {name=XPIX11}
C {lab_pin.sym} 900 80 1 0 {name=l34 lab=VDD}
C {lab_pin.sym} 900 320 3 0 {name=l35 lab=VSS}
C {lab_pin.sym} 760 140 0 0 {name=l36 lab=VRST}
C {lab_pin.sym} 760 160 0 0 {name=l37 lab=RST}
C {lab_pin.sym} 760 180 0 0 {name=l38 lab=RST_B}
C {lab_pin.sym} 760 200 0 0 {name=l39 lab=SEL1}
C {lab_pin.sym} 760 220 0 0 {name=l40 lab=VCOMP}
C {lab_pin.sym} 760 240 0 0 {name=l41 lab=VTS}
C {lab_pin.sym} 760 260 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1040 180 0 1 {name=l43 lab=OUT1_1}
C {lab_pin.sym} 1040 220 0 1 {name=l44 lab=OUT2_1}
C {column_bias.sym} 1500 -20 0 0 {name=XBIAS}
C {lab_pin.sym} 1500 -120 1 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1500 80 3 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1640 -20 0 1 {name=l47 lab=VBN}
C {lab_pin.sym} 1360 -50 0 0 {name=l48 lab=OUT1_0}
C {lab_pin.sym} 1360 -30 0 0 {name=l49 lab=OUT2_0}
C {lab_pin.sym} 1360 -10 0 0 {name=l50 lab=OUT1_1}
C {lab_pin.sym} 1360 10 0 0 {name=l51 lab=OUT2_1}
