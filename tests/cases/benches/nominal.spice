* Stand-in for ldo_open: VOUT follows VIN up to 1.200 V behind 2.5 ohm, the bias
* line 0.9 V below VIN, and 6.4 uA drawn from VIN besides the load.
* Known answers at typ (the monitor carries 242.5 nA at 0.9 V, tt, 27 C):
*   reg           vout_err_mv = -0.025, -2.5, -12.5 at 10 uA, 1 mA, 5 mA (2.5 ohm times the load)
*   iq            iq_ua = 6.4
*   static        verr_mv = -2.5
*   dropout       vout_v = 1.1875, error_mv = -12.5
*   startup_peak  vout_peak_v = 1.199975 at 10 uA, 1.1975 at 1 mA (no overshoot)

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* OUTPUT
* the current into VOUT is taken from VIN, as through a pass device
Bset set VSS V=min(max(v(VIN), 0), 1.2)
Vsense set out 0
Rout out VOUT 2.5
Fpass VIN VSS Vsense 1

* OWN SUPPLY CURRENT
Iown VIN VSS 6.4u

* DIVIDER TAP AND LOOP PORTS
* the psrr deck seeds FB with a .nodeset, so the net must exist
Bfb FB VSS V=v(VOUT)/2
Rgate GATE VSS 1meg
Rdrv DRV VSS 1meg

.ends ldo_open
