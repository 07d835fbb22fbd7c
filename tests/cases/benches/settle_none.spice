* Stand-in for ldo_open: a load step that VOUT rides inside the 10 mV band. During
* the 150 us edge it dips to 1.170 V and is back at 1.190 V when the edge ends,
* then drifts to 1.192 V. After the 250 us edge it drifts from 1.192 V to 1.200 V
* and never leaves the band. Bias line 0.9 V below VIN. Known answers at typ:
*   settle_up_us   = 0 (outside the band only during the edge)
*   settle_down_us = 0

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* OUTPUT
* the current into VOUT is taken from VIN, as through a pass device
Vshape shape VSS PWL(0 1.2 150u 1.2 150.1u 1.17 150.2u 1.19 160u 1.192
+ 250u 1.192 260u 1.2 350u 1.2)
Bset set VSS V=min(max(v(VIN), 0), v(shape))
Vsense set out 0
Rout out VOUT 1m
Fpass VIN VSS Vsense 1

* OWN SUPPLY CURRENT
Iown VIN VSS 6.4u

* DIVIDER TAP AND LOOP PORTS
Bfb FB VSS V=v(VOUT)/2
Rgate GATE VSS 1meg
Rdrv DRV VSS 1meg

.ends ldo_open
