Pass device block bench

* GATE SWEEP AT VOUT = 1.2 V
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Xpass vin gate out ldo_pass
Iload out 0 5m

* The servo stands in for the loop so that every load is met at VOUT = 1.2 V.
* Its 1 F hold makes it inert in the AC runs, and the 1 F at VOUT grounds VOUT for them.
Vset set 0 1.2
Eservo servo 0 out set 1e5
Rservo servo servo_hold 1k
Cservo servo_hold 0 1
Ebuffer drive 0 servo_hold 0 1
Vgate_ac drive gate_src dc 0 ac 0
Rgate gate_src gate 10
Chold out probe 1
Vprobe probe 0 dc 0 ac 0
.nodeset v(out)=1.2 v(gate)=0.8 v(servo_hold)=0.8

* HEADROOM, 6.5 MA WITH GATE AT 0.35 V
Vsupply_head supply_head 0 {vdd}
Rsupply_head supply_head vin_head 1
Vgate_head gate_head_src 0 0.35
Rgate_head gate_head_src gate_head 10
Xhead vin_head gate_head out_head ldo_pass
Ihead out_head 0 6.5m

* LEAKAGE WITH VSG = 0.15 V
Vsupply_leak supply_leak 0 {vdd}
Rsupply_leak supply_leak vin_leak 1
Vgate_leak vin_leak gate_leak 0.15
Xleak vin_leak gate_leak out_leak ldo_pass
Vout_leak probe_leak 0 1.2
Rout_leak probe_leak out_leak 1

.control
set num_threads=1
let freq = 10e3
set freq = $&freq

foreach load 12u 1m 5m
  alter iload dc = $load
  op
  let error = abs(v(out) - 1.2)
  set settled = $&error
  let vg = v(gate)*1e3
  let vsg = (v(vin) - v(gate))*1e3
  let vsd = (v(vin_head) - v(out_head))*1e3
  let leak = i(vout_leak)*1e9
  set vg = $&vg
  set vsg = $&vsg
  set vsd = $&vsd
  set leak = $&leak

  * gate drive with VOUT held
  alter @vgate_ac[acmag] = 1
  alter @vprobe[acmag] = 0
  ac lin 1 $freq $freq
  let drive = v(vin) - v(gate)
  let gm = abs(real(-i(vprobe)/drive))
  let cgg = abs(imag(i(vgate_ac)/drive))/(2*pi*$freq)
  set gm = $&gm
  set cgg = $&cgg

  * output drive with the gate held
  alter @vgate_ac[acmag] = 0
  alter @vprobe[acmag] = 1
  ac lin 1 $freq $freq
  let gds = real((-i(vprobe) + $gm*(v(vin) - v(gate)))/(v(out) - v(vin)))
  let gds_us = gds*1e6
  let gm_us = $gm*1e6
  let cgg_pf = $cgg*1e12
  let settled = $settled
  if settled < 1e-3
    echo "vg_{$load}_mv = $vg"
    echo "vsg_{$load}_mv = $vsg"
    echo "gm_{$load}_us = $&gm_us"
    echo "gds_{$load}_us = $&gds_us"
    echo "cgg_{$load}_pf = $&cgg_pf"
  end
end

echo "vsd_6m5_mv = $vsd"
echo "ileak_na = $leak"
.endc
.end
