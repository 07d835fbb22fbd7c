* Stand-in for ldo_open that never drives VOUT, as a garbled netlist would leave it.
* Bias line 0.9 V below VIN. VOUT stays at 0 V on the decap, so at typ:
*   reg, iq, step, static, psrr  no figure, and the deck's "no figure" line
*   dropout       vout_v = 0, error_mv = -1200 (printed, below the 1.176 V row)
*   startup       vout_err_mv = -1200 (printed, outside the 25 mV row)
*   startup_peak  no figure that meets the 1.35 V row

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* OWN SUPPLY CURRENT
Iown VIN VSS 6.4u

* DIVIDER TAP AND LOOP PORTS
Bfb FB VSS V=v(VOUT)/2
Rgate GATE VSS 1meg
Rdrv DRV VSS 1meg

.ends ldo_open
