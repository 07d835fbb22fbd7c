# Design notes

Each entry is a failure met while designing, with its cause and fix. Figures come from
schematic simulations in ngspice; the run is named with each.

## Loop

- **Lag-lead compensation missed PSRR and margin.** A scratch prototype with the lag-lead
  network at stage 1's output (Rz 1.56 MOhm in rhigh, Cc 21 pF, fixed tail of about 25 nA,
  Cm 3.75 pF, ideal bias currents, operating-point AC) gave T(1 kHz) of 28.7 dB at 1 mA at
  typical, so PSRR near 29 dB against 45 dB, and 26 degrees of margin at fast and 10 uA. The
  crossover of that loop does not depend on load, and no split of crossover and zero gives
  50 dB at 1 kHz at slow while keeping 45 degrees at fast. We took the load-tracking way: a
  copy of the pass device (now 1/286) adds its current to the stage 1 tail.
- **Lag-lead start-up hung at light load.** With a 25 nA tail, stage 1 charges Cc at about
  1.2 mV/us, so at 10 uA VOUT peaked at 1.04 V and then fell to 0.06 V by 100 us at typical.
  The fix came with the change above: no capacitor sits at stage 1's output.
- **The pass copy latched the amplifier.** Without a limit, a pass copy with its gate at 0 V
  drove tens of microamps into the tail, both pair devices saturated, and an operating point
  with GATE at 0 V and VOUT at VIN appeared at fast. A series PMOS of bias units (now 24) caps
  the copy (now near 6 uA).
- **A fixed-current driver could not pull the gate down at start-up.** With FB near 0 V, stage
  1's output can rise only to the tail voltage (about 0.5 V), where the driver sinks less than
  its 50 nA load, so the pass device stayed off. The amplifier is now a symmetric OTA: the
  pull-down copies the INN side and the pull-up copies the INP side through a PMOS mirror, so
  both follow the tail.
- **Thin margins at the corners.** With a 1/525 copy capped at 3 uA and a 100 nA tail, PSRR
  at 1 kHz was 45.6 dB at slow and the margin at fast and 10 uA 51.7 degrees, short of the
  50 dB and 55 degree design targets. A 1/286 copy capped near 6 uA and a 77 nA tail give
  48.0 dB and 54.1 degrees (``psrr`` and ``loop`` benches).
- **Small mirrors left the driver in triode at 5 mA.** The 2u/10u mirrors needed 0.95 V of
  VGS at 1.5 uA, the pull-down went into triode, and VOUT fell 17.7 mV at 5 mA (``reg``,
  typ). Mirrors of 6u/6u (NMOS) and 10u/5u (PMOS) and an 8u/1u cascode bring it to -3.0 mV.

## Boost

- **Full boost gain rang.** The first cut (output gain 50 and 70, CB 2 pF, 38 pF of charge
  gain) held a relaxation cycle between 1.35 and 1.68 V at 1 mA at typical. Each edge moved
  the gate rail to rail and the delayed opposite output answered the overshoot.
- **CB 4 pF with output gain 25 and 35 rang at ff and -40 C.** VOUT never left 0.1 to 0.3 V
  in the 5 mA start-up (``dropout`` at the fast corner moved to -40 C). Output gain 18 and 26
  is stable there and at typical, slow and fast.
- **The rising side answered late at ss and 105 C (overshoot 164 mV).** MCP's drain had only
  33 mV of headroom there and the subthreshold slope is shallow when hot, so X had to rise
  about 30 mV before the copy passed the dead band, and node B then had to fall about 0.6 V.
  The copy into B is now 2:1 with 0.7 um devices, the dead band two units, and the source
  output 16 fingers instead of 26, which gives 145.5 mV. More coupling (CB 6 or 8 pF), a
  stronger source output or a higher rising gain rang at ff and -40 C; narrower or shorter
  copies lost MCP's headroom or let drain-induced barrier lowering eat the dead band.
- **Some mismatch samples ring at ff and -40 C (open).** With the nominal devices every corner
  and crossing regulates, but 9 of 30 mismatch samples at ff and -40 C ring between the sink
  and the source during start-up and VOUT collapses near 0.13 V (``static_fast_cold``). Sample
  2 of that run, rerun outside signoff from a regulated operating point with the 0.1 to 5 mA
  step of the ``step`` bench (a one-off deck, not committed), fell to 0.02 V on the edge and
  came back only after the load fell again, so the ring is not confined to start-up. In the
  same deck, switching off the mismatch of MNA alone (the sink mirror's one 0.4u/0.45u diode
  finger, sigma of VT near 16 mV) gave a 110.9 mV undershoot, while switching off MON's, the
  source mirror's (MPB, MOP), the sensing stack's or the dead-band copies' left the collapse.
  In weak inversion at -40 C, an offset of 20 mV (about 1.2 sigma) would by estimate more than
  double the sink gain of 7 (not measured), and a sink gain near 18 rang even without mismatch.
  Three attempts, each judged on sample 2 and on the nominal ff and -40 C devices: (1) MNA 4
  fingers and MON 28 (same gain, a quarter of the variance) collapsed even with nominal
  devices, as node A became slower; (2) MON 6 fingers (gain 6) gave 113.8 mV nominal but sample
  2 still collapsed; (3) MNA 2 fingers and MON 14 gave 132.8 mV nominal and sample 2 still
  collapsed. The sink mirror needs a ratio that does not depend on a tiny diode's VT without
  slowing node A, which is redesign work for the corner and mismatch pass; the row stays open.
- **A larger standing current made the boost latch.** With the sensing pair at 500 nA, node X
  rose after a VOUT rise and stayed there, the source path held the gate up and VOUT
  collapsed.
- **The undershoot was 169 mV at typical.** The sensing node X is not low impedance: the
  common-gate pair needs about 40 mV of X per e-fold of current, so X followed VOUT for the
  first 100 to 150 mV of the droop and the boost started late. A smaller dead band (164 mV) or
  CB 6 pF (166 mV) rang at ff and -40 C. The fix drives MCN's gate instead of holding it: a
  copy of the X-dependent current (MSN) feeds a two-diode stack on MCN's gate (G), so G rises
  about twice as far as X falls and X needs a third of the swing. Undershoot is now 111 mV at
  typical and 108 to 129 mV at the corners and crossings.
- **The sensed gate drive first made things worse.** With MCN still 16u/2u the G node took
  about 170 ns to move, gave no early help and then drove too hard, so the sink and source
  took turns and VOUT collapsed at typical. A short MCN and G stack (0.5 um) made G fast, and
  the sink output had to come down from 18 to 7 fingers before typical and ff at -40 C stopped
  ringing. A current limit in the sink path also stopped the ringing but cut the peak sink
  current (141 mV at typical), so it was dropped.
- **Output gates turned on late.** Nodes A and B rest at the rails, and large output gates fed
  by a small net current delayed the output by 200 to 300 ns. Gain 1 ahead of the dead band
  and 0.4 um output fingers fixed it.
- **The PMOS sensing device needs its own well.** With its bulk at VIN, X rose to 0.95 V at
  slow and the NMOS sensing bias collapsed.
- **A dead band of half a unit let 235 nA idle into DRV.** One full unit fixed it.
- **On sg13_hv devices ng divides w.** ``w`` is the total width, so fingers are written as
  ``w`` = finger width times ``ng``.

## Bias

- **The fast/slow spread was 2.18 and 0.51.** M1 at 4u/2u sat in moderate inversion. At 16u/2u
  (and 128u/2u for M2) the spread is 2.07 and 0.52, close to what rhigh alone gives.
- **The core started without its start-up.** On a 10 us ramp PBIAS lagged VIN, the mirror
  conducted and the current built up, so a stuck-bias test had nothing to catch. A 0.6 pF
  capacitor from PBIAS to VIN holds the zero state; 0.2 pF was not enough.

## Benches and tools

- **Operating points landed in dead states.** An ideal current-sink load drove VOUT below
  ground, and the bias has a zero-current state. Loads are now sinks with about 50 mV of
  compliance, and the AC benches seed PBIAS, VOUT and FB with ``.nodeset`` and print nothing
  unless the bias and VOUT check out.
- **The iq bench took the bias monitor's current with the wrong sign.** It read 4.22 uA
  against 3.71 uA from the block budget. The copy's current is now added back correctly.
- **Two benches printed figures they should have withheld.** ``reg`` checked the bias and the
  VOUT mean but not the ripple, so a VOUT ringing 10 mV around 1.200 V read 0 mV, and
  ``startup_peak`` printed its peak with no check at all, so a dead output met its row. Both
  were found by the stand-in regulators of ``tests/benches.test.tcl``. ``reg`` now withholds
  its figure above 5 mV of ripple, ``startup_peak`` unless the bias and VOUT have settled, and
  the step bench's ripple window is 50 us instead of 10 us.
- **xschem exited 10 and make deleted good netlists.** A symbol's pin direction (in) did not
  match the schematic's iopin (inout). Every symbol pin is inout.
- **Tcl accepts nan and inf as doubles.** The loop-margin reader checks fields against a
  decimal pattern instead.
