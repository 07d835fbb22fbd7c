* Stand-in for boost_fixture: I_B is a known waveform, drawn from VIN through BST and BOOST.
* The bench's VOUT reaches its first 10 mV 13.33 ns into each edge and turns at 80 ns.
* Falling edge: 0.5 nA at rest, a ramp from 100.02 to 100.06 us up to 10 uA, held to 100.08 us,
* down to 1 uA at 100.10 us and to 0.5 nA at 100.20 us. Rising edge: a ramp from 200.02 to
* 200.03 us up to 4 uA, held to 200.05 us, down to 0.5 nA at 200.07 us. The tail node sits
* 0.2 V plus 10 kOhm times I_B under VIN. Known answers:
*   rest_na          = 0.5
*   peak_fall_ua     = 10,   peak_rise_ua     = 4
*   onset_fall_ns    = 100.04 - 100.01333 = 26.67
*   onset_rise_ns    = 200.025 - 200.01333 = 11.67
*   charge_fall_pc   = 0.2 + 0.2 = 0.40,   charge_rise_pc = 0.02 + 0.08 + 0.04 = 0.14
*   return_fall_pct  = (0.11 + 0.05) / 0.40 = 40.1 (with the rest current over the return)
*   return_rise_pct  = 0.0005 / 0.14 = 0.36
*   drive80_fall_ua  = 12 x 0.4 uA = 4.8 (at 100.16 us),   drive80_rise_ua = 12 x 0.5 nA = 0.006
*   tail_vsd_fall_v  = 0.2 + 0.1 = 0.30,   tail_vsd_rise_v = 0.2 + 0.04 = 0.24

.subckt core_standin VIN VSS BST BOOST
Vfeed VIN BST 0
Vsense BOOST drawn 0
Ib drawn VSS PWL(0 0.5n 100.02u 0.5n 100.06u 10u 100.08u 10u 100.1u 1u 100.2u 0.5n
+ 200.02u 0.5n 200.03u 4u 200.05u 4u 200.07u 0.5n)
Btail xea_tb VSS V=v(VIN) - 0.2 - i(Vsense)*10k
.ends core_standin

.subckt boost_fixture VIN VSS VREF VOUT BST BOOST
Vbias VIN PBIAS 0.9
xcore VIN VSS BST BOOST core_standin
Rout VOUT VSS 1meg
Rref VREF VSS 1meg
.ends boost_fixture
