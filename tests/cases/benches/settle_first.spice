* Stand-in for ldo_open: a load-step response that settles 3 us after the rising
* edge and 7 us after the falling one, each after a first entry into the band.
* After the 150 us edge VOUT dips to 1.150 V, enters the band at 1.180 V, rises to
* 1.205 V and falls back through the band's upper edge, 1.200 V, at 153.2 us, to
* settle at 1.190 V. After the 250 us edge it rises to 1.250 V, falls through the
* band to 1.185 V and comes back through its lower edge, 1.190 V, at 257.2 us, to
* settle at 1.200 V. The 5 uV drop at 5 mA moves VOUT and its band alike.
* Bias line 0.9 V below VIN. Known answers at typ:
*   settle_up_us   = 153.2 - 150.2 = 3.0
*   settle_down_us = 257.2 - 250.2 = 7.0

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* OUTPUT
* the current into VOUT is taken from VIN, as through a pass device
Vshape shape VSS PWL(0 1.2 150u 1.2 150.2u 1.15 151u 1.19 152u 1.205 153.2u 1.2 154u 1.19
+ 250u 1.19 250.2u 1.25 252u 1.205 254u 1.195 255u 1.185 257.2u 1.19 258u 1.2 350u 1.2)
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
