* Mekvo LDO with the gate net split for loop-gain probing
.subckt ldo_open VIN VSS VREF VOUT DRV GATE
xbias VIN VSS PBIAS NBIAS ldo_bias
xcore VIN VSS VREF FB VOUT DRV GATE PBIAS NBIAS BST BST ldo_core
xpass VIN GATE VOUT ldo_pass
xdiv VOUT FB VSS ldo_divider

* WIRE LOADS OUTSIDE THE CORE
xwgate GATE VSS cparasitic C=100f   ; gate bus across the pass array
xwfb FB VSS cparasitic C=20f        ; divider tap to the pair
xwbias PBIAS VSS cparasitic C=30f   ; bias line to the core
xwroute GATE VSS cparasitic C=50f   ; gate route from the core to the pass array
.ends ldo_open
