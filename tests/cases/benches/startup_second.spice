* Stand-in for ldo_open: the start-up of startup_first.spice with the two overshoots
* in the other order, 1.250 V at 15 us and 1.300 V at 40 us. Known answers at typ
* are unchanged:
*   startup       vout_err_mv = -10, ibias_na = 242.5, vout_peak_v = 1.3
*   startup_peak  vout_peak_v = 1.3 at 10 uA and 1 mA

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* OUTPUT
* the current into VOUT is taken from VIN, as through a pass device
Vshape shape VSS PWL(0 1.2 12u 1.2 15u 1.25 20u 1.2 35u 1.2 40u 1.3 50u 1.18 150u 1.2)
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
