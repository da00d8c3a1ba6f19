v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column bias and sinks} 40 -880 0 0 0.4 0.4 {}
T {The comparator bias VBN and the sink bias VBS each come from a resistor string into a diode-connected nfet, through a low-pass of ten resistor segments and a MiM capacitor.} 40 -820 0 0 0.25 0.25 {}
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
N 1880 -190 1880 -170 {lab=VREF}
N 200 -570 200 -550 {lab=VDD}
N 140 -520 180 -520 {lab=VSS}
N 200 -490 200 -470 {lab=RS1}
N 440 -570 440 -550 {lab=RS1}
N 380 -520 420 -520 {lab=VSS}
N 440 -490 440 -470 {lab=RS2}
N 680 -570 680 -550 {lab=RS2}
N 620 -520 660 -520 {lab=VSS}
N 680 -490 680 -470 {lab=RS3}
N 920 -570 920 -550 {lab=RS3}
N 860 -520 900 -520 {lab=VSS}
N 920 -490 920 -470 {lab=RS4}
N 1160 -570 1160 -550 {lab=RS4}
N 1100 -520 1140 -520 {lab=VSS}
N 1160 -490 1160 -470 {lab=RS5}
N 1400 -570 1400 -550 {lab=RS5}
N 1340 -520 1380 -520 {lab=VSS}
N 1400 -490 1400 -470 {lab=RS6}
N 1640 -570 1640 -550 {lab=RS6}
N 1580 -520 1620 -520 {lab=VSS}
N 1640 -490 1640 -470 {lab=RS7}
N 1880 -570 1880 -550 {lab=RS7}
N 1820 -520 1860 -520 {lab=VSS}
N 1880 -490 1880 -470 {lab=SREF}
N 220 70 260 70 {lab=VREF}
N 140 100 180 100 {lab=VREF}
N 220 100 260 100 {lab=VSS}
N 220 130 260 130 {lab=VSS}
N 460 70 500 70 {lab=SREF}
N 380 100 420 100 {lab=SREF}
N 460 100 500 100 {lab=VSS}
N 460 130 500 130 {lab=VSS}
N 700 70 740 70 {lab=SINK0}
N 620 100 660 100 {lab=VBS}
N 700 100 740 100 {lab=VSS}
N 700 130 740 130 {lab=VSS}
N 940 70 980 70 {lab=SINK1}
N 860 100 900 100 {lab=VBS}
N 940 100 980 100 {lab=VSS}
N 940 130 980 130 {lab=VSS}
N 1180 70 1220 70 {lab=SINK2}
N 1100 100 1140 100 {lab=VBS}
N 1180 100 1220 100 {lab=VSS}
N 1180 130 1220 130 {lab=VSS}
N 1420 70 1460 70 {lab=SINK3}
N 1340 100 1380 100 {lab=VBS}
N 1420 100 1460 100 {lab=VSS}
N 1420 130 1460 130 {lab=VSS}
N 200 350 200 370 {lab=VREF}
N 140 400 180 400 {lab=VSS}
N 200 430 200 450 {lab=RF1}
N 440 350 440 370 {lab=RF1}
N 380 400 420 400 {lab=VSS}
N 440 430 440 450 {lab=RF2}
N 680 350 680 370 {lab=RF2}
N 620 400 660 400 {lab=VSS}
N 680 430 680 450 {lab=RF3}
N 920 350 920 370 {lab=RF3}
N 860 400 900 400 {lab=VSS}
N 920 430 920 450 {lab=RF4}
N 1160 350 1160 370 {lab=RF4}
N 1100 400 1140 400 {lab=VSS}
N 1160 430 1160 450 {lab=RF5}
N 1400 350 1400 370 {lab=RF5}
N 1340 400 1380 400 {lab=VSS}
N 1400 430 1400 450 {lab=RF6}
N 1640 350 1640 370 {lab=RF6}
N 1580 400 1620 400 {lab=VSS}
N 1640 430 1640 450 {lab=RF7}
N 1880 350 1880 370 {lab=RF7}
N 1820 400 1860 400 {lab=VSS}
N 1880 430 1880 450 {lab=RF8}
N 2120 350 2120 370 {lab=RF8}
N 2060 400 2100 400 {lab=VSS}
N 2120 430 2120 450 {lab=RF9}
N 2360 350 2360 370 {lab=RF9}
N 2300 400 2340 400 {lab=VSS}
N 2360 430 2360 450 {lab=VBN}
N 200 650 200 670 {lab=SREF}
N 140 700 180 700 {lab=VSS}
N 200 730 200 750 {lab=RG1}
N 440 650 440 670 {lab=RG1}
N 380 700 420 700 {lab=VSS}
N 440 730 440 750 {lab=RG2}
N 680 650 680 670 {lab=RG2}
N 620 700 660 700 {lab=VSS}
N 680 730 680 750 {lab=RG3}
N 920 650 920 670 {lab=RG3}
N 860 700 900 700 {lab=VSS}
N 920 730 920 750 {lab=RG4}
N 1160 650 1160 670 {lab=RG4}
N 1100 700 1140 700 {lab=VSS}
N 1160 730 1160 750 {lab=RG5}
N 1400 650 1400 670 {lab=RG5}
N 1340 700 1380 700 {lab=VSS}
N 1400 730 1400 750 {lab=RG6}
N 1640 650 1640 670 {lab=RG6}
N 1580 700 1620 700 {lab=VSS}
N 1640 730 1640 750 {lab=RG7}
N 1880 650 1880 670 {lab=RG7}
N 1820 700 1860 700 {lab=VSS}
N 1880 730 1880 750 {lab=RG8}
N 2120 650 2120 670 {lab=RG8}
N 2060 700 2100 700 {lab=VSS}
N 2120 730 2120 750 {lab=RG9}
N 2360 650 2360 670 {lab=RG9}
N 2300 700 2340 700 {lab=VSS}
N 2360 730 2360 750 {lab=VBS}
N 2700 370 2740 370 {lab=VBN}
N 2700 430 2740 430 {lab=VSS}
N 2700 670 2740 670 {lab=VBS}
N 2700 730 2740 730 {lab=VSS}
C {iopin.sym} 60 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 900 0 0 {name=p2 lab=VSS}
C {opin.sym} 2900 400 0 0 {name=p3 lab=VBN}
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
C {lab_pin.sym} 1880 -170 3 0 {name=l24 lab=VREF}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -520 2 1 {name=RS1
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 200 -570 1 0 {name=l25 lab=VDD}
C {lab_pin.sym} 140 -520 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 200 -470 3 0 {name=l27 lab=RS1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 440 -520 2 1 {name=RS2
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 440 -570 1 0 {name=l28 lab=RS1}
C {lab_pin.sym} 380 -520 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 440 -470 3 0 {name=l30 lab=RS2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 -520 2 1 {name=RS3
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 680 -570 1 0 {name=l31 lab=RS2}
C {lab_pin.sym} 620 -520 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 680 -470 3 0 {name=l33 lab=RS3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 -520 2 1 {name=RS4
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 920 -570 1 0 {name=l34 lab=RS3}
C {lab_pin.sym} 860 -520 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 920 -470 3 0 {name=l36 lab=RS4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1160 -520 2 1 {name=RS5
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1160 -570 1 0 {name=l37 lab=RS4}
C {lab_pin.sym} 1100 -520 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1160 -470 3 0 {name=l39 lab=RS5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 -520 2 1 {name=RS6
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1400 -570 1 0 {name=l40 lab=RS5}
C {lab_pin.sym} 1340 -520 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1400 -470 3 0 {name=l42 lab=RS6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 -520 2 1 {name=RS7
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1640 -570 1 0 {name=l43 lab=RS6}
C {lab_pin.sym} 1580 -520 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1640 -470 3 0 {name=l45 lab=RS7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 -520 2 1 {name=RS8
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1880 -570 1 0 {name=l46 lab=RS7}
C {lab_pin.sym} 1820 -520 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1880 -470 3 0 {name=l48 lab=SREF}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MREF
W=4
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 70 0 1 {name=l49 lab=VREF}
C {lab_pin.sym} 140 100 0 0 {name=l50 lab=VREF}
C {lab_pin.sym} 260 100 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 260 130 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MSREF
W=1
L=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 70 0 1 {name=l53 lab=SREF}
C {lab_pin.sym} 380 100 0 0 {name=l54 lab=SREF}
C {lab_pin.sym} 500 100 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 500 130 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=MSINK0
W=1
L=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 70 0 1 {name=l57 lab=SINK0}
C {lab_pin.sym} 620 100 0 0 {name=l58 lab=VBS}
C {lab_pin.sym} 740 100 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 740 130 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 100 0 0 {name=MSINK1
W=1
L=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 70 0 1 {name=l61 lab=SINK1}
C {lab_pin.sym} 860 100 0 0 {name=l62 lab=VBS}
C {lab_pin.sym} 980 100 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 980 130 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=MSINK2
W=1
L=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 1 {name=l65 lab=SINK2}
C {lab_pin.sym} 1100 100 0 0 {name=l66 lab=VBS}
C {lab_pin.sym} 1220 100 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 130 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MSINK3
W=1
L=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 70 0 1 {name=l69 lab=SINK3}
C {lab_pin.sym} 1340 100 0 0 {name=l70 lab=VBS}
C {lab_pin.sym} 1460 100 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1460 130 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 400 2 1 {name=RF1
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 200 350 1 0 {name=l73 lab=VREF}
C {lab_pin.sym} 140 400 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 200 450 3 0 {name=l75 lab=RF1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 440 400 2 1 {name=RF2
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 440 350 1 0 {name=l76 lab=RF1}
C {lab_pin.sym} 380 400 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 440 450 3 0 {name=l78 lab=RF2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 400 2 1 {name=RF3
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 680 350 1 0 {name=l79 lab=RF2}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 680 450 3 0 {name=l81 lab=RF3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 400 2 1 {name=RF4
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 920 350 1 0 {name=l82 lab=RF3}
C {lab_pin.sym} 860 400 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 920 450 3 0 {name=l84 lab=RF4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1160 400 2 1 {name=RF5
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1160 350 1 0 {name=l85 lab=RF4}
C {lab_pin.sym} 1100 400 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1160 450 3 0 {name=l87 lab=RF5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 400 2 1 {name=RF6
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1400 350 1 0 {name=l88 lab=RF5}
C {lab_pin.sym} 1340 400 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1400 450 3 0 {name=l90 lab=RF6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 400 2 1 {name=RF7
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1640 350 1 0 {name=l91 lab=RF6}
C {lab_pin.sym} 1580 400 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1640 450 3 0 {name=l93 lab=RF7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 400 2 1 {name=RF8
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1880 350 1 0 {name=l94 lab=RF7}
C {lab_pin.sym} 1820 400 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1880 450 3 0 {name=l96 lab=RF8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2120 400 2 1 {name=RF9
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 2120 350 1 0 {name=l97 lab=RF8}
C {lab_pin.sym} 2060 400 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 2120 450 3 0 {name=l99 lab=RF9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2360 400 2 1 {name=RF10
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 2360 350 1 0 {name=l100 lab=RF9}
C {lab_pin.sym} 2300 400 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 2360 450 3 0 {name=l102 lab=VBN}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 700 2 1 {name=RG1
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 200 650 1 0 {name=l103 lab=SREF}
C {lab_pin.sym} 140 700 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 200 750 3 0 {name=l105 lab=RG1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 440 700 2 1 {name=RG2
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 440 650 1 0 {name=l106 lab=RG1}
C {lab_pin.sym} 380 700 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 440 750 3 0 {name=l108 lab=RG2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 700 2 1 {name=RG3
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 680 650 1 0 {name=l109 lab=RG2}
C {lab_pin.sym} 620 700 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 680 750 3 0 {name=l111 lab=RG3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 700 2 1 {name=RG4
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 920 650 1 0 {name=l112 lab=RG3}
C {lab_pin.sym} 860 700 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 920 750 3 0 {name=l114 lab=RG4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1160 700 2 1 {name=RG5
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1160 650 1 0 {name=l115 lab=RG4}
C {lab_pin.sym} 1100 700 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1160 750 3 0 {name=l117 lab=RG5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 700 2 1 {name=RG6
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1400 650 1 0 {name=l118 lab=RG5}
C {lab_pin.sym} 1340 700 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1400 750 3 0 {name=l120 lab=RG6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 700 2 1 {name=RG7
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1640 650 1 0 {name=l121 lab=RG6}
C {lab_pin.sym} 1580 700 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1640 750 3 0 {name=l123 lab=RG7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 700 2 1 {name=RG8
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 1880 650 1 0 {name=l124 lab=RG7}
C {lab_pin.sym} 1820 700 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1880 750 3 0 {name=l126 lab=RG8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2120 700 2 1 {name=RG9
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 2120 650 1 0 {name=l127 lab=RG8}
C {lab_pin.sym} 2060 700 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 2120 750 3 0 {name=l129 lab=RG9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2360 700 2 1 {name=RG10
L=17.5
mult=1
model=res_xhigh_po_0p35
spiceprefix=X
}
C {lab_pin.sym} 2360 650 1 0 {name=l130 lab=RG9}
C {lab_pin.sym} 2300 700 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2360 750 3 0 {name=l132 lab=VBS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 400 0 0 {name=CF
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2740 370 0 1 {name=l133 lab=VBN}
C {lab_pin.sym} 2740 430 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 700 0 0 {name=CG
model=cap_mim_m3_1
W=50
L=50
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2740 670 0 1 {name=l135 lab=VBS}
C {lab_pin.sym} 2740 730 0 1 {name=l136 lab=VSS}
