v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column bias and sinks} 40 -480 0 0 0.4 0.4 {}
N 200 -270 200 -250 {lab=VDD}
N 140 -220 180 -220 {lab=VSS}
N 200 -190 200 -170 {lab=R1}
N 440 -270 440 -250 {lab=R1}
N 380 -220 420 -220 {lab=VSS}
N 440 -190 440 -170 {lab=R2}
N 680 -270 680 -250 {lab=R2}
N 620 -220 660 -220 {lab=VSS}
N 680 -190 680 -170 {lab=R3}
N 920 -270 920 -250 {lab=R3}
N 860 -220 900 -220 {lab=VSS}
N 920 -190 920 -170 {lab=R4}
N 1160 -270 1160 -250 {lab=R4}
N 1100 -220 1140 -220 {lab=VSS}
N 1160 -190 1160 -170 {lab=R5}
N 1400 -270 1400 -250 {lab=R5}
N 1340 -220 1380 -220 {lab=VSS}
N 1400 -190 1400 -170 {lab=R6}
N 1640 -270 1640 -250 {lab=R6}
N 1580 -220 1620 -220 {lab=VSS}
N 1640 -190 1640 -170 {lab=R7}
N 1880 -270 1880 -250 {lab=R7}
N 1820 -220 1860 -220 {lab=VSS}
N 1880 -190 1880 -170 {lab=VBN}
N 220 70 260 70 {lab=VBN}
N 140 100 180 100 {lab=VBN}
N 220 100 260 100 {lab=VSS}
N 220 130 260 130 {lab=VSS}
N 460 70 500 70 {lab=SINK0}
N 380 100 420 100 {lab=VBN}
N 460 100 500 100 {lab=VSS}
N 460 130 500 130 {lab=VSS}
N 700 70 740 70 {lab=SINK1}
N 620 100 660 100 {lab=VBN}
N 700 100 740 100 {lab=VSS}
N 700 130 740 130 {lab=VSS}
N 940 70 980 70 {lab=SINK2}
N 860 100 900 100 {lab=VBN}
N 940 100 980 100 {lab=VSS}
N 940 130 980 130 {lab=VSS}
N 1180 70 1220 70 {lab=SINK3}
N 1100 100 1140 100 {lab=VBN}
N 1180 100 1220 100 {lab=VSS}
N 1180 130 1220 130 {lab=VSS}
C {iopin.sym} 60 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 280 0 0 {name=p2 lab=VSS}
C {opin.sym} 1400 -20 0 0 {name=p3 lab=VBN}
C {iopin.sym} 40 -40 0 1 {name=p4 lab=SINK0}
C {iopin.sym} 40 0 0 1 {name=p5 lab=SINK1}
C {iopin.sym} 40 40 0 1 {name=p6 lab=SINK2}
C {iopin.sym} 40 80 0 1 {name=p7 lab=SINK3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -220 2 1 {name=R1
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 200 -270 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} 140 -220 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 200 -170 3 0 {name=l3 lab=R1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 440 -220 2 1 {name=R2
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 440 -270 1 0 {name=l4 lab=R1}
C {lab_pin.sym} 380 -220 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 440 -170 3 0 {name=l6 lab=R2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 -220 2 1 {name=R3
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 680 -270 1 0 {name=l7 lab=R2}
C {lab_pin.sym} 620 -220 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 680 -170 3 0 {name=l9 lab=R3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 -220 2 1 {name=R4
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 920 -270 1 0 {name=l10 lab=R3}
C {lab_pin.sym} 860 -220 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 920 -170 3 0 {name=l12 lab=R4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1160 -220 2 1 {name=R5
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1160 -270 1 0 {name=l13 lab=R4}
C {lab_pin.sym} 1100 -220 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1160 -170 3 0 {name=l15 lab=R5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 -220 2 1 {name=R6
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1400 -270 1 0 {name=l16 lab=R5}
C {lab_pin.sym} 1340 -220 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1400 -170 3 0 {name=l18 lab=R6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 -220 2 1 {name=R7
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1640 -270 1 0 {name=l19 lab=R6}
C {lab_pin.sym} 1580 -220 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1640 -170 3 0 {name=l21 lab=R7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 -220 2 1 {name=R8
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1880 -270 1 0 {name=l22 lab=R7}
C {lab_pin.sym} 1820 -220 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1880 -170 3 0 {name=l24 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MREF
W=4
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 70 0 1 {name=l25 lab=VBN}
C {lab_pin.sym} 140 100 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 260 100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 260 130 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MSINK0
W=4
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 70 0 1 {name=l29 lab=SINK0}
C {lab_pin.sym} 380 100 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 500 100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 500 130 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=MSINK1
W=4
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 70 0 1 {name=l33 lab=SINK1}
C {lab_pin.sym} 620 100 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 740 100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 740 130 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 100 0 0 {name=MSINK2
W=4
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 70 0 1 {name=l37 lab=SINK2}
C {lab_pin.sym} 860 100 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 980 100 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 980 130 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=MSINK3
W=4
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 1 {name=l41 lab=SINK3}
C {lab_pin.sym} 1100 100 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1220 100 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 130 0 1 {name=l44 lab=VSS}
