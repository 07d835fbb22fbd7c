v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 7 -60 -20 -40 -20 {}
L 7 -60 20 -40 20 {}
L 7 40 0 60 0 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VIN dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=GATE dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=VOUT dir=inout}
T {VIN} -35 -26 0 0 0.2 0.2 {}
T {GATE} -35 14 0 0 0.2 0.2 {}
T {VOUT} 35 -6 0 1 0.2 0.2 {}
T {@symname} -30 -60 0 0 0.25 0.25 {}
T {@name} -30 44 0 0 0.2 0.2 {}
