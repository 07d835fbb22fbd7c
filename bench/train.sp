Mekvo load train, ten cycles of 0.1 to 5 mA at 1 us with 200 ns edges
.include src/ldo.spice

* SUPPLY, REFERENCE, LOAD
Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vin 0.5
Vref vref_src 0 0.6
Rref vref_src vref 10k
xdut vin 0 vref vout ldo
xdecap vout 0 cap_cmim w=577u l=577u
* load current in mA as a voltage, through a sink with about 50 mV of compliance
* 5 mA from the middle of each rising edge to the middle of the falling one, 500 ns
Vctl ictl 0 PULSE(0.1 5 150u 200n 200n 300n 1u 10)
Bload vout 0 I=v(ictl)*1m*tanh(max(v(vout),0)/0.05)

* BIAS MONITOR
xcopy ibias xdut.xcore.pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
Vibias ibias 0 0.9

.control
set num_threads=1
save v(vout) i(vibias)
tran 10n 180u 0 20n

* BEFORE THE TRAIN
meas tran ib avg i(vibias) from=140u to=150u
meas tran vlight avg v(vout) from=140u to=150u
meas tran vlight_pp pp v(vout) from=100u to=150u

* TRAIN
* the last edge ends at 159.7 us
meas tran vlow min v(vout) from=150u to=160.7u
meas tran vhigh max v(vout) from=150u to=160.7u

* REST
meas tran vend avg v(vout) from=178u to=180u

if (ib < 100n) | (abs(vlight - 1.2) > 0.025) | (vlight_pp > 0.005)
  echo "no figure: bias, VOUT or its ripple out of range before the train"
else
  let dev = max(vhigh - 1.2, 1.2 - vlow)*1000
  let end_err = (vend - 1.2)*1000
  echo "dev_mv = $&dev"
  echo "end_err_mv = $&end_err"
end
.endc
.end
