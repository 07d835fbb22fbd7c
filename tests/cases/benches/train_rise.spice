* Stand-in for ldo_open: a load train with its worst excursion on a rising edge.
* VOUT is 1.200 V before the train, dips to 1.120 V during the rising edge at 153 us
* and rises to 1.240 V during the falling edge at 157.5 us. After the last edge plus
* 1 us (160.7 us) it jumps to 1.300 V at 162 us, which the train's figure must leave
* out, and ends at 1.210 V from 175 us. Bias line 0.9 V below VIN.
* Known answers at typ:
*   dev_mv     = (1.200 - 1.120) x 1000 = 80
*   end_err_mv = (1.210 - 1.200) x 1000 = 10

.subckt ldo_open VIN VSS VREF VOUT DRV GATE

* BIAS LINE
Vbias VIN PBIAS 0.9

* OUTPUT
* the current into VOUT is taken from VIN, as through a pass device
Vshape shape VSS PWL(0 1.2 153u 1.2 153.1u 1.12 153.3u 1.2 157.5u 1.2 157.6u 1.24 157.8u 1.2
+ 161.5u 1.2 162u 1.3 162.5u 1.2 170u 1.2 175u 1.21 180u 1.21)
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
