# Mekvo: 1.200 V capless LDO for an always-on domain, IHP SG13G2

Mekvo regulates 1.200 V from a 1.62 to 1.98 V supply for loads of 10 uA to 5 mA, on the load's own
500 pF cap_cmim decap and with no external capacitor. It draws 7.7 uA at light load. A coupling
capacitor from VOUT into a class-AB peak detector boosts the gate driver on load edges, so a 0.1 to
5 mA step in 200 ns moves VOUT by at most 150 mV at the typical, slow and fast corners, and the table
below lists where it misses. It is built from sg13_hv devices only, and the reference is 0.600 V from
a 10 kOhm source.

## Block diagram

```
   VIN ─────────┬──────────────────┬─────────────────┐
                │                  │                 │
  VREF ─INP─►┌──┴───────────┐  ┌───┴───────────┐ ┌───┴───────┐
             │ ldo_ea       │  │ ldo_boost     │ │ ldo_pass  │
   FB ─INN──►│ OTA, pass    │  │ CB, class-AB  │ │ PMOS      │
             │ copy in tail,│  │ detector,     │ │ 630/0.45  │
             │ boost pair   │◄─┤ halves steered│ │           │
             │ on BST       │  │ by FB, VREF   │ │           │
             │ Cm ──GATE────┼──┼───────────────┼►│ GATE      ├─VOUT ─┬─► load, 500 pF
             └──┬───────────┘  └───▲───────────┘ └───────────┘       │
                │ PBIAS            │ VOUT                            │
             ┌──┴───────┐          └─────────────────────────────────┤
             │ ldo_bias │ PBIAS, NBIAS to ldo_boost                  │
             └──────────┘                                            │
                              ┌─────────────┐                        │
   FB ◄───────────────────────┤ ldo_divider ├◄───────────────────────┘
                              │ with C_ff   │
                              └─────────────┘
```

The error amplifier's tail follows the pass current through a 1/286 copy of the pass device, so the
loop's crossover rises with load and one compensation capacitor (Cm, 2.9 pF from GATE to VOUT)
serves the whole range. The boost's detector gives only a magnitude, the boost current I_B, which
raises the tail of a second input pair in the amplifier. Each half of the detector is passed on
only while the error has its sign, so the amplifier chooses the direction.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | also the pass device's well |
| VSS | ground | 0 V | one substrate ground |
| VREF | input | 0.600 V | from 10 kOhm, no DC current drawn |
| VOUT | output | 1.200 V | 10 uA to 5 mA into the load's 500 pF cap_cmim |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VIN | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Load current | 0.01 | | 5 | mA |
| Decap on VOUT (cap_cmim, outside the IP) | | 500 | | pF |
| Reference at VREF, through 10 kOhm | | 0.600 | | V |

## Characteristics

Every figure comes from one `signoff run signoff/mekvo.toml` of the revision that brought in the
steered boost (four threshold units, three C_ff units, CGP of 1 pF). The error amplifier and the
boost are simulated from the extraction of their drawn core (Magic, C only), and the bias cell, pass
device and divider from their schematics with estimated wire loads. Corners are typ (tt, 1.80 V,
27 C), slow (ss, 1.62 V, -40 C, wcs) and fast (ff, 1.98 V, 105 C, bcs). Min and max are taken over
the three corners unless the conditions say otherwise, and mismatch figures come from 30 fixed-seed
samples a corner. The model rows have no figure on this revision, because the model still describes
the injection boost.

| Parameter | Conditions | Min | Typ | Max | Limit | Status |
|---|---|---|---|---|---|---|
| VOUT error | 10 uA, 1 mA and 5 mA | -4.56 | -3.31 (1 mA) | -1.64 | within 25 mV | met |
| Static error, mean +/- 3 sigma | 1 mA, untrimmed | -14.79 | | 9.54 | within 25 mV | met |
| Quiescent current | 10 uA, typ only | | 7.73 | | at most 20 uA (stretch 10) | met |
| Phase margin | 10 uA, 1 mA, 5 mA | 52.3 (fast, 10 uA) | 71.7 (1 mA) | 80.6 | at least 45 deg | met |
| Undershoot, 0.1 to 5 mA in 200 ns | | 106.5 | 106.5 | 122.3 (fast) | at most 150 mV | met |
| Overshoot, 5 to 0.1 mA in 200 ns | | 125.6 | 125.6 | 139.1 (fast) | at most 150 mV | met |
| Settling to 10 mV after the rising / falling edge | | 0.73 / 1.80 | 0.97 / 2.13 | 0.97 / 2.13 | at most 10 us | met |
| Rebound after the rising / falling edge | | 0 / 0.4 | 0 / 0.4 | 0 / 16.1 | at most 50 mV | met |
| VOUT at VIN 1.62 V and 5 mA | slow, -40 and 105 C | 1.1957 | | 1.1958 | 1.176 to 1.224 V | met |
| PSRR at 1 kHz | 1 mA | 47.8 (slow) | 49.6 | 50.7 | at least 45 dB | met |
| PSRR at 100 kHz | 1 mA, stretch | 12.3 (slow) | 13.7 | 14.9 | at least 26 dB | missed |
| VOUT error after a 10 us VIN ramp | 100 us after the ramp starts | -3.31 | -3.31 | -2.99 | within 25 mV | met |
| Bias branch after the ramp | | 133.4 (slow) | 254.8 | 528.5 | at least 100 nA | met |
| Highest VOUT during start-up | 10 uA and 1 mA | 1.197 | 1.334 (10 uA) | 1.453 (fast, 10 uA) | at most 1.35 V | missed |
| Undershoot over mismatch | 90 samples | 95.8 | | 147.2 (fast) | at most 150 mV | met |
| Overshoot over mismatch | 90 samples | 102.5 | | 163.5 (fast) | at most 150 mV | missed, 8 over |
| Undershoot at ff and -40 C | | | | 115.2 | at most 150 mV | met |
| Undershoot / overshoot at ss and 105 C | 1.62 V | | | 149.4 / 168.9 | at most 150 mV | overshoot missed |
| Overshoot at ff, 105 C and 1.62 V | | | | 149.5 | at most 150 mV | met |
| Overshoot at 105 C | tt at 1.62 and 1.80 V, ss at 1.98 V | 151.9 (tt, 1.80 V) | | 157.8 (tt, 1.62 V) | at most 150 mV | missed |
| VOUT error at ff and -40 C | 10 uA, 1 mA, 5 mA | -4.57 | | -2.40 | within 25 mV | met |
| Static error at ff and -40 C | 1 mA, 30 samples | -9.57 | | 7.10 | within 25 mV, every sample | met |
| Train of twenty edges at 1 us, peak deviation | | 124.8 | 152.0 | 153.4 (slow) | at most 150 mV | missed |
| Train, VOUT error after 20 us of rest | | -2.55 | -2.53 | -2.39 | within 25 mV | met |
| Train over mismatch, peak deviation / end error | 30 samples, fast | 114.7 / -11.54 | | 149.4 / 11.37 | 150 mV / 25 mV | met |
| Boost loop, phase margin | 5 mA, error held at 50 to 150 mV | -56.1 (fast) | -47.2 (worst at typ) | | at least 30 deg | missed |
| Main loop with 15 uA on BST, phase margin | 1 and 5 mA | 18.7 (typ, 1 mA) | 18.7 | 30.99 | at least 30 deg | missed |
| Boost onset, falling / rising | slow | | | 52.7 / 68.5 | at most 20 ns | missed |
| Boost charge spread, falling edge | sigma over mean, 30 samples, typ | | 19.4 % | | at most 10 % | missed |
| Model against transistors | both step edges, typ | | no figure | | within 20 % | open |

The open items, with their causes and the attempts made, are listed in `signoff/pending` and in the
design notes.

## Area

| Part | Area | Source |
|---|---|---|
| Core: ldo_ea, ldo_boost | 32953 um2 (142.0 x 232.1 um) | drawn, from `signoff run signoff/core.toml` |
| ldo_divider | 23100 um2 | estimate |
| ldo_pass | 4500 um2 | estimate |
| ldo_bias | 3500 um2 | estimate |
| Total | about 64000 um2 | drawn core plus estimates |

The estimates take each undrawn block's device footprints from its netlist (a MOS finger as
(L + 1.4 um) by (W + 1.5 um), a resistor as (L + 1.5 um) by (W + 1 um), a cap_cmim unit as its side
plus 1.8 um squared) and multiply them by 3.33, the ratio of the drawn core's area to the same sum
over the core's own devices. The pass device and the divider are regular arrays and will likely draw
smaller. The divider's estimate includes C_ff's three units.

## Curves

The curves below predate the steered boost: they were drawn on revision 3c7fc41, the last with the
injection boost, and `make curves` cannot redraw them on this revision, because it draws the model
beside the transistors and the model has no fit to the steered boost yet. The layout picture is of
this revision.

The curves come from `make curves` (doc/curves/run.tcl), which runs each bench through
`signoff sim signoff/mekvo.toml` at the three corners on the extracted core, reruns its deck in a copy
that writes the waveform, and draws it with gnuplot. The model's curves use the parameter set that
the `model` bench fits at the same corner.

![Load step](curve_step.png)

With the injection boost, the model followed the peaks of both edges but not the transistors' dip
below 1.2 V after the falling edge (a rebound of 55 to 72 mV then, 0.4 to 16.1 mV with the steered
boost), nor the ringing after the rising edge at typ and fast.

![PSRR](curve_psrr.png)

![Start-up](curve_startup.png)

The start-up curve is at 1 mA. At 10 uA and fast, VOUT peaked at 1.581 V during the ramp with the
injection boost and peaks at 1.453 V with the steered boost, above the 1.35 V of the own row (see the
open items).

![Train](curve_train.png)

![Loop gain](curve_loop.png)

The loop gain is broken between the driver and the pass gate (Tian's method, the `loop` bench at
typical), and `bench/loop_margin.tcl` writes its magnitude and phase for the curve.

![Core layout](core_layout.png)
