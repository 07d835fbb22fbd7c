# Types out ldo_boost.sch and ldo_boost.sym from the device table below.
source [file join [file dirname [info script]] table.tcl]

# DEVICES
# name kind pins(d g s b, plus minus, or plus minus body) size reason
set devices {
    {"COUPLING CAPACITOR"}
    {CB1 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "6.1 pF from VOUT to X in eight units, a 2 x 4 array"}
    {CB2 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {CB3 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {CB4 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {CB5 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {CB6 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {CB7 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {CB8 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {"CLASS-AB DETECTOR"}
    {MCN nmos {DP G X VSS} {w=8u l=0.5u ng=2} "twice MNG, so MCN idles near 1.4 times MSN"}
    {MCP pmos {DN GP X X} {w=16u l=0.5u ng=2} "S = 32 keeps it in weak inversion up to about 1 uA"}
    {MB1 pmos {VGN PBIAS VIN VIN} {w=1u l=8u ng=1} "long, the detector idles near half a bias unit"}
    {MNY nmos {VGN VGN Y VSS} {w=4u l=0.5u ng=1} "wide, keeps VGN and MB1 clear of VIN at ss"}
    {MPY pmos {GP GP Y Y} {w=8u l=0.5u ng=1} "replica of MCP at half width"}
    {MSN nmos {SP VGN X VSS} {w=4u l=0.5u ng=1} "matches MNY"}
    {MSD pmos {SP SP VIN VIN} {w=2u l=0.5u ng=1} "diode on SP"}
    {MSM pmos {G SP VIN VIN} {w=2u l=0.5u ng=1} "gain 1 copy of MSD into G"}
    {MNG nmos {G G YG VSS} {w=4u l=0.5u ng=1} "replica of MCN at half width, keeps G under VIN at ss"}
    {MPG pmos {GP GP YG YG} {w=8u l=0.5u ng=1} "replica of MCP at half width, sets the class-AB idle"}
    {"GATE LEVEL OF THE PMOS HALF"}
    {RGP1 rhigh {GP GP1 VSS} {w=0.5e-6 l=58e-6 b=0} "four segments near 170 kOhm each, 0.12 V at typical"}
    {RGP2 rhigh {GP1 GP2 VSS} {w=0.5e-6 l=58e-6 b=0} "segment of the GP string"}
    {RGP3 rhigh {GP2 GP3 VSS} {w=0.5e-6 l=58e-6 b=0} "segment of the GP string"}
    {RGP4 rhigh {GP3 VSS VSS} {w=0.5e-6 l=58e-6 b=0} "segment of the GP string"}
    {CGP cmim {GP VSS} {w=26e-6 l=26e-6} "1 pF: a pole at GP under the detector loop X, MSN, G, MCN, which rang at 0.54 MHz at rest with 0.25 pF; also holds GP against MCP's gate-to-well coupling"}
    {"FALLING HALF"}
    {MDP pmos {DP DP VIN VIN} {w=6u l=0.5u ng=2} "diode on DP for MCN's current, two 3u fingers"}
    {MPM pmos {T1 DP VIN VIN} {w=24u l=0.5u ng=8} "gain 4, so BNF slews fast once past its threshold"}
    {MS1F pmos {BNF INN T1 T1} {w=4u l=0.5u ng=2} "steering pair with MS1R, passes T1 to BNF as INN falls below INP"}
    {MS1R pmos {RLF INP T1 T1} {w=4u l=0.5u ng=2} "matches MS1F, passes T1 to RLF as INN rises above INP"}
    {MTHF nmos {BNF NBIAS VSS VSS} {w=4u l=4u ng=4} "four bias units, the rest margin over the passed less the dumped current: three let 3 of 90 samples ring at 1 mA; cross copies of the other half gave no DC solution at slow"}
    {MBNF nmos {BNF BNF VSS VSS} {w=2u l=0.5u ng=1} "diode on BNF"}
    {MKAF nmos {VIN VK BNF VSS} {w=0.6u l=0.5u ng=1} "narrow, so BNF rests low enough for BST under 1 nA"}
    {MRFO nmos {BNF RLF VSS VSS} {w=2u l=0.5u ng=1} "gain 1 copy of MRLF: the dumped current is taken off BNF, so the return and the rest cancel"}
    {MBOF nmos {BST BNF VSS VSS} {w=4u l=0.5u ng=2} "gain 2 copy of MBNF, sinks from BST"}
    {"RISING HALF"}
    {MDN nmos {DN DN VSS VSS} {w=4u l=0.5u ng=1} "small, so DN stays fast at rest"}
    {MNM nmos {RP DN VSS VSS} {w=4u l=0.5u ng=1} "matches MDN"}
    {MRPD pmos {RP RP VIN VIN} {w=6u l=0.5u ng=2} "diode on RP, two 3u fingers"}
    {MRPC pmos {T2 RP VIN VIN} {w=24u l=0.5u ng=8} "gain 4, so BNR slews fast once past its threshold"}
    {MS2R pmos {BNR INP T2 T2} {w=4u l=0.5u ng=2} "steering pair with MS2F, passes T2 to BNR as INN rises above INP"}
    {MS2F pmos {RLR INN T2 T2} {w=4u l=0.5u ng=2} "matches MS2R, passes T2 to RLR as INN falls below INP"}
    {MTHR nmos {BNR NBIAS VSS VSS} {w=4u l=4u ng=4} "four bias units, as MTHF"}
    {MBNR nmos {BNR BNR VSS VSS} {w=2u l=0.5u ng=1} "diode on BNR"}
    {MKAR nmos {VIN VK BNR VSS} {w=1u l=0.5u ng=1} "narrow, so BNR rests low enough for BST under 1 nA"}
    {MRRO nmos {BNR RLR VSS VSS} {w=2u l=0.5u ng=1} "gain 1 copy of MRLR, as MRFO"}
    {MBOR nmos {BST BNR VSS VSS} {w=4u l=0.5u ng=2} "gain 2 copy of MBNR, sinks from BST"}
    {"RETURN REJECTION"}
    {MRLF nmos {RLF RLF VSS VSS} {w=2u l=0.5u ng=1} "diode for the falling half's dumped current"}
    {MRLR nmos {RLR RLR VSS VSS} {w=2u l=0.5u ng=1} "diode for the rising half's dumped current"}
    {"KEEP-ALIVE BIAS"}
    {MKI pmos {VK PBIAS VIN VIN} {w=0.3u l=30u ng=1} "long and narrow, a small current from PBIAS into VK"}
    {MKR1 nmos {VK VK VKM VSS} {w=14u l=0.5u ng=1} "wide, sets VK low for the rest level of BNF and BNR"}
    {MKR2 nmos {VKM VKM VSS VSS} {w=14u l=0.5u ng=1} "wide, with MKR1"}
}

write_cell ldo_boost {VIN VSS VOUT BST PBIAS NBIAS INP INN} $devices
