Mekvo load regulation at {iload}
.include src/ldo.spice

* SUPPLY, REFERENCE, LOAD
Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vin 0.5
Vref vref_src 0 0.6
Rref vref_src vref 10k
xdut vin 0 vref vout ldo
xdecap vout 0 cap_cmim w=577u l=577u
* current sink with about 50 mV of compliance, so it never drives VOUT below ground
Bload vout 0 I={iload}*tanh(max(v(vout),0)/0.05)

* BIAS MONITOR
xcopy ibias xdut.xcore.pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
Vibias ibias 0 0.9

.control
set num_threads=1
save v(vout) i(vibias)
tran 50n 200u
meas tran ib avg i(vibias) from=180u to=200u
meas tran vo avg v(vout) from=180u to=200u
meas tran vo_pp pp v(vout) from=150u to=200u
if (ib < 100n) | (abs(vo - 1.2) > 0.025) | (vo_pp > 0.005)
  echo "no figure: bias, VOUT or its ripple out of range before the measurement"
else
  let err = (vo - 1.2)*1000
  echo "vout_err_mv = $&err"
end
.endc
.end
