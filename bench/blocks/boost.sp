* ldo_boost block bench: the boost current on edges of the load step's shape
.include bench/blocks/boost_fixture.spice

* SUPPLY AND REFERENCE
Vsup vin 0 PWL(0 0 10u {vdd})
Vref vref_src 0 0.6
Rref vref_src vref 10k

* VOUT
* At rest, then a dip and a bump shaped like the load step's edges: 80 ns out, 400 ns back. The
* 100 us rest was chosen while CGP was 0.25 pF: the rising edge's figures then agreed within 0.1 %
* for rests of 100 to 450 us, and the falling edge's moved with the rest's length, because the
* detector rang at rest (design notes, Boost)
Vshape vsrc 0 PWL(0 1.2 100u 1.2 100.04u 1.17 100.08u 1.1 100.2u 1.115 100.48u 1.2
+ 200u 1.2 200.04u 1.23 200.08u 1.3 200.2u 1.285 200.48u 1.2)
Rsrc vsrc vout 10

* CORE, WITH I_B TAKEN BETWEEN BST AND BOOST
xfix vin 0 vref vout bst boost boost_fixture
Vbst bst boost 0

* BIAS MONITOR
xcopy ibias xfix.pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
Vibias ibias 0 0.9

.control
set num_threads=1
save v(vout) v(vin) i(vbst) i(vibias) v(xfix.xcore.xea_tb)
tran 1n 210u 0 5n

* REST
meas tran ib avg i(vibias) from=90u to=100u
meas tran rest avg i(vbst) from=90u to=100u
meas tran vrest avg v(vout) from=90u to=100u
if (ib < 100n) | (abs(vrest - 1.2) > 0.005)
  echo "no figure: bias or VOUT out of range at rest"
  quit 0
end
let rest_na = rest*1e9
echo "rest_na = $&rest_na"

* Each edge grows until VOUT turns at its extreme, and its return runs from there for 1 us. The
* onset runs from VOUT's first 10 mV to half of I_B's peak. drive80 is the drive that the boost pair
* can still give into DRV 80 ns after VOUT turns, k I_TB = 12 I_B (MBT three times MBD, short
* mirrors of four). A meas that finds no crossing keeps the previous edge's value, so an onset
* that starts before this edge's 10 mV point prints nothing, and an edge whose I_B stays under
* 0.1 uA is not measured at all.

* FALL EDGE
meas tran t10 when v(vout)=1.19 fall=1 from=100u
meas tran tturn min_at v(vout) from=100u to=100.48u
meas tran peak max i(vbst) from=100u to=100.999u
meas tran tpeak max_at i(vbst) from=100u to=100.999u
if peak < 0.1u
  echo "no figure: no boost current on the fall edge"
else
  let half = peak/2
  meas tran thalf when i(vbst)=$&half rise=1 from=$&t10
  let tback = tturn + 1u
  let t80 = tturn + 80n
  meas tran qgrow integ i(vbst) from=100u to=$&tturn
  meas tran qreturn integ i(vbst) from=$&tturn to=$&tback
  meas tran i80 find i(vbst) at=$&t80
  meas tran vtail find v(xfix.xcore.xea_tb) at=$&tpeak
  meas tran vsupply find v(vin) at=$&tpeak
  if (thalf < t10) | (qgrow <= 0)
    echo "no figure: the fall edge's boost current starts before VOUT's first 10 mV"
  else
    let peak_ua = peak*1e6
    let onset_ns = (thalf - t10)*1e9
    let charge_pc = qgrow*1e12
    let return_pct = qreturn/qgrow*100
    let drive80_ua = i80*12*1e6
    let tail_vsd_v = vsupply - vtail
    echo "peak_fall_ua = $&peak_ua"
    echo "onset_fall_ns = $&onset_ns"
    echo "charge_fall_pc = $&charge_pc"
    echo "return_fall_pct = $&return_pct"
    echo "drive80_fall_ua = $&drive80_ua"
    echo "tail_vsd_fall_v = $&tail_vsd_v"
  end
end

* RISE EDGE
meas tran t10 when v(vout)=1.21 rise=1 from=200u
meas tran tturn max_at v(vout) from=200u to=200.48u
meas tran peak max i(vbst) from=200u to=200.999u
meas tran tpeak max_at i(vbst) from=200u to=200.999u
if peak < 0.1u
  echo "no figure: no boost current on the rise edge"
else
  let half = peak/2
  meas tran thalf when i(vbst)=$&half rise=1 from=$&t10
  let tback = tturn + 1u
  let t80 = tturn + 80n
  meas tran qgrow integ i(vbst) from=200u to=$&tturn
  meas tran qreturn integ i(vbst) from=$&tturn to=$&tback
  meas tran i80 find i(vbst) at=$&t80
  meas tran vtail find v(xfix.xcore.xea_tb) at=$&tpeak
  meas tran vsupply find v(vin) at=$&tpeak
  if (thalf < t10) | (qgrow <= 0)
    echo "no figure: the rise edge's boost current starts before VOUT's first 10 mV"
  else
    let peak_ua = peak*1e6
    let onset_ns = (thalf - t10)*1e9
    let charge_pc = qgrow*1e12
    let return_pct = qreturn/qgrow*100
    let drive80_ua = i80*12*1e6
    let tail_vsd_v = vsupply - vtail
    echo "peak_rise_ua = $&peak_ua"
    echo "onset_rise_ns = $&onset_ns"
    echo "charge_rise_pc = $&charge_pc"
    echo "return_rise_pct = $&return_pct"
    echo "drive80_rise_ua = $&drive80_ua"
    echo "tail_vsd_rise_v = $&tail_vsd_v"
  end
end
.endc
.end
