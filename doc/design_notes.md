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
