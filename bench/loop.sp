Mekvo loop gain between DRV and GATE at {iload} with {ib} forced on the boost line, Tian probe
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
* Vprobe injects the loop voltage, Iprobe the loop current, one at a time
Vprobe gate drv dc 0 ac 1
Iprobe 0 drv dc 0 ac 0

* FORCED BOOST CURRENT
* Zero for the resting loop. A row sets it to the boost's peak level, or to the level left after an
* edge, and the loop is broken between DRV and GATE as usual.
.param ib=0
Iforce xdut.bst 0 dc {ib}

* BIAS MONITOR
xcopy ibias xdut.pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
Vibias ibias 0 0.9

* the bias cell has a zero-current state in DC, so the operating point is seeded near the running one
.nodeset v(xdut.pbias)={vdd-0.9} v(vout)=1.2 v(xdut.fb)=0.6

.control
set num_threads=1

* OPERATING POINT
* When Newton's gmin and source stepping both fail (the extracted core at slow and 10 uA), ngspice
* takes the operating point from a 100 us transient from the same start, in which the loop at 10 uA
* settles (VOUT within 6 uV of a 1 ms transient there). Such an end point can also be a snapshot of
* a ring, so the rest state is run on for 20 us and VOUT must hold within 0.2 mV.
optran 1 1 1 1u 100u 0
tran 10n 20u 0 20n
meas tran ib avg i(vibias) from=2u to=20u
meas tran vo avg v(vout) from=2u to=20u
meas tran vo_still pp v(vout) from=2u to=20u
let ib = abs(ib)
echo "operating point: ibias $&ib A, vout $&vo V, moving $&vo_still V"
if (ib < 100n) | (abs(vo - 1.2) > 0.025)
  echo "no figure: bias or VOUT out of range at the operating point"
  quit 0
end
if vo_still > 0.2m
  echo "no figure: VOUT does not hold still at the operating point"
  quit 0
end

ac dec 40 10m 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10m 100meg
let va = ac1.v(drv)
let vb = ac1.v(gate)
let ib = -i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata tian.txt va vb ib
.endc
.end
