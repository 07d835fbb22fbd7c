Mekvo boost loop broken at BST, {ix} of coupled current and {error} of pair error at {iload}

* SUPPLY, REFERENCE, LOAD
Vsup vsrc 0 {vdd}
Rsup vsrc vin 0.5
Vref vref_src 0 0.6
Rref vref_src vref 10k
xdecap vout 0 cap_cmim w=577u l=577u
Bload vout 0 I={iload}*tanh(max(v(vout),0)/0.05)

* REGULATOR WITH BST AND BOOST APART
* The blocks and wire loads of ldo_open, except that INN sees FB through the pair's held error and
* the boost line is opened for the probe.
xbias vin 0 pbias nbias ldo_bias
xcore vin 0 vref inn vout drv gate pbias nbias bst boost ldo_core
xpass vin gate vout ldo_pass
xdiv vout fb 0 ldo_divider
xwgate gate 0 cparasitic C=150f
xwfb fb 0 cparasitic C=20f
xwbias pbias 0 cparasitic C=30f
Verror inn fb {error}

* TIAN PROBE
Vprobe bst boost dc 0 ac 1
Iprobe 0 boost dc 0 ac 0

* GATE HOLD
* The held error drives the amplifier to a rail, so DC at the gate is held at its free level
* through 1e12 H, open from 10 mHz up.
Lhold drv hmid 1e12
Rhold hmid hold 1e15
Vhold hold 0 dc 1.0
Rjoin drv gate 1

* COUPLED CURRENT
* What an edge draws through the coupling capacitor, with the sign of a growing excursion of the
* held error's sign: pulled out of X while FB is held low (VOUT falling), pushed in while it is held
* high. X is named as in the extracted core, where the inner nets are flat, so the bench runs on the
* drawn core.
Bcoupled xcore.xboost_x 0 I=-{ix}*sgn({error})*v(enable)
Venable enable 0 dc 0

* BIAS MONITOR
xcopy ibias pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
Vibias ibias 0 0.9

.nodeset v(pbias)={vdd-0.9} v(vout)=1.2 v(fb)=0.6 v(hold)=1.0

.control
set num_threads=1
* when Newton's gmin and source stepping both fail (the extracted core at slow and 10 uA), the
* operating point is taken from a 100 us transient from the same start, in which the loop at 10 uA
* settles: there 100 us gives VOUT within 6 uV of 1 ms. Unlike the loop and PSRR benches, this one
* does not check that VOUT holds still there, so a small ring can pass the range check below.
optran 1 1 1 1u 100u 0

* FREE LOOP, FOR THE GATE LEVEL
let held = @verror[dc]
alter verror dc = 0
op
let vgate = v(gate)
let ib = abs(i(vibias))
let vo = v(vout)
echo "free loop: ibias $&ib A, vout $&vo V, gate $&vgate V"
if (ib < 100n) | (abs(vo - 1.2) > 0.025)
  echo "no figure: bias or VOUT out of range at the operating point"
  quit 0
end

* HELD GATE, PAIR HELD OFF BALANCE, DETECTOR CONDUCTING
alter vhold dc = $&vgate
alter rhold = 1
alter verror dc = $&held
alter venable dc = 1
op
let vo = v(vout)
let boost_ua = i(vprobe)*1e6
echo "boost_ua = $&boost_ua"
if abs(vo - 1.2) > 0.025
  echo "no figure: VOUT out of range with the boost conducting"
  quit 0
end

* Below 0.1 uA on the boost line the detector sits under its threshold and no boost loop exists,
* which must not pass for its margin.
if abs(boost_ua) < 0.1
  echo "no figure: the boost does not conduct at this coupled current and error"
  quit 0
end

* Two operating points come first, so ngspice names the two AC plots ac2 and ac3.
ac dec 40 10m 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10m 1g
let va = ac2.v(boost)
let vb = ac2.v(bst)
let ib = -i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata tian.txt va vb ib
.endc
.end
