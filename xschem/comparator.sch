v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pixel comparator with inverter output} 40 -420 0 0 0.4 0.4 {}
N 320 -230 360 -230 {lab=VDD}
N 240 -200 280 -200 {lab=DIODE}
N 320 -200 360 -200 {lab=VDD}
N 320 -170 360 -170 {lab=DIODE}
N 580 -230 620 -230 {lab=VDD}
N 500 -200 540 -200 {lab=DIODE}
N 580 -200 620 -200 {lab=VDD}
N 580 -170 620 -170 {lab=FIRST}
N 840 -230 880 -230 {lab=VDD}
N 760 -200 800 -200 {lab=FIRST}
N 840 -200 880 -200 {lab=VDD}
N 840 -170 880 -170 {lab=CMP_B}
N 1100 -230 1140 -230 {lab=VDD}
N 1020 -200 1060 -200 {lab=CMP_B}
N 1100 -200 1140 -200 {lab=VDD}
N 1100 -170 1140 -170 {lab=CMP}
N 320 -30 360 -30 {lab=DIODE}
N 240 0 280 0 {lab=PD}
N 320 0 360 0 {lab=VSS}
N 320 30 360 30 {lab=TAIL}
N 580 -30 620 -30 {lab=FIRST}
N 500 0 540 0 {lab=VCOMP}
N 580 0 620 0 {lab=VSS}
N 580 30 620 30 {lab=TAIL}
N 840 -30 880 -30 {lab=CMP_B}
N 760 0 800 0 {lab=VBN}
N 840 0 880 0 {lab=VSS}
N 840 30 880 30 {lab=VSS}
N 1100 -30 1140 -30 {lab=CMP}
N 1020 0 1060 0 {lab=CMP_B}
N 1100 0 1140 0 {lab=VSS}
N 1100 30 1140 30 {lab=VSS}
N 450 170 490 170 {lab=TAIL}
N 370 200 410 200 {lab=VBN}
N 450 200 490 200 {lab=VSS}
N 450 230 490 230 {lab=VSS}
C {iopin.sym} 60 -320 0 0 {name=p1 lab=VDD}
C {ipin.sym} 60 -40 0 0 {name=p2 lab=PD}
C {ipin.sym} 60 0 0 0 {name=p3 lab=VCOMP}
C {ipin.sym} 60 40 0 0 {name=p4 lab=VBN}
C {opin.sym} 1280 -20 0 0 {name=p5 lab=CMP}
C {opin.sym} 1280 20 0 0 {name=p6 lab=CMP_B}
C {iopin.sym} 60 320 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 200 0 0 {name=MTAIL
W=0.84
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 490 170 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 370 200 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 490 200 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 490 230 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MINP
W=2
L=1
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=DIODE}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 360 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 360 30 0 1 {name=l8 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=MINN
W=2
L=1
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=FIRST}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=VCOMP}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l12 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MLOADD
W=4
L=4
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 360 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 240 -200 0 0 {name=l14 lab=DIODE}
C {lab_pin.sym} 360 -200 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 360 -170 0 1 {name=l16 lab=DIODE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -200 0 0 {name=MLOADO
W=4
L=4
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 500 -200 0 0 {name=l18 lab=DIODE}
C {lab_pin.sym} 620 -200 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l20 lab=FIRST}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -200 0 0 {name=MCS
W=1
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 880 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 760 -200 0 0 {name=l22 lab=FIRST}
C {lab_pin.sym} 880 -200 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 880 -170 0 1 {name=l24 lab=CMP_B}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=MCSLOAD
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -30 0 1 {name=l25 lab=CMP_B}
C {lab_pin.sym} 760 0 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 880 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 880 30 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 0 {name=MINVP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1020 -200 0 0 {name=l30 lab=CMP_B}
C {lab_pin.sym} 1140 -200 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1140 -170 0 1 {name=l32 lab=CMP}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MINVN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -30 0 1 {name=l33 lab=CMP}
C {lab_pin.sym} 1020 0 0 0 {name=l34 lab=CMP_B}
C {lab_pin.sym} 1140 0 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1140 30 0 1 {name=l36 lab=VSS}
