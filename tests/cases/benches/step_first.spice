* Stand-in for ldo_open: a load-step response with the larger excursion first.
* VOUT is 1.200 V before the 150 us edge, dips to 1.150 then 1.165 V, peaks at
* 1.215 then 1.205 V and settles at 1.190 V from 215 us. After the 250 us edge it
* rises to 1.260 then 1.245 V, falls to 1.185 then 1.190 V and settles at 1.200 V.
* Bias line 0.9 V below VIN. Known answers at typ:
*   undershoot_mv   = (1.200 - 1.150) x 1000 = 50
*   overshoot_mv    = (1.260 - 1.190) x 1000 = 70
*   rebound_up_mv   = (1.215 - 1.190) x 1000 = 25
*   rebound_down_mv = (1.200 - 1.185) x 1000 = 15

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* OUTPUT
* the current into VOUT is taken from VIN, as through a pass device
Vshape shape VSS PWL(0 1.2 150u 1.2 151u 1.15 160u 1.215 175u 1.19 185u 1.165 200u 1.205 215u 1.19
+ 250u 1.19 251u 1.26 260u 1.185 275u 1.2 285u 1.245 300u 1.19 315u 1.2 350u 1.2)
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
