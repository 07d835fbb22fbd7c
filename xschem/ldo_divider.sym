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
L 4 0 -60 0 -40 {}
L 4 40 0 60 0 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VOUT dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=FB dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VOUT} -12 -36 0 0 0.2 0.2 {}
T {FB} 35 -6 0 1 0.2 0.2 {}
T {VSS} -10 22 0 0 0.2 0.2 {}
T {@symname} -35 -80 0 0 0.25 0.25 {}
T {@name} 45 30 0 0 0.2 0.2 {}
