v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -200 -20 0 0 {name=p3 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=630u ng=63 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p4 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=p5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=p6 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 30 0 1 {name=p7 sig_type=std_logic lab=VOUT}
T {6.5 mA at VSD 0.40 V, VSG 1.27 V, ss -40 C} 60 -20 0 0 0.2 0.2 {}
T {odd ng of 10 um fingers, L 0.45 um to match a sense copy} 60 0 0 0 0.2 0.2 {}
