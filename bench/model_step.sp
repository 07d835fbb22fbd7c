Mekvo model, load step 0.1 to 5 mA and back, 200 ns edges
.include ldo_fit.inc

* SUPPLY, REFERENCE, LOAD
Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vin 0.5
Vref vref_src 0 0.6
Rref vref_src vref 10k
Nldo vin 0 vref vout ldo_fit
xdecap vout 0 cap_cmim w=577u l=577u
* load current in mA as a voltage, through a sink with about 50 mV of compliance
Vctl ictl 0 PWL(0 0.1 150u 0.1 150.2u 5 250u 5 250.2u 0.1)
Bload vout 0 I=v(ictl)*1m*tanh(max(v(vout),0)/0.05)

.control
pre_osdi ldo.osdi
set num_threads=1
save v(vout)
tran 10n 350u 0 20n

meas tran vlight avg v(vout) from=140u to=150u
meas tran vlight_pp pp v(vout) from=100u to=150u
meas tran vdip min v(vout) from=150u to=250u
meas tran vheavy avg v(vout) from=240u to=250u
meas tran vbump max v(vout) from=250u to=350u

if (abs(vlight - 1.2) > 0.025) | (vlight_pp > 0.005)
  echo "no figure: VOUT or its ripple out of range before the first edge"
else
  let under = (vlight - vdip)*1000
  let over = (vheavy - vbump)*(-1000)
  echo "undershoot_mv = $&under"
  echo "overshoot_mv = $&over"
end
.endc
.end
