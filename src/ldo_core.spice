* Mekvo core: the error amplifier and the boost, drawn together as one cell
.subckt ldo_core VIN VSS INP INN VOUT DRV GATE PBIAS NBIAS QS QK
xea VIN VSS INP INN VOUT DRV GATE PBIAS ldo_ea
xboost VIN VSS VOUT DRV PBIAS NBIAS QS QK ldo_boost
.ends ldo_core
