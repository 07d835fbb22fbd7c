v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VOUT}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=DRV}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=GATE}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=PBIAS}
T {TAIL AND LOAD TRACKING} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {fixed tail, 0.3 unit, sets light-load crossover} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.45u w=2.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=SENSE}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=GATE}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VIN}
T {pass copy, 1/286, raises gm1 with load} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=4u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=PBIAS}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=SENSE}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VIN}
T {24 units, caps the copy near 6 uA at start-up} 540 50 0 0 0.2 0.2 {}
T {INPUT PAIR} 900 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=NA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=TAIL}
T {large area for offset, own well on TAIL} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 lab=NB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=TAIL}
T {matches M4} 1140 50 0 0 0.2 0.2 {}
T {NMOS LOADS AND PULL-DOWN} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M6 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=NA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=NA}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
T {long L, mirror matching} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M7 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l25 lab=NB}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 320 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l28 lab=VSS}
T {matches M6} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M8 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l29 lab=NC}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 620 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l32 lab=VSS}
T {driver pull-down, 1:1 copy of M7} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M9 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l33 lab=DRV}
C {devices/lab_pin.sym} 880 300 0 0 {name=l34 lab=VCAS}
C {devices/lab_pin.sym} 920 330 0 1 {name=l35 lab=NC}
C {devices/lab_pin.sym} 920 300 0 1 {name=l36 lab=VSS}
T {cascode, wide and short for headroom} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M10 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 lab=NP}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=NA}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
T {1:1 copy of M6 into the PMOS mirror} 1140 350 0 0 0.2 0.2 {}
T {PULL-UP AND CASCODE BIAS} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M11 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 lab=NP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=NP}
C {devices/lab_pin.sym} 20 570 0 1 {name=l43 lab=VIN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=VIN}
T {long L, mirror matching} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=M12 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l45 lab=DRV}
C {devices/lab_pin.sym} 280 600 0 0 {name=l47 lab=NP}
C {devices/lab_pin.sym} 320 570 0 1 {name=l48 lab=VIN}
C {devices/lab_pin.sym} 320 600 0 1 {name=l49 lab=VIN}
T {driver pull-up, 1:1 copy of M11} 240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M13 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l50 lab=VCAS}
C {devices/lab_pin.sym} 580 600 0 0 {name=l51 lab=PBIAS}
C {devices/lab_pin.sym} 620 570 0 1 {name=l52 lab=VIN}
C {devices/lab_pin.sym} 620 600 0 1 {name=l53 lab=VIN}
T {one unit for the cascode bias} 540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M14 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l54 lab=VCAS}
C {devices/lab_pin.sym} 880 600 0 0 {name=l55 lab=VCAS}
C {devices/lab_pin.sym} 920 630 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l57 lab=VSS}
T {weak diode, VCAS near 1 V} 840 650 0 0 0.2 0.2 {}
T {COMPENSATION} 0 780 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CM1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l58 lab=GATE}
C {devices/lab_pin.sym} 0 930 0 0 {name=l59 lab=VOUT}
T {Cm 2.9 pF in four 22 um units, splits gate and output poles} 40 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=CM2 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 0 {name=l60 lab=GATE}
C {devices/lab_pin.sym} 300 930 0 0 {name=l61 lab=VOUT}
T {unit of Cm} 340 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CM3 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 0 {name=l62 lab=GATE}
C {devices/lab_pin.sym} 600 930 0 0 {name=l63 lab=VOUT}
T {unit of Cm} 640 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=CM4 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 0 {name=l64 lab=GATE}
C {devices/lab_pin.sym} 900 930 0 0 {name=l65 lab=VOUT}
T {unit of Cm} 940 900 0 0 0.2 0.2 {}
