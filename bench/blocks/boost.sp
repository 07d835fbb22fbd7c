* ldo_boost block bench
.param vdrv=0.8

Vin vin 0 dc {vdd} pwl(0 0 10u {vdd})
xbias vin 0 pbias nbias ldo_bias
xboost vin 0 vout drv pbias nbias qs qk ldo_boost
* the opposite-path block, which acts on the recovery of each shaped edge
xguard vin 0 vout nbias qs qk ldo_guard

* bias cell alone, to split off its supply current
Vinref vinref 0 dc {vdd} pwl(0 0 10u {vdd})
xbiasref vinref 0 pbiasref nbiasref ldo_bias

* VOUT: 100 mV ramps in 100 ns, 5 mV ramps in 1 us, then a 100 mV dip and a 100 mV bump shaped
* like the load step's edges, 80 ns out and 400 ns back
Vsrc vsrc 0 pwl(0 1.2 100u 1.2 100.1u 1.1 200u 1.1 200.1u 1.2 300u 1.2 301u 1.195 400u 1.195 401u 1.2
+ 450u 1.2 450.04u 1.17 450.08u 1.1 450.2u 1.115 450.48u 1.2
+ 550u 1.2 550.04u 1.23 550.08u 1.3 550.2u 1.285 550.48u 1.2)
Rsrc vsrc vout 10

* DRV held, with the next stage's gate load
Vdrv drv 0 {vdrv}
XCload drv vin cap_cmim w=55u l=55u m=1

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(Vin) i(Vinref) i(Vdrv)
tran 2n 560u 0 50n

* REST
meas tran ivin avg i(Vin) from=90u to=100u
meas tran ibias avg i(Vinref) from=90u to=100u
meas tran idrv avg i(Vdrv) from=90u to=100u
let bias_na = -ibias*1e9
let iq_na = (ibias - ivin)*1e9
let idle_na = idrv*1e9

* LARGE RAMPS
let isink = -(i(Vdrv) - idrv)
let isource = i(Vdrv) - idrv
meas tran qdn integ isink from=100u to=102u
meas tran qup integ isource from=200u to=202u
let qgain_dn_pf = qdn/0.1*1e12
let qgain_up_pf = qup/0.1*1e12

* DECAY
meas tran ipk max isink from=100u to=101u
let i10 = 0.1*ipk
meas tran tdecay when isink=i10 fall=last from=100u to=102u
let decay_ns = (tdecay - 100.1u)*1e9

* SMALL RAMPS
meas tran qsdn integ isink from=300u to=303u
meas tran qsup integ isource from=400u to=403u
let qs = qsdn
if abs(qsup) > abs(qsdn)
  let qs = qsup
end
let qgain_small_pf = qs/0.005*1e12

* EDGES OF THE STEP'S SHAPE
* net charge into DRV over each edge and its recovery, so an opposite path that fires on the way back
* takes its charge off
meas tran qfall integ isink from=450u to=452u
meas tran qrise integ isource from=550u to=552u
let q_fall_pc = qfall*1e12
let q_rise_pc = qrise*1e12
let charge_ratio = qrise/qfall

* A stuck bias leaves the cell without current, so nothing is printed then.
if bias_na > 100 & iq_na > 20
  echo "iq_na = $&iq_na"
  echo "idle_na = $&idle_na"
  echo "qgain_dn_pf = $&qgain_dn_pf"
  echo "qgain_up_pf = $&qgain_up_pf"
  echo "qgain_small_pf = $&qgain_small_pf"
  echo "decay_ns = $&decay_ns"
  echo "q_fall_pc = $&q_fall_pc"
  echo "q_rise_pc = $&q_rise_pc"
  echo "charge_ratio = $&charge_ratio"
end
.endc
.end
