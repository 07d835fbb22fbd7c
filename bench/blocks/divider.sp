Divider block bench

* VOUT AT ITS TARGET
Vout_src drive 0 1.2
Rout_src drive out 1
Xdivider out fb 0 ldo_divider

* Test current into FB for the capacitance, zero at DC
Ifb 0 fb dc 0 ac 1

.control
set num_threads=1

* AT THE DECK TEMPERATURE
op
let current = -i(vout_src)
let r_total = v(out)/current/1e3
let r_upper = (v(out) - v(fb))/current/1e3
let r_lower = v(fb)/current/1e3
let ratio = v(fb)/v(out)
let ratio_error = (ratio - 0.5)*1e6
let current_ua = current*1e6
echo "r_total_kohm = $&r_total"
echo "r_upper_kohm = $&r_upper"
echo "r_lower_kohm = $&r_lower"
echo "ratio = $&ratio"
echo "ratio_error_ppm = $&ratio_error"
echo "idiv_ua = $&current_ua"

ac lin 1 10k 10k
let cfb = imag(1/v(fb))/(2*pi*10e3)
let cfb_ff = cfb*1e15
echo "cfb_ff = $&cfb_ff"

* TEMPERATURE COEFFICIENT
* Runs at -40, 27 and 105 C follow the figures above, since they replace the deck temperature.
option temp=-40
op
let r_cold = v(out)/(-i(vout_src))
let ratio_cold = (v(fb)/v(out) - 0.5)*1e6
set r_cold = $&r_cold
set ratio_cold = $&ratio_cold
option temp=27
op
let r_room = v(out)/(-i(vout_src))
set r_room = $&r_room
option temp=105
op
let r_hot = v(out)/(-i(vout_src))
let ratio_hot = (v(fb)/v(out) - 0.5)*1e6
let tempco = (r_hot - $r_cold)/($r_room*145)*1e6
let ratio_drift = ratio_hot - $ratio_cold
echo "tempco_ppm_per_c = $&tempco"
echo "ratio_drift_ppm = $&ratio_drift"
.endc
.end
