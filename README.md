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
              │ header: MPH 4/0.5    │ iref: MPS top switch 8/0.3 (ENB)          │
              │ MNVS pulls VS to VSS │   rhigh 2u/24u units: R1 (9) ─ VB ─ R2 (3) ─ VCMP ─ R3 (13) ─ VSS
              │ gated; hold string   │   VB = 16/25 VREF ─► npn13G2 base (emitter VE to VSS)
              │ (12 + 13 rhigh) ─ VH │   collector ─► PMOS down-mirror 105:1 from VREF ─► vam_il ─► NG
              VS       MNR_LO/HI hold SNS_* at VH (= VCMP) until RLS
   mirror (drawn): MP_IN diode ─ MP_LO ─ MP_HI (1:1:1, 2 units each, D A B C C B A D)
              │ VDDC      │ SNS_LO │ SNS_HI          trackload (drawn): stacked diode (I_L into NG),
           vam_ia         │        │                 cascoded sinks 0.5 I_L (LO), 2 I_L (HI), 4:2:8 units
   replica array 16x16    │        │                 (vam_ia, vam_il: 0 V ammeters, I_A and I_L in any view)
   (the banks' own cell)  │        │
   + bit-line conditioning│        │
   (WL, BLN/BLBN, write)  ▼        ▼
            StrongARM LO       StrongARM HI  (VDD; sampled inputs; CLK = STB; SR output latch, CLR = ENB)
                          │        │
 CLK, RST_N ─► temvis_aon (always on: root clock gate sg13g2_lgcp_1, reset synchroniser, CODE, ERR, DONE, hold gates)
               temvis_timer (counter, VREF checks, write, release, strobes, votes; on VDDT behind a PMOS header)
               ─► EN, RLS, WR, STB, SLEEP            ─► CODE[1:0], ERR, DONE
```

The datasheet for an engineer who integrates the macro is [doc/datasheet.md](doc/datasheet.md) (pins, conditions,
sequence, characteristics with their runs and views, plots, area, limitations).

Sequence (100 kHz clock, cycles after the two-stage reset synchroniser): WR (write the checkerboard) from cycle 0 to
4, so that the array is written while its supply rises; EN at cycle 1; VREF_OK sampled at 2 (a kit NAND2 of VREF and
EN); release of the sense nodes from VH (RLS) at 120; strobes at 170, 172, 174; VREF_OK sampled again and vote at
176 (a reference lost during the wait gives ERR and CODE 01); gate, DONE and SLEEP at 177: 1.80 ms after RST_N rises.
After DONE the kit's latch-based clock gate at the root of the sequencer's clock holds GCLK low: no clock-tree cell
switches, only the gate's own CLK input.

## Conditions of use

- VDD 1.08 to 1.32 V (logic, comparators, drivers); VREF 1.000 V within +/- 5 mV, present before RST_N rises. V_B is
  16/25 of VREF, so ln I_L moves by 18 to 24 per volt of VREF (vreftol bench, tt, extracted core: -24.1 /V at 0 C, -21.5
  at 45 C, -18.4 at 85 C) while the array's current hardly moves: VREF's error reads as a shift of the thresholds. The row
  `vref_tolerance` holds at least 5 mV either way at every corner; the typical die keeps the margin of 1.25 up to
  6.5 mV off at its least (45 C). The VREF check catches a missing reference (below about VDD/2), not an
  inaccurate one. There is no trim.
- CLK 100 kHz; 0 to 85 C (the classification also holds at 100 C, a stretch row).
- No feedback amplifier: the reference is an npn at a fixed V_BE from a resistor divider, the mirror and the load are
  diode-connected, so there is no loop whose stability must be shown. Start-up from the gated state: I_L settles to
  1 % of its final value within 111 us of EN at ss, 0 C (iref bench, schematic, t_il_settle_us; 13.5 us at tt, 0.7 us at ff),
  far inside the 1.2 ms before the sense nodes are released; calib shows the start-up at every corner and
  temperature.

## Results

Every locked row of `signoff/temvis.limits.toml`, with the project's own rows below it, from the two-core `.ci/run` on
a fresh clone of commit 0f37fe0 (2026-12-22, this machine held to cores 0 and 1 by `taskset -c 0,1`, empty HOME;
`signoff run` on each configuration in `signoff/`; calib at a 5 us largest step with xtrtol 5 (F32); margin, decide,
vreftol and the model bench's core deck at 20 us with noopiter (F34); section Simulation budget). View: in `signoff/temvis.toml` and `signoff/temvis_hbt.toml` the
mirror and the tracking load are their extracted layouts (capacitance; `[[cell]] layout`), every other block is its
schematic (xschem leaf cells with the kit's junction areas, hand-written levels above them with estimated wire loads
between blocks): "extracted core" below; signoff labels such a run "schematic" since most cells are.
`signoff/temvis_schematic.toml` has no layout key: every block from its schematic. Figures of the model bench say so
(model: the Verilog-A model fitted at the corner; core: the extracted core beside it). I_A and I_L are read from the
sensor's 0 V ammeters (R8). The replica array's cell is the bank's (R21, F30) and the down-mirror 105:1.

| row | figure | limit | status | run, view |
|---|---|---|---|---|
| function_typical | calib.code_ok = 1 | min 1 | met | calib tt; extracted core |
| function_corners | code_ok = 1 at tt, ss, ff | min 1 | met | calib at each corner; extracted core |
| code_matches_corner | code_ok = 1 at 0/85 C and 1.08/1.32 V, every corner (12 runs); ln_r +0.118 / -0.310 (tt), -1.930 / -2.594 (ss), +2.362 / +1.536 (ff) at 0 / 85 C | min 1 | met | calib; extracted core (schematic: code_matches_corner_schematic below) |
| replica_holds_pattern | pattern_ok = 1 at every calib point | min 1 | met | calib; extracted core |
| mismatch_reads_typical | 30 of 30 fixed-seed samples read typical; ln_r -0.284 to +0.256 (mean -0.083, sigma 0.117; nominal -0.232) | min 1 each | met | calib tt, 30 samples; extracted core |
| time_to_code | t_done_ms = 1.800 at ss, 0 C, 1.08 V (1.801 at most over every calib run) | max 2.0 | met | calib ss; extracted core |
| decision_margin | margin_min = 1.457 (worst: tt, 85 C); tt 0 C 1.824, ss 3.50 / 6.68, ff 4.13 / 2.22 (0 / 85 C), the same at 1.08 and 1.32 V | min 1.25 | met | margin at each corner, 0/85 C, 1.08/1.32 V; extracted core |
| decision_margin_stretch | 1.457 (tt, 85 C; tt 0 C 1.824, ss and ff above 1.6) | min 1.6 (stretch, gates nothing) | missed (1.711 with the first cut's cell): listed in `signoff/pending` | margin; extracted core |
| classify_100c_stretch | code_ok = 1 at 100 C, every corner, both supplies | min 1 (stretch) | met | calib; extracted core |
| calibration_current | i_cal_avg_ua = 3.027 (2.907 macro + 0.120 sequencer) | max 4.0 | met | power tt: the sum of two transistor-level runs, the sequencer as routed (below); extracted core |
| standby_current | i_standby_na = 11.38 (2.34 macro + 9.04 sequencer, its window 200 us after DONE on a settled timer rail, R19); I(VREF) gated 0.008 nA | max 20 | met | power tt, the same two runs; extracted core |
| model_agreement | lnratio_err 0.0108 at worst (ff, 85 C); every corner and end below | max 0.1 | met | model bench at each corner, 0 and 85 C: model against the extracted core |
| logic_bench | logic.failures = 0 (sequence bench and the logic bench around the sensor's model, 52 cases) | max 0 | met | logic (Icarus, RTL and Yosys netlist) |
| logic_reset | logic.unknown_outputs = 0 | max 0 | met | logic (Icarus) |
| flow_setup_slack | 999.5 ns | min 0 | met | flow (ORFS, slow and fast Liberty, 5 % derate); routed netlists |
| flow_hold_slack | 0.133 ns (fast corner) | min 0 | met | flow; routed netlists |
| flow_violations | 0 | max 0 | met | flow; detailed router and antenna check |

The project's own rows (`signoff/temvis.toml`, `signoff/temvis_schematic.toml`, `signoff/temvis_hbt.toml`, and the
drawn blocks' own configurations), from the same run:

| row | figure | limit | status | run, view |
|---|---|---|---|---|
| code_matches_corner_schematic (R8) | code_ok = 1 at all 12 points; ln_r within 2e-4 of the extracted core's at each | min 1 | met, SIGNOFF PASS | temvis_schematic calib, 12 runs; schematic |
| copies_settled_at_strobe, copies_settled_at_strobe_free (D5, R17) | settle_excess 0.0032, settle_excess_free 0.0175 at ss, 0 C, 1.08 V (each copy's current at the first strobe against its settled value; the free sensor's with the sense nodes' kick at release) | max 0.05 | met | settle ss; extracted core |
| copies_settled_at_strobe_schematic, copies_settled_at_strobe_free_schematic (D5, R17) | 0.0031, 0.0174 | max 0.05 | met, SIGNOFF PASS | temvis_schematic settle ss; schematic |
| iref_gated_current (D1, R14) | 0.0038 (ss), 0.0077 (tt), 0.22 (ff) nA: the reference and the header on one VREF pin | max 1 nA | met | iref; schematic |
| iref_gated_current_low_supply (D1, R14) | 0.81 nA at ff, 85 C, 1.08 V (reference 0.60 + header 0.21; 2.10 with the first header, F25) | max 1 nA | met | iref --at vdd=1.08; schematic |
| iref_base_sag (D3, R15, R16) | sag_ln = 0.0473 at ss, 85 C (1.49 mV on V_B against an unloaded copy of the same cell with its npn's emitter lifted to VREF, as simulated) | max 0.05 | met at attempt 2 (doc/failures.md F4) | iref ss --at temp=85; schematic |
| strongarm_decides | decide_ok = 1 at tt, ss, ff | min 1 | met | strongarm; schematic |
| strongarm_kickback | 0.46 (ss), 1.19 (tt), 5.0 (ff) mV | max 20 mV | met | strongarm; schematic |
| vref_missing_err, vref_missing_code (D7) | ERR = 1, CODE = 01, DONE at 50 us | 1, 01 | met | vrefmiss tt (VREF = 0); extracted core |
| decision_margin_mid (R6) | 1.409 (tt, 65 C); tt 1.560 / 1.438 / 1.409 at 27 / 45 / 65 C | min 1.25 | met | margin, every corner; extracted core |
| decide_free_node (R4) | decide_ok = 1 at ss, 0 C; nodes at least 303 mV from VCMP on the right side | min 1 | met | decide ss; extracted core |
| decide_free_node_hot (R15) | decide_ok = 1 at tt, 85 C; nodes at least 424 mV from VCMP; VH 12.7 mV below and 19.8 mV above VCMP at release (the two runs) | min 1 | met | decide tt --at temp=85; extracted core |
| vref_tolerance (R5) | 6.5 mV (tt, 45 C); 15.7 at 0 C, 8.4 at 85 C | min 5 mV | met | vreftol tt; extracted core |
| vref_tolerance_corners (R5) | 46 (ss), 32 (ff) mV | min 5 mV | met | vreftol ss, ff; extracted core |
| decision_margin_model_map | model.margin_map_min: 1.386 (tt, 64 C); ss 3.52, ff 2.10 | min 1.25 | met | model bench at 85 C: the model's 1 C map, 0-85 C |
| model_params_current (R10) | model.params_drift = 0 at each corner (ln r, m_lo and m_hi; the sets fitted again with the bank's cell) | max 0.01 | met | model bench at 85 C: committed parameter sets against its own fit |
| model_vref_slope (R11) | vref_slope_err 0.022 (0 C: core -25.02, model -24.47 /V), 0.012 (45 C: -21.96, -21.68), 0.004 (85 C: -18.86, -18.93) | max 0.1 | met | model bench tt: model against the held core at VREF -/+ 10 mV |
| model_agreement_supply (R11) | lnratio_err_vdd 0.0108 at worst (ff, 85 C, 1.08 V) | max 0.1 | met | model bench at each corner, 0 and 85 C, the other end of the supply range; extracted core |
| flow_joint_hold_slack (R3) | 0.133 ns | min 0 | met | flow: both routed modules joined |
| flow_reset_removal (R3) | 5,000 ns | min 0 | met | flow: rst_sync_n into the timer, joined |
| flow_electrical | 0 | max 0 | met | flow: slew, capacitance, fanout 8 |
| flow_clock_gate_setup (R9) | 9,998.9 ns | min 0 | met | flow: GATE of sg13g2_lgcp_1 against CLK, slow corner |
| flow_clock_gate_hold (R9) | 0.248 ns | min 0 | met | flow: the same, fast corner |
| typical_die_any_hbt_margin (R1) | 1.150 (fast HBT, 85 C); 1.749 (fast, 0 C), 1.361 / 1.976 (slow, 0 / 85 C) | min 1.25 | unmet, attempt 2 (F16): pending | temvis_hbt margin; extracted core |
| typical_die_any_hbt_margin_mid (R6) | 1.116 (fast HBT, 65 C); 1.241 / 1.141 at 27 / 45 C; slow HBT 1.91-1.94 | min 1.25 | unmet, attempt 2 (F16): pending | temvis_hbt margin; extracted core |
| typical_die_npn_window_margin (R18) | 1.051 (npn at the window's upper edge, 85 C; 1.564 at 0 C); lower edge 1.301 / 1.968 (0 / 85 C) | min 1.25 | unmet, attempt 2 (F16): pending | temvis_hbt margin, the typical card's IS and IBEI scaled to each edge; extracted core |
| decide_free_node_fast_hbt (R4) | decide_ok = 1 at tt with the fast HBT, 0 C; nodes at least 434 mV from VCMP | min 1 | met | temvis_hbt decide; extracted core |
| typical_die_mismatch_margin (R7) | mean less 3 sigma 0.538 (slow HBT, 0 C); 0.759 (typical HBT, 0 C), 0.831 (fast HBT, 85 C) | min 1.25 | unmet, attempt 2 (F16): pending | temvis_hbt margin, 6 samples at each HBT; extracted core |
| mirror_copy_ratio | 0.0265 (ss, 0 C); 0.0062 at least | max 0.03 | met, SIGNOFF PASS | signoff/mirror.toml: mirror_tb; extracted (DRC 0, LVS match, 17.6 fF, 249 um2) |
| trackload_sink_ratio (R15) | 0.138 (ff, x0.5 of the reference's I_L; 0.088 with the one-unit LO sink); tt 0.044, ss 0.017 | max 0.15 | met, SIGNOFF PASS | signoff/trackload.toml: trackload_tb, I_L from the reference's schematic; extracted load (DRC 0, LVS match, 105 fF, 1,189 um2) |
| iref_tap_ratio | 0.0037 (ff); tt 0.0018, ss 0.0014: each divider tap against its design fraction of VREF (16/25, 13/25), enabled | max 0.02 | met, SIGNOFF PASS | signoff/iref.toml: iref_block_tb (operating point); extracted reference (DRC 0, LVS match of 32 devices, 368 fF, 5,898 um2); `signoff run signoff/iref.toml` alone, and the two-core CI of c9c45a8 (the same figures) |
| strongarm_block_decides, strongarm_block_kickback | decide_ok = 1 at tt, ss, ff, 5 mV either side of VCMP, no mismatch; kickback 3.65 (tt), 2.86 (ss), 4.77 (ff) mV (the schematic's 0.50, 0.34, 1.12); decision time 42.6 / 130.5 / 29.3 ns against the schematic's 12.0 / 23.2 / 9.8 (long stubs 0.25 um apart across the channel: 12 fF from XP to XN) | min 1; max 20 mV | met, SIGNOFF PASS | signoff/strongarm.toml: strongarm_block_tb; extracted comparator (DRC 0, LVS match, 212 fF, 1,305 um2); `signoff run signoff/strongarm.toml` alone, and the two-core CI of c9c45a8 (the same figures, but 29.2 ns of decision time at ff) |

Planted faults (each a patch applied to a copy by `signoff run`, its first lines saying it is a deliberate test bug):
two in circuits, two in layouts, one in the logic. In the CI of 0f37fe0 each was caught by its row (the divider's
patch made again after F33).

| fault | slip | fails | where |
|---|---|---|---|
| `tests/faults/divider_switch_at_foot.patch` | the divider's switch at its foot (D1) | `iref_gated_current` (9,240 nA at ff; CI of 0f37fe0) | signoff/temvis.toml |
| `tests/faults/npn_base_on_upper_tap.patch` | the npn's base on the divider's next tap up (17/25 of VREF): a figure of the model moves | `decision_margin_model_map` (0.341 at tt: the typical die reads slow; CI of 0f37fe0) | signoff/temvis.toml |
| `tests/faults/mirror_lo_unit_on_hi.patch` | one LO unit of the common centroid wired to SNS_HI | `mirror_copy_ratio` (0.69, ln 2) | signoff/mirror.toml |
| `tests/faults/iref_tap_wrong_unit.patch` | the divider's VCMP tap taken from the bottom of R3's first unit, one unit down the chain (12/25 of the top) | `iref_tap_ratio` (0.081 to 0.084) | signoff/iref.toml |
| `tests/faults/trackload_lo_unit_wide.patch` | the tracking load's LO sink units (both L columns) drawn at w = 2.2 um, not 2 um (R10) | `model_params_current` (0.122 at ss, 0.081 at least, CI of 0f37fe0: the committed parameter sets are stale in m_lo while ln r hardly moves) | signoff/temvis.toml |
| `tests/faults/vref_ok_sampled_before_en.patch` | VREF_OK sampled one cycle early, before EN has risen | `logic_bench` (134 failures: every calibration ends with ERR) | signoff/temvis.toml |

Supply current (F11, F23, F29, F31): each figure is the sum of two transistor-level runs at the same corner, `make
power-sum` (mk/power.mk, summed and checked by `tools/power_sum.py`): (a) the macro with its RTL in d_cosim, run past
DONE; (b) the sequencer as routed by the stock flow (`build/rtl/temvis_seq_routed.spice`, which `make all` writes from
flow/run.sh's two netlists) as kit cells on transistors behind its 4/0.13 header (gate tunnelling on, PWL clock with
5 ns edges, the timer rail's 50 fF on the cells' rail, 10 ns largest step while counting, 20 ns and tighter absolute
tolerances gated, F29), over four counting cycles scaled to the calibration and in its gated state. The three runs go
one after another in the bench's one sign-off slot. No convergence aid adds capacitance. The sum fails when a figure
is missing or unparsed, when the parts release reset or raise EN at different times, when a standby part has not
settled (its window's first and last cycles more than 2 % or 0.05 nA apart), or when the gated timer rail still
moves (R19: 1.2 pF, the rail's largest capacitance, times the steeper half's slope against the same tolerance). The
gated window starts 200 us after DONE, where VDDT has settled (6.9 mV; the window from 40 us that it read before sat
on a rail falling 5 mV/us and read the sequencer 0.4 % low, F31). At tt, 27 C, 1.2 V (power bench, extracted core;
the sequencer's share from the routed netlist, kit cells on transistors, no wire parasitics): standby 11.38 nA, 2.34 nA
of it the macro below its sequencer and 9.04 nA the sequencer. Of the sequencer's 9.04 nA, the root clock gate
sg13g2_lgcp_1 alone draws 3.23 nA with the bench's 5 ns clock edges (`make power-clock-gate`, benches/power_clock_gate.sp,
outside CI: the kit's transistor netlist of the cell, GATE low from a kit inverter, GCLK loaded with the routed cells
and the flow's wire capacitance; 2.93 nA of switching, 35.2 fJ a cycle, and 0.30 nA static; 18 CPU-s). The kit's
Liberty gives 16 fJ at its fastest input slew: on transistors the same gate draws 2.07 nA with 2 ns edges and 1.56 nA
with 0.5 ns edges, so its share depends on the clock's edge time at the pin. The other 36 always-on cells leak about
5.5 nA by the Liberty (typical, 25 C) in their gated state (not a transistor-level figure); the header and the
unpowered timer behind it take about 0.3 nA (by difference). Of the always-on cells the design needs the six
flip-flops (the two-stage reset synchroniser, and CODE, ERR, DONE, which hold the result while the timer sleeps), the
eight isolation ANDs (the timer's outputs float with VDDT cut: they hold EN, RLS, WR and STB low and give the result
flops' D pins, the OR that holds DONE and the inverter of CODE[0] only defined inputs, also while VDDT returns under
reset), the clock gate, the NOR of awake, the inverters of run and of the two falling-edge clocks, the tie cell, the OR
that holds DONE against a spurious clock edge, and the two ANDs and the NAND that keep CODE at 01 and ERR at 0 until
DONE. The eleven output buffers that the flow's port buffering (flow/aon.mk) puts on temvis_aon's outputs drive loads
that the ANDs and flip-flops could drive themselves at 100 kHz: 1.02 nA by the Liberty in the gated state (0.98 nA by
an operating point of the kit's buf_1 on transistors, a scratch run); they are kept, as the flow places them. The
delay cell between the synchroniser's two flip-flops (0.33 nA by the Liberty) meets the flow's hold margin across
their two separate clock inverters; whether one shared inverter would let it go was not run. Checks against the whole
circuit in one run: over its first 120 us with the Yosys netlist (benches/power.sp, about 17,000 CPU-s for the whole
calibration) it gave 2102.39 nA against 2102.44 nA for the parts; in the gated state with the routed netlist
(benches/power_whole_gated.sp, `make power-whole-gated`, outside CI, with the first cut's replica cell) the
sequencer's share read 9.28 nA against part (b)'s 9.00 nA, both on the window from 40 us after DONE (not run again
with the later window). Printed once outside CI with the Yosys netlist, the OR gate and the first cut's replica cell
at ss, 0 C, 1.08 V: 2.02 uA and 0.58 nA; at ff, 85 C, 1.32 V: 15.5 uA and 398 nA (268 nA of it the gated timer's
header leaking; no row is set there).

Settling (D5, R17) and start-up: the settle bench (`benches/settle.sp`, `tools/settle.py`) runs the margin bench's
held sensor and a second sensor whose sense nodes are released as in the core (comparators on them, strobe low) on
past the first strobe to 5 ms, about nine of VDDC's time constants at ss, 0 C, and compares each copy's current at the
strobe with its settled value: the held copies directly (`settle_excess`), the free sensor through its diode's V_SG,
turned into current by the held copies' own slope (`settle_excess_free`, which carries the sense nodes' kick at
release). Each figure is printed only when its sensor moves by under 5e-4 over the run's last 1 ms; else the row
fails. At ss, 0 C, 1.08 V: settle_excess 0.0032 and settle_excess_free 0.0175 with the
extracted core, 0.0031 and 0.0174 with every block schematic (max 0.05; two-core CI). The three-point extrapolation that calib printed before is gone
(with the extracted core it printed "not estimated" there). I_L settles to 1 % of its final value within 111 us of EN
at ss, 0 C, 13.5 us at tt and 0.7 us at ff (iref bench, schematic, t_il_settle_us; 99, 12 and 0.7 us with the first
cut's down-mirror and tracking load).

Only SIGNOFF PASS is signed off. While a row, layout, model or fault stands in `signoff/pending`, `signoff run` ends
with SIGNOFF OPEN at best; that list says plainly what is not met, and why. The two-core `.ci/run` of 0f37fe0 was
green (exit 0): temvis SIGNOFF PASS (38 of 38 spec items, its four planted faults each caught by its row), mirror,
temvis_schematic and trackload SIGNOFF PASS, temvis_hbt SIGNOFF OPEN (1 of 5 met; the R6, R7 and R18 rows and the
fast-HBT row stand unmet in `signoff/pending`, with the analysis of F16).

## Measurements at the first strobe (extracted core)

Array leakage I_A (the mirror's copy, sense node held at VCMP) and reference I_L (2 x the LO sink), margin bench
(`signoff sim signoff/temvis.toml margin --corner C`, the nominal netlist; the ss corner carries the wcs HBT, ff the
bcs HBT, as locked), from `make margin-points` (each corner at its own supply, 0 to 85 C; the same runs as CI's margin
rows at those points):

| corner | T (C) | I_A | I_L | ln(I_A/I_L) | margin |
|---|---|---|---|---|---|
| ss | 0 | 70.9 pA | 496 pA | -1.95 | 3.50 |
| ss | 27 | 169 pA | 2.61 nA | -2.74 | 7.74 |
| ss | 85 | 2.99 nA | 39.9 nA | -2.59 | 6.68 |
| tt | 0 | 741 pA | 676 pA | +0.09 | 1.82 |
| tt | 27 | 2.76 nA | 3.54 nA | -0.25 | 1.56 |
| tt | 45 | 6.63 nA | 9.22 nA | -0.33 | 1.44 |
| tt | 65 | 16.7 nA | 23.7 nA | -0.35 | 1.41 |
| tt | 85 | 39.8 nA | 54.6 nA | -0.32 | 1.46 |
| ff | 0 | 8.27 nA | 1.00 nA | +2.11 | 4.13 |
| ff | 27 | 29.4 nA | 4.76 nA | +1.82 | 3.08 |
| ff | 85 | 309 nA | 69.5 nA | +1.49 | 2.22 |

- The nominal typical die sits 0.13 below the mean die (ln r +0.09 to -0.35 over 0-85 C), because the down-mirror
  (105:1) centres the typical die with its mismatch mean, about 0.13 above the nominal, on the model's yield (next
  section). The bank's cell makes the curve fall by 0.41 from 0 to 85 C (doc/failures.md F16, F30). Array leakage
  ratios at 85 C: ff/tt 7.8, tt/ss 13.3 (the plan needs 4.9 and 5.3).
- V_B = 16/25 VREF from 25 equal rhigh units of 2u/24u (R_th about 0.1 MOhm: the base-current sag at ss, 85 C is 0.047,
  F4); I_C(tt, 27 C) is about 0.37 uA; VREF's source current and the branches it feeds: datasheet section 3.
- The nodes start at VH (= VCMP) at release (R4): the decide bench moves each free node at least 303 mV (ss, 0 C),
  424 mV (tt, 85 C) and 434 mV (tt with the fast HBT, 0 C) to its right side by the strobe with the copy 1.25x from its
  threshold (extracted core, two-core CI).

## Mismatch and the centring of the reference (design review R7, R18, R21)

The kit's mismatch moves the typical die. Each cell device's leakage is lognormal in its Vt, so the array's sum sits
near exp(sigma^2/2) times the nominal: with the bank's cell (pull-downs and pass gates 0.3/0.13, R21) 1.13 times at 0
and 27 C, 1.10 at 85 C (the first cut's all-minimum cell: 1.28 and 1.20); and the reference current carries a wide
spread, mostly from the npn13G2, whose card gives its emitter area a 10 % sigma per instance (doc/failures.md F16).
The down-mirror ratio is set so that the typical die's mismatch mean, not the nominal netlist, sits where the
model's yield over mismatch and the npn's process window is highest: 105:1 with the bank's cell (148:1 before it).
With the level moved by -0.05 and +0.05 in ln, the share of 1000 model dies that keep 1.25 at every 1 C step with the
window falls from 0.871 to 0.853 and 0.849 (`make model-yield` on scratch parameter sets). Runs (extracted mirror and
load):

| run | figure |
|---|---|
| calib, tt, 27 C, 30 fixed-seed samples (`mismatch_reads_typical`, the two-core CI; I_A and I_L from the ammeters, read 1 us before the strobe) | 30 of 30 read typical; ln_r -0.284 to +0.256, mean -0.083, sigma 0.117 (nominal -0.232) |
| block mismatch runs, tt, 30 samples (`make model-yield`, outside CI) | sigma of ln r 0.097 / 0.093 / 0.082 at 0 / 27 / 85 C (ln I_L 0.090 / 0.086 / 0.077, ln I_A 0.019 / 0.021 / 0.018); array mean +0.123 / +0.126 / +0.098 over the nominal |
| margin, tt, 6 samples, 0 / 85 C (ln r through the LO pair; temvis_hbt in CI) | ln_r mean +0.278 / -0.153, sigma 0.169 / 0.143; margin mean 1.458 / 1.731, less three sigma 0.759 / 1.048 |
| margin, tt with the slow HBT, 6 samples, 0 / 85 C | ln_r mean +0.565 / +0.150, sigma 0.174 / 0.145; margin mean 1.092 / 1.615, less three sigma 0.538 / 1.348 |
| margin, tt with the fast HBT, 6 samples, 0 / 85 C | ln_r mean +0.055 / -0.387, sigma 0.166 / 0.142; margin mean 1.688 / 1.369, less three sigma 1.380 / 0.831 |
| margin, the nominal typical die with each HBT card, 0 / 27 / 45 / 65 / 85 C | typical HBT 1.824 / 1.560 / 1.438 / 1.409 / 1.457; slow 1.361 / 1.906 / 1.939 / 1.905 / 1.976; fast 1.749 / 1.241 / 1.141 / 1.116 / 1.150 |
| margin, the nominal typical die with its npn at the window's edges (2.6 and 5.2 uA at V_BE = 0.7 V), 0 / 85 C | lower edge 1.301 / 1.968; upper edge 1.564 / 1.051 |

The bank's cell leaks with a flatter temperature slope than the first cut's cell, so the typical curve of ln r falls
by 0.41 from 0 to 85 C (it bowed by 0.26 before): the mean die alone spans 0.47 of the 0.94 that keep 1.25 either
way. The kit's HBT cards (+0.30 / -0.23 in ln r) and the window's edges (+/-0.35) then take the nominal die below 1.25
at one end (the fast HBT at 27-85 C, the window's upper edge at 85 C), and the mean less three sigma of R7 falls
further (0.538 at the slow HBT, 0 C). These rows stand unmet in `signoff/pending` after the second attempt of F16:
parallel npns at the same current steepen the slope (four at the 15/25 tap doubled the fall, 0.41 -> 0.82), a higher
V_B tap flattens it at about 4.7 times the collector and base current, which the calibration current (4.0 uA) and D3's
sag (0.05 at ss, 85 C) do not leave room for, and the two-unit LO sink gave a gain within its estimate's noise. The
model's yield (`doc/model_yield.md`): with mismatch alone every die reads typical and 97.0 % keep 1.25 at every 1 C
step from 0 to 85 C (98.3 % with the first cut's cell); with the npn's window beside it 99.7 % read typical at every
step (0.3 % misread somewhere) and 87.1 % keep 1.25 (92.2 % and 0.1 % before).

## The model of ln r

`model/temvis_lnr.va` (Verilog-A, compiled by OpenVAF for ngspice's OSDI; continuous-time only) reads like its
equations: the array's channel leakage (subthreshold, with a DIBL term in VDDC) and gate leakage apart, the mirror
diode's V_SG (solved with I_A for VDDC), the npn's collector current in the VBIC saturation-current form at the V_BE
that its base current and the gated V_B clamp's leakage leave through the divider's Thevenin resistance (design
review D3, R11), the down-mirror, the copies and the sinks, supply terms in VDD (R11), and the array's mismatch mean,
a shift of the channel part exp(sm (T0/T)^2) (design review R7). A corner is a parameter set.

The model bench (`model/bench.py`, command bench `model` of `signoff/temvis.toml`) runs at each corner and at the
rows' temperatures: it simulates the blocks at that corner through the sign-off header and netlist (the array with
VDDC forced, with the kit's lv cards and with a copy whose gate tunnelling is off, and at 27 C at both supplies; iref
into the tracking load; the npn alone; the mirror with its diode forced), fits the parameters at 27, 45 and 65 C
only, runs the margin bench's core (extracted mirror and load) at the row's temperature and at the other end of the
supply range, and compares the model with it (lnratio_err, lnratio_err_vdd). Each of the divider's terms comes from a
block point of its own: the unloaded V_B0 at VREF and VREF -/+ 10 mV from a copy of iref whose base and clamp are fed
from copies of V_B, the base and clamp currents from 0 V ammeters in a second copy, the clamp's leakage fitted over
temperature, rth(T) from V_B0 - V_B (123 / 99 / 74 kOhm at ss / tt / ff, in the resistor corners' order; the first
fit's lumped 138-184 kOhm stood against it, F28). At tt it also runs the core at VREF -/+ 10 mV and holds the model's
d(ln r)/d(VREF) to it (`model_vref_slope`). It prints the model's worst margin over 0 to 85 C in 1 C steps
(margin_map_min) and how far the committed parameter sets (model/params.json, model/temvis_params.svh; `make
model-params` renews them) lie from its own fit in ln r and in both thresholds' terms m_lo and m_hi (params_drift,
R10). 72 to 118 s of ngspice analysis time a run in the two-core CI (tt, with its two more core runs, the most).
The first fit missed by 0.09 at ff, 0 C (doc/failures.md F22).

From the two-core `.ci/run` (model bench at each corner; "core" is the extracted core, "model" the Verilog-A model):

| corner | lnratio_err at 0 / 85 C | ln r core / model at 0 C | at 85 C | at the other supply, 0 / 85 C | model's worst margin, 0-85 C |
|---|---|---|---|---|---|
| ss | 0.0034 / 0.0074 | -1.942 / -1.946 | -2.594 / -2.601 | 0.0035 / 0.0074 (1.32 V) | 3.52 (0 C) |
| tt | 0.0028 / 0.0027 | +0.118 / +0.115 | -0.310 / -0.312 | 0.0028 / 0.0027 (1.08 V) | 1.386 (64 C) |
| ff | 0.0068 / 0.0108 | +2.362 / +2.355 | +1.536 / +1.547 | 0.0068 / 0.0108 (1.08 V) | 2.10 (85 C) |

The supply terms come out at most 1.3e-4 per volt: while enabled, VDD reaches neither the array nor the reference.
The VREF slope at tt: core -25.02 / -21.96 / -18.86 per volt at 0 / 45 / 85 C, model -24.47 / -21.68 / -18.93.

Records made from the model (make targets outside CI, generators committed beside their outputs):
`make model-map` (`model/map.py`): the 1 C map of every corner, `doc/model_map.csv` and `doc/model_map.png`;
`make model-yield` (`model/blocks_mm.py`, `model/mismatch.toml`, `model/yield.py`): block mismatch runs at tt (30
fixed seeds, 610 CPU-s) and a 1000-draw classification yield, alone and with the npn's process spread (R12, R18),
`doc/model_yield.md` and `.csv`; `make plots` (`model/plots.py`): `doc/margin_vs_temp.png`, the model's margin with
the margin bench's points. Figures (the records renewed with the bank's cell, the 105:1 down-mirror and the two-unit
LO sink): the blocks' sigma of ln r is 0.093 at 27 C against the whole circuit's 0.117 (the 30 calib samples of the
two-core CI; `make model-yield` was run without CALIB_MM this time, so doc/model_yield.md says that no calib run was
compared); the array's mismatch mean is +0.126 in ln I_A at 27 C (+0.24 with the first cut's cell); all 1000 model
dies read typical at every 1 C from 0 to 85 C, and 97.0 % keep a margin of 1.25 at every temperature (1.8 % fall
below it at 0 C, least 1.07). The npn's process window (SG13G2 Process Specification, section 3.1: 2.6 / 3.8 / 5.2 uA
at V_BE = 0.7 V, V_CB = 0, against the kit's cards' 2.73 / 3.68 / 4.64 uA at wcs / typ / bcs) reaches -0.35 and +0.35
in ln I_C from the typical card, wider than the kit's HBT corners (-0.30, +0.23): a typical die with its mismatch mean
and its npn at the window's lower edge reads typical with a margin of 1.14 at 0 C, at the upper edge 1.10 at worst
(67 C); drawn with its 3 sigma at the window's edges beside the block mismatch, 99.7 % of the 1000 dies read typical at
every temperature and 87.1 % keep 1.25 (datasheet, section 5).

## Logic and the stock flow

- Logic bench (`make logic-bench`, command bench `logic`): on the RTL and on the Yosys netlist with the kit's Verilog
  models, the pattern-driven sequence bench (`tb/temvis_seq_tb.sv`), the reset test (`tb/temvis_seq_reset_tb.sv`,
  any unknown output fails) and the logic bench around the sensor's model (`tb/temvis_logic_tb.sv` with
  `tb/temvis_sensor_model.sv`, the Verilog-A model's equations and each corner's committed parameters): 52 counted
  cases (three corners x 0/27/45/65/85 C x 1.08/1.32 V; missing VREF at each corner and supply; resets in the middle
  of a calibration, each followed by a full one; a second calibration after DONE; VREF lost, and VREF sagged to
  0.55 V, 1 ms into a calibration, each flagged at the vote with ERR and CODE 01 and followed by a calibration with
  VREF back) and 6 cases at 100 C printed apart. The timer without the second VREF check fails the two new cases.
- Flow bench (`flow/run.sh`; command bench `flow`, `make -s flow-time`): ORFS on ihp-sg13g2 for temvis_aon and
  temvis_timer (slang with -D SYNTHESIS, so the isolation gates and the root clock gate are the kit's and2 and lgcp_1,
  placed by name), routed apart by `make all` (`flow/run.sh route`), then timed by the bench (`flow/run.sh time`) in
  OpenSTA one corner at a time (slow 1.08 V, 125 C; fast 1.32 V, -40 C; 5 % derate): each module alone
  and both joined with the reset's removal check (design review R3), and the clock gate's enable (GATE) against CLK,
  setup and hold (R9); the script fails when it finds no gate or no timed path at GATE. CLK now reaches the gate alone:
  the flow puts no clock-tree buffer ahead of it. The routing takes about 3 CPU-minutes on two threads, once: the power
  bench simulates the same routed netlists (`build/rtl/temvis_seq_routed.spice`) that the flow bench times; make routes
  them again, ahead of the timing, only when the RTL or a flow file is newer.

## Crossings (each block's shortest bench, outside CI)

Run once with scratch configurations of the project's own benches at the crossings of the specification's ranges
(ss at 0 C and 1.08 V is the locked ss corner itself). Mirror and load extracted, the rest schematic. These runs were
made with the first cut's replica cell, the 148:1 down-mirror and the one-unit LO sink, and are not run again since
the bank's cell (F30): the temvis_hbt rows in CI now carry the typical die with each HBT card (Results above).

| block, row (limit) | ff, 85 C, 1.08 V, bcs | ss, 0 C, 1.08 V, bcs | ff, 85 C, 1.32 V, wcs | tt, 27 C, wcs | tt, 27 C, bcs |
|---|---|---|---|---|---|
| iref: iref_gated_current (max 1 nA) | 2.09, then 0.60 after the fix (F17); with the header on the pin 2.10, then 0.81 (F25) | 0.0037 | 0.18 | 0.0073 | 0.0073 |
| iref: sag_ln (budget 0.05 at ss, 85 C) | 0.023 | 0.0002 | 0.0615, then 0.0470 against the simulated unloaded divider (F26) | 0.0037 | 0.0012 |
| strongarm_decides (min 1) | 1 | 1 | 1 | 1 | 1 |
| strongarm_kickback (max 20 mV) | 1.96 | 0.46 | 5.17 | 1.20 | 1.18 |
| mirror_copy_ratio (max 0.03), worst of 0/27/85 C | 0.0095 | 0.0265 | 0.0095 | 0.0082 | 0.0082 |
| trackload_sink_ratio (max 0.15) | 0.144 | 0.0098 | 0.144 | 0.034 | 0.034 |
| margin (min 1.25) at 0 C / 85 C | 5.85 / 3.36 | 6.80 / 11.5 | 8.64 / 5.78 | 1.52 / 1.73 | 1.59 / 1.35 |
| margin at the crossing's own temperature | (85 C) | (0 C) | (85 C) | 1.92 | 1.248 (miss) |

- The top switch's leak at ff, 85 C, 1.08 V was mended (F17) and kept as the row `iref_gated_current_low_supply`.
- The margin at tt, 27 C with bcs passives and HBT (1.248) is the fast HBT's, listed in `signoff/pending`
  (crossing_tt_bcs_margin; the same cause as `typical_die_any_hbt_margin_mid`).
- The sag at ff with the slow HBT, 85 C read 0.0615 against the divider's design ratio; against an unloaded copy of the
  divider as simulated (the iref bench since F26) it reads 0.0470 (`signoff sim` with a scratch corner ff, 85 C,
  1.32 V, wcs resistors, capacitors and HBT), inside the 0.05 that the row holds at ss, 85 C.
- The iref figures after the fix come from the iref bench on the final iref; the others from the design before the
  divider's top switch changed (8/0.3), which the other benches do not see beyond 1 mV on V_B.

## Commands

Build everything (xschem netlists of the leaf cells, the drawn blocks' GDS from their Magic scripts, the sequencer's
d_cosim image and its kit-cell netlist) and run a calibration of the whole circuit at tt, then sign off a drawn block
alone:

    make all
    signoff sim signoff/temvis.toml calib --corner tt --samples 0
    signoff sim signoff/temvis_schematic.toml calib --corner ss    # the same with every block from its schematic
    signoff run signoff/mirror.toml

The model, its records and the logic (`mk/model.mk`, `mk/model_records.mk`, `mk/rtl.mk`, `mk/flow.mk`):

    make model            # build/model/temvis_lnr.osdi (OpenVAF), part of make all
    make model-params     # the model bench at each corner; renews model/params.json and model/temvis_params.svh
    make model-yield      # block mismatch runs at tt and the 1000-draw yield: doc/model_yield.md, .csv
    make model-map plots  # doc/model_map.png, .csv and doc/margin_vs_temp.png (make margin-points for its points)
    make logic-bench      # the Icarus benches on the RTL and the Yosys netlist
    make flow             # flow/run.sh: the stock flow for both sequencer modules, routed from scratch and timed
    make -s flow-time     # the flow bench: times the modules that make all routed
    make power-whole-gated POWER_RUN=<a power run's folder>   # the whole circuit with the routed sequencer, gated
                          # (outside CI, about 600 CPU-s; checks the power bench's part (b))
    make calib-mm         # the calib mismatch samples at tt for make model-yield's comparison (about 30 x 80 CPU-s)
    make power-clock-gate # the root clock gate sg13g2_lgcp_1 alone on transistors at 100 kHz (outside CI, 18 CPU-s)
    signoff sim signoff/temvis.toml settle --corner ss   # the copies' settling at the first strobe (about 85 CPU-s)

Run the tests (pytest on the measurement scripts, then `signoff run` on each configuration in `signoff/`, then the
open items of `signoff/pending`); this is what `.ci/run` calls:

    make test

`signoff` is the project's sign-off command, a tool that this project needs and does not contain (installed on the
machine; `signoff help`). Its last line is the verdict: only SIGNOFF PASS is signed off. CI also needs ngspice (with
d_cosim and Icarus), xschem, Icarus Verilog, Yosys, Magic, Netgen and KLayout from the machine image; `.ci/run` fails
when one is missing.

## Simulation budget (CPU)

A benchmark, not a timed test: ngspice's own analysis time (one thread a run), summed by `.ci/run` over every log under
build/signoff (the fault runs, which signoff makes in build/signoff/temvis/faults, included), and the wall time of
`.ci/run`. On 8 cores or more `make signoff` runs `signoff/temvis.toml` on three quarters of them and the other
configurations one after another on the rest, so that no core carries two runs; on fewer it runs them one after
another on every core.

Last two-core run (fresh clone of commit c9c45a8 under `mktemp -d`, empty HOME, `taskset -c 0,1 bash .ci/run` on this
8-core machine with no other simulation or layout run on it, 2026-12-22): green, **3,337 s (55.6 min) of wall time**,
**5,508 s** of ngspice analysis time in 274 runs, with every row's figure as in the run of 0f37fe0 below. Its decks
differ from 0f37fe0's only in the model bench, whose temperature-free block and array decks now run once a corner
(d20b286), in the power recipe's path to the sequencer's image (F38), and in the drawn reference's and comparator's
own configurations (iref: 6 runs, about 1 s; strongarm: 3 runs whose logs print no analysis time, so they are not in
the sum; its spec check took 12 s of wall time); calib, unchanged, took 2,481 s for its 51 runs against 3,704 s, so
most of the difference is the machine's speed on the day, not the decks (not traced further). By configuration and
bench: calib 2,481 s (temvis) and 533 s (temvis_schematic), power 887 s, margin 461 s (temvis_hbt) and 181 s (temvis),
model 248 s in 35 runs, planted faults 294 s, vreftol 96 s, decide 95 + 47 s, strongarm 64 s, settle 52 + 51 s,
vrefmiss 14 s, iref 3 s, the block configurations under 1 s.

Two-core run before it (fresh clone of commit 0f37fe0, empty HOME, `CI=true taskset -c 0,1 bash .ci/run` on this
8-core machine with no other simulation or layout run on it (load average 2.0 to 2.2 whenever read), 2026-12-22):
green, **5,384 s (89.7 min) of wall time** as `.ci/run` prints it, **8,997 s** of ngspice analysis time in 288 runs:
within the 90-minute aim for a quiet two-core machine, and within CI's 120 minutes with a fifth more for a busy
machine (108 minutes). The run before (commit a49d02f: the same rows, red on a stale fault patch, F33) took 95.9
minutes and 9,841 s. By bench (analysis time; the runs share two cores, so the wall time is about half the sum plus
the builds, the flow, DRC and LVS, the logic bench, each run's set-up before its analysis, about 4.5 s a run for the
kit's cards and the netlist, and the idle tail of each configuration):

| bench | runs | analysis time | before (a49d02f) | note |
|---|---|---|---|---|
| calib (temvis) | 51 | 3,704 s | 3,843 s | 73 s a run; no setting changed (5 us, xtrtol 5, F32; larger steps stopped a sample, F34) |
| calib (temvis_schematic, R8) | 12 | 836 s | 868 s | every block from its schematic; no setting changed |
| power | 3 | 1,557 s | 1,501 s | one after another in one slot; no setting changed |
| margin (temvis_hbt) + decide | 55 + 1 | 817 + 78 s | 1,063 + 110 s | 20 us and noopiter (F34) |
| model | 7 (55 simulations) | 567 s | 715 s | the core deck at 20 us and noopiter (F34) |
| planted faults | 49 | 511 s | 604 s | the model's core deck as above; the divider's patch applies again (3 iref runs) |
| margin | 21 | 306 s | 364 s | 20 us and noopiter (F34) |
| settle (temvis, temvis_schematic; R17) | 1 + 1 | 77 + 74 s | 79 + 78 s | no setting changed |
| vreftol, decide (ss; tt, 85 C) | 5, 2 | 148 + 179 s | 252 + 220 s | 20 us and noopiter (F34) |
| strongarm, vrefmiss, iref | 3, 1, 7 | 142 s | 143 s | no setting changed |

Where the rest goes: calib is mostly the ~650 time points that follow the bridges' 16 edges of each run (F34); the
power bench's sequencer parts need their 10 and 20 ns largest steps (F11, F13, F29), and its gated part runs 240 us past
DONE for the timer rail to settle (R19, F31).

What changed (S4), and what each change moved. Each step was run against the one before it at every point of CI's
rows that use its deck, with scratch configurations outside CI (the same benches, corners, temperatures, supplies and
samples), on this machine with 7 to 11 runs at once, so their analysis times are those of a loaded machine:

| change | points run both ways | judged figures | other figures | analysis time |
|---|---|---|---|---|
| calib (benches/calib.sp): largest step 2 us -> 5 us (its note then said that the digital clock's edges are time points of the mixed-mode solver: they are not, F34) | 63: 51 with the extracted core (21 points, 30 samples at tt), 12 with every block schematic | code_ok and pattern_ok the same at all 63; t_done_ms within 1 us (time_to_code, ss, 0 C, 1.08 V: 1.80052 both) | ln_r within 2.1e-4 (ss, 0 C, 1.32 V: -2.08498 -> -2.08519); the 30 samples within 1e-6 (-0.161 to +0.361, mean +0.027, sigma 0.119 either way); settle_excess (schematic, ss, 0 C) 0.0351 -> 0.0359 at 1.08 V, 0.0329 -> 0.0349 at 1.32 V, not estimated with the extracted core either way | 0.78 (extracted: 6,819 -> 5,320 s), 0.80 (schematic: 1,656 -> 1,330 s); 1,436 -> 906 time points a run on average |
| margin (benches/margin.sp): largest step 5 us -> 10 us | 69, with the extracted core (mirror and load drawn, as in CI): every corner at 0 / 85 C and both supplies, 27 / 45 / 65 C at every corner and HBT corner, the HBT corners at 0 / 85 C, 6 samples at each HBT corner at 0 / 85 C | margin_min within 1.1e-5 on the typical die (every HBT corner and sample) and within 2.3e-4 at ss, 27 C (9.1285 -> 9.1287), but at ss, 0 C (VDDC still settling at the strobe): 4.1053 -> 4.1067 (1.08 V), 4.1053 -> 4.1066 (1.32 V); the two listed misses the same (1.2066, 0.6514) | ln r within 3e-5 (1.1e-5 on the typical die), but at ss, 0 C: -2.10543 -> -2.10576 | 0.79 (2,658 -> 2,105 s); 513 -> 347 time points |
| flow bench: `make -s flow-time` times the routing that `make all` made, in place of a second routing from scratch | the bench's figures | the same to every printed digit (setup 999.522, hold 0.133, gate setup 9,998.864, gate hold 0.248 ns, 0 violations) | the routed netlist that the power bench reads is the same file | about 150 CPU-s of routing less |

Then (F34): margin, decide, vreftol and the model bench's core deck 10 or 5 us -> 20 us with noopiter, run both ways at
every CI point of their rows (margin 21 + 55, decide 2 + 1, vreftol 5, model 7), on this machine with 4 to 8 runs at
once: every row's status and the listed misses the same; ln r within 7.5e-6 on the typical die, -1.94561 -> -1.94581
at ss, 0 C (margin_min 3.49895 -> 3.49966); vref_tol at ss 45.97 -> 46.00 mV; one run alone: margin 18.9 -> 13.6 s,
the model's core deck 22.2 -> 13.8 s. calib at 20 us, and at 10 us, with noopiter stopped mismatch sample 3 at 1.81 ms
(F34): calib keeps 5 us. The power bench's macro part and vrefmiss keep 2 us, settle 10 us.

The 8-core run was last measured before these changes (fresh clone of commit 3e95f1f, empty HOME, all 8 cores): green,
2,438 s (40.6 min) of wall time, 10,293 s of analysis time, over the 30-minute aim for 8 cores; it has not been run
again since (listed in `signoff/pending`, ci_cpu_budget).

## Files

- `xschem/`: leaf cells (sram6t, blcond, header, mirror, trackload, iref, strongarm), each with the reason for its sizes
  beside the devices; `xschem/xschemrc` sources the kit's.
- `layout/`: Magic Tcl scripts of the drawn blocks, `mirror.tcl`, `trackload.tcl`, `iref.tcl` and `strongarm.tcl`
  (common centroid or mirror-symmetric interdigitation, dummies, substrate and well taps, ports labelled on metal);
  `make layout-mirror layout-trackload layout-iref layout-strongarm` writes their GDS into build/layout (the
  reference's rhigh units get their nSD and EXTBlock layers from KLayout after Magic, F35), and the `-png` targets the
  pictures `doc/layout_mirror.png`, `doc/layout_trackload.png`, `doc/layout_iref.png`, `doc/layout_strongarm.png`.
  The reference and the comparator are signed off alone (`signoff/iref.toml`, `signoff/strongarm.toml`); the
  whole-circuit benches still take them from their schematics (not put back yet).
- `spice/`: hand-written levels above them: `replica_array.spice`, `temvis_sensor.spice`, `temvis_core.spice`
  (with `temvis_drivers` and `temvis_compare`).
- `rtl/`: `temvis_aon.sv`, `temvis_timer.sv`, and the d_cosim wrapper `temvis_seq.sv`; `tb/`: Icarus benches and the
  sequencer's own transistor-level decks.
- `benches/`: ngspice decks: calib and vrefmiss (with `calib_circuit.inc`), margin and vreftol (with
  `held_sensor.inc`), decide, power (`power_macro.sp`, `power_seq_cal.sp`, `power_seq_gated.sp`, run by
  `mk/power.mk` and summed by `tools/power_sum.py`; `power_whole_gated.sp` and `power.sp`, the whole circuit, outside
  CI; `power_clock_gate.sp`, the root clock gate alone, outside CI), settle (the copies' settling at the first
  strobe, post script `tools/settle.py`), iref, strongarm_tb, mirror_tb, trackload_tb, iref_block_tb and
  strongarm_block_tb (the drawn reference and comparator alone).
- `tools/`: raw-file reader and the benches' post scripts (margin, timing, settle) and the power sum, with tests in
  `tests/` (hand-written inputs in `tests/cases/`; `tests/test_probes.py` fails a bench or model deck that probes or
  alters a device inside a block by its name).
- `model/`: the Verilog-A model `temvis_lnr.va`, its bench `bench.py` (block simulations, fit, comparison with the
  extracted core), `params.py` and the committed parameter sets it writes (`params.json`, `temvis_params.svh`), and
  the records' generators (`map.py`, `blocks_mm.py` with `mismatch.toml`, `yield.py`, `plots.py`); tests in
  `tests/test_model.py`.
- `flow/`: `run.sh` and the stock flow's configuration for the sequencer (`common.mk`, `aon.mk`, `timer.mk`,
  `temvis.sdc`, `sta.tcl`, `pdn.tcl`, `tracks.tcl`, `fastroute.tcl`).
- `signoff/`: `temvis.toml` (with the locked `temvis.limits.toml`), `temvis_schematic.toml` (the code row with every
  block from its schematic), `temvis_hbt.toml`, `mirror.toml`, `trackload.toml`, `iref.toml`, `strongarm.toml`, `pending`.
- `doc/`: `datasheet.md`, `design_review.rst` (findings D1-D8, R1-R21, S1-S4, their fixes and runs), `failures.md`
  (each design failure), the model's records (`model_map.*`, `model_yield.*`, `margin_vs_temp.png`) and the layout
  pictures.
- `mk/`: make fragments (sequencer, d_cosim image, Python, comparator bench, layouts, power, model, model records,
  flow).
