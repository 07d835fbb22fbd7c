* Stand-in for ldo_open: VOUT follows the VIN ramp, overshoots to 1.300 V at 15 us
* and to 1.250 V at 40 us, falls to 1.180 V at 50 us and then rises by 0.2 mV/us
* to 1.200 V at 150 us. Bias line 0.9 V below VIN (242.5 nA in the monitor, tt, 27 C).
* Known answers at typ:
*   startup       vout_err_mv = -10 (1.190 V at 100 us), ibias_na = 242.5, vout_peak_v = 1.3
*   startup_peak  vout_peak_v = 1.3 at 10 uA and 1 mA

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* OUTPUT
* the current into VOUT is taken from VIN, as through a pass device
Vshape shape VSS PWL(0 1.2 12u 1.2 15u 1.3 20u 1.2 35u 1.2 40u 1.25 50u 1.18 150u 1.2)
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
