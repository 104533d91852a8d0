# TEMVIS datasheet: process-corner monitor for SRAM banks, IHP SG13G2

TEMVIS is a hard macro that, once after reset, tells the chip's adaptive-bias controller whether the die is slow,
typical or fast, from the standby leakage of a replica SRAM array. It needs a 100 kHz clock and a 1.0 V reference,
takes 1.80 ms, draws 3.0 uA while it works and 15 nA afterwards, and has no trim.

Every figure below names its run and its view. "Extracted core": the mirror and the tracking load are their extracted
layouts (capacitance), every other block its schematic (xschem leaf cells with the kit's junction areas, estimated
wire loads between blocks); "schematic": all blocks schematic; "model": the Verilog-A model of ln r
(`model/temvis_lnr.va`) with parameters fitted by the model bench. "CI" is the sign-off run of `.ci/run` (the command
`signoff`; only its SIGNOFF PASS is a sign-off), "outside CI" a run of the same benches made once and recorded.

## 1. What it does and how

At power-up the sequencer enables the sensor on VREF. A 16 x 16 array of 6T cells in standby (written with a
checkerboard while its supply rises) draws its leakage I_A through a diode-connected PMOS mirror, which gives two
copies of it. A reference current I_L comes from an npn13G2 held at a fixed V_BE (16/25 of VREF from an rhigh
divider): it rises with temperature at about the rate of subthreshold leakage, but carries no MOS corner. I_L, mirrored
down 148:1, flows into a diode-connected NMOS load whose sinks carry 0.5 I_L and 2 I_L; the load's own Vt cancels, so
only the array's Vt reaches the decision. Each copy meets its sink on a sense node; two StrongARM comparators read the
nodes against VCMP three times, the sequencer takes a majority vote of each and latches a thermometer code:

| I_A against the thresholds | CODE[1:0] | meaning |
|---|---|---|
| I_A < 0.5 I_L | 00 | slow die |
| 0.5 I_L < I_A < 2 I_L | 01 | typical die |
| I_A > 2 I_L | 11 | fast die |
| HI without LO (10), or VREF missing | 01 with ERR = 1 | no decision: use the no-bias setting |

The decision variable is ln r = ln(I_A / I_L); the thresholds sit at ln 0.5 and ln 2, and the decision margin is the
ratio by which I_A clears the threshold on its corner's side (at least 1.25 over 0 to 85 C and 1.08 to 1.32 V).
After DONE the sensor is gated off, the sequencer's timer loses its supply (a PMOS header) and its clock stops; CODE,
ERR and DONE hold until the next reset.

## 2. Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | logic, comparators, drivers, the timer's header |
| VREF | supply / reference | 1.000 V +/- 5 mV | the whole sensor (array, mirror, reference, load); present before RST_N rises |
| VSS | ground | 0 V | |
| CLK | input | VDD | 100 kHz, free running |
| RST_N | input | VDD | asynchronous reset, active low; a calibration starts at its release |
| CODE[1:0] | output | VDD | {hi, lo}: 00 slow, 01 typical, 11 fast; 01 until DONE |
| ERR | output | VDD | 1: thermometer error (10) or VREF missing at cycle 2 |
| DONE | output | VDD | 1: code latched, sensor gated; holds until reset |

## 3. Operating conditions

| quantity | min | typ | max | note |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 V | |
| VREF | 0.995 | 1.000 | 1.005 V | condition of use from design review R5: the row `vref_tolerance` holds at least 5 mV either way at every corner (typical die, worst 9.0 mV at 45 C; CI, vreftol, extracted core) |
| VREF source current | | 2.7 | 10 uA | while enabled: divider 2.35 uA and the npn's collector current, 0.37 uA at tt, 27 C, 7.2 uA at ff, 85 C (the model bench's block runs, schematic); 0.01 nA while gated |
| CLK | | 100 | | kHz; the timing below scales with its period |
| Temperature | 0 | | 85 C | the classification also holds at 100 C (stretch row, CI) |

VREF's accuracy is the macro's main condition of use: V_B is 16/25 of VREF, so ln I_L moves by 19 to 25 per volt of
VREF (vreftol bench, tt, extracted core: 25.0 /V at 0 C, 21.9 at 45 C, 18.7 at 85 C), while the array's current hardly
moves; an error in VREF reads as a shift of both thresholds. The VREF check (a kit NAND2 of VREF and EN) catches a
missing reference (below about VDD/2), not an inaccurate one.

## 4. Calibration sequence

Cycle k starts at the k-th rising edge of CLK after the two-stage reset synchroniser (two falling edges after RST_N
rises); each output changes at the falling edge inside its cycle.

| cycle | action |
|---|---|
| 0 to 4 | WR = 1: the replica array is written (checkerboard) while its supply rises, so no cell resolves from its metastable point |
| 1 | EN = 1: sensor on (header, reference, divider) |
| 2 | VREF_OK sampled; if low: ERR = 1, CODE = 01, DONE (50 us after reset) |
| 120 | RLS: the sense nodes leave VH (= VCMP) and settle to their decision |
| 170, 172, 174 | strobes; each comparator's latch is sampled at the next rising edge |
| 176 | majority of three per comparator; code and error formed |
| 177 | EN = RLS = 0, DONE = 1, the timer's supply cut, the clock gated |

Time from RST_N rising to DONE: 1.800 ms at 100 kHz (limit 2 ms at ss, 0 C, 1.08 V; CI, calib, extracted core).

## 5. Electrical characteristics

Rows of the specification (locked limits), from CI on a fresh clone; views as stated.

| figure | condition | value | limit | run, view |
|---|---|---|---|---|
| code matches corner | ss, tt, ff at 0 and 85 C, 1.08 and 1.32 V | right in all 12 runs and at each corner's own point | right | calib; extracted core |
| replica array holds its pattern | every calib run | yes | yes | calib; extracted core |
| mismatch, typical die | tt, 27 C, 1.2 V, 30 fixed seeds | 30 of 30 read typical; ln r -0.177 to +0.342, sigma 0.117 | all typical | calib, 30 samples; extracted core |
| time to code | ss, 0 C, 1.08 V | 1.800 ms | max 2.0 ms | calib; extracted core |
| decision margin | every corner, 0 and 85 C, 1.08 and 1.32 V | worst 1.712 (tt, 85 C) | min 1.25 (stretch 1.6: met) | margin; extracted core |
| decision margin between the ends | every corner, 27, 45, 65 C | worst 1.523 (tt, 45 C) | min 1.25 | margin; extracted core |
| decision margin, 1 C steps | every corner, 0 to 85 C | worst 1.505 (tt, 44 C); ss 4.12 (0 C), ff 3.36 (85 C) | min 1.25 | model (fitted at the corner, CI) |
| classification at 100 C | every corner, 1.08 and 1.32 V | right | right (stretch) | calib; extracted core |
| supply current during calibration | tt, 27 C, 1.2 V; VDD and VREF, reset release to gating | 3.026 uA (2.903 macro + 0.124 sequencer) | max 4.0 uA | power: sum of two transistor-level runs, the sequencer as routed; extracted core |
| standby current | tt, 27 C, gated, clock running | 15.39 nA (2.33 macro + 13.05 sequencer) | max 20 nA | power, the same runs; extracted core |
| model against transistors | ln r at each corner, 0 and 85 C | worst 0.021 (ff, 85 C); tt 0.0074 / 0.0049, ss 0.0009 / 0.0030, ff 0.0048 / 0.021 at 0 / 85 C | max 0.1 | model bench: model against the extracted core |

The sequencer's share comes from its netlist as routed by the stock flow (section 7): its always-on clock tree keeps
switching after DONE (13.05 nA against 5.61 nA for the Yosys netlist before the flow; doc/failures.md F23). The
supply current at the other corners (outside CI, power bench with the Yosys netlist, before the routed one stood
in): 2.02 uA and 0.58 nA at ss, 0 C, 1.08 V; 15.5 uA and 398 nA at ff, 85 C, 1.32 V (268 nA of it the gated timer's
header leaking; no limit is set there).

### Decision margin against temperature

![margin against temperature](margin_vs_temp.png)

`doc/margin_vs_temp.png` (made by `make plots`, model/plots.py): the model's margin at each corner from 0 to 100 C,
with the margin bench's transistor-level points (extracted core). The typical die has the least margin, at its
curve's lowest point near 45 C; the slow and the fast die keep 3.4 to 10.

![ln r against temperature](model_map.png)

`doc/model_map.png` (made by `make model-map`, model/map.py; data in `doc/model_map.csv`): the 1 C map of ln r at each
corner from the model, with both thresholds and the bands of margin 1.25 either side.

### Mismatch

The kit's mismatch spreads the typical die's ln r with a sigma of about 0.1 and raises its mean (the array's sum of
lognormal cell leakages). The reference is centred on that mean, not on the nominal netlist (design review R7).

| figure | value | run, view |
|---|---|---|
| 30 whole-circuit samples, tt, 27 C, 1.2 V | all read typical; ln r -0.177 to +0.342, sigma 0.117 | calib, CI; extracted core |
| block mismatch, tt, 30 samples | sigma of ln r 0.100 / 0.096 / 0.084 at 0 / 27 / 85 C (ln I_L 0.086, ln I_A 0.032 at 27 C); array mean +0.24 over the nominal | `make model-yield` (model/blocks_mm.py), outside CI; extracted mirror and load |
| 1000 model dies, tt, 0 to 85 C in 1 C steps | all read typical at every temperature; 97.8 % keep a margin of 1.25 at every temperature, the rest fall below it at 0 C (least 1.06) | `make model-yield` (model/yield.py): model with the blocks' sigmas |

`doc/model_yield.md` has the method, every term and what fails.

## 6. Area

| block | view | area | note |
|---|---|---|---|
| mirror | drawn (layout/mirror.tcl) | 249 um2 | common centroid D A B C C B A D, 2/2.5 PMOS units; 17.6 fF of wiring (extracted) |
| tracking load | drawn (layout/trackload.tcl) | 694 um2 | X H D H L H D H X, 2/4 units with 0.15/2 cascodes; 56.1 fF (extracted) |
| temvis_aon | routed (flow/run.sh, stock OpenROAD flow) | 41.4 x 41.4 um (1,714 um2) | always-on part of the sequencer |
| temvis_timer | routed (flow/run.sh) | 64.7 x 64.7 um (4,186 um2) | timer, behind its header |

![mirror layout](layout_mirror.png) ![tracking load layout](layout_trackload.png)

The replica array, the reference, the header and the comparators are not drawn: their area is not given.

## 7. Digital timing (sequencer)

The two sequencer modules through the kit's stock OpenROAD flow (flow/run.sh, CI's flow bench), timed one corner at
a time with a 5 % derate (slow Liberty: 1.08 V, 125 C, extracted capacitance +12 %; fast: 1.32 V, -40 C, -12 %),
each module alone and the two joined as `rtl/temvis_seq.sv` joins them:

| figure | value | limit | note |
|---|---|---|---|
| worst setup slack | 999.5 ns | min 0 | set by the 2,000 ns port budgets within one half period (every crossing between the modules is launched on the falling edge) |
| worst hold slack | 0.139 ns | min 0 | the timer's code[1] flip-flop onto itself, fast corner; the same in the joined timing |
| removal slack of the timer's reset (rst_sync_n from temvis_aon) | 5,000 ns | min 0 | released half a period before the timer's first rising edge |
| routing and antenna violations | 0 | max 0 | detailed router, both modules |
| slew, capacitance and fanout violations | 0 | max 0 | fanout limit 8 |

The clock tree of temvis_aon sits on CLK ahead of its clock gate, so it keeps switching after DONE; the power bench
runs this routed netlist, so section 5's standby figure includes it (about 7 nA).

## 8. Known limitations

- No trim: every figure is untrimmed. VREF must be within 5 mV of 1.000 V (section 3).
- The typical die's margin is least near 45 C (1.52 nominal, transistors); with the kit's HBT corners the typical die
  with the fast HBT falls to 1.207 at 45 C (unmet own row, design review R6), and the typical die's mismatch spread
  (sigma of ln r about 0.10 to 0.16, mostly the npn13G2's emitter-area mismatch) leaves a mean less three sigma below
  1.25 (unmet own row, R7; doc/failures.md F16). By section 5's mismatch figures (model with the blocks' sigmas, typical
  HBT) none of 1000 dies misreads, and 2.2 % keep less than 1.25 at 0 C.
- The thresholds are fixed at 0.5 and 2 times I_L: a die between corners reads as its nearer side; the code says
  nothing about how far a die is from a threshold.
- One calibration per reset. The code is valid only after DONE; CODE reads 01 before it.
- Standby: the always-on part's clock tree (from the stock flow) sits ahead of its clock gate and keeps switching with
  CLK after DONE, about 7 nA of the 15.4 nA; stopping CLK after DONE removes it.
- The sequencer's figures of supply current come from two transistor-level runs summed (the whole circuit in one run
  needs about 17,000 CPU-s; doc/failures.md F11), checked against the whole circuit over its first 120 us.
- The replica array, reference, header and comparators are schematic (estimated wire loads); only the mirror and the
  tracking load are drawn and extracted.

## 9. Design review findings that concern a user

- D1: nothing conducts from VREF while gated (0.01 nA at tt; 0.60 nA at ff, 85 C, 1.08 V).
- D7: a missing VREF gives ERR = 1 and CODE = 01 (the safe no-bias setting) 50 us after reset, never a random code.
- R5: VREF's tolerance of 5 mV is a condition of use, not a figure the macro can hold by itself.
- R6: the typical die's curve of ln r against temperature is a bowl with its bottom near 45 C; margins are given at
  27, 45 and 65 C and in 1 C steps (model), not only at the ends.
- R7: the array's mismatch raises its mean leakage (about exp(sigma^2/2)); the reference is centred on the typical
  die's mismatch mean, not on the nominal netlist; the three-sigma row is unmet (section 8).
- D8: each comparator is cleared while the sensor is off or in reset; the code never carries a previous run's result.

The full table is `doc/design_review.rst`; the failures met on the way are `doc/failures.md`.
