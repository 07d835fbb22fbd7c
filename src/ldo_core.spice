* Mekvo core: the error amplifier and the boost, drawn together as one cell
.subckt ldo_core VIN VSS INP INN VOUT DRV GATE PBIAS NBIAS BST BOOST
xea VIN VSS INP INN VOUT DRV GATE PBIAS BST ldo_ea
xboost VIN VSS VOUT BOOST PBIAS NBIAS INP INN ldo_boost
.ends ldo_core
