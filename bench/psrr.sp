Mekvo supply rejection at 1 mA
.include src/ldo.spice

* SUPPLY, REFERENCE, LOAD
Vsup vsrc 0 dc {vdd} ac 1
Rsup vsrc vin 0.5
Vref vref_src 0 0.6
Rref vref_src vref 10k
xdut vin 0 vref vout ldo
xdecap vout 0 cap_cmim w=577u l=577u
Bload vout 0 I=1m*tanh(max(v(vout),0)/0.05)

* BIAS MONITOR
xcopy ibias xdut.xcore.pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
Vibias ibias 0 0.9

* the bias cell has a zero-current state in DC, so the operating point is seeded near the running one
.nodeset v(xdut.xcore.pbias)={vdd-0.9} v(vout)=1.2 v(xdut.xcore.fb)=0.6

.control
set num_threads=1

* OPERATING POINT
* When Newton's gmin and source stepping both fail, ngspice takes the operating point from a 100 us
* transient from the same start (the loop bench gives the reason). Such an end point can also be a
* snapshot of a ring, so the rest state is run on for 20 us and VOUT must hold within 0.2 mV.
optran 1 1 1 1u 100u 0
tran 10n 20u 0 20n
meas tran ibop avg i(vibias) from=2u to=20u
meas tran vo avg v(vout) from=2u to=20u
meas tran vo_still pp v(vout) from=2u to=20u
let ibop = abs(ibop)
echo "operating point: ibias $&ibop A, vout $&vo V, moving $&vo_still V"
if (ibop < 100n) | (abs(vo - 1.2) > 0.025)
  echo "no figure: bias or VOUT out of range at the operating point"
  quit 0
end
if vo_still > 0.2m
  echo "no figure: VOUT does not hold still at the operating point"
  quit 0
end

ac dec 20 100 1meg
let rej = -db(v(vout)/v(vin))
meas ac p1k find rej at=1k
meas ac p100k find rej at=100k
echo "psrr_1k_db = $&p1k"
echo "psrr_100k_db = $&p100k"
.endc
.end
