* Mekvo LDO with the gate net split for loop-gain probing
.subckt ldo_open VIN VSS VREF VOUT DRV GATE
xbias VIN VSS PBIAS NBIAS ldo_bias
xea VIN VSS VREF FB VOUT DRV GATE PBIAS ldo_ea
xboost VIN VSS VOUT DRV PBIAS NBIAS ldo_boost
xpass VIN GATE VOUT ldo_pass
xdiv VOUT FB VSS ldo_divider

* WIRE LOADS
xwgate GATE VSS cparasitic C=100f   ; gate bus across the pass array
xwfb FB VSS cparasitic C=20f        ; divider tap to the pair
xwbias PBIAS VSS cparasitic C=30f   ; bias line to the core
xwroute GATE VSS cparasitic C=50f   ; gate route from the amplifier to the pass array
xwdrv DRV VSS cparasitic C=20f      ; DRV route from the amplifier to the boost
.ends ldo_open
