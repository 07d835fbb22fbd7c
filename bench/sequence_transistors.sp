Mekvo transistors over the first edges of the seeded load sequence
.include ldo.spice
.include load.inc

* SUPPLY, REFERENCE, LOAD
Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vin 0.5
Vref vref_src 0 0.6
Rref vref_src vref 10k
xdut vin 0 vref vout ldo
xdecap vout 0 cap_cmim w=577u l=577u
Bload vout 0 I=v(ictl)*1m*tanh(max(v(vout),0)/0.05)

.tran 10n {tstop} 0 20n

.control
set num_threads=1
save v(vout)
run
meas tran vlight avg v(vout) from=140u to=150u
meas tran vlow min v(vout) from=150u
meas tran vhigh max v(vout) from=150u
if abs(vlight - 1.2) > 0.025
  echo "no figure: VOUT out of range before the first edge"
else
  let worst = max(vlight - vlow, vhigh - vlight)*1000
  echo "worst_dev_mv = $&worst"
end
.endc
.end
