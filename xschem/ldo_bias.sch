v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=PBIAS}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=NBIAS}
T {BETA MULTIPLIER} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {unit of the PBIAS mirror, same as the consumers} -60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l5 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {PBIAS diode, unit size} 340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {wide for weak inversion, long for matching} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M2 l=2u w=128u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l13 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l14 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l15 sig_type=std_logic lab=NSRC}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {K = 8 fingers of M1} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R1 w=1e-6 l=38e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l17 sig_type=std_logic lab=NSRC}
C {devices/lab_pin.sym} 400 30 0 1 {name=l18 sig_type=std_logic lab=NR1}
T {4 x 38 um in series, sets Iu} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R2 w=1e-6 l=38e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l19 sig_type=std_logic lab=NR1}
C {devices/lab_pin.sym} 600 30 0 1 {name=l20 sig_type=std_logic lab=NR2}
T {series segment} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R3 w=1e-6 l=38e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l21 sig_type=std_logic lab=NR2}
C {devices/lab_pin.sym} 800 30 0 1 {name=l22 sig_type=std_logic lab=NR3}
T {series segment} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R4 w=1e-6 l=38e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l23 sig_type=std_logic lab=NR3}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {series segment} 940 50 0 0 0.2 0.2 {}
T {NBIAS REFERENCE} 1200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l27 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l28 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l29 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l30 sig_type=std_logic lab=VIN}
T {unit copy of Iu into M6} 1140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l31 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l32 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {NBIAS diode, same as the consumers} 1140 -150 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATE} 1600 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -400 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -430 0 1 {name=l35 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1600 -370 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {PBIAS route to the other blocks} 1540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l37 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {NBIAS route to the other blocks} 1540 -150 0 0 0.2 0.2 {}
T {START-UP} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MS1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l39 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l40 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 20 230 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {narrow, pulls PBIAS down while KICK is high} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MS2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l43 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 380 200 0 0 {name=l44 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 420 230 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {clears KICK once NBIAS is up} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l47 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 800 230 0 1 {name=l48 sig_type=std_logic lab=VIN}
T {150 fF against a few fF on KICK} 740 250 0 0 0.2 0.2 {}
