Mekvo load step 0.1 to 5 mA and back, 200 ns edges
.include src/ldo.spice

* SUPPLY, REFERENCE, LOAD
Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vin 0.5
Vref vref_src 0 0.6
Rref vref_src vref 10k
xdut vin 0 vref vout ldo
xdecap vout 0 cap_cmim w=577u l=577u
* load current in mA as a voltage, through a sink with about 50 mV of compliance
Vctl ictl 0 PWL(0 0.1 150u 0.1 150.2u 5 250u 5 250.2u 0.1)
Bload vout 0 I=v(ictl)*1m*tanh(max(v(vout),0)/0.05)

* BIAS MONITOR
xcopy ibias xdut.xcore.pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
Vibias ibias 0 0.9

.control
set num_threads=1
save v(vout) i(vibias)
tran 10n 350u 0 20n

* BEFORE THE FIRST EDGE
meas tran ib avg i(vibias) from=140u to=150u
meas tran vlight avg v(vout) from=140u to=150u
meas tran vlight_pp pp v(vout) from=100u to=150u

* 0.1 TO 5 MA
meas tran vdip min v(vout) from=150u to=250u
meas tran vpeak_after_up max v(vout) from=150.2u to=250u
meas tran vheavy avg v(vout) from=240u to=250u

* 5 TO 0.1 MA
meas tran vbump max v(vout) from=250u to=350u
meas tran vlow_after_down min v(vout) from=250.2u to=350u
meas tran vend avg v(vout) from=340u to=350u

if (ib < 100n) | (abs(vlight - 1.2) > 0.025) | (vlight_pp > 0.005)
  echo "no figure: bias, VOUT or its ripple out of range before the first edge"
else
  let under = (vlight - vdip)*1000
  let over = (vheavy - vbump)*(-1000)
  let rebound_up = (vpeak_after_up - vheavy)*1000
  let rebound_down = (vend - vlow_after_down)*1000
  echo "undershoot_mv = $&under"
  echo "overshoot_mv = $&over"
  echo "rebound_up_mv = $&rebound_up"
  echo "rebound_down_mv = $&rebound_down"

  * SETTLING
  * Found from the time points, because a meas that finds no crossing keeps its
  * old value. t_out is the last point outside the band, and the crossing back
  * into it is interpolated. No point outside the band after the edge gives 0,
  * and a VOUT still outside at the end of the run gives about 1e6 us.
  let dev_up = abs(v(vout) - vheavy) - 0.01
  let t_out = vecmax(time*((dev_up gt 0) and (time ge 150.2u) and (time le 250u)))
  let settle_up = 0
  if t_out gt 0
    let t_in = vecmin(time + 1*((dev_up gt 0) or (time le t_out)))
    let d_out = vecmax(dev_up*(time eq t_out))
    let d_in = vecmin(dev_up*(time eq t_in))
    let settle_up = (t_out + (t_in - t_out)*d_out/(d_out - d_in) - 150.2u)*1e6
  end
  echo "settle_up_us = $&settle_up"

  let dev_down = abs(v(vout) - vend) - 0.01
  let t_out = vecmax(time*((dev_down gt 0) and (time ge 250.2u)))
  let settle_down = 0
  if t_out gt 0
    let t_in = vecmin(time + 1*((dev_down gt 0) or (time le t_out)))
    let d_out = vecmax(dev_down*(time eq t_out))
    let d_in = vecmin(dev_down*(time eq t_in))
    let settle_down = (t_out + (t_in - t_out)*d_out/(d_out - d_in) - 250.2u)*1e6
  end
  echo "settle_down_us = $&settle_down"
end
.endc
.end
