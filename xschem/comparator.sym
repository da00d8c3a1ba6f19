v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PD dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCOMP dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=CMP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=CMP_B dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=VBN dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {PD} -75 -26 0 0 0.15 0.15 {}
T {VCOMP} -75 -6 0 0 0.15 0.15 {}
T {VBN} -75 14 0 0 0.15 0.15 {}
T {CMP} 75 -26 0 1 0.15 0.15 {}
T {CMP_B} 75 14 0 1 0.15 0.15 {}
T {VDD} -10 -37 0 0 0.15 0.15 {}
T {VSS} -10 25 0 0 0.15 0.15 {}
T {@symname} -80 -60 0 0 0.2 0.2 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
