# Types out ldo_boost.sch and ldo_boost.sym from the device table below.
source [file join [file dirname [info script]] table.tcl]

# DEVICES
# name kind pins(d g s b, or plus minus) size reason
set devices {
    {"DETECTOR"}
    {CB1 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "6.1 pF coupling in eight units, a 2 x 4 array; 7 pF collapsed one mismatch sample of 30 at typical with the drawn wiring"}
    {CB2 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {CB3 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {CB4 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {CB5 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {CB6 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {CB7 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {CB8 cmim {VOUT X} {w=22.6e-6 l=22.6e-6} "coupling unit"}
    {MCN nmos {DP G X VSS} {w=4u l=0.5u ng=2} "common gate for a falling VOUT, short for a fast G"}
    {MCP pmos {DN VSS X X} {w=32u l=2u ng=2} "common gate for a rising VOUT, own well keeps X low for headroom"}
    {MB1 pmos {VGN PBIAS VIN VIN} {w=1u l=4u ng=1} "one unit to the VGN stack: the detector idles near 80 nA at typical, 35 nA with four in series, so X starts to sink sooner"}
    {MNY nmos {VGN VGN Y VSS} {w=8u l=2u ng=1} "sets VGN for MSN, which copies it"}
    {MPY pmos {VSS VSS Y Y} {w=16u l=2u ng=1} "replica of one MCP finger, own well"}
    {MSN nmos {SP VGN X VSS} {w=16u l=2u ng=1} "sense, twice MNY: its current follows X, and twice the current keeps SP and G fast"}
    {MSD pmos {SP SP VIN VIN} {w=2u l=0.5u ng=1} "small short diode, low charge on SP"}
    {MSM pmos {G SP VIN VIN} {w=2u l=0.5u ng=1} "same as MSD, gain 1 into G"}
    {MNG nmos {G G YG VSS} {w=4u l=0.5u ng=1} "short diode, G moves two diodes per e-fold of sense current"}
    {MPG pmos {VSS VSS YG YG} {w=8u l=0.5u ng=1} "second diode of the G stack, own well"}
    {"SINK PATH, VOUT FALLING"}
    {MDP pmos {DP DP VIN VIN} {w=12u l=0.5u ng=4} "diode, W/L 24 keeps VSG low at the peak, so MCN keeps its VDS at ss and -40 C"}
    {MPM pmos {A DP VIN VIN} {w=12u l=0.5u ng=4} "same as MDP, gain 1"}
    {MNDB nmos {A NBIAS VSS VSS} {w=3u l=4u ng=3} "three units, dead band above MPM's copy of the detector's idle current"}
    {MNA nmos {A A VSS VSS} {w=1u l=0.5u ng=1} "diode in strong inversion at the peak, short for a fast A"}
    {MON nmos {DRV A VSS VSS} {w=4u l=0.5u ng=4} "4 fingers of MNA, sink gain 4"}
    {"SOURCE PATH, VOUT RISING"}
    {MDN nmos {DN DN VSS VSS} {w=8u l=0.5u ng=4} "diode, short and wide for a low DN, which leaves MCP more VSD when hot"}
    {MNM nmos {B DN VSS VSS} {w=16u l=0.5u ng=8} "8 fingers of MDN, gain 2 into B, halves the slew time of B"}
    {MPDB pmos {B PBIAS VIN VIN} {w=8u l=4u ng=8} "eight units, dead band above MNM's copy of the idle current; seven let one ff, -40 C sample ring at start-up"}
    {MPB pmos {B B VIN VIN} {w=1u l=0.5u ng=1} "diode in strong inversion at the peak, short for a fast B"}
    {MOP pmos {DRV B VIN VIN} {w=6u l=0.5u ng=6} "6 fingers of MPB, source gain 12 with MNM"}
    {"REACH BOUNDS"}
    {MRS pmos {RS1 DRV VIN VIN} {w=80u l=0.45u ng=8} "1/8 replica of the pass device, large so that L moves within the edge"}
    {MRC pmos {L PBIAS RS1 VIN} {w=8u l=4u ng=8} "caps the replica near 8 units at heavy load"}
    {MRI nmos {L NBIAS VSS VSS} {w=4u l=4u ng=4} "4 units, trips near 10 uA of pass current at typical"}
    {MCL pmos {B L VIN VIN} {w=1u l=0.45u ng=1} "shuts MOP once the gate passes the light-load level"}
    {MRK pmos {L2 DRV VIN VIN} {w=0.3u l=0.45u ng=1} "1/2100 replica of the pass device"}
    {MRJ nmos {L2 NBIAS VSS VSS} {w=12u l=1u ng=1} "trips above full load at every corner"}
    {MCL2 nmos {A L2 VSS VSS} {w=1u l=0.45u ng=1} "shuts MON once the gate passes the heavy-load level"}
    {"OPPOSITE-PATH BLOCK, DRIVEN BY LDO_GUARD"}
    {MKBS pmos {KBS PBIAS VIN VIN} {w=24u l=4u ng=6} "24 units, about 3 uA of coupled current more dead band for the source"}
    {MKB pmos {B QS KBS VIN} {w=1u l=0.45u ng=1} "adds MKBS to B while VOUT is below its slow copy (QS low)"}
    {MKDS pmos {KDS PBIAS VIN VIN} {w=12u l=4u ng=3} "12 units, about 3 uA more dead band for the sink"}
    {MKD pmos {DP QK KDS VIN} {w=1u l=0.45u ng=1} "adds MKDS to DP while VOUT is above its slow copy (QK low)"}
}

write_cell ldo_boost {VIN VSS VOUT DRV PBIAS NBIAS QS QK} $devices
