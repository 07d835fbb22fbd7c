Mekvo start-up, VIN ramp from 0 V in 10 us at 1 mA
.include src/ldo.spice

* SUPPLY, REFERENCE, LOAD
* the reference is present before VIN starts
Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vin 0.5
Vref vref_src 0 0.6
Rref vref_src vref 10k
xdut vin 0 vref vout ldo
xdecap vout 0 cap_cmim w=577u l=577u
Bload vout 0 I=1m*tanh(max(v(vout),0)/0.05)

* BIAS MONITOR
xcopy ibias xdut.xcore.pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
Vibias ibias 0 0.9

.control
set num_threads=1
save v(vout) i(vibias)
tran 20n 110u
* the start-up itself is the event, so both figures print as measured
meas tran vo find v(vout) at=100u
meas tran ib find i(vibias) at=100u
meas tran vpeak max v(vout) from=0 to=100u
let err = (vo - 1.2)*1000
let ibias = ib*1e9
echo "vout_err_mv = $&err"
echo "ibias_na = $&ibias"
echo "vout_peak_v = $&vpeak"
.endc
.end
