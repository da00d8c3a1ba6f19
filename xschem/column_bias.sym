v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 0 100 0 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VBN dir=out}
B 5 -102.5 -32.5 -97.5 -27.5 {name=SINK0 dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SINK1 dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=SINK2 dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=SINK3 dir=inout}
T {VDD} -10 -57 0 0 0.15 0.15 {}
T {VSS} -10 45 0 0 0.15 0.15 {}
T {VBN} 75 -6 0 1 0.15 0.15 {}
T {SINK0} -75 -36 0 0 0.15 0.15 {}
T {SINK1} -75 -16 0 0 0.15 0.15 {}
T {SINK2} -75 4 0 0 0.15 0.15 {}
T {SINK3} -75 24 0 0 0.15 0.15 {}
T {@symname} -80 -80 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
