# Mekvo

Mekvo is a capless 1.200 V low-dropout regulator hard IP in IHP SG13G2, built from sg13_hv
devices only, for an always-on domain. It runs from 1.62 to 1.98 V over -40 to 105 C and
supplies 10 uA to 5 mA into a 500 pF cap_cmim decap that belongs to the load. The reference is
0.600 V from a 10 kOhm source. The loop lives on a few hundred nanoamps, so a coupling
capacitor from VOUT feeds a peak detector that boosts the gate driver during load edges.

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
   FB ◄───────────────────────┤ ldo_divider ├◄───────────────────┘
                              └─────────────┘
```

The error amplifier is a PMOS pair in its own well with NMOS diode loads. The pull-down of the
gate driver copies the INN side (with a cascode), and the pull-up copies the INP side through
a PMOS mirror. A 1/286 copy of the pass device adds its current, capped near 6 uA, to the
pair's 77 nA tail, so the crossover rises from 34 kHz at 10 uA to 454 kHz at 1 mA at typical
(`loop` bench, run below). That gives at least 48 dB of PSRR at 1 kHz without a second
integrator. Cm (2.9 pF) across the pass device is the only compensation capacitor.

The boost couples VOUT through CB (4 pF) into a class-AB common-gate pair. Behind a dead band
of one bias unit it sinks current from DRV when VOUT falls (gain 7), and behind two units it
sources current into DRV when VOUT rises (gain 16). Both output mirrors use 1u/1u devices, in
strong inversion at the peak current, so their ratios do not hang on the VT of a small diode.
Two replicas of the pass device bound its reach: the source output is shut once the gate passes
the level of about 10 uA of pass current at typical, and the sink output once the pass current passes full
load. The boost does not yet hold every rule of its plan (see below).

| Port | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | pass device's well |
| VSS | ground | 0 V | one substrate ground |
| VREF | input | 0.600 V | from 10 kOhm, no DC current drawn |
| VOUT | output | 1.200 V | 10 uA to 5 mA, 500 pF cap_cmim outside the IP |

## Results

Figures from one `signoff run signoff/mekvo.toml` on the schematic netlists of this revision (no
layout is drawn into the regulator yet, so no figure below comes from an extracted layout).
Corners: typ (tt, 1.80 V, 27 C), slow (ss, 1.62 V, -40 C, wcs), fast (ff, 1.98 V, 105 C, bcs).
The verdict is SIGNOFF OPEN: every locked row that is built is met, and every row that is not met
is listed in `signoff/pending`.

| Row | Limit | Typical | Worst corner |
|---|---|---|---|
| VOUT error, 10 uA / 1 mA / 5 mA | within 25 mV | -1.6 / -3.1 / -4.2 mV | -4.2 mV (typical, 5 mA) |
| Quiescent current at 10 uA | at most 20 uA (stretch 10) | 4.91 uA | typical only |
| Phase margin, 10 uA / 1 mA / 5 mA | at least 45 deg | 62.0 / 63.4 / 66.6 deg | 52.9 deg (fast, 10 uA) |
| Undershoot, 0.1 to 5 mA in 200 ns | at most 150 mV | 109.5 mV | 123.2 mV (fast) |
| Overshoot, 5 to 0.1 mA in 200 ns | at most 150 mV | 133.2 mV | 144.2 mV (fast) |
| Static error at 1 mA, mean +/- 3 sigma, 30 samples | within 25 mV | | -17.0 to 9.7 mV over the corners (fast lowest) |
| VOUT at 1.62 V and 5 mA | at least 1.176 V | slow only | 1.1960 V (slow, 105 C) |
| PSRR at 1 kHz, 1 mA | at least 45 dB | 49.8 dB | 48.0 dB (slow) |
| PSRR at 100 kHz, 1 mA (stretch) | at least 26 dB | **12.9 dB, unmet** | 10.7 dB (slow) |
| VOUT error 100 us after a 10 us VIN ramp | within 25 mV | -3.1 mV | -3.1 mV (typical) |
| Bias branch after the ramp | at least 100 nA | 254.8 nA | 133.4 nA (slow) |
| Model against transistors | within 20 % | not built | |

The project's own rows, from the same run:

| Row | Limit | Typical | Worst corner |
|---|---|---|---|
| Rebound after the rising / falling edge | at most 150 mV | 0.1 / 8.4 mV | 30.0 mV (fast, falling) |
| Settling to 10 mV after the rising / falling edge | at most 10 us | 1.10 / 0.70 us | 3.09 us (fast, falling) |
| Undershoot over 30 samples, every corner | at most 150 mV | | 147.0 mV (fast, sample 29) |
| Overshoot over 30 samples, every corner | at most 150 mV | | **161.6 mV (fast, sample 30), unmet** |
| Train of 20 edges at 1 us, peak deviation | at most 150 mV | **238.3 mV, unmet** | **311.0 mV (slow)**, 138.6 mV at fast |
| Train, VOUT error after 20 us of rest | within 25 mV | -2.2 mV | -2.2 mV (typical) |
| Train over 30 samples at fast, peak deviation / end error | 150 mV / 25 mV | fast only | **250.1 mV (sample 29), unmet** / -12.1 mV |
| Boost loop while conducting, phase / gain margin | at least 30 deg / 10 dB | **-11.5 deg / -2.4 dB at 5 mA, unmet** | **-17.6 deg / -3.4 dB (fast, 5 mA)** |
| Boost charge, source over sink, mean +/- 3 sigma | 0.88 to 1.12 | **unmet** (an earlier run of this boost: -59 to 69 at typ); no value at slow in this run | every corner |
| Boost charge gain sigma over mean, sink / source | at most 10 % | 7.7 % / **26.9 %, unmet** | typical only |
| VOUT at 1.62 V and 5 mA stays below | at most 1.224 V | slow only | 1.1961 V (slow, -40 C) |
| Highest VOUT during start-up, 10 uA / 1 mA | at most 1.35 V | 1.213 / 1.197 V | 1.257 V (fast, 1 mA) |
| VOUT error at ff and -40 C, three loads | within 25 mV | fast only | -4.2 mV (5 mA) |
| Undershoot at ff and -40 C | at most 150 mV | fast only | 116.6 mV |
| Undershoot / overshoot at ss and 105 C | at most 150 mV | slow only | 135.8 / **203.9 mV, unmet** |
| Overshoot at ff, 105 C and 1.62 V | at most 150 mV | fast only | **160.4 mV, unmet** |
| Static error at ff and -40 C, every sample regulating | within 25 mV | fast only | -11.7 mV (sample 17) |

The boost of this revision trades the old boost's collapse under mismatch (sample 2 at typical
fell 1155 mV) and its train ratchet (VOUT to 0 V) for a late source path when hot. The boost
loop has no margin while a path conducts at 5 mA. `doc/design_notes.md` (Boost, Crossings) gives
the causes and the attempts, and `doc/design_review.rst` the review rows.

## Core layout

The core (`ldo_ea` with `ldo_boost`) is drawn by `layout/core.tcl` through Magic's device
generators, with a common-centroid input pair in its own well, interdigitated mirrors with
dummies, Cm and CB as 2 x 2 arrays of cap_cmim, and a substrate tie ring.
`signoff run signoff/core.toml` passes DRC, LVS and extraction and the core's own row (VOUT
error with the bias cell, pass device and divider around the extracted core: -3.3 mV typ,
-3.2 mV slow, -2.9 mV fast). Area 21136 um2 (131.1 um by 160.1 um), from signoff. Our own rule
script finds no LU.b or wide-metal spacing violation on it.

![Core layout](doc/core_layout.png)

The regulator's rows above are still judged on the schematic. The extracted core fails the step
(1185 mV of undershoot at typ, VOUT near 0 V for several microseconds, one-off deck), because the
boost's sensed-drive nodes cannot take real wiring capacitance; `doc/design_notes.md` (Layout)
has the figures.

Block benches (schematic, nominal devices, typical unless noted; `make blocks` for the three
corners):

| Block | Figure |
|---|---|
| ldo_bias | branch current 254.8 nA (slow 133.4, fast 528.5), own supply 0.76 uA |
| ldo_boost | own supply 3.95 uA with DRV held at 0.8 V, where the source-bound replica conducts (slow 1.08, fast 9.30); net idle current into DRV 0.0005 nA (fast 0.30 nA); charge gain 17.4 pF falling and 20.9 pF rising at 100 mV in 100 ns (slow 20.2 and 26.8, fast 12.4 and 9.4); 0.00001 pF for a 5 mV step; decay 67 ns (slow 79, fast 58) |
| ldo_pass | 630 um / 0.45 um, 63 fingers; gate at 0.71 V for 5 mA; 145 mV of VSD at 6.5 mA (382 mV at slow); leakage 298 nA at fast |
| ldo_divider | 597 kOhm, ratio 0.5 within 0.5 ppm, 150 fF at FB |
| mismatch, 30 samples | sigma of VT: pair 20u/2u 0.78 mV, NMOS mirror 6u/6u 2.05 mV, PMOS mirror 10u/5u 1.08 mV, source 1u/4u 3.26 mV; divider segment 0.49 %, divider at VOUT 1.27 mV |

Open items are listed in `signoff/pending`, which CI prints.

## Building and testing

`make` netlists the five leaf cells from xschem into `build/netlist` and draws the core into
`build/layout/ldo_core.gds`; `make picture` redraws `doc/core_layout.png`. `make test` is the test
command: it runs the project's own tests (`tclsh tests/run.tcl`), prints the open items and then
runs `signoff run` on every configuration in `signoff/`. `make blocks` runs the block benches.
`.ci/run` installs the Debian packages it uses and runs `make test`.

Tools the project needs:
- `signoff`, the sign-off command installed on the machine. Only SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that everything that failed is on the pending list.
- xschem, ngspice 45, and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`).
- KLayout (batch mode) for `layout/rules.drc`, our own LU.b and wide-metal spacing check, and
  Magic, which draws the test cases of that check.
- Tcl 8.6 with tcllib, make and patch (installed by `.ci/run`).

## Files

| Path | Content |
|---|---|
| `xschem/` | the leaf cells; `gen/ldo_divider.tcl` and `gen/ldo_boost.tcl` type out `ldo_divider.sch` and `ldo_boost.sch` |
| `src/` | `ldo_open.spice` (DRV and GATE apart), `ldo.spice` (joined) and `ldo_core.spice` (the drawn core) |
| `bench/` | the regulator's decks (with `train.sp` and `boost_loop.sp`, the loop while a boost path conducts), `loop_margin.tcl`, and the block benches in `blocks/` |
| `layout/` | `core.tcl` (the core's layout), `picture.py` (draws `doc/core_layout.png`) and `rules.drc`, the LU.b and wide-metal spacing check in KLayout's DRC language |
| `signoff/` | `mekvo.toml`, the locked `mekvo.limits.toml`, `core.toml` (the drawn core), and `pending` |
| `tests/` | the project's own tests, their inputs in `cases/`, and the planted layout fault in `faults/` |
| `doc/` | `design_review.rst` and `design_notes.md` |
