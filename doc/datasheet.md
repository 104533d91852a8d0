# TEMVIS datasheet: process-corner monitor for SRAM banks, IHP SG13G2

TEMVIS is a hard macro that, once after reset, tells the chip's adaptive-bias controller whether the die is slow,
typical or fast, from the standby leakage of a replica SRAM array. It needs a 100 kHz clock and a 1.0 V reference,
takes 1.80 ms, draws 3.0 uA while it works and 11 nA afterwards, and has no trim.

Every figure below names its run and its view. "Extracted core": the mirror and the tracking load are their extracted
layouts (capacitance), every other block its schematic (xschem leaf cells with the kit's junction areas, estimated
wire loads between blocks); "schematic": all blocks schematic; "model": the Verilog-A model of ln r
(`model/temvis_lnr.va`) with parameters fitted by the model bench. "CI" is the sign-off run of `.ci/run` (the command
`signoff`; only its SIGNOFF PASS is a sign-off; here the two-core run of 2026-12-22 on commit 0f37fe0 that README's results name),
"outside CI" a run of the same benches made once and recorded.

## 1. What it does and how

At power-up the sequencer enables the sensor on VREF. A 16 x 16 array of 6T cells in standby, each the bitcell of the
kit's SRAM macros (pull-downs and pass gates 0.3/0.13, pull-ups 0.15/0.13; written with a checkerboard while its
supply rises), draws its leakage I_A through a diode-connected PMOS mirror, which gives two
copies of it. A reference current I_L comes from an npn13G2 held at a fixed V_BE (16/25 of VREF from an rhigh
divider): it rises with temperature at about the rate of subthreshold leakage, but carries no MOS corner. I_L, mirrored
down 105:1, flows into a diode-connected NMOS load whose sinks carry 0.5 I_L and 2 I_L; the load's own Vt cancels, so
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
| ERR | output | VDD | 1: thermometer error (10), or VREF missing at cycle 2 or at the vote (cycle 176) |
| DONE | output | VDD | 1: code latched, sensor gated; holds until reset |

## 3. Operating conditions

| quantity | min | typ | max | note |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 V | |
| VREF | 0.995 | 1.000 | 1.005 V | condition of use from design review R5: the row `vref_tolerance` holds at least 5 mV either way at every corner (typical die, worst 6.5 mV at 45 C; CI, vreftol, extracted core) |
| VREF source current | | 2.9 | | while enabled, VREF feeds the divider (2.35 uA at tt, 27 C, the model bench's block runs, schematic; about 3.5 uA at ff, 85 C from the model's fitted Thevenin resistance of its tap, model/params.json, taken as 16/25 x 9/25 of the string), the npn's collector (0.37 uA at tt, 27 C, 7.2 uA at ff, 85 C; the model bench's block runs, schematic), the replica array and the mirror's two copies (I_A each: 2.76 nA at tt, 27 C, 309 nA at ff, 85 C; margin bench, extracted core); and the hold string (about 0.29 uA by its resistors, xschem/header.sch; at ff, 85 C the held nodes feed its foot and its top carries 0.11 uA, doc/failures.md F27). No run prints the pin alone. The power bench prints VDD and VREF together, averaged from reset release to gating (EN is on for about 1.76 ms of its 1.80): 2.907 uA at tt, 27 C, 1.2 V (CI, extracted core; the typ), and 15.5 uA at ff, 85 C, 1.32 V (once outside CI, with the sequencer's Yosys netlist and the first cut's replica cell; extracted core), a figure to size the reference with. No maximum is stated. 0.01 nA while gated |
| CLK | | 100 | | kHz; the timing below scales with its period |
| Temperature | 0 | | 85 C | the classification also holds at 100 C (stretch row, CI) |

VREF's accuracy is the macro's main condition of use: V_B is 16/25 of VREF, so ln I_L moves by 18 to 24 per volt of
VREF (vreftol bench, tt, extracted core: 24.1 /V at 0 C, 21.5 at 45 C, 18.4 at 85 C), while the array's current hardly
moves; an error in VREF reads as a shift of both thresholds. The VREF check (a kit NAND2 of VREF and EN, sampled at
cycle 2 and again at the vote) catches a missing or lost reference (below about VDD/2), not an inaccurate one.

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
| 176 | VREF_OK sampled again: if low (a reference lost during the wait), ERR = 1, CODE = 01; else the majority of three per comparator, code and error formed |
| 177 | EN = RLS = 0, DONE = 1, the timer's supply cut, the clock gated at its root (the kit's latch-based gate sg13g2_lgcp_1 holds GCLK low) |

Time from RST_N rising to DONE: 1.800 ms at 100 kHz (limit 2 ms at ss, 0 C, 1.08 V; CI, calib, extracted core).

## 5. Electrical characteristics

Rows of the specification (locked limits), from CI on a fresh clone; views as stated.

| figure | condition | value | limit | run, view |
|---|---|---|---|---|
| code matches corner | ss, tt, ff at 0 and 85 C, 1.08 and 1.32 V | right in all 12 runs and at each corner's own point | right | calib; extracted core |
| code matches corner | the same 12 points | right in all 12 runs (ln r within 2e-4 of the extracted core's) | right | calib; schematic (`signoff/temvis_schematic.toml`) |
| replica array holds its pattern | every calib run | yes | yes | calib; extracted core |
| mismatch, typical die | tt, 27 C, 1.2 V, 30 fixed seeds | 30 of 30 read typical; ln r -0.284 to +0.256, sigma 0.117 | all typical | calib, 30 samples; extracted core |
| time to code | ss, 0 C, 1.08 V | 1.800 ms | max 2.0 ms | calib; extracted core |
| decision margin | every corner, 0 and 85 C, 1.08 and 1.32 V | worst 1.457 (tt, 85 C) | min 1.25 (stretch 1.6: missed at tt, 85 C) | margin; extracted core |
| decision margin between the ends | every corner, 27, 45, 65 C | worst 1.409 (tt, 65 C) | min 1.25 | margin; extracted core |
| decision margin, 1 C steps | every corner, 0 to 85 C | worst 1.386 (tt, 64 C); ss 3.52 (0 C), ff 2.10 (85 C) | min 1.25 | model (fitted at the corner, CI) |
| classification at 100 C | every corner, 1.08 and 1.32 V | right | right (stretch) | calib; extracted core |
| copies settled at the first strobe | ss, 0 C, 1.08 V | excess 0.0032 (held copies), 0.0175 (released sense nodes) | max 0.05 (plan D5) | settle; extracted core (0.0031, 0.0174 schematic) |
| supply current during calibration | tt, 27 C, 1.2 V; VDD and VREF, reset release to gating | 3.027 uA (2.907 macro + 0.120 sequencer) | max 4.0 uA | power: sum of two transistor-level runs, the sequencer as routed; extracted core |
| standby current | tt, 27 C, gated, clock running | 11.38 nA (2.34 macro + 9.04 sequencer) | max 20 nA | power, the same runs; extracted core |
| model against transistors | ln r at each corner, 0 and 85 C, at the corner's supply and the other end of the range | worst 0.011 (ff, 85 C); tt 0.0028 / 0.0027, ss 0.0034 / 0.0074, ff 0.0068 / 0.0108 at 0 / 85 C | max 0.1 | model bench: model against the extracted core |

The sequencer's share comes from its netlist as routed by the stock flow (section 7), with the kit's latch-based clock
gate at the root of its clock (design review R9): after DONE no clock-tree cell switches, but the gate's own clock
inverters do, with CLK (doc/failures.md F23, F29). Checked against the whole circuit in one run with the routed
netlist in its gated state (outside CI, `make power-whole-gated`, tt, 27 C, with the first cut's replica cell and the
window from 40 us after DONE in both): the sequencer's share read 9.28 nA there against the power bench's 9.00 nA; the
power bench now reads its window 200 us after DONE, on a settled timer rail (9.04 nA; design review R19). The supply current at the other corners (outside CI, power bench with the Yosys netlist, before the routed one stood
in): 2.02 uA and 0.58 nA at ss, 0 C, 1.08 V; 15.5 uA and 398 nA at ff, 85 C, 1.32 V (268 nA of it the gated timer's
header leaking; no limit is set there).

### Decision margin against temperature

![margin against temperature](margin_vs_temp.png)

`doc/margin_vs_temp.png` (made by `make plots`, model/plots.py): the model's margin at each corner from 0 to 100 C,
with the margin bench's transistor-level points (extracted core; `make margin-points`). The typical die has the least
margin, at its curve's lowest point near 65 C; the slow and the fast die keep 2.2 to 9. At ff the model's margin
reads 12 to 17 % above the bench's from 0 to 27 C (4.83 against 4.13 at 0 C, model bench at ff, 0 C), though its
ln r agrees within 0.007 there (model_agreement): the gap lies in the threshold terms (the copies' and sinks' ratios)
and was not traced; no row reads the model's margin at ff beside the map's 1.25, which it clears by 1.7 times.

![ln r against temperature](model_map.png)

`doc/model_map.png` (made by `make model-map`, model/map.py; data in `doc/model_map.csv`): the 1 C map of ln r at each
corner from the model, with both thresholds and the bands of margin 1.25 either side.

### Mismatch

The kit's mismatch spreads the typical die's ln r with a sigma of about 0.1 and raises its mean (the array's sum of
lognormal cell leakages, 1.13 times its nominal with the bank's cell). The reference is centred on that mean, where the
model's yield over mismatch and the npn's process window is highest, not on the nominal netlist (design review R7,
R18).

| figure | value | run, view |
|---|---|---|
| 30 whole-circuit samples, tt, 27 C, 1.2 V | all read typical; ln r -0.284 to +0.256, sigma 0.117 | calib, CI; extracted core |
| block mismatch, tt, 30 samples | sigma of ln r 0.097 / 0.093 / 0.082 at 0 / 27 / 85 C (ln I_L 0.086, ln I_A 0.021 at 27 C); array mean +0.13 over the nominal | `make model-yield` (model/blocks_mm.py), outside CI; extracted mirror and load |
| 1000 model dies, tt, 0 to 85 C in 1 C steps | all read typical at every temperature; 97.0 % keep a margin of 1.25 at every temperature (1.8 % fall below it at 0 C, least 1.07) | `make model-yield` (model/yield.py): model with the blocks' sigmas |
| the same 1000 dies with the npn's process spread (below) | 99.7 % read typical at every temperature; 87.1 % keep 1.25 at every temperature | `make model-yield`: model with the blocks' sigmas and the npn's window |
| typical die, 6 samples, with the kit's slow, typical and fast HBT, 0 and 85 C | mean less three sigma of the margin 0.538 at worst (slow HBT, 0 C) | margin, CI (temvis_hbt); extracted core |

`doc/model_yield.md` has the method, every term and what fails.

### The npn's process window (design review R12, R18)

The SG13G2 Process Specification (section 3.1) admits the npn13G2 at 2.6 / 3.8 / 5.2 uA (min / target / max) of
collector current at V_BE = 0.7 V, V_CB = 0; the kit's cards give 2.73 / 3.68 / 4.64 uA at wcs / typ / bcs there
(ngspice, 27 C, `make model-yield`). The window reaches -0.35 and +0.35 in ln I_C from the typical card, against the
kit corners' -0.30 and +0.23: wider than the corners the specification's rows are judged at. What a typical die reads
with its npn at the window's edges:

| npn at | view | ln r at 0 C | margin at 0 C | ln r at 85 C | margin at 85 C | worst margin 0-85 C | code |
|---|---|---|---|---|---|---|---|
| min (2.6 uA) | model, tt MOS with its mismatch mean | +0.577 | 1.138 | +0.106 | 1.822 | 1.138 (0 C) | 01 |
| max (5.2 uA) | model, tt MOS with its mismatch mean | -0.116 | 1.758 | -0.568 | 1.119 | 1.096 (67 C) | 01 |
| min (2.6 uA) | margin bench, nominal netlist (CI, temvis_hbt) | | 1.301 | | 1.968 | | |
| max (5.2 uA) | margin bench, nominal netlist (CI, temvis_hbt) | | 1.564 | | 1.051 | | |

Every edge reads typical; at each edge the margin falls below 1.25 at one end of the temperature range (own row
`typical_die_npn_window_margin`, unmet). Drawn as a normal spread with its 3 sigma at the window's edges (a statement
of the window, not a measured distribution) beside the block mismatch, the 1000 model dies give the fourth row of the
table above.

The mixed corners (transistor runs of the design review with the first cut's replica cell and down-mirror, extracted
core, not in CI and not run again): sf read typical at 0 and 85 C (ln r +0.35, -0.02); fs read fast at 0 C (ln r
+0.94) and typical at 85 C (+0.63, margin 1.04). The monitor follows the NMOS, and an fs die's code depends on its
temperature.

## 6. Area

| block | view | area | note |
|---|---|---|---|
| mirror | drawn (layout/mirror.tcl) | 249 um2 | common centroid D A B C C B A D, 2/2.5 PMOS units; 17.6 fF of wiring (extracted) |
| tracking load | drawn (layout/trackload.tcl) | 1,189 um2 | X H D H L H D H H D H L H D H X, 2/4 units with 0.15/2 cascodes (two LO units, F16); 105 fF (extracted) |
| reference | drawn (layout/iref.tcl) | 159.4 x 37.0 um (5,898 um2) | rhigh divider of 25 units in common centroid with a dummy at each end, the kit's npn13G2 cell, 18 x 9 array of 1/2 PMOS units with MPO at its centre (105:1, dummies around); 368 fF (extracted); signed off alone, not yet in the whole-circuit benches |
| comparator | drawn (layout/strongarm.tcl) | 77.3 x 16.85 um (1,305 um2), one cell used twice | the core its own mirror image with the halves' nets exchanged, pairs interleaved M1 M2 M1 M2 (F37), the two 5 x 5 um MIM capacitors either side; 212 fF (extracted); decides 5 mV either side of VCMP at every corner, 3.5 to 5.6 times slower than the schematic; signed off alone, not yet in the whole-circuit benches |
| temvis_aon | routed (flow/run.sh, stock OpenROAD flow) | 41.4 x 41.4 um (1,714 um2) | always-on part of the sequencer |
| temvis_timer | routed (flow/run.sh) | 64.7 x 64.7 um (4,186 um2) | timer, behind its header |

![mirror layout](layout_mirror.png) ![tracking load layout](layout_trackload.png)

![reference layout](layout_iref.png)

![comparator layout](layout_strongarm.png)

The replica array and the header are not drawn: their area is not given.

## 7. Digital timing (sequencer)

The two sequencer modules through the kit's stock OpenROAD flow (flow/run.sh, CI's flow bench), timed one corner at
a time with a 5 % derate (slow Liberty: 1.08 V, 125 C, extracted capacitance +12 %; fast: 1.32 V, -40 C, -12 %),
each module alone and the two joined as `rtl/temvis_seq.sv` joins them:

| figure | value | limit | note |
|---|---|---|---|
| worst setup slack | 999.5 ns | min 0 | set by the 2,000 ns port budgets within one half period (every crossing between the modules is launched on the falling edge) |
| worst hold slack | 0.133 ns | min 0 | fast corner; the same in the joined timing |
| clock gate's enable, setup / hold at GATE | 9,998.9 / 0.248 ns | min 0 | sg13g2_lgcp_1 at the root, GATE = ~DONE against CLK; slow / fast corner |
| removal slack of the timer's reset (rst_sync_n from temvis_aon) | 5,000 ns | min 0 | released half a period before the timer's first rising edge |
| routing and antenna violations | 0 | max 0 | detailed router, both modules |
| slew, capacitance and fanout violations | 0 | max 0 | fanout limit 8 |

The sequencer's clock enters the kit's latch-based clock gate sg13g2_lgcp_1 at its root (GATE = ~DONE, placed by name;
the cell is dont_use for synthesis): CLK reaches the gate alone, and every flip-flop and clock buffer sits after it, so
after DONE only the gate's CLK input switches. The flow times the gate's enable against CLK (setup and hold at GATE):
rows `flow_clock_gate_setup` and `flow_clock_gate_hold` in the table above's CI run.

## 8. Known limitations

- No trim: every figure is untrimmed. VREF must be within 5 mV of 1.000 V (section 3).
- The typical die's margin is least near 65 C (1.41 nominal at 65 C, transistors; model 1.39 at 64 C). With the bank's cell
  the typical curve of ln r falls by 0.41 from 0 to 85 C, so with the kit's fast HBT the typical die falls to 1.12 at
  65 C and 1.15 at 85 C, and with its npn at the window's upper edge to 1.05 at 85 C (unmet own rows, design review
  R6, R18); the typical die's mismatch spread (sigma of ln r about 0.10 to 0.17, mostly the npn13G2's emitter-area
  mismatch) leaves a mean less three sigma below 1.25 (unmet own row, R7; doc/failures.md F16, attempt 2 of 3). By
  section 5's mismatch figures (model with the blocks' sigmas) none of 1000 typical dies misreads with the typical
  HBT, 3.0 % keep less than 1.25 somewhere from 0 to 85 C, and with the npn's window 0.3 % misread and 12.9 %.
- The thresholds are fixed at 0.5 and 2 times I_L: a die between corners reads as its nearer side; the code says
  nothing about how far a die is from a threshold.
- One calibration per reset. The code is valid only after DONE; CODE reads 01 before it.
- Standby: after DONE the root clock gate's own clock inverters still switch with CLK: the gate alone draws 3.23 nA at
  tt, 27 C with 5 ns clock edges at its pin (2.07 nA with 2 ns, 1.56 nA with 0.5 ns; `make power-clock-gate`, the
  kit's transistor netlist, outside CI); stopping CLK after DONE would remove it. The eleven output buffers that the
  stock flow adds to the always-on domain draw about 1.0 nA of it and are not needed at 100 kHz (README).
- The sequencer's figures of supply current come from two transistor-level runs summed (the whole circuit in one run
  needs about 17,000 CPU-s; doc/failures.md F11), checked against the whole circuit over its first 120 us (Yosys
  netlist) and in its gated state (routed netlist, within 3 %).
- At ff, 85 C the sense nodes, held at VH from the write to the release, sit about 0.33 V above VCMP: the copies'
  current overwhelms the hold string and flows through it (about 0.5 uA more from VREF until the release); each node is
  already on its right side, and the decision is run free at tt, 85 C and ss, 0 C (doc/failures.md F27).
- The replica array, reference, header and comparators are schematic (estimated wire loads); only the mirror and the
  tracking load are drawn and extracted.

## 9. Design review findings that concern a user

- D1, R14: nothing conducts from VREF while gated: the reference and the header together draw 0.008 nA at tt and
  0.81 nA at ff, 85 C, 1.08 V (iref bench, schematic), with the header's switches at 4/0.5 and 1/0.5.
- D7, R15: a missing VREF gives ERR = 1 and CODE = 01 (the safe no-bias setting) 50 us after reset, never a random
  code; a reference lost during the calibration is caught at the vote (ERR = 1, CODE = 01 at DONE).
- R5: VREF's tolerance of 5 mV is a condition of use, not a figure the macro can hold by itself.
- R6: the typical die's curve of ln r against temperature falls from 0 C to its lowest point near 65 C and rises a
  little to 85 C; margins are given at 27, 45 and 65 C and in 1 C steps (model), not only at the ends.
- R7, R18: the array's mismatch raises its mean leakage (about exp(sigma^2/2)); the reference is centred on the
  typical die's mismatch mean where the model's yield over mismatch and the npn's window is highest, not on the nominal
  netlist; the three-sigma and the window's rows are unmet (section 8).
- R21: the replica's cell is the kit's SRAM bitcell, so the monitor reads the banks' own leakage over corner and
  temperature.
- D8: each comparator is cleared while the sensor is off or in reset; the code never carries a previous run's result.

The full table is `doc/design_review.rst`; the failures met on the way are `doc/failures.md`.
