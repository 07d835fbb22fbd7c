* Stand-in for ldo_open: the load-step response of settle_first.spice with the two
* settling times swapped. VOUT falls back through 1.200 V at 157.2 us after the
* rising edge and comes back through 1.190 V at 253.2 us after the falling one.
* Known answers at typ:
*   settle_up_us   = 157.2 - 150.2 = 7.0
*   settle_down_us = 253.2 - 250.2 = 3.0

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* OUTPUT
* the current into VOUT is taken from VIN, as through a pass device
Vshape shape VSS PWL(0 1.2 150u 1.2 150.2u 1.15 151u 1.19 153u 1.205 157.2u 1.2 158u 1.19
+ 250u 1.19 250.2u 1.25 251u 1.205 251.5u 1.195 252u 1.185 253.2u 1.19 254u 1.2 350u 1.2)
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
