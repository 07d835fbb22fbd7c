# Mekvo: 1.200 V capless LDO for an always-on domain, IHP SG13G2

Mekvo regulates 1.200 V from a 1.62 to 1.98 V supply for loads of 10 uA to 5 mA, on the load's own
500 pF cap_cmim decap and with no external capacitor. It draws 7.9 uA at light load. A coupling
capacitor from VOUT into a class-AB peak detector boosts the gate driver on load edges, so a 0.1 to
5 mA step in 200 ns moves VOUT by at most 150 mV. It is built from sg13_hv devices only, and the
reference is 0.600 V from a 10 kOhm source.

## Block diagram

```
   VIN ─────────┬──────────────────┬─────────────────┬──────────────┐
                │                  │                 │              │
  VREF ─INP─►┌──┴───────────┐  ┌───┴───────┐   ┌─────┴─────┐        │
             │ ldo_ea       │  │ ldo_boost │   │ ldo_pass  │        │
             │ OTA, pass    │  │ CB, peak  │   │ PMOS      │        │
   FB ─INN──►│ copy in tail ├DRV┤ detectors ├─┐ │ 630/0.45  │        │
             │ Cm ──GATE────┼──┼───────────┼─┴►│ GATE      ├─VOUT ──┴─► load, 500 pF
             └──┬───────────┘  └───▲───────┘   └───────────┘   │
                │ PBIAS            │ VOUT                        │
             ┌──┴───────┐          └─────────────────────────────┤
             │ ldo_bias │ PBIAS, NBIAS to ldo_boost              │
             └──────────┘     ┌─────────────┐                    │
                              │ ldo_guard   ├◄───────────────────┤
             QS, QK to boost ◄┤ slow copy   │                    │
                              └─────────────┘                    │
                              ┌─────────────┐                    │
   FB ◄───────────────────────┤ ldo_divider ├◄───────────────────┘
                              └─────────────┘
```

The error amplifier's tail follows the pass current through a 1/286 copy of the pass device, so the
loop's crossover rises with load and one compensation capacitor (Cm, 2.9 pF from GATE to VOUT)
serves the whole range. The boost sinks current from the driver when VOUT falls and sources it when
VOUT rises, each behind a dead band, and `ldo_guard` blocks the opposite path while VOUT recovers.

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

Every figure comes from one `signoff run signoff/mekvo.toml`, the CI run on a clean clone of circuit
revision 3865881. The error amplifier and the boost are simulated from the extraction of their
drawn core (Magic, C only), and the bias cell, guard, pass device and divider from their schematics
with estimated wire loads. Corners are typ (tt, 1.80 V, 27 C), slow (ss, 1.62 V, -40 C, wcs) and
fast (ff, 1.98 V, 105 C, bcs). Min and max are taken over the three corners unless the conditions
say otherwise, and mismatch figures come from 30 fixed-seed samples a corner. The two model rows come
from `signoff sim signoff/mekvo.toml model` at typical, which compares the model with the
transistors' step.

| Parameter | Conditions | Min | Typ | Max | Limit | Status |
|---|---|---|---|---|---|---|
| VOUT error | 10 uA, 1 mA and 5 mA | -4.53 | -3.29 (1 mA) | -1.55 | within 25 mV | met |
| Static error, mean +/- 3 sigma | 1 mA, untrimmed | -13.74 | | 10.63 | within 25 mV | met |
| Quiescent current | 10 uA, typ only | | 7.90 | | at most 20 uA (stretch 10) | met |
| Phase margin | 10 uA, 1 mA, 5 mA | 51.5 (fast, 10 uA) | 61.8 (1 mA) | 69.4 | at least 45 deg | met |
| Undershoot, 0.1 to 5 mA in 200 ns | | 130.5 | 130.5 | 148.6 (slow) | at most 150 mV | met |
| Overshoot, 5 to 0.1 mA in 200 ns | | 108.7 | 108.7 | 143.9 (fast) | at most 150 mV | met |
| Settling to 10 mV after the rising / falling edge | | 0.68 / 3.28 | 1.00 / 3.34 | 1.00 / 3.48 | at most 10 us | met |
| Rebound after the rising / falling edge | | 0.02 / 55.6 | 1.8 / 64.1 | 3.2 / 72.1 | at most 150 mV | met |
| VOUT at VIN 1.62 V and 5 mA | slow, -40 and 105 C | 1.1957 | | 1.1959 | 1.176 to 1.224 V | met |
| PSRR at 1 kHz | 1 mA | 47.7 (slow) | 49.5 | 49.5 | at least 45 dB | met |
| PSRR at 100 kHz | 1 mA, stretch | 10.6 (slow) | 12.8 | 14.4 | at least 26 dB | missed |
| VOUT error after a 10 us VIN ramp | 100 us after the ramp starts | -3.32 | -3.29 | -3.18 | within 25 mV | met |
| Bias branch after the ramp | | 133.4 (slow) | 254.8 | 528.5 | at least 100 nA | met |
| Highest VOUT during start-up | 10 uA and 1 mA | 1.197 | 1.228 (10 uA) | 1.581 (fast, 10 uA) | at most 1.35 V | missed |
| Undershoot over mismatch | 90 samples | 122.0 | | 169.5 (fast) | at most 150 mV | missed, 25 over |
| Overshoot over mismatch | 90 samples | 99.6 | | 166.4 (fast) | at most 150 mV | missed, 8 over |
| Undershoot at ff and -40 C | | | | 142.1 | at most 150 mV | met |
| Undershoot / overshoot at ss and 105 C | 1.62 V | | | 160.8 / 165.3 | at most 150 mV | missed |
| Overshoot at ff, 105 C and 1.62 V | | | | 156.9 | at most 150 mV | missed |
| VOUT error at ff and -40 C | 10 uA, 1 mA, 5 mA | -4.52 | | -2.59 | within 25 mV | met |
| Train of twenty edges at 1 us, peak deviation | | 158.4 | 158.4 | 288.3 (slow) | at most 150 mV | missed |
| Train, VOUT error after 20 us of rest | | -4.10 | -2.31 | -2.31 | within 25 mV | met |
| Train over mismatch, peak deviation / end error | 30 samples, fast | 131.4 / -13.68 | | 203.0 / 6.55 | 150 mV / 25 mV | missed / met |
| Boost charge gain spread, sink / source | sigma over mean, 30 samples, typ | | 18.4 / 29.4 % | | at most 10 % | missed |
| Model against transistors | both step edges, typ (`model` bench, `signoff sim`) | | 7.5 % | | within 20 % | met |
| Model's own undershoot | typ (`model` bench, `signoff sim`) | | 133.7 mV | | at most 150 mV | met |

The open items, with their causes and the attempts made, are listed in `signoff/pending` and in the
design notes.

## Area

| Part | Area | Source |
|---|---|---|
| Core: ldo_ea, ldo_boost | 28174 um2 (161.6 x 173.2 um) | drawn, from `signoff run signoff/core.toml` |
| ldo_guard | 11100 um2 | estimate |
| ldo_divider | 16200 um2 | estimate |
| ldo_pass | 4200 um2 | estimate |
| ldo_bias | 3300 um2 | estimate |
| Total | about 63000 um2 | drawn core plus estimates |

The estimates take each undrawn block's device footprints from its netlist (a MOS finger as
(L + 1.4 um) by (W + 1.5 um), a resistor as (L + 1.5 um) by (W + 1 um), a cap_cmim unit as its side
plus 1.8 um squared) and multiply them by 3.1, the ratio of the drawn core's area to the same sum
over the core's own devices. The pass device and the divider are regular arrays and will likely draw
smaller.

## Curves

The curves come from `make curves` (doc/curves/run.tcl), which runs each bench through
`signoff sim signoff/mekvo.toml` at the three corners on the extracted core, reruns its deck in a copy
that writes the waveform, and draws it with gnuplot. The model's curves use the parameter set that
the `model` bench fits at the same corner.

![Load step](curve_step.png)

The model follows the peaks of both edges but not the transistors' dip below 1.2 V after the falling
edge (the rebound of 55 to 72 mV), nor the ringing after the rising edge at typ and fast.

![PSRR](curve_psrr.png)

![Start-up](curve_startup.png)

The start-up curve is at 1 mA. At 10 uA and fast, VOUT peaks at 1.581 V during the ramp, above the
1.35 V of the own row (see the open items).

![Train](curve_train.png)

![Loop gain](curve_loop.png)

The loop gain is broken between the driver and the pass gate (Tian's method, the `loop` bench at
typical), and `bench/loop_margin.tcl` writes its magnitude and phase for the curve.

![Core layout](core_layout.png)
