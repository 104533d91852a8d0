# TEMVIS: process-corner monitor for SRAM banks, IHP SG13G2

TEMVIS is a hard macro for the SRAM banks of an inference accelerator on IHP SG13G2 (sg13_lv devices). At power-up it
senses the standby leakage of a 16 x 16 replica 6T array through a PMOS mirror and compares two copies of it against
0.5 and 2 times a reference current I_L. I_L comes from an npn13G2 held at a fixed V_BE by an rhigh divider on the
1.0 V reference pin: it rises with temperature at about the rate of subthreshold leakage and carries no MOS corner. It
flows into a diode-connected NMOS load whose sinks give the two thresholds, so the load's own Vt cancels and only the
array's Vt reaches the decision. Two StrongARM comparators are strobed three times; the sequencer votes, latches a
two-bit corner code (slow 00, typical 01, fast 11) for the chip's adaptive-bias controller, flags a thermometer error
or a missing reference, and gates the sensor off. Its main figure is the decision margin over 0 to 85 C and 1.08 to
1.32 V: a fast die when cold must not read like a slow die when hot. There is no trim: every figure is untrimmed.

Background: "Self-Repairing SRAM for Reducing Parametric Failures in Nanoscaled Memory" (Mukhopadhyay et al.), section
"Implementation and Measurements of Test-Chip" (leakage sensor in series with the array supply, active NMOS load whose
bias tracks temperature and Vt); "Abnormal Leakage Suppression (ALS) Scheme for Low Standby Current SRAMs" (Kanda et
al., ISSCC 11.4), leakage sensing and sample-and-compare against a reference.

## Block diagram

```
 VREF 1.0 V ──┬──────────────────────┬───────────────────────────────────────────┐
              │ header: MPH (ENB),   │ iref: MPS top switch 8/0.3 (ENB)          │
              │ MNVS pulls VS to VSS │   rhigh 2u/24u units: R1 (9) ─ VB ─ R2 (3) ─ VCMP ─ R3 (13) ─ VSS
              │ gated; hold string   │   VB = 16/25 VREF ─► npn13G2 base (emitter to VSS)
              │ (12 + 13 rhigh) ─ VH │   collector ─► PMOS down-mirror 148:1 from VREF ─► NG
              VS       MNR_LO/HI hold SNS_* at VH (= VCMP) until RLS
   mirror (drawn): MP_IN diode ─ MP_LO ─ MP_HI (1:1:1, 2 units each, D A B C C B A D)
              │ VDDC      │ SNS_LO │ SNS_HI          trackload (drawn): stacked diode (I_L into NG),
   replica array 16x16    │        │                 cascoded sinks 0.5 I_L (LO), 2 I_L (HI), 2:1:4 units
   + bit-line conditioning│        │
   (WL, BLN/BLBN, write)  ▼        ▼
            StrongARM LO       StrongARM HI  (VDD; sampled inputs; CLK = STB; SR output latch, CLR = ENB)
                          │        │
 CLK, RST_N ─► temvis_aon (always on: reset synchroniser, CODE, ERR, DONE, clock gate, hold gates)
               temvis_timer (counter, VREF check, write, release, strobes, votes; on VDDT behind a PMOS header)
               ─► EN, RLS, WR, STB, SLEEP            ─► CODE[1:0], ERR, DONE
```

Sequence (100 kHz clock, cycles after the two-stage reset synchroniser): WR (write the checkerboard) from cycle 0 to
4, so that the array is written while its supply rises; EN at cycle 1; VREF_OK sampled at 2 (a kit NAND2 of VREF and
EN); release of the sense nodes from VH (RLS) at 120; strobes at 170, 172, 174; vote at 176; gate, DONE and SLEEP at
177: 1.80 ms after RST_N rises.

## Conditions of use

- VDD 1.08 to 1.32 V (logic, comparators, drivers); VREF 1.000 V within +/- 5 mV, present before RST_N rises. V_B is
  16/25 of VREF, so ln I_L moves by 19 to 25 per volt of VREF (vreftol bench, tt: -25.0 /V at 0 C, -23.2 at 27 C,
  -18.7 at 85 C) while the array's current hardly moves: VREF's error reads as a shift of the thresholds. The row
  `vref_tolerance` holds at least 5 mV either way at every corner; the typical die keeps the margin of 1.25 up to
  about 9 mV off at its least (27 to 45 C). The VREF check catches a missing reference (below about VDD/2), not an
  inaccurate one. There is no trim.
- CLK 100 kHz; 0 to 85 C (the classification also holds at 100 C, a stretch row).
- No feedback amplifier: the reference is an npn at a fixed V_BE from a resistor divider, the mirror and the load are
  diode-connected, so there is no loop whose stability must be shown. Start-up from the gated state: I_L settles to
  1 % of its final value within 101 us of EN at ss, 0 C (iref bench, t_il_settle_us; 12 us at tt, 0.7 us at ff),
  far inside the 1.2 ms before the sense nodes are released; calib shows the start-up at every corner and
  temperature.

## Results

Every locked row of `signoff/temvis.limits.toml`, with the project's own rows below it. "Schematic" means the xschem
leaf cells and the hand-written levels above them, with junction areas from the kit's model and estimated wire loads;
no layout is drawn yet, so no figure is from an extracted layout, and there is no model yet. Each figure names its
run: `signoff sim signoff/temvis.toml BENCH --corner C` (with `--samples 0`), on this machine, schematic.

| row | figure | limit | status | run, view |
|---|---|---|---|---|
| function_typical | calib.code_ok = 1 | min 1 | met | calib tt, schematic |
| function_corners | code_ok = 1 at tt, ss, ff | min 1 | met | calib at each corner, schematic |
| code_matches_corner | code_ok = 1 at 0/85 C, 1.08/1.32 V, every corner | min 1 | met on the schematic; extracted core not built | calib, schematic |
| replica_holds_pattern | pattern_ok = 1 at every calib point | min 1 | met | calib, schematic |
| mismatch_reads_typical | 30 fixed-seed samples at tt | min 1 each | not measured: every sample stops at the enable edge (doc/failures.md F12) | calib tt samples, schematic: pending |
| time_to_code | t_done_ms = 1.796 at ss, 0 C, 1.08 V | max 2.0 | met | calib ss, schematic |
| decision_margin | margin_min = 1.83 (worst: tt, 0 C) | min 1.25 | met on the schematic; extracted core not built | margin at each corner, schematic |
| decision_margin_stretch | 1.83 | min 1.6 (stretch) | met on the schematic | margin, schematic |
| classify_100c_stretch | code_ok = 1 at 100 C, every corner, both supplies | min 1 (stretch) | met | calib, schematic |
| calibration_current | i_cal_avg_ua | max 4.0 | not measured: the power bench stops at the first clock edge (doc/failures.md F11) | power tt, schematic: pending |
| standby_current | i_standby_na | max 20 | not measured (F11) | power tt, schematic: pending |
| model_agreement | model.lnratio_err | max 0.1 | not built: no model, no layout | pending |
| logic_bench | logic.failures = 0 | max 0 | met | logic (Icarus, RTL and Yosys netlist) |
| logic_reset | logic.unknown_outputs = 0 | max 0 | met | logic (Icarus) |
| flow_setup_slack, flow_hold_slack, flow_violations | | | not built | pending |

The project's own rows (`signoff/temvis.toml`, `signoff/temvis_hbt.toml`):

| row | figure | limit | status | run |
|---|---|---|---|---|
| iref_gated_current (D1) | 0.004 (ss), 0.008 (tt), 0.16 (ff) nA | max 1 nA | met | iref, schematic |
| iref_base_sag (D3) | sag_ln = 0.119 at ss, 85 C (3.75 mV on V_B) | max 0.05 | unmet, attempt 1 (doc/failures.md F4) | iref ss --at temp=85, schematic |
| strongarm_decides | decide_ok = 1 at tt, ss, ff | min 1 | met | strongarm, schematic |
| strongarm_kickback | 0.46 (ss), 1.2 (tt), 5.0 (ff) mV | max 20 mV | met | strongarm, schematic |
| vref_missing_err, vref_missing_code (D7) | ERR = 1, CODE = 01, DONE at 45 us | 1, 01 | met | vrefmiss tt (VREF = 0), schematic |
| typical_die_any_hbt_margin (R1) | 1.36 (wcs HBT, 0 C), 1.47 (wcs, 85 C), 1.74 / 1.54 (bcs) | min 1.25 | met | temvis_hbt margin, schematic |

Only SIGNOFF PASS is signed off. While a row, layout, model or fault stands in `signoff/pending`, `signoff run` ends
with SIGNOFF OPEN at best; that list says plainly what is not built or not met, and why.

## First measurements (schematic)

Array leakage I_A (the mirror's copy, sense node held at VCMP) and reference I_L (2 x the LO sink) at the first strobe,
from the margin bench (`signoff sim signoff/temvis.toml margin --corner C`, and `--at temp=27` for 27 C); the ss
corner carries the wcs HBT, ff the bcs HBT, as locked:

| corner | T (C) | I_A | I_L | ln(I_A/I_L) | margin |
|---|---|---|---|---|---|
| ss | 0 | 42.2 pA | 310 pA | -1.99 | 3.67 |
| ss | 27 | 96.9 pA | 1.62 nA | -2.82 | 8.37 |
| ss | 85 | 2.00 nA | 23.3 nA | -2.46 | 5.83 |
| tt | 0 | 460 pA | 420 pA | +0.09 | 1.83 |
| tt | 27 | 1.89 nA | 2.20 nA | -0.15 | 1.72 |
| tt | 85 | 32.2 nA | 32.5 nA | -0.01 | 1.98 |
| ff | 0 | 7.32 nA | 574 pA | +2.55 | 6.37 |
| ff | 27 | 27.7 nA | 2.81 nA | +2.29 | 4.94 |
| ff | 85 | 319 nA | 40.9 nA | +2.05 | 3.90 |

- Array leakage ratios: ff/tt = 15.9 (0 C), 14.7 (27 C), 9.9 (85 C); tt/ss = 10.9, 19.5, 16.1. The plan needs at
  least 4.9 (ff/tt) and 5.3 (tt/ss) at 85 C (D2): both are about twice that. The cells' devices are all 0.15/0.13,
  where the kit's Vt spread with corner is widest; the mirror's own PMOS corner moves VDDC with the die (0.71 V at ff,
  85 C; 0.85 V at ss, 27 C), which widens the spread further.
- The ss, 0 C leakage sits on a floor (tt/ss falls from 19.5 at 27 C to 10.9 at 0 C): gate tunnelling and junction
  leakage, which cool less than the channel (architecture, known hazards).
- V_B = 16/25 VREF = 0.639 V (iref bench, tt, 27 C), from 25 equal rhigh units of 1/30 um. The npn's ln I_C rises
  with 1/T at (E_A - V_BE)/(NF kT); V_BE sets that slope. 0.631 V left ln r at tt 0.27 higher at 0 C than at 27 C
  (the npn rose faster than the array between 0 and 27 C), 0.640 V balances the cold and hot ends of the typical
  curve to within 0.24 (+0.09 at 0 C, -0.15 at 27 C, -0.01 at 85 C) and sits between the ss and ff slopes. The
  down-mirror's 172:1 then centres tt between the slow-HBT and fast-HBT cases (R1).
- I_C(tt, 27 C) is about 0.38 uA (172 x I_L), above the plan's 0.1 uA: the V_BE that tracks needs it. Its base-current
  sag is 0.12 in ln I_L at ss, 85 C, over the 0.05 budget (D3, F4); the margin there includes it and is 5.8.
- Settling (D5): I_A(ss, 0 C) is 42 pA, under the plan's 0.05-0.2 nA; the copies' excess current at the first strobe
  is 1.2 % of I_A (calib ss, settle_excess = 0.0123), far from the 15 % that the review feared. At tt and ff it is 0 to
  solver precision.
- CPU time (D6): one calib run takes 350-480 s of ngspice analysis time (21 complete runs in `.ci/run`, eight at a
  time on 8 cores; mean 402 s; 100 C runs are the slowest), with the digital clock; the analog clock took about
  16 CPU-minutes (F10). A margin run takes about 50 s; iref and strongarm seconds. The 30 mismatch samples, once they
  run through (F12), add about 200 CPU-minutes. `.ci/run` on a fresh clone with an empty HOME took 1,521 s of wall
  time on 8 cores (signoff's spec check 1,432 s), and prints its wall time as its last line: temvis SIGNOFF OPEN
  (13 of 21 spec items passed, the rest open in `signoff/pending`, the planted fault caught), temvis_hbt SIGNOFF PASS.

## Commands

Build everything (xschem netlists of the leaf cells, the sequencer's d_cosim image and its kit-cell netlist) and run a
calibration of the whole circuit at tt:

    make all
    signoff sim signoff/temvis.toml calib --corner tt --samples 0

Run the tests (pytest on the measurement scripts, then `signoff run` on each configuration in `signoff/`, then the
open items of `signoff/pending`); this is what `.ci/run` calls:

    make test

`signoff` is the project's sign-off command, a tool that this project needs and does not contain (installed on the
machine; `signoff help`). Its last line is the verdict: only SIGNOFF PASS is signed off.

## Files

- `xschem/`: leaf cells (sram6t, blcond, header, mirror, trackload, iref, strongarm), each with the reason for its sizes
  beside the devices; `xschem/xschemrc` sources the kit's.
- `layout/`: Magic Tcl scripts of the drawn blocks, `mirror.tcl` and `trackload.tcl` (common centroid, dummies at the
  ends, substrate and well taps, ports labelled on metal); `make layout-mirror layout-trackload` writes their GDS into
  build/layout, and `make layout-mirror-png layout-trackload-png` the pictures `doc/layout_mirror.png`,
  `doc/layout_trackload.png`.
- `spice/`: hand-written levels above them: `replica_array.spice`, `temvis_sensor.spice`, `temvis_core.spice`
  (with `temvis_drivers` and `temvis_compare`).
- `rtl/`: `temvis_aon.sv`, `temvis_timer.sv`, and the d_cosim wrapper `temvis_seq.sv`; `tb/`: Icarus benches and the
  sequencer's own transistor-level decks.
- `benches/`: ngspice decks: calib and vrefmiss (with `calib_circuit.inc`), margin and vreftol (with
  `held_sensor.inc`), decide, power (`power_macro.sp`, `power_seq_cal.sp`, `power_seq_gated.sp`, summed by
  `mk/power.mk`), iref, strongarm_tb, mirror_tb, trackload_tb.
- `tools/`: raw-file reader and the benches' post scripts (margin, timing), with tests in `tests/`.
- `signoff/`: `temvis.toml` (with the locked `temvis.limits.toml`), `temvis_hbt.toml`, `mirror.toml`,
  `trackload.toml`, `pending`.
- `doc/`: `design_review.rst` (findings D1-D8, R1-R7, S1-S3, their fixes and runs), `failures.md` (each design
  failure), the layout pictures.
- `mk/`: make fragments (sequencer, d_cosim image, Python, comparator bench, layouts, power).
