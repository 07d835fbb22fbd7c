* Stand-in for ldo_open: VOUT rings 10 mV peak to peak at 100 kHz around 1.200 V,
* so its mean over any whole number of 10 us periods is right and only its ripple
* is out of range. Bias line 0.9 V below VIN.
* Known answers at typ:
*   reg, iq, step, static, dropout  no figure, and the deck's "no figure" line

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* OUTPUT
* the current into VOUT is taken from VIN, as through a pass device
Bset set VSS V=min(max(v(VIN), 0), 1.2 + 5m*sin(2*pi*100k*time))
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
