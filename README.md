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
                              │ ldo_guard   ├◄───────────────────┤
             QS, QK to boost ◄┤ slow copy   │                    │
                              └─────────────┘                    │
                              ┌─────────────┐                    │
   FB ◄───────────────────────┤ ldo_divider ├◄───────────────────┘
                              └─────────────┘
```

The error amplifier is a PMOS pair in its own well with NMOS diode loads. The pull-down of the
gate driver copies the INN side (with a cascode), and the pull-up copies the INP side through
a PMOS mirror. A 1/286 copy of the pass device adds its current, capped near 6 uA, to the
pair's 77 nA tail, so the crossover rises from 34 kHz at 10 uA to 449 kHz at 1 mA at typical
(`loop` bench, run below). That gives at least 47.7 dB of PSRR at 1 kHz without a second
integrator. Cm (2.9 pF) across the pass device is the only compensation capacitor.

The boost couples VOUT through CB (6.1 pF) into a class-AB common-gate pair that idles near
80 nA at typical. Behind a dead band of three bias units it sinks current from DRV when VOUT
falls (gain 4), and behind eight units it sources current into DRV when VOUT rises (gain 12).
Its mirrors are short (L 0.5u), so the sink keeps its headroom at ss and -40 C and the nodes
stay fast with the drawn wiring. Two replicas of the pass device bound its reach: the source
output is shut once the gate passes the level of about 10 uA of pass current at typical, and
the sink output once the pass current passes full load.

`ldo_guard` keeps a slow copy of VOUT (rhigh and cap_cmim, 4 to 12 us) and two comparators.
While VOUT is about 25 mV or more below the copy, QS raises the source's dead band by about
3 uA of coupled current, and while it is above, QK raises the sink's, so the recovery from one
edge does not fire the opposite path while a new edge still does. The boost does not yet hold
every rule of its plan (see below).

| Port | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | pass device's well |
| VSS | ground | 0 V | one substrate ground |
| VREF | input | 0.600 V | from 10 kOhm, no DC current drawn |
| VOUT | output | 1.200 V | 10 uA to 5 mA, 500 pF cap_cmim outside the IP |

## Results

The datasheet, `doc/datasheet.md`, gathers the figures below with their minimum, typical and maximum
over the corners, and the area.

Figures from one `signoff run signoff/mekvo.toml` of this revision. Every bench simulates the
extracted core (`ldo_ea` with `ldo_boost`, drawn by `layout/core.tcl`, C-only extraction by
Magic), and the other cells (`ldo_bias`, `ldo_guard`, `ldo_pass`, `ldo_divider`) from their
schematics with estimated wire loads. Corners: typ (tt, 1.80 V, 27 C), slow (ss, 1.62 V, -40 C,
wcs), fast (ff, 1.98 V, 105 C, bcs). The verdict is SIGNOFF OPEN: every locked row that is built
is met, and every row that is not met is listed in `signoff/pending`. signoff still words each
row as judged "on the schematic", because the cells around the core have no layout.

| Row | Limit | Typical | Worst corner |
|---|---|---|---|
| VOUT error, 10 uA / 1 mA / 5 mA | within 25 mV | -1.7 / -3.3 / -4.5 mV | -4.5 mV (typical, 5 mA) |
| Quiescent current at 10 uA | at most 20 uA (stretch 10) | 7.90 uA | typical only |
| Phase margin, 10 uA / 1 mA / 5 mA | at least 45 deg | 60.6 / 61.8 / 65.1 deg | 51.5 deg (fast, 10 uA) |
| Undershoot, 0.1 to 5 mA in 200 ns | at most 150 mV | 130.5 mV | 148.6 mV (slow) |
| Overshoot, 5 to 0.1 mA in 200 ns | at most 150 mV | 108.7 mV | 143.9 mV (fast) |
| Static error at 1 mA, mean +/- 3 sigma, 30 samples | within 25 mV | | -13.7 to 10.6 mV over the corners (fast lowest) |
| VOUT at 1.62 V and 5 mA | at least 1.176 V | slow only | 1.1957 V (slow, 105 C) |
| PSRR at 1 kHz, 1 mA | at least 45 dB | 49.5 dB | 47.7 dB (slow) |
| PSRR at 100 kHz, 1 mA (stretch) | at least 26 dB | **12.8 dB, unmet** | 10.6 dB (slow) |
| VOUT error 100 us after a 10 us VIN ramp | within 25 mV | -3.3 mV | -3.3 mV (fast) |
| Bias branch after the ramp | at least 100 nA | 254.8 nA | 133.4 nA (slow) |
| Model against transistors | within 20 % | 7.51 % (`model` bench alone, `signoff sim` at typical) | |

The project's own rows, from the same run:

| Row | Limit | Typical | Worst corner |
|---|---|---|---|
| Rebound after the rising / falling edge | at most 150 mV | 1.8 / 64.1 mV | 3.2 mV (fast, rising) / 72.1 mV (slow, falling) |
| Settling to 10 mV after the rising / falling edge | at most 10 us | 1.00 / 3.34 us | 3.48 us (slow, falling) |
| Undershoot over 30 samples, every corner | at most 150 mV | | **169.5 mV (fast, sample 17), unmet**, 25 of 90 over |
| Overshoot over 30 samples, every corner | at most 150 mV | | **166.4 mV (fast, sample 4), unmet**, 8 of 90 over |
| Train of 20 edges at 1 us, peak deviation | at most 150 mV | **158.4 mV, unmet** | **288.3 mV (slow)**, 179.3 mV at fast |
| Train, VOUT error after 20 us of rest | within 25 mV | -2.3 mV | -4.1 mV (fast) |
| Train over 30 samples at fast, peak deviation / end error | 150 mV / 25 mV | fast only | **203.0 mV (sample 14), unmet** / -13.7 mV |
| Boost loop while conducting, phase / gain margin | at least 30 deg / 10 dB | **-5.5 deg / -1.1 dB at 5 mA, unmet** | **-9.0 deg / -1.75 dB (fast, 5 mA)**; three fast points inside the dead band give no figure |
| Boost charge, source over sink, mean +/- 3 sigma | 0.88 to 1.12 | **unmet** | -48.8 (fast) |
| Boost charge gain sigma over mean, sink / source | at most 10 % | **18.4 % / 29.4 %, unmet** | typical only |
| VOUT at 1.62 V and 5 mA stays below | at most 1.224 V | slow only | 1.1959 V (slow, -40 C) |
| Highest VOUT during start-up, 10 uA / 1 mA | at most 1.35 V | 1.228 / 1.210 V | **1.581 V (fast, 10 uA), unmet** |
| VOUT error at ff and -40 C, three loads | within 25 mV | fast only | -4.5 mV (5 mA) |
| Undershoot at ff and -40 C | at most 150 mV | fast only | 142.1 mV |
| Undershoot / overshoot at ss and 105 C | at most 150 mV | slow only | **160.8 / 165.3 mV, unmet** |
| Overshoot at ff, 105 C and 1.62 V | at most 150 mV | fast only | **157.0 mV, unmet** |
| Static error at ff and -40 C, every sample regulating | within 25 mV | fast only | **2 of 30 samples ring from start-up, unmet** |

The boost of this revision holds the extracted core (the previous one collapsed VOUT on the step
once its wiring was drawn: 1185 mV of undershoot at typical), and the opposite-path block keeps
the source from cancelling the sink on the recovery. It misses the crossings when hot, the
mismatch, train and charge rows, the start-up peak at fast and the boost loop's margins.
`doc/design_notes.md` (Boost, Crossings, Layout) gives the causes and the attempts, and
`doc/design_review.rst` the review rows.

A boost whose detector only raises the amplifier's bias, with the amplifier choosing the sign, is in
design to replace the injection boost and `ldo_guard`. Two cuts of it were drawn and extracted. The
second meets the locked steps and improves the train and the start-up peak, but misses the static and
phase margin rows on its extracted core (`signoff run signoff/mekvo.toml` of that drawing), so the
cells keep the injection boost (design notes, Boost, Steered boost, first schematic cuts).

## Model

`model/ldo.va` is a continuous-time Verilog-A model of the regulator (compiled by OpenVAF) with the
ports VIN, VSS, VREF and VOUT. It has the error amplifier's tail following the pass current, the
gate node with Cm, a smooth law for the pass device, the divider, the boost as a smooth rectifier of
the coupled current with its gains, dead bands, decay and reach, the guard's slow copy, and the
quiescent current. `model/fit.tcl` takes its parameters from the block benches at one corner, and
the `model` bench runs the block benches, the transistors' step, the fit and the model's step.

| Corner | Model undershoot / overshoot | Transistors (extracted core) | Disagreement |
|---|---|---|---|
| typ | 133.7 / 100.5 mV | 130.5 / 108.7 mV | 7.5 % |
| slow | 132.5 / 106.4 mV | 148.6 / 130.6 mV | 18.5 % |
| fast | 163.9 / 138.2 mV | 146.3 / 143.9 mV | 12.0 % |

These come from `signoff sim signoff/mekvo.toml model` at each corner; signoff judges the model at
typical only, where the agreement row asks for 20 % and we aim at 10 %. At slow and fast the
transistors' sink starts later than the model's, which has no delay for node A to reach MON's
threshold.

`make sequence` runs the model over 1000 load edges between 10 uA and 5 mA (seed 7: dwells of 2 to
40 us and trains at 1 us period) and the transistors over the first 20 edges of the same sequence,
at typical. Three runs of it gave the same deviations:

| Run | Edges | Worst deviation | Run time |
|---|---|---|---|
| model | 1000 | 156.9 mV | 10.7 to 14.1 s |
| transistors (extracted core) | 20 | 164.0 mV | 23.2 to 28.2 s |

The deviations are taken from VOUT's level before the first edge. Run times move with the machine's
load, which other simulations shared during these runs. With steps of up to 20 ns the
model's run stopped in the first train at 10 uA (time step too small), so its deck takes steps of at
most 5 ns.

## Core layout

The core (`ldo_ea` with `ldo_boost`) is drawn by `layout/core.tcl` through Magic's device
generators, with a common-centroid input pair in its own well, interdigitated mirrors with
dummies, Cm as a 2 x 2 and CB as a 2 x 4 array of cap_cmim, and a substrate tie ring.
`signoff run signoff/core.toml` passes DRC, LVS and extraction and the core's own row (VOUT
error with the bias cell, guard, pass device and divider around the extracted core). Area
28174 um2 (161.6 um by 173.2 um), from signoff. Our own rule script finds no LU.b or wide-metal
spacing violation on it. `ldo_guard` is not drawn. Drawn into the core, its wiring took the
locked undershoot at fast to 152.2 mV, and the boost has too little margin for a resizing that
holds under mismatch (design notes, Boost, Drawing the guard). That drawing was made on a branch
that did not land and is not in this repository.

![Core layout](doc/core_layout.png)

Block benches (schematic, nominal devices, typical unless noted; `make blocks` for the three
corners):

| Block | Figure |
|---|---|
| ldo_bias | branch current 254.8 nA (slow 133.4, fast 528.5), own supply 0.76 uA |
| ldo_boost with ldo_guard | own supply 6.95 uA with DRV held at 0.8 V, where the source-bound replica conducts (slow 2.19, fast 15.3); net idle current into DRV 0.006 nA (slow 0.0000003, fast 4.9 nA); charge gain 11.2 pF falling and 26.3 pF rising at 100 mV in 100 ns (slow 12.0 and 21.6, fast 6.4 and 16.1); 0.0002 pF for a 5 mV step; decay 51 ns (slow 92, fast 32) |
| ldo_pass | 630 um / 0.45 um, 63 fingers; gate at 0.71 V for 5 mA; 145 mV of VSD at 6.5 mA (382 mV at slow); leakage 298 nA at fast |
| ldo_divider | 597 kOhm, ratio 0.5 within 0.5 ppm, 150 fF at FB |
| mismatch, 30 samples | sigma of VT: pair 20u/2u 0.78 mV, NMOS mirror 6u/6u 2.05 mV, PMOS mirror 10u/5u 1.08 mV, source 1u/4u 3.26 mV; divider segment 0.49 %, divider at VOUT 1.27 mV |

The ldo_boost line comes from `signoff sim signoff/mekvo.toml boost` at the three corners of this
revision, the other lines from `make blocks` on cells that this revision did not change.

Open items are listed in `signoff/pending`, which CI prints.

## Building and testing

`make` netlists the six leaf cells from xschem into `build/netlist` and draws the core into
`build/layout/ldo_core.gds`; `make picture` redraws `doc/core_layout.png`. `make test` is the test
command: it runs the project's own tests (`tclsh tests/run.tcl`), prints the open items and then
runs `signoff run` on every configuration in `signoff/`. `make blocks` runs the block benches.
`make model` compiles the Verilog-A model into `build/model/ldo.osdi`, and `make model_params` refits
its typical parameter set `model/ldo_typ.inc` from the block benches. `make sequence` runs the long
load sequence of the model section, and `make curves` draws the datasheet's curves (it needs gnuplot).
`.ci/run` installs the Debian packages it uses and runs `make test`.

Tools the project needs:
- `signoff`, the sign-off command installed on the machine. Only SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that everything that failed is on the pending list.
- xschem, ngspice 45, and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`).
- OpenVAF, which compiles `model/ldo.va` for ngspice.
- KLayout (batch mode) for `layout/rules.drc`, our own LU.b and wide-metal spacing check, and
  Magic, which draws the test cases of that check.
- Tcl 8.6 with tcllib, make and patch (installed by `.ci/run`).

## Files

| Path | Content |
|---|---|
| `xschem/` | the leaf cells; `gen/ldo_boost.tcl`, `gen/ldo_guard.tcl` and `gen/ldo_divider.tcl` type out the schematics and symbols of those three cells through `gen/table.tcl` |
| `src/` | `ldo_open.spice` (DRV and GATE apart), `ldo.spice` (joined) and `ldo_core.spice` (the drawn core) |
| `bench/` | the regulator's decks (with `train.sp` and `boost_loop.sp`, the loop while a boost path conducts), `loop_margin.tcl` (which also writes the loop gain for the datasheet), `complex.tcl` and `files.tcl` (shared script helpers), the model's step and sequence decks (`model_step.sp`, `sequence_model.sp`, `sequence_transistors.sp`), and the block benches in `blocks/` |
| `layout/` | `core.tcl` (the core's layout), `picture.py` (draws `doc/core_layout.png`) and `rules.drc`, the LU.b and wide-metal spacing check in KLayout's DRC language |
| `model/` | `ldo.va` (the behavioural model), `fit.tcl` (its parameters from the block benches), `bench.tcl` (the `model` command bench), `ldo_typ.inc` (the fitted typical set), and `sequence.tcl` and `sequence_run.tcl` (the long load sequence) |
| `signoff/` | `mekvo.toml`, the locked `mekvo.limits.toml`, `core.toml` (the drawn core), and `pending` |
| `tests/` | the project's own tests, their inputs in `cases/`, and the planted layout fault in `faults/` |
| `doc/` | `datasheet.md` with its curves (`curves/run.tcl` and the gnuplot scripts beside it draw `curve_*.png`), `design_review.rst` and `design_notes.md` |
