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
op
let ibop = abs(i(vibias))
let vo = v(vout)
echo "operating point: ibias $&ibop A, vout $&vo V"
if (ibop < 100n) | (abs(vo - 1.2) > 0.025)
  echo "no figure: bias or VOUT out of range at the operating point"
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
