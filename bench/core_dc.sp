Mekvo core with its bias, pass device and divider, VOUT 100 us after a 10 us VIN ramp at 1 mA
* ldo_core is given by signoff, extracted from its layout, and the other cells come from their netlists
.include build/netlist/ldo_bias.spice
.include build/netlist/ldo_pass.spice
.include build/netlist/ldo_divider.spice

* SUPPLY, REFERENCE, LOAD
Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vin 0.5
Vref vref_src 0 0.6
Rref vref_src vref 10k
xbias vin 0 pbias nbias ldo_bias
xcore vin 0 vref fb vout gate gate pbias nbias bst bst ldo_core
xpass vin gate vout ldo_pass
xdiv vout fb 0 ldo_divider
xdecap vout 0 cap_cmim w=577u l=577u
Bload vout 0 I=1m*tanh(max(v(vout),0)/0.05)

* WIRE LOADS OUTSIDE THE CORE
xwgate gate 0 cparasitic C=100f   ; gate bus across the pass array
xwroute gate 0 cparasitic C=50f   ; gate route from the core to the pass array
xwfb fb 0 cparasitic C=20f        ; divider tap to the core
xwbias pbias 0 cparasitic C=30f   ; bias line to the core

* BIAS MONITOR
xcopy ibias pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
Vibias ibias 0 0.9

.control
set num_threads=1
save v(vout) i(vibias)
tran 20n 110u
meas tran vo find v(vout) at=100u
meas tran ib find i(vibias) at=100u
if ib < 100n
  echo "no figure: the bias branch carries under 100 nA at 100 us"
else
  let err = (vo - 1.2)*1000
  echo "vout_err_mv = $&err"
end
.endc
.end
