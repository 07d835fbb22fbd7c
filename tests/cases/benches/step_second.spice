* Stand-in for ldo_open: the load-step response of step_first.spice with each pair
* of excursions in the other order. VOUT dips to 1.165 then 1.150 V and peaks at
* 1.205 then 1.215 V after the 150 us edge, rises to 1.245 then 1.260 V and falls
* to 1.190 then 1.185 V after the 250 us edge. Known answers at typ are unchanged:
*   undershoot_mv = 50, overshoot_mv = 70, rebound_up_mv = 25, rebound_down_mv = 15

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* OUTPUT
* the current into VOUT is taken from VIN, as through a pass device
Vshape shape VSS PWL(0 1.2 150u 1.2 151u 1.165 160u 1.205 175u 1.19 185u 1.15 200u 1.215 215u 1.19
+ 250u 1.19 251u 1.245 260u 1.19 275u 1.2 285u 1.26 300u 1.185 315u 1.2 350u 1.2)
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
