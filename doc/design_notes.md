# Design notes

Each entry is a failure met while designing, with its cause and fix. Figures come from
schematic simulations in ngspice; the run is named with each.

## Loop

- **A capacitor from GATE to VIN did not help PSRR at 100 kHz (first attempt on the stretch row).**
  With 0.5, 1 and 2 pF of cap_cmim from GATE to VIN in ``ldo_open`` (one-off ``psrr`` decks on the
  schematic), rejection at 100 kHz and 1 mA was 12.87, 12.85 and 12.80 dB at typ (12.91 dB without)
  and 10.63, 10.60 and 10.54 dB at slow (10.68 dB without). The pass device's own gate capacitance
  already ties GATE to VIN, and at 100 kHz the loop gain near 4 sets the rejection, so more coupling
  only loads the gate. Not kept.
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

### Steered boost, first schematic cuts

The boost is being changed so that the detector gives a magnitude and the amplifier chooses the
sign. Before building it into the cells we took it through one-off ngspice decks on the schematic:
a prototype netlist of ``ldo_ea`` and ``ldo_boost`` (not committed), the landed ``ldo_bias``,
``ldo_pass`` and ``ldo_divider`` with C_ff added, estimated wire loads of 25 to 50 fF on every inner
node of the boost and 90 fF on X (the drawn core's extracted wiring was 27 to 120 fF), and the
regulator's own ``step``, ``train``, ``startup_peak``, ``loop``, ``psrr`` and ``iq`` decks. Figures are
nominal devices unless a mismatch run is named. The injection boost stayed in the cells until the third
drawn cut held every locked row (see "Four threshold units, the detector's rest oscillation, and the cut
that landed" below).

The prototype's structure:

- In ``ldo_ea``, a PMOS diode on BST receives the boost current I_B, and a copy (gain 3) is the tail
  TB of a boost pair (16u/1u, gates on VREF and FB, own well). Its branches go into short gain-4
  mirrors: the FB side pulls DRV down, the VREF side pushes it up through a short PMOS mirror. At rest
  TB carries only what leaks through BST, so the short mirrors take no part in the offset.
- In ``ldo_boost``, CB (6.1 pF) couples VOUT into the class-AB common-gate pair at X. The falling side
  keeps the sensed gate drive (MSN into the SP mirror and the two-diode stack at G). Each half is
  copied (gain 2) into the tail of its own steering pair on FB and VREF, which passes it to BN only
  while the error has that half's sign and sends it to VSS otherwise.
- BN is the expansive input: a sink of NBIAS units about 1.6 times BN's rest current, a diode that
  takes the excess, and a replica-biased source follower that supplies the deficit, so BN rests just
  under the diode's conduction instead of at 0 V. A copy of BN (gain 2) sinks I_B from BST.
- An error-keyed share of BST, from two half-wave cells on copies of the pair's branches (NA, NB),
  each with a small dead zone. Because it drives the boost pair, whose output goes as k I_TB tanh, its
  drive goes as the square of the error near balance and it does not feed the main pair's own tail.
- C_ff as two 22 to 24 um cap_cmim units across the divider's upper half.

What failed, and what was done about it:

- **The threshold on the steering tail collapsed it.** With the threshold sink on T1, the tail rested at
  0.06 V and had to slew about 1 V on the small excess current, so the boost fired 140 ns into the
  edge and the step was 263 / 291 mV at typ. The halves are now steered first and the threshold sits
  on BN.
- **X followed VOUT.** Without a sensed drive, X fell 75 mV while VOUT fell 82 mV in the first 60 ns
  at typ, because a common-gate device in weak inversion needs tens of mV per e-fold of current. The
  boost fired at 75 ns and the step was 176 / 174 mV at typ. The sensed drive on the falling side
  brought the undershoot to 122 to 127 mV at typ. The rising side still has none.
- **BN slewed from 0 V.** Below its threshold BN rested at 0.07 V and took about 50 ns to reach the
  diode's conduction. The follower clamp cut this to about 30 ns (undershoot / overshoot at typ 118 /
  131 mV, with the threshold still at the rest level of the next item).
- **A threshold at the rest level let the boost idle.** With the sink equal to BN's rest current, BST
  idled near 80 nA and the boost pair drove 0.1 to 0.4 uA each way into DRV at rest. The step met
  150 mV with margin (slow 114 / 133 mV, fast 127 / 134 mV), but PM at 10 uA fell to 37 deg at typ and
  30 deg at fast. At 1.6 times the rest level and a clamp reference of 10 nA, BST idles at 1 to 3 nA
  and PM at fast and 10 uA is 46.8 deg (49.2 deg with a 5 nA reference), while the overshoot returned
  to 164 mV at slow and 176 mV at fast. Rest suppression and onset trade against each other on BN,
  because the swing BN must make is n U_T ln of the suppression ratio.
- **The pull-up through the main PMOS mirror rang.** Sinking the boost pair's pull-up side into NP (the
  landed M11/M12 mirror, biased at rest) instead of its own short PMOS mirror put the mirror's slow
  pole into the boosted loop: VOUT rang for 100 us at typ and fast. Not kept.
- **The rising half fires late.** On the falling-load edge at slow, BN crossed its threshold after
  60 ns, and BST, TB, QA and QP took another 30 ns, so the pull-up arrived about 130 ns into the edge.
- **The start-up peak needed the error-keyed share.** Without it the peak at fast and 10 uA was
  1.532 V (1.477 V at typ). With it, 1.312 V at fast and 1.294 V at typ.
- **The error-keyed share leaked at rest.** The pair's branches are not balanced at rest (about 15 nA
  at fast and 10 uA), so BST idled at 10 nA and PM at fast and 10 uA fell to 40.5 deg. A dead zone of
  a 0.3u/30u NBIAS sink on each half-wave node brought it back to 46.4 deg. At 1 and 5 mA the
  imbalance is hundreds of nA and passes the fixed dead zone, so BST idles at 0.15 to 0.64 uA there.

Figures of the latest cut (clamp reference 5 nA, threshold 1.6 times rest, error-keyed share with
dead zone), nominal devices unless noted:

| Case | Figure | Limit or target |
|---|---|---|
| step at typ / slow / fast | 97.0 / 116.2, 120.3 / 142.0, 106.1 / 102.5 mV | 150 mV |
| step at ss, 105 C and ff, 105 C, 1.62 V | 144.8 / 150.5, 118.9 / 108.1 mV | 150 mV |
| step at ff, -40 C | 69.1 / 86.4 mV | 150 mV |
| rebound after the falling edge | 31.6 typ, 76.3 slow, 75.4 fast, 176.2 mV at ss, 105 C | 50 mV |
| step over 30 mismatch samples at fast | 28 samples within 115.6 / 142.4 mV, 2 without a figure (VOUT at rest 38 and 26 mV low) | 150 mV, every sample |
| train at slow / typ / fast | 145.3 / 99.3 / 108.8 mV | 150 mV |
| start-up peak at 10 uA, fast / typ / slow | 1.312 / 1.294 / 1.269 V | 1.35 V |
| PM at 10 uA, typ / slow / fast | 61.5 / 28.1 / 49.2 deg | 45 deg |
| PM at 1 mA and 5 mA, worst | 54.5 deg (fast, 1 mA) | 45 deg |
| BST at rest, 10 uA / 5 mA, fast | 1.4 nA / 644 nA | about 0 |
| PSRR at 1 kHz, slow / typ | 50.5 / 61.0 dB | 45 dB |
| iq at typ | 8.09 uA | 20 uA (stretch 10) |

The cut before the error-keyed share (same threshold, clamp reference 10 nA) gave, over the same 30
samples at fast, 7 undershoots over 150 mV (worst 179.1 mV) and 29 overshoots (worst 206.7 mV); its
train was 146.0 / 126.5 / 147.1 mV at slow, typ and fast. A review of that cut (rows 55 to 64 of the
review table) found the pull-up boost late and unreleased, so that at ss and 105 C it parked the gate
60 mV under VIN and VOUT then fell 397 mV below its final value, and the boost pair in strong
inversion at the peak with both sides conducting.

Two later cuts, with the same decks:

- **A release from the dumped currents.** The currents that the steering pairs sent to VSS go into a
  diode whose copy sinks from BN, so BN sees the passed minus the dumped current minus a threshold of
  two NBIAS units. The dumped side conducts when VOUT turns back while the error keeps its sign, which
  makes it the release. Step at typ / slow / fast 115.8 / 107.3, 127.7 / 126.0, 135.5 / 101.2 mV,
  rebound after the falling edge 27.4 / 46.1 / 70.4 mV, PM at 10 uA 58.5 / 67.7 / 46.4 deg. It still
  misses at ss, 105 C (162.0 mV of undershoot, 168.4 mV of sag after the falling edge) and on the
  train (155.4 mV at slow, 183.1 mV at ss, 105 C), and over 30 samples at fast 4 undershoots exceed
  150 mV (worst 168.1 mV) and 3 samples give no figure. The sag at ss, 105 C is the gate driven to
  1.266 V, above its 0.1 mA level, while VOUT returns at the load's 0.2 V/us with the error still
  positive. The error-keyed share, which follows the error's magnitude, keeps pulling up in that
  phase, and the light-load pull-down then needs 1 us to bring the gate back.
- **A faster front end for both halves.** MCP is now 16u/0.5u with its gate and its replicas' on a node
  GP held about 0.12 V above VSS by an rhigh string that carries only the replica currents, so the
  rising side stays saturated and in weak inversion. Each half has its own threshold node (BNF, BNR),
  gain 4 into its steering tail, and a threshold that is a copy of the other half's current, so the
  ratio holds over the corners (1.6 to 2.1 on an earlier cut with the same ratios) and the threshold falls while the input rises;
  the other half's current rising when VOUT turns is also the release. No error-keyed share. Step at
  typ / slow / fast 118.8 / 105.8, 114.2 / 119.2, 131.7 / 98.5 mV, at ss, 105 C 134.3 / 145.8 mV and at
  ff, 105 C, 1.62 V 137.2 / 106.1 mV. BST idles at 0.40 nA at typ and 0.98 nA at fast, PM at 10 uA
  61.3 deg at typ and 50.4 deg at fast, 69 to 86 deg at 1 and 5 mA, PSRR at 1 kHz 49.9 / 48.5 dB at
  typ / slow, start-up peak at most 1.264 V, iq 6.63 uA. It misses the train at slow (177.3 mV) and at
  ss, 105 C (202.4 mV). Over 30 samples at fast, the 23 that regulate stay within 136.2 / 114.2 mV,
  but 7 ring at rest (5 to 41 mV peak to peak) or rest 65 mV high and 25 mV low, because a mismatch
  of the cross copies moves the threshold onto the rest current. The operating point at slow and
  10 uA does not converge (singular matrix in the GP string), so the loop and PSRR decks there take a
  transient operating point.

Two more cuts, and the new benches run on the prototype (``boost`` block bench, ``boost_loop`` broken
at BST with the band reading of ``bench/loop_margin.tcl``, ``loop`` with I_B forced), typ unless named:

- **Return rejection on the faster front end.** Each half's dumped current also sinks from its own
  threshold node, so the return phase is rejected there as well as by the cross thresholds. Rebounds
  fell to 0 / 2.0 mV at typ, 0 / 23.4 mV at slow and 0 / 12.7 mV at fast, with steps of 108.8 / 130.3,
  122.9 / 130.5 and 128.5 / 135.2 mV; the train at slow stayed at 173.5 mV.
- **Why the train misses at slow.** After each falling edge the excess charge on the 500 pF drains only
  through the 0.1 mA load (80 mV takes 400 ns), so the pass device must stay off and the gate above its
  0.1 mA level (1.02 to 1.06 V against 0.868 V) for most of the light phase. Each rising edge of the
  train then starts with 0.15 V more gate travel, and the boost fires 70 ns in. Limiting the boost tail
  made it worse: a series limiter of 16 to 40 PBIAS units under MBT gave 517 to 673 mV (it takes the
  0.1 V of headroom TB has at slow), and an NBIAS limiter of 8 to 32 units on the BST line 344 to
  596 mV.
- **Block bench.** Onset 50.9 / 53.0 / 49.2 ns on the falling edge and 65.3 / 65.8 / 66.9 ns on the
  rising one at typ / slow / fast, against 20 ns at slow. With the bench's own 80 ns edge the boost
  peaks after VOUT turns, so the return carries 364 to 671 % of the growth charge on the falling edge.
  Rest 0.17 to 0.44 nA, tail V_SD at the peak 0.11 V at slow.
- **Boost loop** (5 mA, 100 mV of held error, 4 uA of coupled current): -1.6 deg and -0.86 dB. |T| is
  -6 dB at low frequency, where the main loop holds VOUT, and above 1 from about 1.1 to 15 MHz. Half
  the BST to TB gain gave -1.8 deg, gain k of 2 gave 20.9 deg and 14.3 dB, both together 25.5 deg and
  8.6 dB, against 30 deg and 10 dB. With k of 2 the undershoot at slow is 159.8 mV, past the locked
  step row.
- **Main loop with I_B forced** at 15 uA: 20.7 deg at 1 mA and 26.2 deg at 5 mA (crossover 6 to 9 MHz);
  at 0.1 mA with 0.36 uA (the level that gives 4.3 uA of drive) 36.1 deg. Gain k of 2 gave 27.0 deg at
  1 mA, with half the BST to TB gain as well 28.9 deg.

The step needs a large chain gain and both boosted loops a small one, which is the landed boost's own
conflict. The hold is what should break it: a peak hold whose one-way element carries only the small
leak at a conducting operating point has a slow small-signal pole, so it low-passes the boost loop,
while a large edge still charges it fast.

- **A follower hold on each threshold node (first hold attempt).** The diode on BNF and BNR became a
  hold: a source follower from BN charges a hold node H, a device on H sinks BN's excess, and the copy
  into BST takes its gate from H. H is discharged by the opposite half's dumped current, which is the
  rest current at rest, nearly nothing while the excursion grows and large once VOUT turns back. It
  made everything worse: undershoot / overshoot 173.8 / 181.2 mV at typ and 395.1 / 248.1 mV at slow,
  and the boost loop -42.1 deg. BN must now climb two gate drops (the follower and the hold device)
  before the hold conducts, which costs the onset most at slow.
- **The same hold behind a PMOS follower (second hold attempt).** A PMOS source follower on one bias
  unit ahead of the NMOS follower puts H near BN, so the hold device acts as BN's diode while it
  tracks. The level shift was gone, but the release through the opposite half's dumped current was
  too slow: 246.8 / 163.8 mV at typ and 370.5 / 216.9 mV at slow, rebounds of 62.0 and 102.1 mV after
  the rising edge, and the boost loop at typ still short of gain margin (-3.1 dB). A hold whose
  release does not depend on the opposite half reaching its own threshold is the next thing to try.

#### Why the rest state does not hold

Measured on the faster front end with 0 V probes around each threshold node (prototype decks at fast,
0.1 mA, averages over 10 us before the edge):

| | Input into BNF | Threshold | Margin | BST | Into DRV, down / up | FB - VREF |
|---|---|---|---|---|---|---|
| nominal | 762 nA | 977 nA | 1.28 | 0.99 nA | 11 / 13 nA | -1.3 mV |
| sample 21 | 922 nA | 967 nA | 1.05 | 44 nA | 0.44 / 0.49 uA | -12.7 mV |
| sample 4 | 564 nA | 644 nA | 1.14 | 117 nA | 0.86 / 0.82 uA | +8.7 mV |

- The falling half's margin is thin, 1.28 with nominal devices, and mismatch of the short copies and
  the steering pairs takes it near 1. The keep-alive follower then lets BN's diode conduct smoothly,
  so BST idles at tens of nA.
- The boost pair's short gain-4 mirrors (1u/0.5u) turn that idle into a net 40 nA or so into DRV,
  which the main amplifier (about 0.43 uA of tail at 0.1 mA) can only cancel with a static error at
  FB. The steering pairs read that error and steer more current into the half that is already past
  its threshold, so the state latches, and with BST in the uA range it bursts and rings (41 mV peak to
  peak in sample 23). The same DC loop, with a gain above one, is the likely reason the operating
  point at slow finds no solution; the GP string is not, since an ideal resistor in its place fails
  alike.
- Sinks of one to 32 NBIAS units on QA and QB, a three-unit falling threshold and short mirrors of
  twice W and L quieted 26 to all of the failing samples, but each of them cost the rising half:
  the overshoot at ss, 105 C rose to 148 to 159 mV, and where that was won back the loop rang at 5 mA.

#### Return rejection holds the rest state

The cut with each half's dumped current subtracted on its own threshold node (return rejection, above)
was not in the mismatch runs of the study above, which used the front end without it. At rest the
passed and the dumped current of each half are equal, so the margin there is the whole threshold
(about 1 uA) instead of a ratio of 1.28, against a steering-pair offset worth about 100 nA. Over 30
mismatch samples at fast and 30 at typ (prototype decks, schematic with estimated wire loads) every
sample regulated quietly at rest. Worst step 154.8 / 153.2 mV at fast (3 and 2 samples over 150 mV),
132.9 / 162.1 mV at typ (1 sample over). With nominal devices and mismatch where the row asks for it:

| Row | Figure | Limit |
|---|---|---|
| step at typ / slow / fast | 108.8 / 130.3, 122.9 / 130.5, 128.5 / 135.2 mV | 150 mV |
| static error at 1 mA, mean +/- 3 sigma, 30 samples | -16.6 to 9.5 typ, -16.0 to 9.1 slow, -16.8 to 10.2 fast mV | 25 mV |
| VOUT error, 10 uA / 1 mA / 5 mA, worst corner | -2.1 / -3.1 / -4.3 mV | 25 mV |
| PM at 10 uA / 1 mA / 5 mA | typ 63.3 / 74.4 / 82.0, fast 52.3 / 73.5 / 79.3, slow 1 and 5 mA 80.1 / 86.2 deg | 45 deg |
| PSRR at 1 kHz, typ / slow / fast | 50.1 / 48.5 / 51.2 dB | 45 dB |
| start-up error, typ / slow / fast | -3.1 / -3.0 / -2.8 mV | 25 mV |
| dropout at slow, -40 / 105 C | 1.1961 / 1.1960 V | 1.176 V |
| iq at typ | 7.35 uA | 20 uA |

PM at slow and 10 uA is the open one. The operating point there does not converge (gmin stepping
fails with a singular matrix at GP1, inside the GP string, and source stepping fails too), and the
transient operating point that ngspice falls back on lands on a partly conducting boost (BNR 0.55 V,
about 20 nA each way in the boost pair), around which the loop reads -63 deg. The true rest state at
slow and 10 uA, from a transient, is quiet (BST 0.18 nA, 10 nV of ripple). Seeding BNF, BNR and X at
their rest levels, more iterations and finer steps, and a smaller gmin did not bring the operating
point there. The cut before the GP string and the cross thresholds had no such trouble (63 deg at slow
and 10 uA), so the DC structure of that front end is where to look.

#### The cut drawn

The faster front end was drawn into the core as it stood (schematics typed out by the device-table
scripts, ``layout/core.tcl`` redrawn from one device table, the GP string from the kit's rhigh PCell,
the boost line split into BST and BOOST ports so that the boost loop can be broken there). ``signoff run
signoff/core.toml`` passed: DRC clean, LVS of 74 devices, 920 fF of wiring, 27981 um2, the tie fault
at 63 LU.b violations. BNF and BNR carry 35 to 46 fF of drawn wiring against the 25 fF estimated, X
102 to 105 fF against 90 fF. On the extracted core (``signoff sim`` of the regulator's benches):

- at rest at 0.1 mA VOUT rings 15 mV peak to peak at typ and 54 mV at fast and sits 6 to 8 mV high,
  so the step prints no figure there; slow gives 105.5 / 113.6 mV;
- at fast and 10 uA the start-up ends 38 mV high, so ``startup_peak`` prints no figure;
- the boost loop at typ and 5 mA gives -50 to +35 deg on the falling side, and on the rising side
  22.7 and 36.3 deg where |T| passes 1 at all;
- the block bench gives onsets of 36 to 61 ns falling and 57 to 73 ns rising, 55 to 173 uA of drive
  80 ns after VOUT turns, and return charges of 363 % and more;
- PM at typ is 61.1 deg at 10 uA, with I_B forced 21.2 / 26.6 deg at 1 / 5 mA and 36.6 deg at 0.1 mA.

That cut misses locked rows, so the cells keep the injection boost. The drawing, the schematics, the
new benches (the block bench with its stand-in tests, the boost loop broken at BST with the band
reading, the main loop with I_B forced) and their rows are in the project's history as the four
commits from "Steered boost and its amplifier tail as generated schematics", undone by "Injection
boost back in the cells".

#### Bias-unit thresholds and the second drawing

The cross thresholds were the cause of the failing operating point: with them replaced by sinks of
NBIAS units, the operating point at slow and 10 uA converged with no stepping failure. Since return
rejection puts the rest margin on the whole threshold, a few bias units are enough. On the schematic
with two, three and four units the steps were 109.9 / 116.6, 111.8 / 124.3 and 113.4 / 130.9 mV at
typ; two units left a rebound of 94 mV at fast, so three were drawn. With three units, schematic and
estimated wiring: PM at least 51.4 deg at the three corners and loads, static error -16.9 to 10.1 mV
over 30 samples at each corner, 6 of 90 mismatch steps over 150 mV (worst 155.6 mV), PSRR at 1 kHz
48.3 dB at slow, start-up peak 1.427 V at fast and 10 uA, train 159.9 / 167.5 / 129.4 mV at typ /
slow / fast. A review of that cut is rows 65 to 73 of the review table.

Drawn (the return-rejection devices in their own row with MDN and MNM, the thresholds as three 1u/4u
units each, NBIAS a port again), ``signoff run signoff/core.toml`` passed with 29157 um2 and 70 LU.b
violations in the planted tie fault. On the extracted core (``signoff run signoff/mekvo.toml``):

| Row | Drawn cut | Landed injection boost |
|---|---|---|
| step at typ / slow / fast (locked) | 141.3 / 104.7, 120.5 / 124.9, 145.7 / 134.8 mV | 130.5 / 108.7, 148.6 / 130.6, 146.3 / 143.9 mV |
| static error, 30 samples a corner (locked) | 3 of 90 samples ring 5.5 to 9 mV at 1 mA and give no figure; the others -14.5 to 8.3 mV | -13.7 to 10.6 mV |
| PM at slow and 10 uA (locked) | no figure: the operating point is not found | met |
| PM elsewhere, PSRR at 1 kHz, VOUT, dropout, start-up (locked) | met, PSRR 47.8 dB at slow | met |
| step over 90 mismatch samples | 8 undershoots and 3 overshoots over 150 mV, 3 samples without a figure | 25 and 8 over |
| step at ss, 105 C | 177.1 / 145.8 mV | 160.8 / 165.3 mV |
| train at typ / slow / fast | 147.9 / 163.8 / 148.3 mV | 158.4 / 288.3 / 179.3 mV |
| train over 30 samples at fast | 10 over 150 mV, worst 162.5 mV | 28 over, worst 203.0 mV |
| start-up peak at fast, 10 uA | 1.416 V | 1.581 V |
| boost loop at 5 mA | -46.0 deg worst (fast) | -9.0 deg worst (fast), another bench |
| boost onset / drive 80 ns after the turn | 52 to 78 ns / 25 to 57 uA | not measured |
| iq at typ | 8.28 uA | 7.90 uA |

Of the planted faults, ``boost_open`` was still caught by ``step_up`` on this drawing; ``comp_units`` and
``boost_open_model`` could not be judged, because ``pm`` (at slow and 10 uA) and ``model_undershoot``
(the model is not fitted to this boost) fail without them. That run passed 20 of its 45 rows.

A fourth threshold unit, added to the extracted netlist by hand, quieted the three ringing static
samples (under 1 mV peak to peak) but took the undershoot at fast to 149.5 mV. A MOS resistor in place
of the GP string did not bring the operating point at slow either, so the cause of that is not the
string. The cells keep the injection boost. This drawing is in the history as the commit "Steered
boost drawn again with return rejection", undone by the one after it.

#### Four threshold units, the detector's rest oscillation, and the cut that landed

The third drawing starts from the second and is the one in the cells. Figures are from ``signoff sim``
of one bench at a time on the extracted core unless a full ``signoff run`` is named.

- **The operating point at slow and 10 uA.** Newton's gmin and source stepping both fail there on the
  extracted core, and ngspice's own transient fallback ran only 10 us and stopped at VOUT 1.170 V, so
  the range check gave no figure. A solution exists: the schematic's Newton point is 1.19842 V, and
  a transient from the same start reaches 1.19830 V within 100 us (1 ms and 2 ms give the same value
  to 1 uV). Seeding BST, NBIAS, DRV and GATE with the schematic's values let Newton converge, but none
  of the four subsets tried (DRV and GATE, BST, BST and NBIAS, NBIAS) did, and a 1 GOhm shunt on the extracted string's floating body nets (1e15 Ohm from
  signoff), ``rshunt``, a larger ``gmin``, more iterations and KLU did not help. The loop and PSRR
  benches therefore take ngspice's transient fallback over 100 us. A review found that such an end
  point can be a snapshot of a ring (review row 79), so both benches now run the rest state on for
  20 us and give no figure unless VOUT holds within 0.2 mV. PM at slow and 10 uA is 71.9 deg.
- **Three samples rang at 1 mA with three threshold units.** A fourth unit on BNF and BNR quieted them:
  every one of the 90 static samples regulates. It cost the fast step (145.7 / 134.8 mV to 149.3 /
  145.3 mV, first attempt on the margin), which we put down to the n U_T ln(4/3) of extra swing X
  must make before the steering passes four units.
- **C_ff of four units** across the divider's upper half (second attempt) gave 128.5 / 135.0 mV at fast
  but rang at ff and -40 C (184.6 mV, rebound 142.0 mV, 100 us to settle). **Three units** (third
  attempt) gave 142.1 / 139.8 mV at fast, 144.1 / 109.8 mV at typ and 117.7 / 127.4 mV at slow, with PM at
  least 52.3 deg.
- **The detector oscillated at rest.** With the stillness check in place, the loop and PSRR benches gave
  no figure at typ and fast: VOUT moved 0.4 to 2.1 mV in 20 us from a Newton operating point. A
  transient at typ and 1 mA showed a steady 0.38 mV ring at 0.54 MHz (the same with reltol 1e-6 and
  4 ns steps), and the boost block bench with VOUT held showed 71 mV peak to peak at X and 238 mV at
  G. The loop through X, MSN, the SP mirror, G and MCN closes through MNG and MPG into GP, whose string
  is 680 kOhm with only 0.25 pF on it. With 0.75 pF more on GP, or 0.5 pF on G, X rang by less
  than 0.1 uV; 0.2 pF on G left 4 mV. CGP is now 1 pF (26 um), which holds GP and loads none of the
  detector's fast nodes. The rest ripple in the step bench at typ fell from 0.83 mV to 5 uV, and the steps moved to 106.5 / 125.6 mV at typ, 117.4 / 125.9 mV at slow and
  122.3 / 139.1 mV at fast. The same ring had made the block bench's falling-edge figures depend on
  where in its cycle the edge arrived (peak 17 to 29 uA and charge 0.01 to 0.39 pC for rests of 100
  to 450 us at typ).
- **The planted Cm fault.** With Cm at 30 fF the loop oscillates. Before the stillness check, Newton
  failed at slow and 10 uA and 1 mA and the transient end point was out of range there, while the
  other seven points gave -26 to 4 deg. With the check, the three points at 5 mA do not hold still
  either, and four more lie out of range, so only 10 uA at typ and fast give a figure (4.0 and
  0.7 deg). signoff counts the row as not measured rather than failed, and the fault is listed as
  open. Seeding BST, NBIAS, DRV and GATE did not bring a DC solution on the fault's decks at slow;
  ``rshunt``, a larger ``gmin`` and KLU were tried on the unfaulted deck only.
- **The boost bench's rest** is now 100 us instead of 450 us. Its figures on the rising edge agreed
  within 0.1 % over rests of 100 to 450 us before the CGP change, and the run takes 80 s instead of
  215 s at typ, which keeps CI near 30 minutes with 30 mismatch samples.
- **Crossing with best-case passives.** At ss, -40 C, 1.62 V with bcs resistors and capacitors (a
  one-off copy of the slow step deck on the extracted core) the step is 117.3 / 126.3 mV, against
  117.4 / 125.9 mV with the slow corner's own passives.

The full ``signoff run signoff/mekvo.toml`` of this cut (extracted core) met every locked row except
the model's, which has no figure, and passed 26 of its 45 rows. The README's results table gives its
figures beside the injection boost's.

What is left of the plan's boost:

- the gain carried in k through steering cascodes rather than in the separate boost pair's tail,
  which at slow is in triode at the peak (review rows 67 and 77);
- a hold with a release on VOUT's turn, so that the return does not fire the boost (review row 76)
  and the boost loop and the boosted main loop reach 30 deg and 10 dB (review row 74);
- matched pull-up and pull-down paths out of the boost pair, which now leave VOUT 27 to 35 mV high
  while I_B is held (review row 75);
- an error-keyed tail for the start-up peak whose dead zone follows the tail current;
- then the model's refit to the new boost.

### Third pass, for the drawn wiring

The second pass met the step rows on the schematic but collapsed once the core was drawn (Layout,
below). The third pass was designed against the wiring itself: first on the schematic with the first
drawn core's extracted wiring as loads (one-off decks, nominal devices, and mismatch seeds 1 to 24 at
typ and 1 to 16 at fast), then on the redrawn core's extracted netlist in the same decks.

- **Where the collapse came from.** In the wired deck at typ, VOUT fell 65 mV in the first 50 ns of
  the edge before node A moved. X follows VOUT almost one for one at the start of an edge (in the
  first 36 ns VOUT fell 31 mV and X 31 mV, in an unwired deck with 8 pF of CB), because the detector
  idled at 35 nA (13 nA at ss and -40 C), and A then had to slew from 0 V to the threshold of MON.
  The sink answered late and too hard: the gate went from 1.18 to 0.63 V, VOUT
  rose to 1.32 V, the source fired, and from there the two paths took turns near 9 MHz.
- **A larger detector idle and a wider source dead band.** The VGN stack is now one PBIAS unit
  instead of four in series (the detector idles at 83 nA at typ, 18 nA at slow and 200 nA at fast,
  operating points of the final schematic), with dead bands of three units at A and eight at B
  above the mirrored idle. With seven units at B, one ff, -40 C sample of eight rang at start-up and
  held VOUT at 0.13 V (``static`` deck); with eight, all 16 samples tried there regulated in the
  wired deck, while on the extracted core 2 of 30 still ring (attempt 15).
- **More coupling, lower output gains, a faster sense stack.** CB is 6.1 pF (eight 22.6 um units),
  the sink gain 4 (MON four fingers) and the source gain 12 (MOP six fingers), and the sense stack
  runs at twice the current (MSN 16u/2u). With the wiring as loads, sink gain 5 collapsed at typ and
  fast (882 and 1089 mV), and 7 pF of CB collapsed one typ sample of 30 on the extracted core
  (742.9 mV) where 6.1 pF gave none in 46.
- **Short mirrors.** MDP and MPM at W/L 24 (3u/0.5u fingers) keep MCN out of triode at the sink's
  peak: at ss and -40 C, DP had fallen to 0.62 V with X at 0.59 V, and A stalled at 0.98 V. Every
  mirror of both paths is now at L 0.5u. With these and the soft block below, the extracted core's
  undershoot at ss and -40 C went from 182 to 149 mV and its overshoot at fast from 171 to 144 mV.
- **The opposite-path block.** A new cell, ``ldo_guard``, keeps a slow copy of VOUT (rhigh 2.5 MOhm
  into 3 pF, 4 to 12 us over the corners) and two comparators with a built-in offset of n UT ln 2
  (25 to 47 mV over the corners).
  While VOUT is below the copy, QS adds 24 PBIAS units (about 3 uA of coupled current) to the
  source's dead band, and while it is above, QK adds 12 units to the sink's. A slow recovery stays
  below the raised dead band while a new edge still fires. A hard block (clamping B or DP instead)
  held the sink off for 125 ns of the next edge of a train at fast (217 mV of train deviation
  against 165 mV without the block), found by the review of this pass.

Attempts on the drawn wiring, in order (wired decks unless the extracted core is named):

8. The opposite-path block alone, on the second-pass boost: the collapse stayed (1181 mV at typ),
   because the first sink firing alone overdrove the gate.
9. Without the sensed gate drive (MCN's gate held): the boost loop met its margins at 5 mA (34 to
   36 degrees, 10.4 to 11 dB) but the undershoot rose to 210 to 261 mV, because X then follows VOUT
   much further before MCN carries the coupled current.
10. A detector idle four and eight times larger again (stacks of four and eight parallel units,
    dead bands scaled): 174 to 241 mV and 213 to 321 mV of undershoot.
11. An overshoot clamp (a comparator of FB against VREF pulling DRV up with 2 or 8 PBIAS units) for
    the start-up peak at fast and 10 uA: 1.331 and 1.311 V, but the rebound after the falling
    edge grew to 169 to 226 mV and 394 to 526 mV. Not kept.
12. A source block during start-up (while FB is below VREF): the start-up peak at fast and 10 uA
    rose to 1.65 V, because the source path is what pulls the gate up during the ramp there.
13. The sink fade of attempt 7 on this boost (MRJ 3u, 4u, 6u): 3u removed a collapsing typ sample but
    gave 292 mV at slow; 4u and 6u left the collapse.
14. A tail boost of the error amplifier (four or six PBIAS units switched into its tail while QK is
    low) for the start-up peak, on the extracted core: 1.332 and 1.316 V at fast and 10 uA, but the
    rebound after the falling edge rose to 161 mV at fast and to 177 to 209 mV at ss, 105 C and in
    fast mismatch samples. Not kept.
15. For the two ff, -40 C samples of 30 whose source path oscillates from start-up on (samples 18
    and 21 of ``static_fast_cold``, extracted core): a source dead band of nine or ten units fixed
    both but gave 157 and 170 mV of overshoot at fast; twice the soft blocks (48 and 24 units) or
    a fourth unit of sink dead band left both; five source fingers left sample 18 and four left it
    at -55 mV, while the overshoot at ss, 105 C rose to 182 and 203 mV; a source block while FB is
    below VREF (with the tail boost of attempt 14) left it at -56 mV and raised the start-up peak at
    fast to 1.41 V.

### Drawing the guard

We drew ``ldo_guard`` into the core (RS from the kit's rhigh PCell, CS as a 2 x 2 cap_cmim array left
of Cm, the two comparator rows above the boost) and ran the regulator's benches on the extraction of
the whole cell. The boost could not take it, so the guard stays undrawn on this revision, with its
schematic and estimated wire loads on QS and QK. The drawn version and its resizing were made on a
branch that did not land, so they are not in this repository. The step figures below are ``step`` decks on the extracted core, from
``signoff sim`` or from its decks rerun by hand with an edited netlist, unless a ``signoff run`` is
named.

16. The guard drawn as designed: 144.1 mV of undershoot at typ, against 130.5 mV with the estimated
    wiring. QS carries 30.7 fF of drawn wiring (7.3 fF of it to DRV and 7.2 fF to VS). Deleting that
    wiring from the netlist gave 124.4 mV, and grounding the coupling of QS and QK instead gave
    144.6 mV, so the load on QS delays the source's block, not the coupling.
17. Two tail units in each comparator (``signoff run``): the locked undershoot at fast rose to
    152.2 mV, 233.6 mV at ff and -40 C, 40 of 90 mismatch samples over 150 mV (worst 246.9 mV),
    6 of 30 ``static_fast_cold`` samples with no figure, and the train at slow 315.2 mV.
18. A hold-off in the boost, in which the sink's own current pulls a node low that switches the
    source's block current into B, and the source's does the same for the sink, each held by a MOS
    capacitor. Typed into the extracted netlist it took ff and -40 C from 233.6 to 123.8 mV. Drawn
    (``signoff run``) it gave 153.3 mV at slow, past the locked row, and a train of 288.7 mV at typ
    and 407.5 mV at slow. The review of this change found the source's half sitting at its trip point
    at rest, holding the sink off past the next edge of a train. Not kept.
19. A sink dead band of two units and three tail units for the QS comparator (``signoff run``): the
    locked rows were met (undershoot 125.4 / 145.2 / 137.0 mV, overshoot 109.1 / 130.4 / 144.5 mV at
    typ / slow / fast) and ss at 105 C gave 147.2 mV, but 6 of 90 mismatch samples collapsed (561 to
    900 mV, the sink and the source taking turns for microseconds), one typical sample held
    VOUT at 1.146 V at rest with its source path conducting (B at 1.27 V), and ff at -40 C gave
    322.9 mV. Not kept.

Across these runs the undershoot at ff and -40 C moved between 134 and 329 mV when one device changed
by a unit (the QS tail from two to four units, the QK tail, a ninth unit of source dead band). The
boost loop has no margin there (``boost_pm`` -9 to -34 degrees at fast and 5 mA), so a few femtofarads
of drawn wiring decide whether an edge rings. The review measured DN's idle current at 87 % of the
source's eight-unit dead band, which is also where the typical sample of attempt 19 and the
ff, -40 C start-up cases sit. The next design step is a dead band with margin over the detector's
idle current, before the guard is drawn again.

The entries below come from the boost's second design pass. Unless a ``signoff`` run is named, the
figures come from one-off ngspice decks on the schematic (the kit's corner models, nominal devices or
the named mismatch sample, not committed), with the same sources, decap and load as the
``step`` and ``train`` benches.

- **The tiny output diodes made the boost collapse under mismatch.** Sample 2 of 30 at typical fell to
  1155 mV of undershoot. Both output mirrors now use 1u/1u diodes and fingers (MNA with seven MON
  fingers, MPB with eight MOP fingers), in strong inversion at the peak current. Sample 2 now gives
  128 mV and 123 mV, and every sample at ff and -40 C regulates (``static_fast_cold``, worst
  -11.7 mV, ``signoff run``). Keeping the old 0.4u/0.45u source diode with the new sink mirror still
  collapsed sample 2 (1169 mV), so both mirrors had to change.
- **The source gain of 32 ratcheted the gate up under a train.** The source gain is now 16 (MNM 2:1,
  MOP eight fingers). Reach bounds were added: a 1/8 replica of the pass device against four bias
  units shuts the source output (MCL pulls B to VIN) once the gate passes the level of about 10 uA of
  pass current, and a 1/2100 replica shuts the sink output (MCL2 pulls A low) above full load. VOUT no
  longer falls to 0 V in the train, but it still sags (238.3 mV at typical, 311.0 mV at slow,
  138.6 mV at fast, ``signoff run``). The gate ends each light phase at the source bound (1.34 V at
  typical against 1.18 V for 0.1 mA), so every rising edge has a larger swing to make.
- **The boost is a fast loop with no margin at heavy load.** The ``boost_loop`` bench holds the gate at
  its free DC level and draws a DC current through X in place of the edge's coupled current. At typical
  and 5 mA the sink path gives -11.5 degrees and -2.4 dB, crossing at 10 to 17 MHz, and the source path
  16 to 17 degrees and 6 dB. An AC run of the boost alone with 2 uA through X put about 87 degrees of lag
  at 10 MHz on top of the differentiator: the detector's pole (5 to 10 MHz, set by the coupled current
  and CB) and the DP and A mirror poles (about 15 MHz and above).
- **The overshoot at ss and 105 C grew to 203 mV.** MCP has only 30 mV of VSD at rest there (X at
  0.499 V, DN at 0.469 V), so the source path starts late, and the 1u/1u source mirror gives less
  current at its start than the old 0.4u/0.45u one (173 mV with the old gain of 32).

Attempts on the open boost rows (``step_down_slow_hot``, ``step_down_mismatch``, ``train_dev``,
``boost_pm``, ``boost_gm``):

1. Separate detectors for the two paths, each with its own 4 pF coupling capacitor, a rest current of
   2 to 6 bias units, a dead band of 1.5 times the rest current and a sensed gate drive on each side.
   Steps at typical, slow and fast were 103/115, 101/102 and 114/141 mV and the train met 150 mV at
   typical, but the train gave 221 to 410 mV at slow, the start-up peak at fast and 10 uA rose to
   1.48 to 1.53 V, the rebound after the falling edge reached 197 to 259 mV, and the quiescent current
   rose to 8.7 to 9.9 uA. Dropped.
2. A direct source bound, the source mirror fed from a replica diode of the pass device instead of VIN.
   It starved the source path (overshoot 400 mV at slow). Dropped.
3. Lower gains for margin (sink 3 to 6, source 5 to 9, first topology): the phase margin at 5 mA stayed
   between -12 and 26 degrees, while the steps at fast grew to 153 to 203 mV.
4. Faster nodes: a 0.6u/2.2u diode at A made the lag at 6.3 MHz worse (-155 against -149 degrees);
   three and six times the G drive gain and four times the VGN bias lifted the detector pole but left
   the phase at 10 MHz between -172 and -179 degrees.
5. For ss and 105 C: 10 to 20 MOP fingers, 0.5u to 0.7u source diodes, a narrower MCP and a twice as
   wide MDN gave 163 to 253 mV there, and every one that helped made the train worse (up to 1195 mV
   with 16 or more fingers).
6. For the train: the source bound at 8 and 12 units instead of 4 gave 224 and 215 mV at typical.

7. Fading the sink near full load instead of bounding it (MRJ 2u to 4u instead of 12u, so the sink
   bound acts at a few mA). With the extracted wiring as estimated loads, 2u removed the collapse
   (157 mV at typ, 277 mV at fast), but without the loads slow rose to 169 to 269 mV, because MRJ
   follows the bias unit, which spreads 0.52 to 2.1 times over the corners. A fade keyed to the pass
   current alone, with a reference that does not follow the bias unit, is the next thing to try.

What is left needs the parts the boost rules ask for and this pass did not build: the block of the
opposite path after a path has fired, a detector that starts without X travelling first, and mirror
nodes fast enough for a crossing near 10 MHz.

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
- **Some mismatch samples rang at ff and -40 C (fixed by the 1u/1u output mirrors above).** With the nominal devices every corner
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
  collapsed. The sink mirror needed a ratio that does not depend on a tiny diode's VT without
  slowing node A.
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

## Crossings

With the third-pass boost, the ``step`` deck on the extracted core gave 138.7 / 111.3 mV at ff,
105 C, 1.98 V with wcs passives, now within 150 mV, and 157.1 / 138.3 mV at ss, -40 C, 1.62 V with
bcs passives, where the undershoot misses 150 mV (one-off crossing decks, listed in
``signoff/pending``). The other crossings are rows of ``signoff/mekvo.toml``. The table below is from
the second pass.

Each block's shortest bench and the ``reg`` and ``step`` decks were run once at the crossings of the
specification's ranges, outside CI, on the schematic with the boost described above (one-off decks with
the kit's corner models, nominal devices).

| Crossing | Bias branch | Boost idle into DRV, charge gain falling / rising | VOUT error 10 uA / 5 mA | Step under / over |
|---|---|---|---|---|
| ss, -40 C, 1.62 V (slow and cold) | 133.4 nA | 0.000 nA, 20.2 / 26.9 pF | -1.5 / -3.9 mV | 110.5 / 136.3 mV |
| ff, 105 C, 1.62 V (fast and hot, low supply) | 522.8 nA | 0.232 nA, 11.9 / 6.6 pF | -1.1 / -2.8 mV | 127.1 / **157.6 mV** |
| ff, -40 C, 1.98 V (fast and cold, high supply) | 232.7 nA | 0.000 nA, 15.7 / 30.4 pF | -2.1 / -4.2 mV | 114.8 / 101.4 mV |
| ss with bcs passives, -40 C, 1.62 V | 227.7 nA | 0.000 nA, 14.9 / 16.8 pF | -1.4 / -3.0 mV | 115.6 / 125.2 mV |
| ff with wcs passives, 105 C, 1.98 V | 309.2 nA | 0.196 nA, 17.5 / 15.4 pF | -1.8 / -5.2 mV | 129.1 / **167.5 mV** |

- The divider held its ratio within 0.48 ppm at every crossing, and the pass device gave 5 mA with the
  gate at 0.43 V at ss and -40 C.
- **The overshoot misses 150 mV when hot at ff.** The rising side's charge gain falls to 6.6 pF at ff,
  105 C and 1.62 V, for the same late start of MCP as at ss and 105 C. The case is kept as the own row
  ``step_down_fast_hot_low``. The ff case with wcs passives cannot be written as a row of this
  configuration, because its passives' corner belongs to the corner itself, so it is listed in
  ``signoff/pending``.

### Overshoot when hot, on the steered boost

The overshoot on the 5 to 0.1 mA edge misses 150 mV at 105 C with typical transistors and with slow
transistors at 1.98 V, as well as at ss, 1.62 V, 105 C, where it was already listed. These crossings
are now rows (``step_down_typ_hot_low``, ``step_down_typ_hot``, ``step_down_slow_hot_high``). Figures
below are from ``signoff sim signoff/mekvo.toml step`` (or ``boost``, ``train``) with ``--at``, one bench
at a time on the extracted core with nominal devices. The attempts edit the extracted netlist by hand
(the device added, removed or widened, its wiring left as drawn), so none of them is drawn.

Cause, from the landed core at tt, 1.62 V, 105 C against tt, 1.80 V, 27 C:

- X follows VOUT almost one for one until the rising half conducts (X +76 mV at 27 C and +77 mV at
  105 C, 80 ns into the edge). MCP is in weak inversion, so the rising half passes its threshold of
  four bias units once X has risen by about n U_T ln of the threshold over the detector's idle. Both
  currents come from the same bias, so the ratio holds over temperature, but U_T is 26 % larger at
  105 C. At 80 ns BNR has risen 153 mV hot against 265 mV at 27 C. BST falls 50 mV below its rest
  101 ns into the edge against 87 ns, and QP, which pulls DRV up, follows BST by 13 ns at both
  temperatures.
- The gate has further to go, 0.55 to 1.10 V hot against 0.71 to 1.18 V at 27 C, and the surplus
  pass current charges the decap until it arrives. VOUT peaks 133 ns into the edge against 112 ns.

Attempts, each making the rising half conduct sooner:

| Rising half | tt, 105 C, 1.62 / 1.80 V | ss, 105 C, 1.98 / 1.62 V | Drive 80 ns after the turn, rising, typ | Train typ / slow / fast |
|---|---|---|---|---|
| landed: four units, gain 1 into RP, MB1 1u | 157.8 / 151.9 mV | 154.8 / 168.9 mV | 36.1 uA | 152.0 / 153.4 / 124.8 mV |
| 1: three threshold units on BNR | 148.1 / 142.9 mV | 146.8 / 160.7 mV | 42.4 uA (+17 %) | 155.8 / 157.3 / 124.3 mV |
| 2: gain 1.5 from DN into RP (MNM 6u) | 144.5 / 139.3 mV | 142.2 / 155.6 mV | 47.4 uA (+31 %) | 160.6 / 160.2 / 124.6 mV |
| 3: detector idle 1.5 times (MB1 1.5u) | 147.7 / 140.8 mV | 143.5 / 161.3 mV | 44.6 uA (+24 %) | 130.6 / 148.4 / 130.7 mV |

- Each of the three clears the three new rows and brings the listed ss, 1.62 V case down by 7.6 to
  13.3 mV, and none was kept. Each raises the rising edge's drive 80 ns after VOUT turns, a listed miss
  (``boost_release_rise``, 36.1 uA against 4.3 uA), by more than a tenth. With no hold and no release
  on VOUT's turn, what the rising half passes above its threshold after the turn follows the
  detector's slow decay, so whatever starts it sooner also leaves more of it on. Attempts 1 and 2 also
  worsen the train, and attempt 2 raises the rebound after the falling edge at typ from 0.4 to
  38.1 mV. Attempt 3 would meet the train at the three corners, but moves the undershoot at typ from
  106.5 to 112.2 mV.
- A smaller step of the same kind falls short: gain 1.25 into RP gives 150.3 mV at tt, 1.62 V,
  105 C with 41.8 uA (+16 %) of drive. Gain 6 in MRPC gave 142.5 mV there but a 65.7 mV rebound at
  typ, over its 50 mV row. A keep-alive follower twice as wide (MKAR 2u), which starts BNR nearer its
  diode's conduction, changed the overshoot by about 1 mV.
- The three rows stay listed in ``signoff/pending`` with the landed figures. The hold with a release
  on VOUT's turn, which the plan's boost still lacks, is what separates the onset from the drive left
  after the turn.
- The same runs show the rebound after the falling edge over 50 mV at these crossings (61.3 mV at
  tt, 1.62 V, 105 C, 80.1 and 89.0 mV at ss, 105 C, 1.98 and 1.62 V) and the rebound after the rising
  edge at 53.1 mV at ff, -40 C. The rebound rows are judged at the three corners only, so these are
  listed in ``signoff/pending``.

## Layout

- **The regulator's rows are judged on the extracted core.** ``signoff/mekvo.toml`` gives
  ``ldo_core`` its layout, so every bench simulates Magic's C-only extraction of the core (the
  wiring of the boost's nodes is 27 to 120 fF, X the largest), with ``ldo_guard``, the bias cell,
  the pass device and the divider as schematics with estimated wire loads.
- **The second-pass core collapsed on the load step.** With the extracted ``ldo_core`` (Magic, C only)
  in place of the two schematic cells, one-off step decks gave 1185 mV of undershoot at typ and
  1194 mV at fast: VOUT falls near 0 V and comes back in 7 to 14 us. Slow gave 169 mV and the
  overshoot was 167 to 170 mV at every corner; the loop decks gave 51.6 degrees worst (fast,
  10 uA). Removing the wiring capacitance of the sensed-drive nodes SP and G from the extracted
  netlist brought the undershoot at typ to 140 mV, and keeping 15 % of it gave 196 mV, so the
  boost's sensed gate drive cannot take real wiring. The overshoot grows with the wiring on B.
  The same collapse appears on the schematic with the extracted wiring of the boost's nodes added as
  estimated loads (SP 31 fF, G 36 fF, A 51 fF, B 46 fF, DP 49 fF, DN 41 fF, X 92 fF, YG 25 fF,
  VGN 52 fF): 1178 mV at typ and 1188 mV at fast. There the sink and the source fire in turn near
  9 MHz, the gate swings between 0.35 and 1.15 V, and VOUT walks down to 0 V over 1.5 us, the limit
  cycle that the negative boost-loop margins predict. One load at a time costs little (A adds 35 mV
  of undershoot, DP 14 mV, YG 16 mV, B 26 mV of overshoot); SP and G alone give 229 mV. With the loads,
  lower output gains (sink 3 to 6 fingers, source 4 to 6) gave 167 to 335 mV of undershoot and 171 to
  208 mV of overshoot at typ and fast, and the collapse came back at fast with six sink fingers. The
  regulator's rows stay on the schematic without these loads until the boost is redesigned, and the
  case is listed in ``signoff/pending``.
- **Magic's rhigh generator leaves nSD (7/0) and EXTBlock (111/0) out of its GDS.** signoff's LVS
  then finds no resistor in the drawn guard. On the branch of that drawing, which did not land, a script
  drew RS with the kit's PCell in KLayout and Magic reads that cell read-only, which writes it as it
  is. At a 0.9 um pitch the segments' pSD and EXTBlock left 0.04 um gaps (pSD.b, EXTB.b); at 0.8 um
  they merge.
- **Removing the ring alone left LU.b met.** Every NMOS row has its own P+ tie strip, so the planted
  layout fault leaves out the whole substrate tie drawing (ring and strips), the slip of a tap
  procedure that draws nothing; the rule script then reports 50 LU.b violations.
- **Magic's generator gave MRK (0.3u/0.45u) Metal1 pads that fail M1.d and M1.b.** It is drawn
  without the generator's Via1 and led out on Metal1.

## Model

Figures are from ``signoff sim signoff/mekvo.toml model`` at the named corner unless a deck is named.

- **A linearly decaying detector fired both paths too early.** With the boost's detector as a linear
  rectifier with a fixed decay, the model's undershoot and overshoot at typ were 8 % above and 15 %
  below the transistors', and 26 % off at fast. The detector is now exponential in its swing, as the
  common-gate pair is, and its time constant is given at 1 V/us of VOUT. The fitted gains (3.8 and
  10.2 at typ) then land near the mirrors' ratios of 4 and 12, and the agreement at typ is 7.5 %.
- **The model still disagrees by 18.5 % at slow and 12.0 % at fast.** The transistors' sink starts
  later than the model's, most at slow, where node A has to slew up to MON's threshold before the
  sink conducts. The model has no such delay, and a different detector idle current did not help.
  signoff judges the model at typical only.
- **The model could start stuck with VOUT at VIN.** Two fitted parameter sets that differed by
  1e-17 A in the idle current gave a regulating start and a stuck one. While VIN ramped, one side
  of the driver reversed and drove the gate to about -1000 V, from where it never came back. Each side
  now only pushes its own way (a smooth rectifier of its current), and the fitted typical set gives
  the same step as before (133.7 / 100.5 mV).
- **A boost that couples nothing could not be fitted.** With CB's lower plate on VSS the boost bench
  reads about 0 pF of charge gain and a decay of -31 ns, and the fit stopped. Below 0.05 pF each way
  the fit now sets both gains to zero, so the model shows the slip (566.8 mV of undershoot, against
  566.8 mV for the extracted core, ``model_step`` deck with the faulty set).
- **The long sequence stopped in its first train.** With time steps of up to 20 ns the model's run
  stopped in a 1 us train at 10 uA (time step too small); at 5 ns it runs the 1000 edges.

## Faults

- **A unit slip in the drawn Cm is hard to draw at all.** A factor of 1000 moves the unit's side by
  about 31.6, to 0.70 or 695 um, both outside the cap_cmim generator's 2 to 30 um, so the generator
  clamps it and the joining strips of ``cap_array`` no longer meet its plates. The slip we plant
  (``comp_units``) sizes the unit by the generator's own value field, written in pF where the
  generator reads fF. The units shrink to 2 um and Cm to about 30 fF, and ``pm`` misses by a wide
  margin (-48.8 deg at typ and 5 mA, ``signoff sim`` on the patched copy). The kit's DRC also flags
  TM1.a on that drawing. A unit kept at 30 um by the script instead made Cm overlap CB and short GATE
  to VOUT, which leaves nothing to extract.
- **A layout-only ``boost_open`` did not reach the model.** The model's boost is fitted from the
  boost's block bench on the schematic, so the planted slip puts CB's lower plates on VSS in the
  device table, the schematic and the layout alike, which also keeps LVS clean.

## Bias

- **The fast/slow spread was 2.18 and 0.51.** M1 at 4u/2u sat in moderate inversion. At 16u/2u
  (and 128u/2u for M2) the spread is 2.07 and 0.52, close to what rhigh alone gives.
- **The core started without its start-up.** On a 10 us ramp PBIAS lagged VIN, the mirror
  conducted and the current built up, so a stuck-bias test had nothing to catch. A 0.6 pF
  capacitor (C1) from PBIAS to VIN was added to hold the zero state.
- **C1 was then removed, having no design reason of its own.** Measured with and without it
  (``psrr`` at typ, slow and fast, ``startup`` at slow and fast, one-off decks on the schematic),
  PSRR moved by under 0.01 dB at 1 kHz and at 100 kHz and VOUT after the ramp by under 3 mV of
  peak. With the start-up removed and without C1, the ``iq`` bench at typ finds the bias stuck at
  67 pA on the usual 10 us ramp, so the stuck-bias test needs no other condition.

## Benches and tools

- **A unit written after a brace expression was dropped.** In a prototype deck, ``w={2*gbo}u`` gave a
  device metres wide, which leaked 12 uA into BST at rest and held VOUT 192 mV high at fast. The unit
  goes inside the expression (``w={2u*gbo}``).
- **The boost block bench printed nothing for one mismatch sample.** At slow, sample 10, its
  unloaded reference copy of the bias cell (used to split the bias current off the supply current)
  carried 3.9 nA at 100 us and 403 nA at 550 us, so its guard withheld every figure. The regulator's
  own bias started in all 30 samples at slow (``startup``, 118 to 147 nA), and so did the bias block
  bench's. The slow start of a bias copy with no load is noted here and not yet mended.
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
