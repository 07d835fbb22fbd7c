v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VIN dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=VSS dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=PBIAS dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=NBIAS dir=inout}
T {VIN} -65 -26 0 0 0.2 0.2 {}
T {VSS} -65 14 0 0 0.2 0.2 {}
T {PBIAS} 65 -26 0 1 0.2 0.2 {}
T {NBIAS} 65 14 0 1 0.2 0.2 {}
T {@symname} -40 -45 0 0 0.25 0.25 {}
T {@name} 75 -65 0 0 0.2 0.2 {}
