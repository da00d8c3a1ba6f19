v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VRST dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RST dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RST_B dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=SEL dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VCOMP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VTS dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUT2 dir=out}
T {VDD} -10 -77 0 0 0.15 0.15 {}
T {VSS} -10 65 0 0 0.15 0.15 {}
T {VRST} -75 -66 0 0 0.15 0.15 {}
T {RST} -75 -46 0 0 0.15 0.15 {}
T {RST_B} -75 -26 0 0 0.15 0.15 {}
T {SEL} -75 -6 0 0 0.15 0.15 {}
T {VCOMP} -75 14 0 0 0.15 0.15 {}
T {VTS} -75 34 0 0 0.15 0.15 {}
T {VBN} -75 54 0 0 0.15 0.15 {}
T {OUT1} 75 -26 0 1 0.15 0.15 {}
T {OUT2} 75 14 0 1 0.15 0.15 {}
T {@symname} -80 -100 0 0 0.2 0.2 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
