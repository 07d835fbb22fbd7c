v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -70 130 -70 {}
L 4 -130 70 130 70 {}
L 4 -130 -70 -130 70 {}
L 4 130 -70 130 70 {}
L 7 -150 -50 -130 -50 {}
L 7 -150 -10 -130 -10 {}
L 7 -150 30 -130 30 {}
L 7 130 -50 150 -50 {}
L 7 130 -10 150 -10 {}
L 7 130 30 150 30 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=VIN dir=inout}
B 5 -152.5 -12.5 -147.5 -7.5 {name=VSS dir=inout}
B 5 -152.5 27.5 -147.5 32.5 {name=VOUT dir=inout}
B 5 147.5 -52.5 152.5 -47.5 {name=DRV dir=inout}
B 5 147.5 -12.5 152.5 -7.5 {name=PBIAS dir=inout}
B 5 147.5 27.5 152.5 32.5 {name=NBIAS dir=inout}
T {VIN} -125 -56 0 0 0.2 0.2 {}
T {VSS} -125 -16 0 0 0.2 0.2 {}
T {VOUT} -125 24 0 0 0.2 0.2 {}
T {DRV} 125 -56 0 1 0.2 0.2 {}
T {PBIAS} 125 -16 0 1 0.2 0.2 {}
T {NBIAS} 125 24 0 1 0.2 0.2 {}
T {@symname} -50 46 0 0 0.25 0.25 {}
T {@name} 135 -90 0 0 0.2 0.2 {}
