# Types out ldo_ea.sch and ldo_ea.sym from the device table below.
source [file join [file dirname [info script]] table.tcl]

# DEVICES
# name kind pins(d g s b, or plus minus) size reason
set devices {
    {"TAIL AND LOAD TRACKING"}
    {M1 pmos {TAIL PBIAS VIN VIN} {w=1u l=13u ng=1} "fixed tail, 0.3 unit, sets light-load crossover"}
    {M2 pmos {SENSE GATE VIN VIN} {w=2.2u l=0.45u ng=1} "pass copy, 1/286, raises gm1 with load"}
    {M3 pmos {TAIL PBIAS SENSE VIN} {w=24u l=4u ng=1} "24 units, caps the copy near 6 uA at start-up"}
    {"INPUT PAIR"}
    {M4 pmos {NA INP TAIL TAIL} {w=20u l=2u ng=2} "large area for offset, own well on TAIL"}
    {M5 pmos {NB INN TAIL TAIL} {w=20u l=2u ng=2} "matches M4"}
    {"NMOS LOADS AND PULL-DOWN"}
    {M6 nmos {NA NA VSS VSS} {w=6u l=6u ng=1} "long L, mirror matching"}
    {M7 nmos {NB NB VSS VSS} {w=6u l=6u ng=1} "matches M6"}
    {M8 nmos {NC NB VSS VSS} {w=6u l=6u ng=1} "driver pull-down, 1:1 copy of M7"}
    {M9 nmos {DRV VCAS NC VSS} {w=8u l=1u ng=1} "cascode, wide and short for headroom"}
    {M10 nmos {NP NA VSS VSS} {w=6u l=6u ng=1} "1:1 copy of M6 into the PMOS mirror"}
    {"PULL-UP AND CASCODE BIAS"}
    {M11 pmos {NP NP VIN VIN} {w=10u l=5u ng=1} "long L, mirror matching"}
    {M12 pmos {DRV NP VIN VIN} {w=10u l=5u ng=1} "driver pull-up, 1:1 copy of M11"}
    {M13 pmos {VCAS PBIAS VIN VIN} {w=1u l=4u ng=1} "one unit for the cascode bias"}
    {M14 nmos {VCAS VCAS VSS VSS} {w=1u l=20u ng=1} "weak diode, VCAS near 1 V"}
    {"COMPENSATION"}
    {CM1 cmim {GATE VOUT} {w=22e-6 l=22e-6} "Cm 2.9 pF in four 22 um units, splits gate and output poles"}
    {CM2 cmim {GATE VOUT} {w=22e-6 l=22e-6} "unit of Cm"}
    {CM3 cmim {GATE VOUT} {w=22e-6 l=22e-6} "unit of Cm"}
    {CM4 cmim {GATE VOUT} {w=22e-6 l=22e-6} "unit of Cm"}
    {"BOOST TAIL FROM BST"}
    {MBD pmos {BST BST VIN VIN} {w=4u l=0.5u ng=2} "diode for the boost's sink current on BST, two 2u fingers"}
    {MBT pmos {TB BST VIN VIN} {w=12u l=0.5u ng=6} "tail of the boost pair, gain 3 copy of MBD"}
    {"BOOST PAIR"}
    {MQA pmos {QA INP TB TB} {w=16u l=1u ng=4} "boost pair, INP side, own well on TB"}
    {MQB pmos {QB INN TB TB} {w=16u l=1u ng=4} "matches MQA"}
    {"GAIN 4 PULL-DOWN"}
    {MQBD nmos {QB QB VSS VSS} {w=1u l=0.5u ng=1} "diode on QB"}
    {MQBO nmos {DRV QB VSS VSS} {w=4u l=0.5u ng=4} "gain 4 copy of MQBD, pulls DRV down"}
    {"GAIN 4 PULL-UP"}
    {MQAD nmos {QA QA VSS VSS} {w=1u l=0.5u ng=1} "diode on QA"}
    {MQAO nmos {QP QA VSS VSS} {w=1u l=0.5u ng=1} "gain 1 copy of MQAD into QP"}
    {MQPD pmos {QP QP VIN VIN} {w=2u l=0.5u ng=1} "diode on QP"}
    {MQPO pmos {DRV QP VIN VIN} {w=8u l=0.5u ng=4} "gain 4 copy of MQPD, pulls DRV up"}
}

write_cell ldo_ea {VIN VSS INP INN VOUT DRV GATE PBIAS BST} $devices
