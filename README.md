# Mekvo

Mekvo is a capless 1.200 V low-dropout regulator hard IP in IHP SG13G2, built from sg13_hv
devices only, for an always-on domain. It runs from 1.62 to 1.98 V over -40 to 105 C and
supplies 10 uA to 5 mA into a 500 pF cap_cmim decap that belongs to the load. The reference is
0.600 V from a 10 kOhm source. The loop lives on a few hundred nanoamps, so a coupling
capacitor from VOUT feeds a peak detector that boosts the gate driver during load edges.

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

The error amplifier is a PMOS pair in its own well with NMOS diode loads. The pull-down of the
gate driver copies the INN side (with a cascode), and the pull-up copies the INP side through
a PMOS mirror. A 1/286 copy of the pass device adds its current, capped near 6 uA, to the
pair's 77 nA tail, so the crossover rises from 34 kHz at 10 uA to 678 kHz at 1 mA at typical
(`loop` bench, run below). That gives at least 47.8 dB of PSRR at 1 kHz without a second
integrator. Cm (2.9 pF) across the pass device is the only compensation capacitor.

The boost couples VOUT through CB (6.1 pF) into a class-AB common-gate pair at X, so the detector's
current grows with VOUT's slope in either direction. Each half (MCN for a falling VOUT, MCP for a
rising one) is copied with a gain of 4 into the tail of its own steering pair on FB and VREF. The
pair passes the current to the half's threshold node only while the error has that half's sign, and
dumps it otherwise. The dumped current is also taken off the threshold node, so the return of an
edge is rejected there and the rest margin is the whole threshold of four NBIAS units. Past it, each
node sinks the boost current I_B from BST with a gain of 2. In `ldo_ea`, I_B is mirrored (gain 3)
into the tail of a boost pair on VREF and FB whose short gain-4 mirrors drive DRV, so the amplifier
chooses the sign. C_ff (three 22 um cap_cmim units, about 2.2 pF) across the divider's upper half
brings VOUT's edges to FB at full size. The boost has no hold and no error-keyed tail yet, and it
misses several of its own rows (see below).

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
Magic), and the other cells (`ldo_bias`, `ldo_pass`, `ldo_divider`) from their schematics with
estimated wire loads. Corners: typ (tt, 1.80 V, 27 C), slow (ss, 1.62 V, -40 C, wcs), fast (ff,
1.98 V, 105 C, bcs). The verdict is SIGNOFF OPEN: every locked row with a figure is met, the model's
row has none until the model is refitted, and every row that is not met is listed in
`signoff/pending`. signoff still words each row as judged "on the schematic", because the cells
around the core have no layout.

| Row | Limit | Typical | Worst corner |
|---|---|---|---|
| VOUT error, 10 uA / 1 mA / 5 mA | within 25 mV | -1.8 / -3.3 / -4.6 mV | -4.6 mV (typical, 5 mA) |
| Quiescent current at 10 uA | at most 20 uA (stretch 10) | 7.73 uA | typical only |
| Phase margin, 10 uA / 1 mA / 5 mA | at least 45 deg | 64.3 / 71.7 / 75.7 deg | 52.3 deg (fast, 10 uA) |
| Undershoot, 0.1 to 5 mA in 200 ns | at most 150 mV | 106.5 mV | 122.3 mV (fast) |
| Overshoot, 5 to 0.1 mA in 200 ns | at most 150 mV | 125.6 mV | 139.1 mV (fast) |
| Static error at 1 mA, mean +/- 3 sigma, 30 samples | within 25 mV | | -14.8 to 9.5 mV over the corners |
| VOUT at 1.62 V and 5 mA | at least 1.176 V | slow only | 1.1957 V (slow, 105 C) |
| PSRR at 1 kHz, 1 mA | at least 45 dB | 49.6 dB | 47.8 dB (slow) |
| PSRR at 100 kHz, 1 mA (stretch) | at least 26 dB | **13.7 dB, unmet** | 12.3 dB (slow) |
| VOUT error 100 us after a 10 us VIN ramp | within 25 mV | -3.3 mV | -3.3 mV (typical) |
| Bias branch after the ramp | at least 100 nA | 254.8 nA | 133.4 nA (slow) |
| Model against transistors | within 20 % | **no figure**: the model is of the injection boost | |

The project's own rows, from the same run:

| Row | Limit | Typical | Worst corner |
|---|---|---|---|
| Rebound after the rising / falling edge | at most 50 mV | 0 / 0.4 mV | 0 / 16.1 mV (slow, falling) |
| Settling to 10 mV after the rising / falling edge | at most 10 us | 0.97 / 2.13 us | 0.97 / 2.13 us (typical) |
| Undershoot over 30 samples, every corner | at most 150 mV | | 147.2 mV (fast, sample 27) |
| Overshoot over 30 samples, every corner | at most 150 mV | | **163.5 mV (fast, sample 10), unmet**, 8 of 90 over |
| Train of 20 edges at 1 us, peak deviation | at most 150 mV | **152.0 mV, unmet** | **153.4 mV (slow)**, 124.8 mV at fast |
| Train, VOUT error after 20 us of rest | within 25 mV | -2.5 mV | -2.5 mV (fast) |
| Train over 30 samples at fast, peak deviation / end error | 150 mV / 25 mV | fast only | 149.4 mV (sample 10) / -11.5 mV |
| Boost loop at 5 mA, error held at 50 to 150 mV, phase / gain margin | at least 30 deg / 10 dB | **-47.2 deg / -16.3 dB, unmet** | **-56.1 deg / -17.0 dB (fast)**; 16 of 54 points have no crossover |
| Main loop with 15 uA forced on BST, 1 / 5 mA | at least 30 deg / 10 dB | **18.7 / 24.4 deg, unmet** | no figure at fast and 1 mA (VOUT 32 mV high) |
| Main loop with 0.36 uA forced, 0.1 mA | at least 30 deg / 10 dB | 31.3 deg / 17.7 dB | **28.75 deg (slow), unmet** |
| Boost onset, falling / rising | at most 20 ns at slow | slow only | **52.7 / 68.5 ns, unmet** |
| Drive 80 ns after VOUT turns, falling / rising | at most 4.3 uA | **6.0 / 36.1 uA, unmet** | 41.5 uA (slow, falling) |
| Charge on VOUT's return, falling / rising | at most 10 % of the edge's | **167 / 7582 %, unmet** | 485 % (slow, falling) / 25557 % (fast, rising) |
| Boost charge spread, sigma over mean, falling / rising | at most 10 % | **19.4 %, unmet** / **no figure** (2 of 30 samples) | typical only |
| VOUT at 1.62 V and 5 mA stays below | at most 1.224 V | slow only | 1.1958 V (slow, -40 C) |
| Highest VOUT during start-up, 10 uA / 1 mA | at most 1.35 V | 1.334 / 1.251 V | **1.453 V (fast, 10 uA), unmet** |
| VOUT error at ff and -40 C, three loads | within 25 mV | fast only | -4.6 mV (5 mA) |
| Undershoot at ff and -40 C | at most 150 mV | fast only | 115.2 mV |
| Undershoot / overshoot at ss and 105 C | at most 150 mV | slow only | 149.4 / **168.9 mV, unmet** |
| Overshoot at ff, 105 C and 1.62 V | at most 150 mV | fast only | 149.5 mV |
| Overshoot at tt and 105 C, 1.62 / 1.80 V | at most 150 mV | **157.8 / 151.9 mV, unmet** | typical only |
| Overshoot at ss, 105 C and 1.98 V | at most 150 mV | slow only | **154.8 mV, unmet** |
| Static error at ff and -40 C, every sample regulating | within 25 mV | fast only | -9.6 to 7.1 mV, every sample regulates |

Against the injection boost it replaced (revision 3c7fc41, same run kind), the worse locked step
at its worst corner moved from 148.6 to 139.1 mV, the 90 mismatch undershoots all lie under 150 mV (25
were over), the train at slow fell from 288.3 to 153.4 mV and over mismatch at fast from 203.0 to
149.4 mV, the static samples at ff and -40 C all regulate (2 of 30 rang), and the start-up peak fell
from 1.581 to 1.453 V. The steered boost still lacks the plan's hold, its steering cascodes and its
error-keyed tail, which is why the boost's own rows and the boosted loops miss.
`doc/design_notes.md` (Boost, Steered boost) gives the causes and the attempts, and
`doc/design_review.rst` the review rows.

## Model

The model still describes the injection boost that the steered boost replaced. Its fit reads
figures of that boost's block bench (its idle current among them) that the new block bench does
not print, so the `model` bench gives no figure on this revision, and the two model rows and the
planted fault that the model's row catches are open. Every figure of this section is from revision
3c7fc41, the last with the injection boost.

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

The core (`ldo_ea` with `ldo_boost`) is drawn by `layout/core.tcl` from one device table through
Magic's device generators, with a common-centroid input pair in its own well, interdigitated mirrors
with dummies, the steering pairs in their own wells, Cm as a 2 x 2 and CB as a 2 x 4 array of
cap_cmim, CGP as one 26 um unit, the GP string from the kit's rhigh PCell, and a substrate tie ring.
`signoff run signoff/core.toml` passes DRC, LVS and extraction and the core's own row (VOUT error
with the bias cell, pass device and divider around the extracted core). Area 32953 um2 (142.0 um by
232.1 um), from signoff. Our own rule script finds no LU.b or wide-metal spacing violation on it.

![Core layout](doc/core_layout.png)

Block benches (nominal devices, typical unless noted, schematic except the boost; `make blocks` for
the three corners):

| Block | Figure |
|---|---|
| ldo_bias | branch current 254.8 nA (slow 133.4, fast 528.5), own supply 0.76 uA |
| ldo_boost in the extracted core (boost bench, VOUT driven through CB) | I_B at rest 0.091 nA (slow 0.059, fast 0.53); peak on the falling / rising edge 19.9 / 4.8 uA (slow 10.8 / 3.8, fast 18.0 / 3.5); onset 50.8 / 67.4 ns (slow 52.7 / 68.5, fast 53.8 / 71.7); tail V_SD at the peak 0.25 / 0.37 V (slow 0.10 / 0.11) |
| ldo_pass | 630 um / 0.45 um, 63 fingers; gate at 0.71 V for 5 mA; 145 mV of VSD at 6.5 mA (382 mV at slow); leakage 298 nA at fast |
| ldo_divider | 597 kOhm, ratio 0.5 within 0.5 ppm, 2.34 pF at FB with C_ff |
| mismatch, 30 samples | sigma of VT: pair 20u/2u 0.78 mV, NMOS mirror 6u/6u 2.05 mV, PMOS mirror 10u/5u 1.08 mV, source 1u/4u 3.26 mV; divider segment 0.49 %, divider at VOUT 1.27 mV |

The ldo_boost line comes from the boost bench of this revision's `signoff run` at the three corners, the divider line from `signoff sim signoff/mekvo.toml divider` at typical on
this revision, and the other lines from `make blocks` on cells that this revision did not change.

Open items are listed in `signoff/pending`, which CI prints.

## Building and testing

`make` netlists the five leaf cells from xschem into `build/netlist` and draws the core into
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
| `xschem/` | the leaf cells; `gen/ldo_ea.tcl`, `gen/ldo_boost.tcl` and `gen/ldo_divider.tcl` type out the schematics and symbols of those three cells through `gen/table.tcl` |
| `src/` | `ldo_open.spice` (DRV and GATE apart), `ldo.spice` (joined) and `ldo_core.spice` (the drawn core) |
| `bench/` | the regulator's decks (with `train.sp` and `boost_loop.sp`, the loop while a boost path conducts), `loop_margin.tcl` (which also writes the loop gain for the datasheet), `complex.tcl` and `files.tcl` (shared script helpers), the model's step and sequence decks (`model_step.sp`, `sequence_model.sp`, `sequence_transistors.sp`), and the block benches in `blocks/` |
| `layout/` | `core.tcl` (the core's layout), `picture.py` (draws `doc/core_layout.png`) and `rules.drc`, the LU.b and wide-metal spacing check in KLayout's DRC language |
| `model/` | `ldo.va` (the behavioural model), `fit.tcl` (its parameters from the block benches), `bench.tcl` (the `model` command bench), `ldo_typ.inc` (the fitted typical set), and `sequence.tcl` and `sequence_run.tcl` (the long load sequence) |
| `signoff/` | `mekvo.toml`, the locked `mekvo.limits.toml`, `core.toml` (the drawn core), and `pending` |
| `tests/` | the project's own tests, their inputs in `cases/`, and the planted layout fault in `faults/` |
| `doc/` | `datasheet.md` with its curves (`curves/run.tcl` and the gnuplot scripts beside it draw `curve_*.png`), `design_review.rst` and `design_notes.md` |
