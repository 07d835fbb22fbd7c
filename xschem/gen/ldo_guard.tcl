# Types out ldo_guard.sch and ldo_guard.sym from the device table below.
source [file join [file dirname [info script]] table.tcl]

# DEVICES
# name kind pins(d g s b, plus minus, or plus minus body) size reason
set devices {
    {"SLOW COPY OF VOUT"}
    {RS rhigh {VOUT VS VSS} {w=0.5e-6 l=50e-6 b=14} "15 segments of 50 um, 2.5 MOhm: holds the level before an edge"}
    {CS1 cmim {VS VSS} {w=25.8e-6 l=25.8e-6} "3 pF in three units, 4 to 12 us with RS over the corners"}
    {CS2 cmim {VS VSS} {w=25.8e-6 l=25.8e-6} "slow copy unit"}
    {CS3 cmim {VS VSS} {w=25.8e-6 l=25.8e-6} "slow copy unit"}
    {"OPPOSITE-PATH BLOCK: QS LOW BELOW THE SLOW COPY, QK LOW ABOVE IT"}
    {MSA nmos {DS VOUT TS VSS} {w=4u l=2u ng=2} "twice MSB: QS falls once VOUT is n UT ln 2, about 25 mV, below VS"}
    {MSB nmos {QS VS TS VSS} {w=2u l=2u ng=1} "reference side, 4 um2 against offset"}
    {MSC pmos {DS DS VIN VIN} {w=2u l=1u ng=1} "mirror diode"}
    {MSE pmos {QS DS VIN VIN} {w=2u l=1u ng=1} "mirror output, pulls QS to VIN at rest"}
    {MST nmos {TS NBIAS VSS VSS} {w=1u l=4u ng=1} "one unit of tail, QS moves in tens of ns"}
    {MKA nmos {QK VOUT TK VSS} {w=2u l=2u ng=1} "output side: QK falls once VOUT is about 25 mV above VS"}
    {MKC nmos {DK VS TK VSS} {w=4u l=2u ng=2} "twice MKA, keeps QK high at rest"}
    {MKE pmos {DK DK VIN VIN} {w=2u l=1u ng=1} "mirror diode"}
    {MKF pmos {QK DK VIN VIN} {w=2u l=1u ng=1} "mirror output"}
    {MKT nmos {TK NBIAS VSS VSS} {w=1u l=4u ng=1} "one unit of tail"}
    {XWS cpara {QS VSS} {C=5f} "QS route inside the cell"}
    {XWK cpara {QK VSS} {C=5f} "QK route inside the cell"}
}

write_cell ldo_guard {VIN VSS VOUT NBIAS QS QK} $devices
