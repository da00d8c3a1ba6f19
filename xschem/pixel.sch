v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Time-to-saturation pixel with two readouts} 40 -420 0 0 0.4 0.4 {}
N 540 -190 580 -190 {lab=PD}
N 540 -130 580 -130 {lab=VSS}
N 540 30 580 30 {lab=PD}
N 540 90 580 90 {lab=VSS}
N 320 -190 360 -190 {lab=VRST}
N 240 -160 280 -160 {lab=RST}
N 320 -160 360 -160 {lab=VSS}
N 320 -130 360 -130 {lab=PD}
N 320 30 360 30 {lab=VRST}
N 240 60 280 60 {lab=RST_B}
N 320 60 360 60 {lab=VDD}
N 320 90 360 90 {lab=PD}
N 800 -190 840 -190 {lab=VDD}
N 720 -160 760 -160 {lab=PD}
N 800 -160 840 -160 {lab=VSS}
N 800 -130 840 -130 {lab=N1}
N 800 30 840 30 {lab=N1}
N 720 60 760 60 {lab=SEL}
N 800 60 840 60 {lab=VSS}
N 800 90 840 90 {lab=OUT1}
N 980 -60 1020 -60 {lab=PD}
N 980 -40 1020 -40 {lab=VCOMP}
N 980 -20 1020 -20 {lab=VBN}
N 1220 -60 1260 -60 {lab=CMP}
N 1220 -20 1260 -20 {lab=CMP_B}
N 1120 -120 1120 -100 {lab=VDD}
N 1120 20 1120 40 {lab=VSS}
N 1480 -190 1520 -190 {lab=VTS}
N 1400 -160 1440 -160 {lab=CMP}
N 1480 -160 1520 -160 {lab=VSS}
N 1480 -130 1520 -130 {lab=HOLD}
N 1480 30 1520 30 {lab=VTS}
N 1400 60 1440 60 {lab=CMP_B}
N 1480 60 1520 60 {lab=VDD}
N 1480 90 1520 90 {lab=HOLD}
N 1700 -190 1740 -190 {lab=HOLD}
N 1700 -130 1740 -130 {lab=VSS}
N 1960 -190 2000 -190 {lab=VDD}
N 1880 -160 1920 -160 {lab=HOLD}
N 1960 -160 2000 -160 {lab=VSS}
N 1960 -130 2000 -130 {lab=N2}
N 1960 30 2000 30 {lab=N2}
N 1880 60 1920 60 {lab=SEL}
N 1960 60 2000 60 {lab=VSS}
N 1960 90 2000 90 {lab=OUT2}
C {iopin.sym} 60 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 320 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -120 0 0 {name=p3 lab=VRST}
C {ipin.sym} 60 -80 0 0 {name=p4 lab=RST}
C {ipin.sym} 60 -40 0 0 {name=p5 lab=RST_B}
C {ipin.sym} 60 0 0 0 {name=p6 lab=SEL}
C {ipin.sym} 60 40 0 0 {name=p7 lab=VCOMP}
C {ipin.sym} 60 80 0 0 {name=p8 lab=VTS}
C {ipin.sym} 60 120 0 0 {name=p9 lab=VBN}
C {opin.sym} 2160 -20 0 0 {name=p10 lab=OUT1}
C {opin.sym} 2160 20 0 0 {name=p11 lab=OUT2}
C {sky130_fd_pr/diode.sym} 540 -160 0 0 {name=D1
model=diode_pw2nd_05v5
area=1
perim=4
spiceprefix=X
}
C {lab_pin.sym} 580 -190 0 1 {name=l1 lab=PD}
C {lab_pin.sym} 580 -130 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 60 0 0 {name=CPD
model=cap_mim_m3_1
W=2.8
L=2.8
MF=1
spiceprefix=X
}
C {lab_pin.sym} 580 30 0 1 {name=l3 lab=PD}
C {lab_pin.sym} 580 90 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=MRN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 -190 0 1 {name=l5 lab=VRST}
C {lab_pin.sym} 240 -160 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 360 -160 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 360 -130 0 1 {name=l8 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=MRP
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 30 0 1 {name=l9 lab=VRST}
C {lab_pin.sym} 240 60 0 0 {name=l10 lab=RST_B}
C {lab_pin.sym} 360 60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 360 90 0 1 {name=l12 lab=PD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -160 0 0 {name=MS1
W=2
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 840 -190 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 720 -160 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 840 -160 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 840 -130 0 1 {name=l16 lab=N1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 60 0 0 {name=MR1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 840 30 0 1 {name=l17 lab=N1}
C {lab_pin.sym} 720 60 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} 840 60 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 840 90 0 1 {name=l20 lab=OUT1}
C {comparator.sym} 1120 -40 0 0 {name=XCMP}
C {lab_pin.sym} 980 -60 0 0 {name=l21 lab=PD}
C {lab_pin.sym} 980 -40 0 0 {name=l22 lab=VCOMP}
C {lab_pin.sym} 980 -20 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 1260 -60 0 1 {name=l24 lab=CMP}
C {lab_pin.sym} 1260 -20 0 1 {name=l25 lab=CMP_B}
C {lab_pin.sym} 1120 -120 1 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1120 40 3 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -160 0 0 {name=MTN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -190 0 1 {name=l28 lab=VTS}
C {lab_pin.sym} 1400 -160 0 0 {name=l29 lab=CMP}
C {lab_pin.sym} 1520 -160 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1520 -130 0 1 {name=l31 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 60 0 0 {name=MTP
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 1 {name=l32 lab=VTS}
C {lab_pin.sym} 1400 60 0 0 {name=l33 lab=CMP_B}
C {lab_pin.sym} 1520 60 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1520 90 0 1 {name=l35 lab=HOLD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -160 0 0 {name=CHOLD
model=cap_mim_m3_1
W=8
L=8
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1740 -190 0 1 {name=l36 lab=HOLD}
C {lab_pin.sym} 1740 -130 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -160 0 0 {name=MS2
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2000 -190 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1880 -160 0 0 {name=l39 lab=HOLD}
C {lab_pin.sym} 2000 -160 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 2000 -130 0 1 {name=l41 lab=N2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 60 0 0 {name=MR2
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2000 30 0 1 {name=l42 lab=N2}
C {lab_pin.sym} 1880 60 0 0 {name=l43 lab=SEL}
C {lab_pin.sym} 2000 60 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2000 90 0 1 {name=l45 lab=OUT2}
N 2260 -190 2300 -190 {lab=N2}
N 2180 -160 2220 -160 {lab=VBN}
N 2260 -160 2300 -160 {lab=VSS}
N 2260 -130 2300 -130 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -160 0 0 {name=MB2
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2300 -190 0 1 {name=l46 lab=N2}
C {lab_pin.sym} 2180 -160 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 2300 -160 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2300 -130 0 1 {name=l49 lab=VSS}
N 2260 70 2300 70 {lab=N1}
N 2180 100 2220 100 {lab=VBN}
N 2260 100 2300 100 {lab=VSS}
N 2260 130 2300 130 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 100 0 0 {name=MB1
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2300 70 0 1 {name=l50 lab=N1}
C {lab_pin.sym} 2180 100 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 2300 100 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 2300 130 0 1 {name=l53 lab=VSS}
