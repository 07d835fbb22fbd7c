Mekvo loop gain while a boost path conducts, {ix} of coupled current at {iload}, Tian probe
.include src/ldo_open.spice

* SUPPLY, REFERENCE, LOAD
Vsup vsrc 0 {vdd}
Rsup vsrc vin 0.5
Vref vref_src 0 0.6
Rref vref_src vref 10k
xdut vin 0 vref vout drv gate ldo_open
xdecap vout 0 cap_cmim w=577u l=577u
Bload vout 0 I={iload}*tanh(max(v(vout),0)/0.05)

* TIAN PROBE
Vprobe gate drv dc 0 ac 1
Iprobe 0 drv dc 0 ac 0

* GATE HOLD
* The conducting path drives microamps into DRV, which the amplifier cannot take, so DC at the
* gate is held at its free level through 1e12 H, open from 10 mHz up.
Lhold drv hmid 1e12
Rhold hmid hold 1e15
Vhold hold 0 dc 1.0

* COUPLED CURRENT
* What an edge draws through the coupling capacitor: positive ix pulls it out of X (VOUT
* falling, sink path), negative ix pushes it in (VOUT rising, source path). The node is named as
* in the extracted core, where the inner nets are flat (xboost_x); with ldo_core from its schematic
* the same node would be xdut.xcore.xboost.x, so this bench runs only on the drawn core.
Bcoupled xdut.xcore.xboost_x 0 I={ix}*v(enable)
Venable enable 0 dc 0

* BIAS MONITOR
xcopy ibias xdut.pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
Vibias ibias 0 0.9

.nodeset v(xdut.pbias)={vdd-0.9} v(vout)=1.2 v(xdut.fb)=0.6 v(hold)=1.0

.control
set num_threads=1

* FREE LOOP, FOR THE GATE LEVEL
op
let vgate = v(gate)
let ib = abs(i(vibias))
let vo = v(vout)
echo "free loop: ibias $&ib A, vout $&vo V, gate $&vgate V"
if (ib < 100n) | (abs(vo - 1.2) > 0.025)
  echo "no figure: bias or VOUT out of range at the operating point"
  quit 0
end

* HELD GATE, PATH CONDUCTING
alter vhold dc = $&vgate
alter rhold = 1
alter venable dc = 1
op
let vo = v(vout)
let boost_ua = -i(vhold)*1e6
echo "boost_ua = $&boost_ua"
if abs(vo - 1.2) > 0.025
  echo "no figure: VOUT out of range with the path conducting"
  quit 0
end

* Below 1 uA into DRV the path sits in its dead band and the loop is the resting one, which
* must not pass for a conducting path's margin.
if abs(boost_ua) < 1
  echo "no figure: the path does not conduct at this coupled current"
  quit 0
end

* Two operating points come first, so ngspice names the two AC plots ac2 and ac3.
ac dec 40 10m 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10m 1g
let va = ac2.v(drv)
let vb = ac2.v(gate)
let ib = -i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata tian.txt va vb ib
.endc
.end
