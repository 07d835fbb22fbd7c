ldo_bias block bench: branch current, own supply current and bias voltages after a VIN ramp

* SUPPLY
Vin vdd_src 0 PWL(0 0 10u {vdd})
Rsrc vdd_src vin 10

* CELL
xbias vin 0 pbias nbias ldo_bias

* NEXT STAGE, 10 UNIT GATES ON EACH OUTPUT
xloadp loadp pbias vin vin sg13_hv_pmos w=10u l=4u ng=1
Vloadp loadp 0 0.9
xloadn loadn nbias 0 0 sg13_hv_nmos w=10u l=4u ng=1
Vloadn loadn 0 0.9

* UNIT COPY OF PBIAS
xcopy imeas pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
Vcopy imeas 0 0.9

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(Vin) i(Vcopy) i(Vloadp) pbias nbias
tran 50n 100u

meas tran icopy find i(Vcopy) at=100u
meas tran iloadp find i(Vloadp) at=100u
meas tran isupply find i(Vin) at=100u
meas tran vpbias find v(pbias) at=100u
meas tran vnbias find v(nbias) at=100u

* The copy and the PMOS load also draw from vin, so their drain currents are taken off the supply current
let ibias_na = icopy * 1e9
let iq_ua = (-isupply - icopy - iloadp) * 1e6
echo "ibias_na = $&ibias_na"
echo "iq_ua = $&iq_ua"
echo "vpbias_v = $&vpbias"
echo "vnbias_v = $&vnbias"
.endc

.end
