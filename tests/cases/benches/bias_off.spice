* Stand-in for ldo_open: as nominal.spice, but the bias line sits at VIN, so the
* monitor carries no current.
* Known answers at typ:
*   reg, iq, step, static, dropout, psrr  no figure, and the deck's "no figure" line
*   startup       ibias_na = 0 (leakage only), vout_err_mv = -2.5 (printed as measured)

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0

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
