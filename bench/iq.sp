Mekvo quiescent current at 10 uA load
.include src/ldo.spice

* SUPPLY, REFERENCE, LOAD
Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vin 0.5
Vref vref_src 0 0.6
Rref vref_src vref 10k
xdut vin 0 vref vout ldo
xdecap vout 0 cap_cmim w=577u l=577u
Bload vout 0 I=10u*tanh(max(v(vout),0)/0.05)

* BIAS MONITOR
* fed through Vcopy, whose current (negative of the copy's) is taken out of the figure
Vcopy vcopy vin 0
xcopy ibias xdut.xcore.pbias vcopy vcopy sg13_hv_pmos w=1u l=4u ng=1
Vibias ibias 0 0.9

.control
set num_threads=1
save v(vout) i(vibias) i(vsup) i(vcopy)
tran 50n 200u
meas tran ib avg i(vibias) from=180u to=200u
meas tran vo avg v(vout) from=180u to=200u
meas tran vo_pp pp v(vout) from=150u to=200u
meas tran isup avg i(vsup) from=180u to=200u
meas tran icopy avg i(vcopy) from=180u to=200u
if (ib < 100n) | (abs(vo - 1.2) > 0.025) | (vo_pp > 0.005)
  echo "no figure: bias, VOUT or its ripple out of range before the measurement"
else
  let iq = (-isup + icopy - 10u*tanh(vo/0.05))*1e6
  echo "iq_ua = $&iq"
end
.endc
.end
