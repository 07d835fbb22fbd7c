* Stand-in for ldo_open: VOUT = 1.200 V plus 0.1 times VIN through a first-order
* high pass at 100 kHz (1 Mohm, 1.59155 pF), bias line 0.9 V below VIN.
* |vout/vin| = 0.1 (f/fc)/sqrt(1 + (f/fc)^2), so the known answers at typ are
*   psrr_1k_db   = -20 log10(0.1 x 0.01/sqrt(1.0001)) = 60.00
*   psrr_100k_db = -20 log10(0.1/sqrt(2))              = 23.01

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* SUPPLY PATH
Chigh VIN high 1.59155p
Rhigh high VSS 1meg

* OUTPUT
* the current into VOUT is taken from VIN, as through a pass device
Bset set VSS V=min(max(v(VIN), 0), 1.2) + 0.1*v(high)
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
