v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VOUT}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=DRV}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=PBIAS}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=NBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MB1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=PBIAS}
C {devices/lab_pin.sym} 120 30 0 1 {name=l2 lab=s1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 0 0 0 {name=MB2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 0 0 0 {name=l5 lab=PBIAS}
C {devices/lab_pin.sym} 760 30 0 1 {name=l6 lab=s2}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l7 lab=s1}
C {devices/lab_pin.sym} 760 0 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=MB3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l9 lab=PBIAS}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l10 lab=s3}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l11 lab=s2}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 0 0 0 {name=MB4 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l13 lab=PBIAS}
C {devices/lab_pin.sym} 2040 30 0 1 {name=l14 lab=VGN}
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l15 lab=s3}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 0 0 0 {name=MNY l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l17 lab=VGN}
C {devices/lab_pin.sym} 2680 -30 0 1 {name=l18 lab=VGN}
C {devices/lab_pin.sym} 2680 30 0 1 {name=l19 lab=Y}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=MPY l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l23 lab=Y}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l24 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MCN l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 200 0 0 {name=l25 lab=G}
C {devices/lab_pin.sym} 120 170 0 1 {name=l26 lab=DP}
C {devices/lab_pin.sym} 120 230 0 1 {name=l27 lab=X}
C {devices/lab_pin.sym} 120 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 200 0 0 {name=MCP l=2u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 200 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 760 230 0 1 {name=l30 lab=DN}
C {devices/lab_pin.sym} 760 170 0 1 {name=l31 lab=X}
C {devices/lab_pin.sym} 760 200 0 1 {name=l32 lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 200 0 0 {name=MDP l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l33 lab=DP}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l34 lab=DP}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l35 lab=VIN}
C {devices/lab_pin.sym} 1400 200 0 1 {name=l36 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 200 0 0 {name=MPM l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l37 lab=DP}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l38 lab=A}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l39 lab=VIN}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l40 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 200 0 0 {name=MNDB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2640 200 0 0 {name=l41 lab=NBIAS}
C {devices/lab_pin.sym} 2680 170 0 1 {name=l42 lab=A}
C {devices/lab_pin.sym} 2680 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2680 200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 200 0 0 {name=MNA l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l45 lab=A}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l46 lab=A}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MON l=0.45u w=2.8u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 400 0 0 {name=l49 lab=A}
C {devices/lab_pin.sym} 120 370 0 1 {name=l50 lab=DRV}
C {devices/lab_pin.sym} 120 430 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 120 400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 400 0 0 {name=MDN l=0.7u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 400 0 0 {name=l53 lab=DN}
C {devices/lab_pin.sym} 760 370 0 1 {name=l54 lab=DN}
C {devices/lab_pin.sym} 760 430 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 760 400 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 400 0 0 {name=MNM l=0.7u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l57 lab=DN}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l58 lab=B}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1400 400 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 400 0 0 {name=MPDB l=4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l61 lab=PBIAS}
C {devices/lab_pin.sym} 2040 430 0 1 {name=l62 lab=B}
C {devices/lab_pin.sym} 2040 370 0 1 {name=l63 lab=VIN}
C {devices/lab_pin.sym} 2040 400 0 1 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 400 0 0 {name=MPB l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2640 400 0 0 {name=l65 lab=B}
C {devices/lab_pin.sym} 2680 430 0 1 {name=l66 lab=B}
C {devices/lab_pin.sym} 2680 370 0 1 {name=l67 lab=VIN}
C {devices/lab_pin.sym} 2680 400 0 1 {name=l68 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 400 0 0 {name=MOP l=0.45u w=6.4u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l69 lab=B}
C {devices/lab_pin.sym} 3320 430 0 1 {name=l70 lab=DRV}
C {devices/lab_pin.sym} 3320 370 0 1 {name=l71 lab=VIN}
C {devices/lab_pin.sym} 3320 400 0 1 {name=l72 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 100 800 0 0 {name=CB model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 770 0 0 {name=l73 lab=VOUT}
C {devices/lab_pin.sym} 100 830 0 0 {name=l74 lab=X}
T {unit, 4 in series give Iu/4 to the gate stack} 40 50 0 0 0.2 0.2 {}
T {unit, series} 680 50 0 0 0.2 0.2 {}
T {unit, series} 1320 50 0 0 0.2 0.2 {}
T {unit, series} 1960 50 0 0 0.2 0.2 {}
T {sets VGN for MSN, which copies it} 2600 50 0 0 0.2 0.2 {}
T {replica of one MCP finger, own well} 3240 50 0 0 0.2 0.2 {}
T {two fingers of MNG, short for low gate charge on G} 40 250 0 0 0.2 0.2 {}
T {two replica fingers, own well keeps X low for headroom} 680 250 0 0 0.2 0.2 {}
T {diode, wide to keep VSG low at 2 uA} 1320 250 0 0 0.2 0.2 {}
T {same as MDP, gain 1} 1960 250 0 0 0.2 0.2 {}
T {unit, dead band Iu, about 2 x I0} 2600 250 0 0 0.2 0.2 {}
T {small diode, low gate charge on A} 3240 250 0 0 0.2 0.2 {}
T {7 fingers of MNA, sink gain 7, more rings at ff -40 C} 40 450 0 0 0.2 0.2 {}
T {diode, L 0.7u for low charge on DN, wide for headroom under MCP} 680 450 0 0 0.2 0.2 {}
T {8 fingers of MDN, gain 2 into B, halves the slew time of B} 1320 450 0 0 0.2 0.2 {}
T {two units, dead band 2 Iu against 2 x I0 from MNM} 1960 450 0 0 0.2 0.2 {}
T {small diode, low gate charge on B} 2600 450 0 0 0.2 0.2 {}
T {16 fingers of MPB, 18 or more ring at ff -40 C} 3240 450 0 0 0.2 0.2 {}
T {4 pF coupling, lower plate on X} 140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=MSN l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 600 0 0 {name=l75 lab=VGN}
C {devices/lab_pin.sym} 120 570 0 1 {name=l76 lab=SP}
C {devices/lab_pin.sym} 120 630 0 1 {name=l77 lab=X}
C {devices/lab_pin.sym} 120 600 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 600 0 0 {name=MSD l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 600 0 0 {name=l79 lab=SP}
C {devices/lab_pin.sym} 760 630 0 1 {name=l80 lab=SP}
C {devices/lab_pin.sym} 760 570 0 1 {name=l81 lab=VIN}
C {devices/lab_pin.sym} 760 600 0 1 {name=l82 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 600 0 0 {name=MSM l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l83 lab=SP}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l84 lab=G}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l85 lab=VIN}
C {devices/lab_pin.sym} 1400 600 0 1 {name=l86 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 600 0 0 {name=MNG l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l87 lab=G}
C {devices/lab_pin.sym} 2040 570 0 1 {name=l88 lab=G}
C {devices/lab_pin.sym} 2040 630 0 1 {name=l89 lab=YG}
C {devices/lab_pin.sym} 2040 600 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 600 0 0 {name=MPG l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2640 600 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2680 630 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 2680 570 0 1 {name=l93 lab=YG}
C {devices/lab_pin.sym} 2680 600 0 1 {name=l94 lab=YG}
T {sense, copy of MNY, its current follows X alone} 40 650 0 0 0.2 0.2 {}
T {small diode, low charge on SP} 680 650 0 0 0.2 0.2 {}
T {same as MSD, gain 1 into G} 1320 650 0 0 0.2 0.2 {}
T {short diode, G moves two diodes per e-fold of sense current} 1960 650 0 0 0.2 0.2 {}
T {second diode of the G stack, own well} 2600 650 0 0 0.2 0.2 {}
