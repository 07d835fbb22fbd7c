* Stand-in for ldo_open: VOUT held at 1.050 V, 150 mV low, as in deep dropout,
* with the bias line 0.9 V below VIN (242.5 nA in the monitor).
* Known answers at typ:
*   static        no figure (outside its 100 mV window), and its "no figure" line
*   dropout       vout_v = 1.05, error_mv = -150

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* OUTPUT
* the current into VOUT is taken from VIN, as through a pass device
Bset set VSS V=min(max(v(VIN), 0), 1.05)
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
