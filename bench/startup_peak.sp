Mekvo start-up overshoot, VIN ramp from 0 V in 10 us at {iload}
.include src/ldo.spice

* SUPPLY, REFERENCE, LOAD
Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vin 0.5
Vref vref_src 0 0.6
Rref vref_src vref 10k
xdut vin 0 vref vout ldo
xdecap vout 0 cap_cmim w=577u l=577u
Bload vout 0 I={iload}*tanh(max(v(vout),0)/0.05)

* BIAS MONITOR
xcopy ibias xdut.xcore.pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
Vibias ibias 0 0.9

.control
set num_threads=1
save v(vout) i(vibias)
tran 20n 150u
meas tran vpeak max v(vout) from=0 to=150u
meas tran vend avg v(vout) from=140u to=150u
meas tran ib avg i(vibias) from=140u to=150u
* a peak only counts once the regulator has settled after it
if (ib < 100n) | (abs(vend - 1.2) > 0.025)
  echo "no figure: bias or VOUT out of range after the ramp"
else
  echo "vout_peak_v = $&vpeak"
end
.endc
.end
