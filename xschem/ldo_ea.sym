v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VIN dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=INP dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=INN dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=VOUT dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=DRV dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=GATE dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=PBIAS dir=inout}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
T {VIN} -75 -66 0 0 0.2 0.2 {}
T {VSS} -75 -26 0 0 0.2 0.2 {}
T {INP} -75 14 0 0 0.2 0.2 {}
T {INN} -75 54 0 0 0.2 0.2 {}
T {VOUT} 75 -66 0 1 0.2 0.2 {}
T {DRV} 75 -26 0 1 0.2 0.2 {}
T {GATE} 75 14 0 1 0.2 0.2 {}
T {PBIAS} 75 54 0 1 0.2 0.2 {}
T {@symname} -40 -85 0 0 0.25 0.25 {}
T {@name} 85 -105 0 0 0.2 0.2 {}
