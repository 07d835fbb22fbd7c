Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand. A second review of the plan added the start-up overshoot case (row 12). A third
review, after the first whole circuit was simulated, worked through the boost as a loop of its own
(rows 13 to 17), the boost's second design pass was reviewed in turn (rows 18 to 26), and so was
its third pass, with the opposite-path block and the regulator judged on the extracted core (rows
27 to 40), and so was the attempt to draw the guard into the core with a hold-off in the boost
(rows 41 to 49). A fourth review of the plan, after the landed boost was measured on the extracted
core, moved the choice of sign from the boost to the amplifier (rows 50 to 54), and the first
schematic cut of that steered boost was reviewed in turn (rows 55 to 64), and so was the second drawn
cut (rows 65 to 73). The third drawn cut, with four threshold units, three C_ff units and the loop
and PSRR benches' transient operating point, is in the cells and was reviewed from the specification,
the plan and its change alone (rows 74 to 82). Row 83 was found afterwards by the benches' new
stillness check, and row 84 by crossing runs of the step bench. Each fault below held for the plan
or design as it then stood; the fix is what the design does now, and a fix that is not made yet
says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Outer compensation fed back through the mirror diode at 100 nA puts a buffer pole near
       73 kHz; the return ratio reaches -180 degrees near 75 kHz with a magnitude of about 70,
       so the loop oscillates at typical, 10 uA.
     - fatal
     - No path returns from VOUT into stage 1. The error amplifier is a symmetric OTA with the
       only compensation capacitor (Cm) across the pass device on the GATE side.
     - ``loop`` bench, ``pm`` at 10 uA, 1 mA and 5 mA at every corner; ``step``
   * - 2
     - A Tian probe at the pass gate leaves the divider, amplifier, driver, Cm and VOUT loop
       closed, so T has right-half-plane poles and the margin is no stability test.
     - serious
     - The gate net is split into DRV (driver and boost) and GATE (pass device and Cm);
       ``src/ldo_open.spice`` keeps them apart and the bench probes between them. The
       measurement refuses a margin unless the phase of T starts within 20 degrees of 0 and
       falls.
     - ``loop`` bench with ``bench/loop_margin.tcl``; ``tests/loop_margin.test.tcl``
   * - 3
     - With a current-sink load PSRR is about 1 + T; one integrator crossing at 30 kHz gives
       29.5 dB at 1 kHz at typical and 25.5 dB at slow, against 45 dB.
     - fatal
     - The lag-lead way was tried first and measured 28.7 dB of T at 1 kHz and 1 mA at
       typical, with 26 degrees at fast and 10 uA. The crossover now rises with load: a
       1/286 copy of the pass device adds its current to the tail.
     - ``psrr_1k`` at every corner; ``loop`` prints ``t1k_db``
   * - 4
     - At rest the boost adds A_I Cb of Miller capacitance, pulling the inner pole to 12 to
       19 kHz; at fast and 105 C the margin falls to 16 to 47 degrees.
     - fatal
     - The boost's outputs sit behind a dead band of one bias unit, so its small-signal gain
       at rest is near zero (0.00001 pF of charge gain for a 5 mV step against 17.4 pF falling
       and 20.9 pF rising at 100 mV, typical). Lowest phase margin 52.8 degrees at fast and
       10 uA.
     - ``pm`` at every corner with the boost in; ``boost`` block bench ``qgain_small_pf``
   * - 5
     - The boost was sized for 10 mV/ns, but within the limit VOUT moves under 1 mV/ns, so it
       gives only 7 to 15 uA; by charge the fast corner deviates 150 to 240 mV.
     - serious
     - Sized by charge, with a sensed gate drive on the falling side: 17.4 pF falling and
       20.9 pF rising at 100 mV in 100 ns at typical (12.4 and 9.4 pF at fast). Undershoot
       109.4 mV and overshoot 133.2 mV at typical, 123.1 and 144.1 mV at fast. At ss and 105 C
       the overshoot is 203.9 mV (open, row 20).
     - ``step_up``, ``step_down`` at every corner; ``step_up_slow_hot``,
       ``step_down_slow_hot``, ``step_up_fast_cold`` (own rows)
   * - 6
     - A boost current held for microseconds is integrated on the gate and drives VOUT past
       its target the other way; the step rows would not see the rebound.
     - serious
     - The boost output follows the coupled current and decays in 67 ns at typical (79 ns at slow); the
       step bench prints the rebound after each edge, at most 30.2 mV (fast, after the falling
       edge).
     - ``step_rebound_up``, ``step_rebound_down`` (own rows, 150 mV)
   * - 7
     - Boost idle sink and source at the gate (about 0.45 uA each) exceed the driver's
       current; mirror mismatch moves GATE to a rail in some samples.
     - serious
     - The dead band holds both boost outputs off at rest; the net idle current into DRV is
       0.0005 nA at typical and 0.30 nA at fast. With the 1u/1u output mirrors every mismatch
       sample at ff and -40 C regulates (worst -11.7 mV).
     - ``static_err`` mismatch run; ``static_fast_cold`` (own row); ``boost`` block
       bench ``idle_na``
   * - 8
     - The static budget summed to 24.4 mV against 25 mV while 30 samples scatter the 3 sigma
       estimate by 13 %; a 0.5 um rhigh divider alone gives 17 mV.
     - serious
     - Mirrors in moderate to strong inversion with 36 to 50 um2 a device; divider of 3 um
       wide units, 1920 um2 a half; coefficients measured by the ``mismatch`` block bench.
     - ``static_err`` at every corner; ``mismatch`` block bench
   * - 9
     - With the bias stuck at zero, iq reads the divider alone and passes, step and dropout
       pass with the pass device fully on, and an upward loss of regulation at dropout passes.
     - serious
     - Every bench checks the bias branch (at least 100 nA) and VOUT (within 25 mV, with under
       5 mV of ripple) before its event and prints no figure otherwise; dropout checks the bias
       and ripple only and has a row that VOUT stays below 1.224 V.
     - ``tests/no_startup.test.tcl``; ``dropout_high`` (own row)
   * - 10
     - An input pair in a well at VIN loses 0.14 to 0.21 V of tail headroom to body effect at
       ss and -40 C.
     - minor
     - The pair sits in its own well, tied to its common source.
     - ``reg`` and ``dropout`` at slow
   * - 11
     - ``startup_bias`` holds 100 nA at every corner, and a weak-inversion bias falls to about
       0.53 of typical at slow.
     - minor
     - The bias branch carries 255 nA at typical and 133 nA at slow.
     - ``startup_bias`` at every corner; ``bias`` block bench
   * - 12
     - At the fast corner the amplifier winds up while VOUT is low, and only a 160 nA pull-up
       lifts the gate afterwards, so VOUT could reach VIN during start-up while the start-up
       row, sampled at 100 us and 1 mA, still passes.
     - serious
     - The driver's pull-up is a copy of the pair's current, and the pass copy adds up to
       about 6 uA to the tail while the gate is low, so the pull-up is no longer a fixed
       160 nA. Highest VOUT during start-up is 1.257 V at fast and 1 mA.
     - ``startup_peak`` (own row, 1.35 V, 10 uA and 1 mA, every corner)
   * - 13
     - The boost loop was sized as if node X were a virtual ground. The detector's own time
       constant (65 ns measured) makes it an integrator times a lag with r = 1 + A_I CB / Cm; the
       sink (r = 7.2) crosses near 10 MHz with about 44 degrees before any mirror pole, which is
       where one mismatch sample of 30 rang and collapsed VOUT.
     - fatal
     - The ``boost_loop`` bench now measures the loop while a path conducts, at 0.1 and 5 mA and
       three conduction levels a path, every corner. The second pass keeps r near 7 on the sink
       and moves no margin with Cm. **Not met:** at typical and 5 mA the sink path gives
       -11.5 degrees and -2.4 dB; the detector pole (5 to 10 MHz) and the DP and A mirror poles
       take 80 to 90 degrees at the 10 to 17 MHz crossing. Listed as open.
     - ``boost_pm``, ``boost_gm`` (own rows, open); ``step_up_mismatch``,
       ``step_down_mismatch`` at every corner
   * - 14
     - Gating each path on the sign of the error arms the first path 60 to 85 ns late, which fails
       the step at typical; a hold-off of fixed length either blocks the next edge of a train or
       ends before a 1.5 us recovery.
     - fatal
     - Both paths stay armed at rest and nothing gates them on the error's sign. **Not built:**
       the block of the opposite path after a path has fired (slow copy of VOUT and a fast
       comparator). In some mismatch samples the source fires on the recovery from a dip.
     - ``step_rebound_up``, ``step_rebound_down``, settling rows, ``train_dev``,
       ``boost_charge_match`` (open), ``startup_peak``
   * - 15
     - Capping the source gain near the sink's pushes the overshoot at ss and 105 C to about
       170 mV, because about 118 mV passes before the late source path conducts.
     - serious
     - The source gain was halved to 16 and the overshoot at ss and 105 C rose from 145.5 mV to
       203.9 mV, as the case predicts. The late start (MCP has 30 mV of VSD at rest there) is
       **not removed yet**. Listed as open.
     - ``step_down_slow_hot``, ``step_down_fast_hot_low`` (own rows, open); ``boost`` block bench
       charge per edge
   * - 16
     - Nothing bounded where the boost parks the gate; at 77 nA of tail the amplifier moves the gate
       17.5 mV/us, so a gate parked at 1.4 to 1.75 V takes 13 to 33 us to come back, and a train
       at 1 us period ratchets VOUT to 0 V.
     - serious
     - Replicas of the pass device shut the source once the gate passes about 10 uA of pass current
       and the sink once the pass current passes full load. VOUT no longer falls to 0 V in the
       train, but it still sags 238.3 mV at typical and 311.0 mV at slow. Listed as open.
     - ``train_dev``, ``train_end`` at every corner and over 30 samples at fast
   * - 17
     - Meeting a 10 % sigma of the sink ratio by area alone puts about 240 fF on node A and its pole
       at 8 to 33 MHz, at or below the boost crossing.
     - serious
     - The output diodes are 1u/1u in strong inversion at the peak current with seven (sink) and
       eight (source) such fingers, by estimate about 40 fF of gate on A (not measured). Sigma over mean of the charge gain over 30
       samples at typical: sink 7.7 %, source 26.9 % (open).
     - ``boost_sink_spread``, ``boost_source_spread``; ``static_fast_cold`` (every sample now
       regulates)
   * - 18
     - The sink path is unstable while it conducts near full load: at 5 mA and 0.5 to 7 uA of coupled
       current the reviewer's replica gave -1.1 to -3.4 dB and -12 to +13 degrees at every corner,
       and -0.2 dB at 1 mA. r is 10.2 for the sink and 20.6 for the source (peak lag 55 and 65
       degrees), and the 1u/1u mirrors moved A's pole from 75 to 188 MHz down to 27 to 56 MHz at onset
       to half conduction.
     - fatal
     - Not fixed. Lower gains kept the margin negative at 5 mA and broke the step rows (design notes,
       attempts 3 and 4). The bench now also runs at 1 mA.
     - ``boost_pm``, ``boost_gm`` at 0.1, 1 and 5 mA, every corner (open)
   * - 19
     - The paths' charge gains are oversized and unequal (A_I CB of 28 pF sink and 64 pF source against
       a cap near 18 pF; source over sink 2.1 to 2.6 at 3 uA), so every light phase of the train throws
       the gate to 1.35 V and VOUT walks down about 15 mV a cycle. Halving the source gain flips the
       drift to +152 mV.
     - fatal
     - Not fixed: the charge must be matched on the edge itself, after the late starts (row 20) are
       removed.
     - ``train_dev``, ``train_dev_mismatch``, ``boost_charge_match`` (open)
   * - 20
     - Both paths start late, the source latest: with MCP's gate on VSS, X idles 90 to 120 mV below
       MCP's conduction while MCN has the sensed gate G. The source reaches 1 uA only after VOUT has
       risen 98 mV at typical and 129 mV at ss and 105 C, which gives 199 mV there and 160 mV at ff,
       105 C and 1.62 V.
     - fatal
     - Not fixed. MCP's gate raised by a bias-unit drop across rhigh (0.11 to 0.30 V) starved the
       sink's G stack and made both edges worse (305 to 457 mV of overshoot); a cascode under MCP
       upset the detector's balance (one-off decks, design notes). The ff, 105 C, 1.62 V case is the
       own row ``step_down_fast_hot_low``.
     - ``step_down_slow_hot``, ``step_down_fast_hot_low``, ``step_down_mismatch`` (open)
   * - 21
     - The source path's charge spread is 18.3 % (sigma over mean, 30 samples, typical), dominated by
       the weak-inversion 2:1 mirror MDN/MNM ahead of the dead band (-14.2 % and +11.9 % per sigma).
     - fatal
     - Not fixed: MDN and MNM must run in strong inversion or be degenerated with rhigh.
     - ``boost_source_spread`` (open, 26.9 % in the signoff run)
   * - 22
     - The source fires on the 400 ns return of the block bench's dip (0.39 to 1.48 pC, 60 % of the
       sink's own charge on average), and the bench reports the net charge, so a 12 % match at
       3 sigma cannot be shown; in the closed loop the sink fires 0.36 pC (typical) to 0.79 pC (ss,
       105 C) on the overshoot's recovery.
     - serious
     - The opposite-path block is not built (listed in ``signoff/pending``). The bench keeps the net
       charge and says so; a split per output needs probes that a product netlist cannot carry.
     - ``boost_charge_match`` (open)
   * - 23
     - The sink bound trips at 6.6 mA of pass current at slow, 13.4 mA at typical and above 28 mA at
       fast, against about 7.5 mA, because MRJ follows the bias unit and MRK runs at VSD near VIN.
     - serious
     - Not fixed. A smaller MRJ (6u) tripped below full load at slow; a reference that does not
       follow the bias unit is needed.
     - One-off DRV sweep (review); the sink bound is not engaged at the 5 mA level at any corner
   * - 24
     - The source bound is a relay, slewed by MRI's 0.5 to 2 uA, so DRV runs 76 to 251 mV past its
       threshold at typical, and at fast the threshold (20.4 uA of pass current) sits above the
       10 uA load's pass current; the bound's own loop is local to DRV and never seen by the
       DRV/GATE break.
     - serious
     - Not fixed. The gate stops at 1.34 V at typical in the train (row 19).
     - ``train_dev`` (open)
   * - 25
     - The ``boost_loop`` bench could report the resting loop as a conducting one where the chosen
       coupled current sits inside the dead band (onset 0.54 to 0.70 uA for the sink at fast), and it
       had no point at 1 mA.
     - serious
     - The bench prints no figure below 1 uA into DRV, and runs at 0.1, 1 and 5 mA. With the
       third-pass dead bands it runs at 2, 4 and 8 uA each way; at fast the sink's 2 uA points lie
       inside its dead band and print no figure, so those items read not measured.
     - ``boost_pm``, ``boost_gm``
   * - 26
     - The boost block bench holds DRV with an ideal source (its load capacitor does nothing and both
       bounds are inactive there), and the bound branch draws 1.6 uA at the 10 uA load's gate level
       against a 0.5 uA budget. The reviewer also asked whether the train's bias monitor reaches the
       bias, which sits inside ``ldo_open``.
     - minor
     - Kept: the block bench measures charge into a fixed DRV on purpose. The quiescent current is
       4.91 uA in all, within 10 uA. The monitor probes ``xdut.xcore.pbias``, the bias inside
       ``ldo_open``, and the bias-off stand-in shows the train printing no figure.
     - ``iq``; ``tests/benches.test.tcl`` (bias_off_train)
   * - 27
     - The hard block (QS or QK clamping B or DP) holds the sink off for about 125 ns of the next
       rising edge of a 1 us train at fast, because at 0.1 mA VOUT cannot come back from a 130 to
       170 mV overshoot within the 500 ns half period: 217 mV of train deviation against 165 mV
       with the block off, and 176 mV below 1.200 V for one pair of edges 1 us apart.
     - serious
     - Made soft: QS and QK now add 24 and 12 PBIAS units (about 3 uA of coupled current) to the
       opposite path's dead band instead of clamping it, so a slow recovery stays blocked and a new
       edge still fires. The train at fast went from 213.6 mV (hard block, one-off deck, extracted
       core) to 179.3 mV (signoff run); at slow it rose from 237.7 to 288.3 mV, and the row stays
       unmet.
     - ``train_dev``, ``train_dev_mismatch``
   * - 28
     - The comparators take 142 ns to block and 492 ns to release at slow (87 and 293 ns at typ),
       from one tail unit into about 30 fF, against the 20 ns of the plan; in the slow train QS is
       still low when the falling edge starts.
     - serious
     - Not changed. With the soft block a late release costs the edge only the added dead band, not
       the whole path.
     - ``train_dev``
   * - 29
     - After start-up the slow copy trails VOUT, and the block stays on for 40 to 60 us: a 0.1 to
       5 mA step 20 us after VIN starts gave 444 mV at typ, and 388 mV at slow 30 us after (182 mV
       with the block off), with the hard block.
     - serious
     - Not mended: VS is not preset at power-up. With the soft block the same step 20 or 30 us after
       VIN starts gives 176 to 182 mV below 1.200 V at typ and slow, and 133 and 179 mV at 45 us
       (one-off decks, extracted core). The benches place the step at 150 us, and no row covers
       the case.
     - none
   * - 30
     - The comparators' thresholds are n UT ln 2 and follow temperature: 33 +/- 6.5 mV at typ,
       25 +/- 6.6 mV at slow, 47 +/- 6.5 mV at fast over 30 samples, against a few mV in the plan;
       at ff, -40 C, sample 14 of the block bench, the source fired as the block released.
     - minor
     - Kept. The soft block makes the threshold set only where the added dead band starts.
     - ``boost_charge_match``
   * - 31
     - The slow copy's capacitor is about 3 pF, not the 2 pF written, and its time constant is
       4.2 us at fast, 7.5 us at typ and 11.9 us at slow.
     - minor
     - Text corrected in the schematic and the notes.
     - reading
   * - 32
     - On the extracted core the steps missed 150 mV at fast and slow (165.3 / 170.5 mV at fast,
       182.2 mV at slow, 180.4 / 189.7 mV at ss, 105 C), with the block on or off alike.
     - serious
     - Every mirror at L 0.5u and MDP/MPM at W/L 24, so MCN keeps its VDS at ss, -40 C: the locked
       rows now hold (step up 148.6 mV worst at slow, step down 143.9 mV worst at fast). The ss,
       105 C and ff, 105 C, 1.62 V rows and the mismatch rows stay unmet.
     - ``step_up``, ``step_down``, own step rows
   * - 33
     - Boost loop margins while conducting: sink -19.4 deg and -3.4 dB (fast, 5 mA, 4 uA), source
       -3.3 deg (fast, 5 mA, -2 uA); the source's A_I of 12 gives r near 26 against 7.
     - serious
     - Not met. With the short mirrors the worst is -9.0 deg and -1.75 dB (sink, fast, 5 mA) and
       7.2 deg (source); a lower source gain worsened the overshoot (attempt 15 of the notes).
     - ``boost_pm``, ``boost_gm``
   * - 34
     - Start-up peak 1.638 V at fast and 10 uA, against 1.35 V; the plan's start-up block of the
       source path was not built.
     - serious
     - Not met (1.581 V). A source block during start-up raised the peak (the source path is what
       lifts the gate on the ramp there), and the clamp and tail boost that fixed the peak broke the
       rebound (attempts 11, 12 and 14 of the notes).
     - ``startup_peak``
   * - 35
     - Charge rules: sigma over mean of the source's charge gain 27 to 43 %, the sink's 10.7 to
       14.8 %; source over sink charge averages 1.43 at typ; source A_I Cb reaches 26 to 42.6 pF
       against about 18 pF.
     - serious
     - Not met: 29.4 % and 18.4 % at typ in the last run.
     - ``boost_charge_match``, ``boost_sink_spread``, ``boost_source_spread``
   * - 36
     - The list of open items still called the opposite-path block not built and the extracted core
       not done, and lacked the new misses.
     - minor
     - ``signoff/pending`` rewritten from the last run.
     - ``signoff run``
   * - 37
     - Quiescent current rose from 4.9 to 7.47 uA, past the 6.0 uA design target of the plan's
       budget.
     - minor
     - Kept, 7.90 uA in the last run, within the 20 uA limit and the 10 uA stretch row.
     - ``iq``, ``iq_stretch``
   * - 38
     - ``ldo_guard`` is part of the boost but is not drawn, and QS and QK are judged with estimated
       wiring.
     - minor
     - Listed in ``signoff/pending`` (ldo_guard_drawn).
     - none
   * - 39
     - Stale text: the boost rows said 1 to 4 uA, and the comment beside MON claimed 28 pF of charge
       gain against about 10 pF measured.
     - minor
     - Corrected.
     - reading
   * - 40
     - Checked with no fault found: net idle current into DRV at most 0.50 nA over 116 samples (DRV
       at 0.8 V), no QS or QK low at rest in 90 samples, main-loop phase margin at least 51.5 deg.
     - none
     - None needed.
     - ``boost`` block bench, ``static``, ``pm``
   * - 41
     - Review of the guard drawn into the core with the boost's hold-off (on a branch that did not land):
       the source's half of the hold-off sits at its trip point at rest. MID copies DN's idle
       current, which is at 87 % of the source's eight-unit dead band, so J is only 0.05 to 0.37 V
       below VIN at the nominal corners and up to 1.11 V in ff, -40 C mismatch, and it blocks the
       sink with no edge (typ sample 15, 141.8 against 124.7 mV with the hold-off cut).
     - serious
     - Hold-off not kept. The same thin margin of the source's dead band over the idle current is
       named in the design notes (Boost, Drawing the guard) as the next design step.
     - ``step_up_mismatch``, ``static_fast_cold``
   * - 42
     - The hold-off blocks the next edge of a train: train deviation 288.7 / 407.5 mV at typ /
       slow, against 183.3 / 316.5 mV with the hold-off cut, because J is still low at every rising
       edge from the third cycle on.
     - serious
     - Hold-off not kept.
     - ``train_dev``
   * - 43
     - At ff and -40 C a falling load edge 500 ns after a rising one overshoots 173.1 mV, against
       48.5 mV with the hold-off cut, because H's hold is 928 ns there (1012 ns at slow).
     - serious
     - Hold-off not kept. No row covers a pair of edges 500 ns apart at ff and -40 C; the train
       rows cover the three corners.
     - none
   * - 44
     - With the hold-off the locked undershoot at slow is 153.3 mV; 2.2 mV of it is the hold-off's
       devices and the rest the drawn guard's wiring.
     - serious
     - Not kept. This revision keeps the guard undrawn, where the last ``signoff run`` gave
       148.6 mV at slow.
     - ``step_up``
   * - 45
     - The change's reason was not reproduced: the reviewer's decks gave 133.8 to 144.1 mV at ff
       and -40 C with and without the hold-off, not 233.6 mV, and mismatch sample numbers do not
       carry across a netlist edit, so a sample compared before and after is two samples.
     - serious
     - The claim is withdrawn. The design notes give the ff, -40 C undershoot as a range over runs
       (134 to 329 mV) and compare no mismatch sample across netlists.
     - reading
   * - 46
     - H and J couple by 14.1 fF in the drawing, so H's fall pulls J 0.17 V down while the sink
       fires.
     - minor
     - Moot, the hold-off is not kept.
     - none
   * - 47
     - Device reasons of the change were untrue: MJU brings J back with about 30 nA net, J holds
       0.45 to 9.2 us against H's 0.43 to 1.0 us, about 75 fF of H's 123 fF is wiring, and one
       against two comparator tail units gave 129.3 against 128.4 mV at typ, while the second unit
       cost 0.50 uA and made the train worse.
     - minor
     - Not kept on this revision. The design notes state the tail's effect only from the deck that
       showed it (attempt 16) and give no tail count as a fix.
     - reading
   * - 48
     - Stale text: the README and ``signoff/pending`` still said the guard is not drawn, the
       ``mekvo.toml`` comment named the core as ldo_ea with ldo_boost, and row 38 was out of date.
     - minor
     - With the guard undrawn on this revision these statements hold; the pending row
       ``ldo_guard_drawn`` now gives the attempts and their figures.
     - reading
   * - 49
     - Checked with no fault found on the drawn guard: the kit's DRC gave no item, LVS matched
       uniquely with all 19 RS segments extracted, the rule script passed, the planted tie fault
       gave its count, coupling onto VS is at most 9.3 fF against 3 pF, H sits at VIN at rest in
       all 90 samples, neither node sticks at start-up, and the hold-off moved the boost loop's
       margins by at most 0.4 deg.
     - none
     - None needed.
     - ``signoff run signoff/core.toml`` on the branch; ``boost_loop``, ``startup``
   * - 50
     - A full-wave detector also fires on VOUT's return while the error keeps its first sign: coming
       back from -100 mV it adds 1.4 to 1.5 pC of sink where 0.29 pC is needed, the gate ends
       0.28 to 0.32 V past its 5 mA level, the rebound is 67 to 84 mV and a 50 mV ring lobe
       re-arms the boost.
     - serious
     - Each detector half is the tail of a steering pair on FB and VREF and reaches BN only while the
       error has that half's sign (prototype, not yet in the cells).
     - Prototype decks (design notes, Steered boost): rebound after the falling edge 31.6 mV at typ
       and 76.3 mV at slow, so not yet met; no signoff row yet
   * - 51
     - A boost that follows the slope while the pair is switched is the injection loop again, K near
       24 pF, crossing near 100 MHz at 5 mA; a loop row with I_B forced by an ideal source cannot
       see it.
     - serious
     - A fast-attack hold released when VOUT turns, and a boost loop bench broken at BST. Neither
       is built yet.
     - None yet
   * - 52
     - Gain k from parallel copies of the offset-sized mirrors puts NB near 5.6 MHz and NP near
       3.6 MHz, so PM while boosted is 7 to 22 degrees; short mirrors in the offset path give about
       47 mV of static error.
     - fatal
     - The prototype takes k from a separate boost pair on TB with short gain-4 mirrors that idle at
       rest; sinking its pull-up into the landed M11/M12 mirror instead rang for 100 us, which
       confirms the finding.
     - Prototype decks (design notes, Steered boost)
   * - 53
     - Start-up at ff, 105 C, 10 uA: once FB passes VREF the gate needs 0.65 uA to follow the ramp
       and the rest pull-up gives 0.3 uA, so VOUT peaks near 1.45 V.
     - serious
     - An error-keyed share of BST from the pair's branch imbalance, with a dead zone. The prototype
       peaked at 1.532 V without it and 1.312 V with it.
     - Prototype ``startup_peak`` decks at fast, typ and slow
   * - 54
     - At the end of the falling edge at 0.1 mA, 15 uA of pull-up crosses at 2 to 3 MHz against a 0.7
       to 1 MHz output pole, so a 30 degree row at the peak boost level cannot pass.
     - serious
     - The light-load loop row is to be judged at the level left 80 ns after the edge, with the
       boost bench's decay figure. Neither bench is built yet.
     - None yet
   * - 55
     - The change quoted step figures of one parameter set (slow 117 / 153 mV, fast 138 / 150 mV)
       and margins of another; the set with the margins gave 163.8 mV of overshoot at slow and
       175.8 mV at fast, and the set with the steps gave 38.0 deg at fast and 10 uA.
     - fatal
     - The design notes give each figure with its own set. The later cut with the error-keyed share
       gives 142.0 mV at slow and 102.5 mV at fast with 49.2 deg at fast and 10 uA.
     - Prototype ``step`` and ``loop`` decks
   * - 56
     - The pull-up boost arrives 90 to 125 ns after VOUT's first 10 mV (20 ns wanted at slow),
       peaks after VOUT turns, delivers 260 to 540 % of the edge's charge on the return and still
       drives 12.4 to 18.0 uA 80 ns after the turn. At ss, 105 C it parks the gate 67 mV under VIN and
       VOUT falls 397 mV below its final value.
     - fatal
     - Not fixed. A release from the currents the steering pairs now send to VSS, and a sensed drive
       on the rising side, are the next steps. With the error-keyed share the fall at ss, 105 C is
       176.2 mV.
     - Prototype ``step`` deck at ss, 105 C
   * - 57
     - Train of twenty edges at ss, 105 C and at ff, 105 C, 1.62 V: 166.6 and 181.2 mV.
     - serious
     - Same cause as row 56.
     - Prototype ``train`` decks
   * - 58
     - Start-up peak at 10 uA over 1.35 V at fast, typ, ff at 1.62 V and ff at -40 C (1.43 to
       1.53 V).
     - fatal
     - The error-keyed share (row 53).
     - Prototype ``startup_peak`` decks
   * - 59
     - The rest current decides the margin: PM at fast and 10 uA is 46.8 deg with BST at 3 nA, 45.5
       and 43.4 deg at 4.1 and 6.3 nA, and 51.6 deg with the boost starved; a 1 to 1.5 sigma sample
       of the BN rest current would go under 45 deg.
     - serious
     - A 5 nA clamp reference gives 1.4 nA and 49.2 deg. The short mirrors still need a bleed above
       their idle, and the threshold a replica of longer devices. Not done.
     - Prototype ``loop`` decks; no mismatch run of the margin yet
   * - 60
     - The short mirrors are not idle at rest (3.5 to 35 nA each way into DRV at 10 uA over the
       corners), so their mismatch moves VOUT at 10 uA: a 50 % wider pull-up output took it from
       -2.3 to -12.7 mV at fast.
     - serious
     - Not fixed. The later cut confirms it: two of 30 samples at fast rest 38 and 26 mV low.
     - Prototype ``reg`` decks; 30 mismatch samples of the ``step`` deck at fast
   * - 61
     - The boost pair runs in strong inversion at the peak and both sides conduct (139 uA down and
       91 uA up at typ with FB 59 mV below VREF), so the net drive is 21 % of the gross against 70 %
       from the tanh law.
     - serious
     - A cap on TB, or a pair wide enough for weak inversion at the peak. Not done.
     - Prototype ``step`` deck at typ with the boost pair's currents saved
   * - 62
     - At slow the peak leaves 0.09 to 0.14 V across MBT, MPM and MRPC, so the boost is limited by
       headroom and not by a designed limit.
     - minor
     - The cap on TB of row 61 sets the limit. Not done.
     - Prototype ``step`` deck at slow
   * - 63
     - FB follows VOUT by 0.76 to 0.85 over 20 to 80 mV of travel, and by 0.58 to 0.61 while TB
       jumps, through the boost pair's gate coupling.
     - minor
     - Not fixed; C_ff is to be sized in the loop bench once the pair is final.
     - Prototype ``step`` decks
   * - 64
     - Checked with no fault found: a 1 MHz ring of 17 to 21 mV at 0.1 mA does not re-arm the boost
       (BST moves by under 0.1 nA), PM at 10 uA is over 45 deg at six corners, the undershoot is
       within 150 mV at every corner run, settling within 10 us, the train within 150 mV at fast and
       slow, and every run ended regulating with the bias running.
     - none
     - None needed.
     - Prototype decks, nominal devices
   * - 65
     - Start-up at fast and at ff, 105 C, 1.62 V, 10 uA: VOUT peaks at 1.427 and 1.413 V, then the gate
       parks 30 mV under VIN and VOUT falls to 1.044 V before it recovers. The ramp's slope couples
       about 0.2 uA through CB, far under the threshold, so the boost never acts.
     - serious
     - Not fixed. The error-keyed tail of the plan is not in the cells; an error-keyed share of BST
       brought the peak to 1.31 V on an earlier cut but leaked at 1 and 5 mA (design notes).
     - ``startup_peak`` on the drawn cut's extracted core (1.416 V at fast, 10 uA)
   * - 66
     - Step at ss, 105 C: 158.9 mV of undershoot and 169.4 mV of overshoot.
     - serious
     - Not fixed; follows from rows 67 and 68.
     - ``step_up_slow_hot`` and ``step_down_slow_hot`` on the drawn cut's extracted core (177.1 / 145.8 mV)
   * - 67
     - At slow the boost pair's tail source (MBT) and the detector's copies into T1 and T2 keep 68 to
       107 mV at the peak and are in triode, so only about 45 % of 12 I_B reaches DRV. The separate
       pair on VREF and FB has to carry the whole boost in its own tail.
     - serious
     - Not fixed. The gain belongs in k (the plan's steering cascodes into short gain-k mirrors) rather
       than in the tail.
     - Prototype ``step`` deck at slow with the boost's nodes saved; ``boost`` block bench, tail V_SD
   * - 68
     - No hold: at ss, 105 C the pull-up boost peaks 10 ns after VOUT turns, still gives 43 uA of
       12 I_B 80 ns after the turn, puts 357 % of the edge's charge on the return, and parks the gate
       0.16 V under VIN, so VOUT falls to 1.110 V (rebound 88.6 mV).
     - serious
     - Not fixed. Two hold attempts are in the design notes; neither kept its onset.
     - ``boost`` block bench on the drawn cut's extracted core (return 381 % and more); ``step_rebound_down``
   * - 69
     - Onset 40 to 100 ns at slow and ss, 105 C against 20 ns; the short mirrors idle near 1.5 nA and
       must slew from rest.
     - serious
     - Not fixed.
     - ``boost`` block bench on the drawn cut's extracted core (onset 52 to 78 ns)
   * - 70
     - Train at typ: 159.9 mV during the train.
     - serious
     - Not fixed. The design notes give the cause measured at slow (the gate above its light-load level
       at each rising edge).
     - ``train`` on the drawn cut's extracted core (147.9 mV at typ there, 163.8 mV at slow)
   * - 71
     - The operating point does not converge at ff, -40 C, 10 uA, and in some slow mismatch samples at
       10 uA, and the fallback lands on a false VOUT (1.116 to 1.240 V where the transient regulates).
       A singular-matrix warning names a node of the GP string.
     - serious
     - Fixed in the benches, not in the circuit. Replacing the cross thresholds by bias units made the
       operating point converge on the schematic, but on the extracted core Newton's stepping still
       fails at slow and 10 uA. ngspice's own fallback ran only 10 us there and stopped at 1.170 V. The
       loop and PSRR benches now take a 100 us transient and require VOUT to hold within 0.2 mV over
       20 us more (row 79). Not checked at ff, -40 C or over mismatch, where no loop row runs.
     - ``loop`` on the extracted core: 71.9 deg at slow and 10 uA (``signoff sim``, third drawn cut)
   * - 72
     - The cross-threshold copy (MPC, MDC) of the reviewed file drove nothing once the thresholds took
       NBIAS, and wasted 147 to 455 nA.
     - minor
     - Removed in the drawn cut.
     - LVS of that cut's core
   * - 73
     - Checked with no fault found: a 1 MHz ring of 9 to 26 mV at 0.1 mA does not re-arm the boost, the
       rest margin of each threshold node is at least 500 nA over six fast mismatch samples with I_B
       under 0.75 nA, the short mirrors idle at 1.5 to 9 nA, static error at 10 uA is no worse than at
       1 mA, PM is at least 51.4 deg at 10 uA over seven corners, and the steering pairs keep 0.70 V.
     - none
     - None needed.
     - Prototype decks, nominal and six mismatch samples
   * - 74
     - Boosted main loop with 15 uA forced on BST: 20.1 deg at typ and 1 mA (crossover 6.4 MHz),
       26.3 deg at 5 mA, 21.7 deg at slow and 1 mA, 25.1 deg at fast and 5 mA, 22.6 deg at ff,
       -40 C, 5 mA. The boosted crossover lies above the output pole.
     - serious
     - Not fixed. A smaller k, or k tied to the load, is the reviewer's proposal; a hold (row 68) is
       the plan's.
     - ``boosted_pm`` rows of the ``loop`` bench (schematic in the review, extracted core in the run)
   * - 75
     - With 15 uA forced, VOUT settles 27 mV high at typ and 35 mV high at fast (1 mA), because the
       pull-up goes through three short mirrors and the pull-down through one, at unequal V_DS. By
       hand, the 1u/0.5u diodes MQAD and MQBD give about 19 mV sigma at the boost pair's input.
     - serious
     - Not fixed. Equal mirror counts, matched V_DS or cascodes, and larger diodes.
     - Operating-point lines of the ``loop`` bench with I_B forced; hand estimate for the random part
   * - 76
     - The boost fires on VOUT's return, where FB stays on the same side of VREF: at typ the return
       carries 132 % of the fall edge's charge and 950 % of the rise edge's, and 80 ns after the
       turn I_B is still 5.3 uA with FB 75 mV above VREF. In closed loop the rebound after the 5 to
       0.1 mA edge is 98.2 mV at typ, 105 C and 93.7 mV at typ, 1.62 V.
     - serious
     - Not fixed. The sign of the error cannot tell growth from return; a release on VOUT's slope
       turning (a differentiator on X) is the reviewer's proposal, a hold with release the plan's.
     - ``boost`` block bench (return and release rows); ``step_rebound_down``
   * - 77
     - At ss, 1.62 V, -40 C the boost pair's tail MBT keeps 0.096 to 0.108 V at the peak, in triode,
       so 12 I_B overstates the drive.
     - serious
     - Not fixed; as row 67.
     - ``boost`` block bench at slow (tail V_SD)
   * - 78
     - Rest state of BNF and BNR: at fast MTHF and MTHR are in triode (BNF at 71 mV, BNR at 91 mV)
       and sink 1.06 and 1.36 uA instead of 2.1 uA. With -15 mV on the steering pair, -30 mV on MRRO
       and -10 mV on MCP the rising half pulses at rest (7.8 mV peak to peak at typ, 4.4 mV at fast);
       with 2.5 sigma on each along the same direction it stays quiet. The static bench's 5 mV screen
       passes a 4.4 mV ring.
     - minor
     - Partly fixed. The 1.0 to 1.4 mV seen in fast samples was the detector's own ring (row 83); with
       CGP at 1 pF every one of 180 static samples (1 mA, three corners, nominal temperature and
       -40 C) rests within 2 uV peak to peak. The 5 mV screen was not tightened, and the triode
       threshold sinks at fast stay.
     - Reviewer's decks with offset sources (schematic); ``static`` over 90 samples and
       ``static_fast_cold`` over 90 more on the extracted core, where every sample regulates
   * - 79
     - The transient operating point can be a snapshot of a small ring: on a ringing sample with
       Newton skipped, the loop bench printed -237.7 deg with the transient ending at 100 us and 71.3
       to 71.5 deg with it ending at 101 to 104 us, and the range check passed.
     - serious
     - Fixed. The loop and PSRR benches now run the rest state on for 20 us from the operating point
       and give no figure unless VOUT holds within 0.2 mV (9.4 uV at slow and 10 uA). ``boost_loop``
       still takes its operating point without that check.
     - ``loop`` and ``psrr`` at slow (``signoff sim``); no planted ring case
   * - 80
     - The ``boost`` block bench reads the tail node by its extracted name, so it cannot run with
       ``--schematic``.
     - minor
     - Not fixed. signoff runs it on the extracted core only.
     - Reviewer's run with ``--schematic``
   * - 81
     - C_ff of three units at ff, 1.98 V, -40 C: checked with no fault found. PM rises from 65.6 to
       75.9 deg at 5 mA, from 61.3 to 71.9 deg at 1 mA and from 60.3 to 64.6 deg at 10 uA, and FB
       follows a 100 mV dip by 72 mV at the turn. Without C_ff the boosted loop at 5 mA gives
       -28.1 deg.
     - none
     - None needed.
     - Reviewer's ``loop`` decks at ff, -40 C (schematic)
   * - 82
     - Start-up at fast and 10 uA has no error-keyed tail, and four threshold units keep the steering
       from firing at the detector's rest level (about 1.3 uA into T1 against 1 uA of threshold).
     - serious
     - Not fixed.
     - ``startup_peak`` at fast and 10 uA on the extracted core (1.453 V)
   * - 83
     - The class-AB detector rang at rest at typ and fast: X 71 mV and G 238 mV peak to peak at
       0.54 MHz with VOUT held (block bench at typ), and 0.38 mV on VOUT at 1 mA in closed loop. The
       loop X, MSN, SP, G, MCN closes through MNG and MPG into GP, whose string is 680 kOhm with
       0.25 pF on it.
     - serious
     - Fixed. CGP is 1 pF (26 um). 0.75 pF more on GP or 0.5 pF on G stopped the ring in the block
       bench; 0.2 pF on G left 4 mV at X.
     - Stillness check of ``loop`` and ``psrr`` at the three corners; rest ripple in ``step``
       (5 uV at typ)
   * - 84
     - Overshoot at 105 C: 157.8 mV (tt, 1.62 V), 151.9 mV (tt, 1.8 V), 154.8 mV (ss, 1.98 V).
     - minor
     - Not fixed: three attempts met it but raised the rising release drive over 10 %.
     - Three hot ``step_down`` rows
