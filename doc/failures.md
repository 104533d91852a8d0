# Design failures

Each design failure met while building TEMVIS: what failed, the run that showed it, its cause and its fix. A limit
still missed after three recorded attempts stays in signoff/pending as unmet, with its best figure.

## F1. Tracking load: the sink ratio carried the load's own Vt (trackload, attempt 1 of 2)

- Seen in: DC operating points of the sensor (leaf cells of the time, cells imposed in their written state), tt, ss, ff
  at 0, 27 and 85 C; an exploration deck that is not kept.
- Failure: with a plain diode MN_D (2 units of 2/4) and plain sinks, 2 I_sink(LO) / I_L was wrong by +0.33 to +0.92 in
  ln, and by corner (+0.41 ss, +0.57 tt, +0.92 ff at 0 C): the load's NMOS corner reached the decision, against the
  technique (the load's diode must cancel its own Vt).
- Cause: long sg13_lv NMOS devices have a low threshold (about 0.16-0.24 V at 100 nA x W/L, against 0.39 V at minimum
  L, the halo's reverse short-channel effect), so at nA the diode sat at NG = 18-100 mV, below subthreshold
  saturation (about 4 kT/q); its current depended on its VDS = VGS, the sinks' (at VCMP) did not.
- Fix: stacked diode input and cascoded sinks (xschem/trackload.sch). Cascode units of 0.15/2 run at a higher current
  density than the bottom units (2/4) so they saturate; they hold every bottom device's drain at the diode's own VGS,
  so bottom devices see equal VGS and VDS, saturated or not. Error after the fix (same deck): at most 0.01 at tt and
  ss, 0.14 at ff, 0 C (0.03 at ff, 27 C). The schematic carries 0.15/2, the last of the three cascode sizes tried
  (0.3/1, 0.3/4, 0.15/2): it gives the smallest error at tt, where the margin is smallest; 0.3/4 gives the smallest
  at ff, 0 C (0.06, against 0.03 at tt, 0 C).

## F2. npn13G2: 'timestep too small' at the write edge (iref)

- Seen in: signoff sim margin, ss at 0 C 1.32 V and 85 C 1.08 V: 'Timestep too small; time = 5.50015e-05 ...
  trouble with xsens.xref.xqn:npn13g2_nx_vbic', the transient aborted.
- Cause: the kit's npn13G2 card carries a self-heating network (selft = 1, rth about 11 kK/W, cth 0.4 pF); its
  thermal node is stiff at this device's sub-uW dissipation.
- Fix: selft = 0 on QN. It dissipates under 5 uW at any corner (under 0.1 K), so the network models nothing here.

## F3. Margin bench: one ss run took over 25 CPU-minutes (simulation method)

- Seen in: signoff sim margin, ss, 0 C, 1.08 V (1.32 V finished in 78 s).
- Cause: (a) the gated sensor's supply VS floated behind the off header, so the operating point of the gated array had
  no defined state (64 s of operating point at 1.08 V); (b) ngspice's default sparse solver filled the matrix of the
  256 cells on shared nets tenfold (29,179 entries to 268,906): 87 of 99 s were matrix factoring.
- Fix: (a) MNVS in the header pulls VS to VSS while gated (a defined off state; also no floating gate in standby);
  (b) the KLU solver ([spice] options). The same run: 49 s.

## F4. Base-current sag of V_B over its budget at ss, 85 C (iref; fixed at attempt 2)

- Seen in: signoff sim iref --corner ss --at temp=85: vb_sag_mv = 3.75, sag_ln = 0.119 (budget 0.05, D3).
- Cause: tracking needs V_B = 0.64 VREF, where I_C(tt, 27 C) is about 0.38 uA, not the plan's 0.1 uA; the base current
  grows with it, through R_th = 0.26 MOhm.
- Attempt 2 (fixed): the divider's 25 units went from 1u/30u to 2u/24u, so R_th fell to 0.4 of the first cut's (about
  0.1 MOhm) at 2.3 uA of divider current (1.4 uA more than before). signoff sim iref --corner ss --at temp=85:
  vb_sag_mv = 1.49, sag_ln = 0.0475 (budget 0.05). The crossing ff with the slow HBT at 85 C gives 0.0615 (F16's
  crossing record in README); the sag there lowers I_L and so moves a fast die further from its threshold.

## F5. StrongARM: a plain input pair kicked the sense node by 55 mV (strongarm, attempt 1 of 2)

- Seen in: benches/strongarm_tb.sp at tt (INP on 75 fF behind 1 GOhm, INN on the 1 pF divider node): INP stepped by
  55 mV at the strobe and 0.49 V against 0.50 V decided 1.
- Cause: the input pair's channel charge lands on the high-impedance sense node (75 fF) but on INN's 1 pF, so the
  kick acts as an input offset.
- Fix: sampled inputs: minimum NMOS+PMOS gates track INP and INN onto 38 fF MIM capacitors while CLK is low and
  open 0.4-0.7 ns before the tail turns on (non-overlapping phases). Kickback now 0.5-5 mV (signoff sim strongarm:
  0.46 mV ss, 1.2 mV tt, 5.0 mV ff).

## F6. StrongARM: a kickback-cancelling dummy on INP (attempt 2, dropped)

- Seen in: the same bench, before F5's fix: with a dummy PMOS on INP driven from the tail clock the step fell to
  -6 mV, but the peak at the decision was -50 mV (the dummy acts before the tail turns on), and it added about 13 pA
  of gate leakage on INP at idle.
- Fix: dropped in favour of the sampled inputs of F5.

## F7. StrongARM: 'timestep too small' on the clock node at CLK edges

- Seen in: the strongarm bench at ss, 0 C, and in 2 of about 90 offset runs, with only gate load behind 1 kOhm on CLK.
- Cause: not proven; small changes of options, time step or CLK capacitance moved the failure. The sequencer's
  transistor-level runs met the same symptom at clock edges with the kit's gate-tunnelling current on.
- Fix: 50 fF of wire on CLK and CLR in the bench (as the core carries on its strobe and clear nets); all runs since
  have finished. It stays a risk for later runs.

## F8. StrongARM: idle current tripled by gate tunnelling in the phase delays

- Seen in: the strongarm bench at tt: idle supply current 0.60 nA against 0.20 nA.
- Cause: the non-overlap delays used long-L NMOS whose gates sit high at idle (about 0.5 nA/um2 of tunnelling at
  1.2 V).
- Fix: the delays moved into long-L PMOS in the NOR pull-ups (gates low or off at idle); resets cut to minimum size.
  Idle 0.23 nA at tt (signoff sim strongarm).

## F9. StrongARM: sampling gates closed too early at ff, 0 C

- Seen in: the strongarm bench at ff, 0 C: the gates closed 80 ps after the tail turned off, while the tail node was
  still at 0.85 V, leaving a 2.9 mV step on INP.
- Fix: slower closing phase. A 2.9 mV step at ff remains; it comes from switch leakage and gate current during the
  strobe, well inside the 20 mV budget.

## F10. calib bench: 16 CPU-minutes per run with an analog clock (simulation method)

- Seen in: the calib deck with a pulse clock (5 ns edges) through 1 kOhm into a kit buffer, tt: 200 us of the
  1.84 ms run took 4.5 CPU-minutes; 2,758 accepted and 981 rejected points, 18 ms of device evaluation per iteration
  (about 1,800 PSP transistors).
- Cause: each clock edge is two breakpoints, after which ngspice's step regrows by doubling: about 28 points per
  edge, 56 per clock cycle, across the whole circuit; the 30 mismatch runs and 20 corner runs would not fit CI.
- Fix: the calib bench clocks its RTL sequencer from an XSPICE digital clock (no analog clock edge), and the d_cosim
  image runs on a 1 us grid (mk/cosim.mk) so that a rejected analog step stays within one Icarus tick: about 10
  points per cycle. The clock pin's analog drive (1 kOhm, 5 ns edges into the transistor-level sequencer) is the
  power bench's. The waiver stands in signoff/pending.

## F11. Power bench: ngspice stopped at clock edges (power; the whole-circuit run is out of the CPU budget)

- Seen in: signoff sim power --corner tt: 'Timestep too small; time = 5.0015e-06 ... trouble with node "clk"'. With
  100 fF on the clock net it stopped at the next edge (10 us), with 200 fF at 20 us on "vref"; with trapezoidal
  integration, rshunt = 1e12 or gmin = 1e-11 at 5 or 15 us (on clk or on the npn); with the default sparse solver in
  place of KLU at 5 us. The calib bench, which carries no analog clock edge, runs at every corner.
- Cause (corrected): not the kit's PSP gate-tunnelling current: with tunnelling off in every MOS the bench still stopped,
  at 30 us. Newton failed at every step size, 1.5 to 2.4 ns into a clock edge, on a node that changed from run to run.
  The smallest circuit that stops is the mapped sequencer with VDDT behind its 4 um header and 50 fF (with an ideal
  VDDT it runs); cshunt 1e-15, 1 pF on VDDT or a PWL clock each let that one run. Bench-driven 5 ns edges stop the
  sensor benches under mismatch in the same way (F15).
- Attempt 1: a PWL clock whose 5 ns edges carry a point every 0.5 ns (breakpoints), 1 Ohm of VDDT rail, a 20 ns
  largest step (F13), no added capacitance: the whole bench ran through reset, power-up, write, enable and counting to
  120 us (1,015 s of analysis time; schematic mirror and load), about 8.5 CPU-s per simulated us: about 17,000 s for
  the whole 2.01 ms.
- Attempt 2: attempt 1 with cshunt 1e-15 and a 100 ns largest step, to cut the CPU: stopped at 115 us at a rising
  clock edge ('timestep too small', node vref), after 577 s.
- Fix: the figures are the sum of two transistor-level runs at the same corner (mk/power.mk, make power-sum, the power
  bench's command): (a) the macro with its RTL in d_cosim (benches/power_macro.sp), (b) the mapped sequencer on
  transistors behind its header over four counting cycles scaled to the calibration (power_seq_cal.sp) and gated
  (power_seq_gated.sp). Checked against attempt 1's whole-circuit run over its first 120 us: 2102.39 nA there, 2102.44 nA
  as the sum of the parts. The whole-circuit deck benches/power.sp stays as that reference, outside CI.
- Found on the way: the calib bench's digital clock (d_osc, init_phase 180) had its falling edges, on which the reset
  synchroniser samples, at 5 us + k x 10 us, so RST_N was released at 15 us on a sampling edge; calib now uses
  init_phase 0 (rising edges at 5 us + k x 10 us, as its comment said). A deck's own .param after the sign-off header
  overrides the corner's: the power parts carry none. The mapped sequencer alone stopped at a 100 ns largest step
  (VDDT, 25 us); 20 ns runs.

## F12. Mismatch samples stop at the enable edge (calib, tt, samples 1-30; fixed)

- Seen in: .ci/run (signoff run, row mismatch_reads_typical): all 30 samples stop at 35.7 us, 0.7 us after EN rises,
  with 'Timestep too small ... trouble with xcore.xsens.xref.xqn ... qnpn13g2'. The plain tt run, and every corner
  and temperature run, pass the same edge.
- Tried on sample 1 (its deck run by hand to 80 us): selft = 0, 0.01 and the card's 1; the HBT card without mismatch;
  the npn's own mismatch off (mm_ok = 0); the resistors without mismatch: all stop at the same point. The MOS models
  without their mismatch section run through, so the MOS mismatch section sets it off.
- Cause: scaling each MOS instance's mismatch draw on and off (so that every other draw stays in place) showed that the
  sram6t cells' mismatch alone sets it off: with mismatch the 256 cells resolve from their metastable point while the
  array powers up at EN, and Newton fails at every step size while they do; the npn is only where ngspice reports.
- Fix (a design change, not a solver setting): the sequencer holds WR from cycle 0 to cycle 4 and raises EN at cycle 1
  (rtl/temvis_timer.sv), so the word line and the bit lines set every cell while the array's supply rises and no cell
  passes through its metastable point; the replica's checkerboard is written all the same. The benches that drive the
  sensor from sources (margin, decide, vreftol) follow the same sequence. With it, 8 of 8 calib samples at tt, 27 C
  ran to the end with code_ok = 1 (ln_r -0.075 to +0.196) on the schematic, with the calib bench's settings of F10/S3;
  the whole 30-sample row: README.

## F13. Sequencer on transistors: flip-flops flip with no clock edge (tb/seq_cells_tran.sp; a 20 ns step)

- Seen in: make seq-cells-tran (the mapped kit-cell netlist alone, tt, 27 C, 1.2 V, gate-tunnelling current off,
  1 us largest step, 2,709 s CPU): DONE at 1.23 ms with code 00 and ERR 1; the saved waveforms show STB rising at
  240 us with no clock edge on its flip-flop, so the simulation, not the logic, went wrong (logic-bench passes the
  same netlist with the kit's Verilog models).
- Cause: with a 1 us largest step one step could span a whole clock edge (pulse clock); with a 5 ns PWL clock and a
  point every 0.5 ns, flip-flops still flipped between edges; trapezoidal integration made EN rise a cycle early.
- State: with a 20 ns largest step the first 300 us ran right (830 s CPU); the whole run (about 2 CPU-hours) is not
  run yet. The power bench (F11) has the same pulse clock and 1 us step, and its VDDT header drain needed 1 Ohm of rail
  resistance in the sequencer's own runs; all three are to be carried over when the power bench is mended.

## F14. Sequencer gate-level bench all X, reset release without margin, supply domains lost (logic; fixed)

- All X: Icarus refused the kit cells' ifnone timing paths; stripping the specify blocks left the delayed_* nets
  undriven. Fix: each delayed_* net assigned from its pin.
- The timer's falling-edge flip-flops were released by rst_sync_n on their own active edge. Fix: rst_fall_n, a
  rising-edge flip-flop of the timer, releases them half a period later.
- Yosys write_spice numbers instances, so the two supply domains could not be told apart after flattening. Fix: the
  hierarchy is written and flattened in mk/rtl.mk with the domain kept in each name (aon_*, tmr_*).

## F15. Bench-driven control edges of 5 ns stop ngspice under mismatch (margin; fixed)

- Seen in: signoff sim on a 12-sample mismatch row of the margin bench at tt, 0, 27 and 85 C (first run, schematic
  mirror and load): 33 of 36
  samples stopped with 'Timestep too small ... trouble with xsens.xref.xqn' at 25.0015 us or 75.0015 us, 1.5 ns into
  the 5 ns edges of the bench's WR source (through 1 kOhm into the kit buffer that drives the word line); the nominal
  runs pass the same edges.
- Tried on sample 1 at 0 C, run to 80 us: HBT card without mismatch, abstol 1e-11, the default sparse solver in place
  of KLU, vntol 1e-5, rhigh without mismatch, reltol 1e-3, a 0.5 us largest step, trtol 7: all stop at 75 us. A VDDC
  clamp to VSS while gated stopped at 25 us. Only edges of 1 ns ran through.
- Cause: not found. The saved nodes at the stop show nothing moving but the WR buffer's input (0.84 V) and first stage;
  the array, VDDC and the reference are still.
- Fix: the benches' control sources (margin, decide, vreftol) have 1 ns edges into their 1 kOhm source impedance, as
  the sequencer's kit flip-flops give; with them 36 of 36 samples of the same row ran to the end. The power bench's
  clock edges meet the same trap (F11).

## F16. Mismatch: the typical die reads towards fast, with a wide spread (margin, tt; attempt 1 of 3 on R7's rows)

- Seen in: a 12-sample mismatch row of the margin bench at tt (extracted mirror and load, down-mirror 172:1): ln r
  (through the LO pair) had a mean of +0.31, +0.09 and +0.17 at 0, 27 and 85 C against +0.14, -0.10 and -0.01 for the
  nominal netlist, with a sigma of 0.18, 0.17 and 0.15. The LO sink's current varied by 15 % (sigma), the copy by 5 %.
- Cause: (a) the mean: each cell device's leakage is lognormal in its Vt (28 mV sigma at 0.15/0.13), so the array's
  sum sits near exp(sigma^2/2) times the nominal (design review R7); (b) the spread lies mostly in I_L: the kit's
  npn13G2 carries a 10 % sigma on its emitter area (one draw per instance, whatever Nx), about 0.10 in ln I_L alone;
  then the LO sink's single unit against the diode's two, the down-mirror's output unit (1/2) and the divider ratio.
- Fix, attempt 1: the down-mirror 172:1 -> 148:1 centres the mismatch mean over 0-85 C (a shift of -0.15 in ln r);
  the divider's units 1u/30u -> 2u/24u halve the ratio's mismatch share (and the sag, F4). The spread is not reduced
  enough for the mean-less-three-sigma rows of R7 (typical_die_mismatch_margin): they stand unmet in signoff/pending.
- What a next attempt needs: k npn13G2 instances in parallel (sigma / sqrt(k)) at the same total collector current,
  which lowers each one's V_BE and so moves the temperature slope (the V_B ratio must follow, F4's sag with it), or a
  k-times larger down-mirror at k times the collector current (calibration current); and two LO sink units.
- Side effect on the nominal rows: with the fast HBT the nominal typical die now sits near 1.25 between 27 and 65 C
  (typical_die_any_hbt_margin_mid); the nominal die is no die that exists, since every die carries the array's
  mismatch shift, so the mismatch mean is what the ratio centres.
- Analysis with the model and the block mismatch record (2026-12-21; `make model-yield`, doc/model_yield.md; margin
  bench figures of the R7 rows): the typical window keeps 1.25 either way for ln r from -0.462 to +0.478 (m_lo =
  ln r + 0.685, m_hi = ln r - 0.701). The R7 row needs, at once, the slow HBT at 0 C (mean ln r +0.573 through the LO
  pair) 3 sigma of m_hi (0.112 from the blocks) inside the upper edge, and the fast HBT at 85 C (mean -0.159) 3 sigma of
  m_lo (0.100) inside the lower edge: an allowed span of 0.94 - 3 (0.112 + 0.100) = 0.30 between the two means,
  against 0.73 now (0.52 of it the kit's HBT corners, 0.20 the mean's own temperature curve). Halving every sigma
  leaves 0.62, still short; the array's sigma alone (0.03) with the copies' (0.04) and the LO sink's (0.055-0.065)
  leaves no sigma small enough with the HBT corners' 0.52 of span unless the reference loses the HBT's own corner
  (a trim), which the specification rules out. No down-mirror ratio meets both R7 points: a ratio moves both means
  together. R6's mid row (the nominal fast-HBT die at 45 C, 1.207) would be met at about 156:1 (+0.052 in ln r), which
  moves the slow-HBT mismatch mean at 0 C from a margin of 1.13 to 1.08; 148:1 is kept, as the mismatch mean, not the
  nominal netlist, is what a real die carries (the model's tt die with its mismatch mean keeps 1.58 at its worst).
  These rows stay unmet and listed; attempts 2 and 3 (parallel npn instances with the divider re-tapped, and a second
  LO sink unit) are not made, since by this analysis neither can close the 0.43 of span.

- Attempt 2 (2026-12-21, with the bank's cell, F30; margin bench with the extracted mirror and load, tt, 6 fixed-seed
  samples at 0 and 85 C, and the 30-sample block runs of `make model-yield`):
  - Several npn13G2 in parallel at the same total collector current: four at the divider's 15/25 tap (one unit below
    16/25, V_BE 40 mV lower for 4 x the saturation current). The nominal typical curve of ln r went +0.725 / +0.227 /
    +0.055 / -0.054 / -0.097 at 0 / 27 / 45 / 65 / 85 C against +0.449 / +0.106 / +0.023 / +0.003 / +0.036 with one
    npn at 16/25 (down-mirror 148:1 in both): at a lower V_BE the collector current's temperature slope steepens,
    and the fall of ln r from 0 to 85 C doubled (0.41 -> 0.82), where the bank's cell already needs a flatter one. The
    npn's share of ln I_L's spread (about 0.07 of the blocks' 0.086) would fall by 1/sqrt(4); the tilt costs more than
    that gains, so one npn stays. The other way round, one npn at a higher tap (17/25), flattens the slope but
    raises the collector and base currents about 4.7 times: the calibration current (3.0 of 4.0 uA at tt, 27 C) and
    D3's sag (0.047 of 0.05 in ln at ss, 85 C) leave no room, and a lower Thevenin resistance to hold the sag would
    take the divider's current past the calibration limit.
  - Two LO sink units against four diode units and eight HI units (the tracking load drawn again, pattern
    X H D H L H D H H D H L H D H X): schematic, 6 samples, sigma of ln r through the LO pair 0.209 -> 0.143 at 0 C,
    0.156 -> 0.125 at 85 C; extracted, 6 samples, 0.166 -> 0.169 and 0.145 -> 0.143; the 30-sample block runs' LO
    sink term (ln k_slo) 0.065 -> 0.064, 0.055 -> 0.050 and 0.042 -> 0.033 at 0, 27 and 85 C. Each pair of figures
    comes from different mismatch draws (the added devices move every draw), and a 6-sample sigma is good to about
    30 %, a 30-sample one to about 13 %: the runs show a small gain at 27 and 85 C and none at 0 C, against the
    1/sqrt(2) of the units' own share. Kept (the rows it touches are met: trackload_sink_ratio 0.138 at ff against
    0.088 before, max 0.15; the load's wiring 105 fF against 56 fF).
  - The cascodes at 0.3/4 (four times the area, the same W/L) in place of 0.15/2: schematic, 6 samples, 0.143 ->
    0.144 at 0 C and 0.125 -> 0.126 at 85 C: no gain; kept at 0.15/2.
  - The down-mirror set on the yield over the npn's window and mismatch (the model's 1000 draws, `make model-yield`):
    105:1 gives 0.871 of dies at 1.25 or more at every 1 C step with the window (0.970 with mismatch alone); the level
    moved by -0.05 and +0.05 in ln gave 0.853 and 0.849 (0.954 and 0.954), so 105 is at the yield's top.
  - Before and after (before: the landed circuit, the first cut's cell and 148:1; after: the bank's cell, 105:1 and the
    two-unit LO sink), margin bench, extracted mirror and load unless named:

    | figure | before | after |
    |---|---|---|
    | sigma of ln r through the LO pair, tt, 6 samples, 0 / 85 C | 0.156 / 0.144 | 0.169 / 0.143 |
    | typical_die_mismatch_margin (mean less 3 sigma, worst) | 0.651 (slow HBT, 0 C) | 0.538 (slow HBT, 0 C) |
    | model yield over 0-85 C, mismatch alone: margin >= 1.25 at every step | 0.983 | 0.970 |
    | model yield over 0-85 C, mismatch and the npn's window: margin >= 1.25 / misread | 0.922 / 0.001 | 0.871 / 0.003 |
    | nominal margin at tt, 0 / 27 / 45 / 65 / 85 C | 1.985 / 1.560 / 1.523 / 1.577 / 1.711 | 1.824 / 1.560 / 1.438 / 1.409 / 1.457 |
    | typical_die_npn_window_margin (new row; nominal die, npn at each edge, 0 / 85 C) | - | min edge 1.301 / 1.968, max edge 1.564 / 1.051 |

  - Analysis: with the bank's cell the typical curve falls by 0.41 in ln from 0 to 85 C (it bowed by 0.26 with the
    first cut's cell), so the mean die spans 0.47 of ln r over temperature before any spread; the window for 1.25 either
    way is 0.94 wide. The kit's HBT cards (+0.30 / -0.23) and the window's edges (+0.35 / -0.35) then take the nominal
    die past 1.25 at one end or the other, and the mean less three sigma of R7 falls further. What flattens the slope
    (a higher V_BE) costs calibration current and sag that the specification's 4.0 uA and D3 do not leave; what cuts
    the npn's spread (parallel devices) steepens it. Attempt 3 is left: a V_B with a small negative temperature
    coefficient (a divider of two resistor kinds, whose corners then move the ratio) or a trim; neither is made here.
    Rows unmet and listed in signoff/pending: typical_die_mismatch_margin, typical_die_any_hbt_margin and its mid
    row, typical_die_npn_window_margin (attempt 2 of 3 each; the window's row is new with this attempt).

## F17. Top switch of the reference divider leaked at fast, hot, low supply (iref crossing; fixed)

- Seen in: the iref bench at the crossing ff, 85 C, 1.08 V (bcs passives): i_vref_gated_na = 2.09 against 1.0 (row
  iref_gated_current, D1). At 1.2 and 1.32 V it was 0.30 and 0.16 nA.
- Cause: gated, MPS's gate (ENB = VDD) sits only 80 mV above its source (VREF = 1.0 V) at 1.08 V: the 4/0.13 sg13_lv
  PMOS leaked 2 nA into the divider and out through the V_B clamp.
- Fix: MPS 8/0.3 (shorter channels of the lv PMOS leak more per square): 0.60 nA at that crossing, 1 kOhm on (iref
  bench, schematic; row iref_gated_current_low_supply).
- Tried and dropped: the V_B and NG clamps (MNCB, MNCG) at 0.15/2 in place of 0.3/0.5, against a sag of 0.0615 at ff,
  85 C with the slow HBT: the sag did not move (1.933 mV both ways), so their leakage is not its cause (long sg13_lv
  NMOS have the lower Vt, F1); they are back at 0.3/0.5.


## F18. Mirror layout: misnamed top cell, a bench that never used {vdd}, a fault caught by a missing value (layout; fixed)

- Top cell: `signoff run signoff/mirror.toml --only drc,lvs,pex` found no cell `mirror` in build/layout/mirror.gds;
  Magic's `save <path>` before `gds write` had renamed the top cell to the path. Fix: layout/mirror.tcl changes into
  build/layout, writes mirror.gds there and keeps no .mag.
- Bench: the first run was refused ('the deck of bench mirror never uses {vdd}'): the header's controls were tied by
  ideal sources. Fix: they come from {vdd} through temvis_drivers, as in the sensor.
- Fault: the first planted fault was 'caught' only because all 9 runs gave no value: the SNS_LO label sat at a fixed
  offset along its bus, which the faulted pattern shortened, so the port was open. Fix: each sense label sits over its
  bus's first via, and the copy current is floored at 0.1 fA so an open copy reads as a large finite error (0.69).
- Input currents: fixed inputs of 50 pA to 300 nA at every corner are not what the array gives (a tt run read 0.055 at
  50 pA). Fix: the input is a kit NMOS of 40/0.13 that leaks as the array does (7 pA to 310 nA over the corners).
- The schematic view reads 0.036 at ss, 0 C with 7 pA in, against 0.026 extracted (the model's pre_layout switch),
  above the row's 0.03; the row judges the extracted view. The diode then runs at VSG 115-140 mV, 4-5 kT/q.

## F19. Tracking-load layout: generator rules at w = 0.15u, substrate ring corners, bench currents, coupling (layout; fixed)

- Magic's DRC on the first build, 155 errors: the kit generator's poly contact at w = 0.15u left Metal1 0.16 um from
  the contact strips (M1.b), strips of 0.063 um2 (M1.d), a Via1 on the 0.16 um poly-contact Metal1 (V1.c), small dummy
  Metal2 (M2.d). Fix: gate_to_polycont 0.36, Metal1 grown away from the gate, a 0.3 um Metal1 patch under each gate
  Via1, dummy Metal2 grown, coordinates on the 5 nm grid.
- Substrate ring corners (Cnt.a): the contact rows overlapped by part of their width. Fix: each row runs 0.08 um past
  the corner.
- Bench, attempt 1: a fixed I_L at every corner; at ff, 85 C and 0.3 nA NG fell to 2 mV, where the load's devices near
  zero VGS carry more than their share. Fix: I_L follows the reference's I_L(T) at x0.5, x1 and x2.
- First drawn layout: SNS_LO ran 53 um beside NG and SNS_HI with 4.5 fF to each. Fix: VSS Metal3 shields between
  them (0.15 and 0.19 fF); wiring 46.4 -> 56.1 fF, area 599 -> 694 um2.

## F20. Mismatch samples of calib at 0 C: three of thirty stop (calib, tt, 0 C; open)

- Seen in: the 30 fixed-seed samples of the calib bench at tt, 0 C (the seeds of mismatch_reads_typical, with
  `--at temp=0`; outside CI), with the bench's settings (reltol 1e-3, 2 us largest step, xtrtol 7): 27 ran to the end
  with code_ok = 1 (ln_r +0.06 to +0.36, mean +0.26, sigma 0.12). Sample 11 stopped at the first strobe (1.7354 ms)
  and sample 21 at gating (1.805 ms), 'timestep too small' reported at the npn; sample 7's operating point failed.
- Rerun by hand with reltol 1e-4 and a 1 us largest step: samples 11 and 21 ran to the end with code_ok = 1 (ln_r
  +0.23 and +0.33); sample 7's operating point failed again.
- Cause: not found. The cheaper settings cost robustness under mismatch at 0 C, as the review found; sample 7 is the
  gated operating point itself (the array's supply VDDC floats behind the mirror's diode while gated).
- State: open, listed in signoff/pending (calib_mismatch_0c). The locked row runs its 30 samples at 27 C, where all 30
  ran through. A next step: a defined gated state for VDDC (a clamp's leakage is sensed while enabled, so it needs
  care), or the tighter settings for this record only.

## F21. Bench decks lost their first run's readings across a second transient (decide, vreftol; fixed)

- Seen in: the first signoff sim of the decide bench at ss, 0 C and of vreftol at tt (extracted core): 'Error: RHS
  "isl / 1.25 - icl" invalid', 'vector ... is not available', no decide_ok or vref_tol_mv printed, so the runs gave no
  value (signoff counted them as unmeasured, not as passed).
- Cause: each `tran` in a control block makes a plot of its own and makes it current; the `meas` results of the run
  before it are no longer in scope.
- Fix: each reading that a later run needs is kept as a control variable (`set name = $&vector`) and used as $name.
  decide then gave decide_ok = 1 at ss, 0 C (nodes 237 mV clear of VCMP) and vreftol 9.5 to 18.5 mV at tt.


## F22. The model's first fit missed the extracted core by 0.09 at ff, 0 C (model bench; fixed)

- Seen in: the first runs of the model bench (signoff sim, each corner, 0 and 85 C): lnratio_err 0.015 / 0.001 at tt,
  0.004 / 0.006 at ss, but 0.090 at ff, 0 C and 0.051 at ff, 85 C, against the limit of 0.1.
- Cause, found by taking the error apart into ln I_A and ln I_L: ln I_A agreed within 0.015 everywhere; ln I_L was
  0.095 low at ff, 0 C. The block deck read I_L as the current that reaches the load (a source in series with NG),
  the core as the current of the iref output device (MPO); between them the gated clamp MNCG (0.3/0.5, off) leaks
  about 50 pA at ff, 0 C, a tenth of I_L there. The remaining 0.024 at ff, 85 C was the bench's 100 Ohm VREF pin
  resistance: 10 uA (divider and npn) drop 1 mV there, 0.64 mV at the base.
- Fix: the block deck reads I_L at MPO, as the core and the calib bench do (ln r = ln I_A - ln I_L with I_L the
  reference's output current), and the model is evaluated at the core's on-chip VREF node (the drop belongs to the
  bench's source). Then: at most 0.021 (ff, 85 C).
- Also from the first runs: a fit of ln I_A(T) alone (a + b/T + c ln T) misses by 0.28 at ss, 0 C, where gate
  tunnelling is 0.7 of the array's leakage; the bench fits channel and gate leakage apart (the gate part from a copy of
  the kit's lv MOS cards with swigate = 0), which brings ln I_A within 0.01 at every corner and end.
- Since design review R16 every deck reads I_L where it reaches the load, after the gated clamp, from a 0 V ammeter
  (the sensor's vam_il in the core, the block deck's own vil), as calib reads it since its ammeters came in: the model
  bench and its fit then agree again, at the load, with no device probed by name. Before the parameter sets were
  fitted again this moved the core's ln r at ff, 0 C by +0.102 (the clamp's tenth of I_L) and lnratio_err there to
  0.010 (model bench, ff, 0 C, first cut's cell).

## F23. The routed sequencer draws more in standby, and stopped the power bench at a clock edge (power; fixed)

- Seen in: the power bench's sequencer decks run once with the netlist that the stock flow routed (flow/run.sh,
  6_final.v of both modules, 163 kit cells against the Yosys netlist's 122), tt, 27 C: the gated part read 13.05 nA
  against 5.61 nA with the Yosys-mapped netlist; the calibration part stopped at 65.003 us, at the clock's rising edge,
  'timestep too small' on the header's node, with the bench's 20 ns largest step (also with cshunt = 1 fF).
- Cause of the standby current: the flow's clock tree of temvis_aon (five buffers) sits on CLK ahead of the clock gate,
  so it keeps switching at 100 kHz after DONE, where the Yosys netlist takes CLK straight into the gate; the Liberty
  leakage of the added cells accounts for only about 2 nA. The calibration run's stop: not found beyond the larger
  switching current of the routed timer's clock tree through the header at the edge.
- Tried on the routed netlist's calibration part: a 15 ns largest step stopped at 25 us, 20 ns with reltol 1e-3 at
  10 us (both at clock edges, on the header's node).
- Fix: the power bench runs the routed netlist (the figures come from it, and `make all` routes it), with a 10 ns
  largest step in the calibration part, which runs through (123.3 nA over the counting window against 108.1 nA with
  the Yosys netlist; 673 CPU-s). Standby stays inside its limit (about 15.4 nA of 20). A clock gate at the root of the
  always-on clock tree would remove most of the difference; the RTL does not have one yet.

## F24. The model's mismatch mean and its diode term disagreed with what the bench fitted (model; fixed)

- Seen in: (a) the block mismatch record (`make model-yield`, 30 samples at tt): the array's mean shift of ln I_A is
  +0.242 at 27 C and +0.243 at 0 C, where the model's first form, exp(sm (T0/T)^2) on the whole of I_A, gave +0.293 at
  0 C (0.05 too far towards fast); (b) reading the first model against its bench: the fit took the mirror diode's
  V_SG with its unsaturated factor ln(1 - exp(-V_SG/V_T)), the first .va left it out (ln r moved by under 0.01, so
  model_agreement did not show it; the copies' gain at small V_SG was missing from m_lo and m_hi).
- Cause: (a) gate tunnelling carries no Vt-mismatch shift and its share of I_A grows as the channel leakage falls
  (0.25 of I_A at 0 C against 0.07 at 27 C at tt); (b) the .va was written before the fit's diode form was settled.
- Fix: the .va shifts the channel part alone, I_ch exp(sm (T0/T)^2) + I_g (within 0.002 of the blocks at 0, 27 and
  85 C), and carries the diode's factor in V_SG and in both decisions; the logic bench's sensor model follows it
  term by term, and tests/test_model.py checks the compiled .va against these equations solved in Python.

## F25. Header switches leaked at fast, hot, low supply, as the divider's top switch had (header; fixed)

- Seen in: design review R14, then the iref bench with the header on its VREF pin at ff, 85 C, 1.08 V (bcs passives):
  the header drew 1.50 nA from VREF while gated (MPH 2/0.13 and MPHV 0.5/0.13), the whole pin 2.10 nA against the
  row's 1 nA (iref_gated_current_low_supply); the reference's own share is 0.60 nA (F17).
- Cause: F17's again. Gated, ENB = VDD sits only 80 mV above VREF at 1.08 V, and the short lv PMOS leaks most per
  square (ff, 85 C: 0.072 nA per square at L = 0.13u, 0.022 at 0.5u).
- Fix: MPH 4/0.5 and MPHV 1/0.5. Gated at ff, 85 C, 1.08 V the header draws 0.207 nA, the pin 0.81 nA (ff at 1.32 V:
  0.039 and 0.22 nA; tt 0.0016 and 0.012 nA at 1.08 V). On, MPH drops 2.2 mV at the array's largest current (calib,
  ff, 85 C, 1.32 V, extracted core: VREF - VS 0.97 mV before, 2.15 mV after; VDDC at the hold 0.7081 V before,
  0.7070 V after), and MPHV 2.4 mV at the hold string's 0.29 uA, close to the divider's top switch's 2.5 mV. The
  iref bench now carries the header on the same VREF pin, so that i_vref_gated_na counts both.

## F26. Benches fed by typed-in values: the tracking load's I_L and the base-current sag (trackload_tb, iref; fixed)

- Seen in: design review R15. trackload_tb drove NG from a fit of the typical I_L(T), 2.2 nA at 27 C (the reference
  gives 2.47 nA at tt), 0.42 nA at 0 C (0.35 at ss) and 32.7 nA at 85 C (46.9 at ff); the iref bench took the sag
  against the design ratio 16/25, which the rhigh units do not keep exactly (the unloaded divider's V_B / RTOP is
  0.63973 at ff, 85 C, 0.63999 at tt and ss).
- Fix: trackload_tb drives its x1 load from the iref cell itself (its schematic netlist, included by the deck as the
  bench's source) and the x0.5 and x2 loads from bench sources that read that current; the sink error reads 0.030 (tt), 0.012 (ss) and
  0.088 (ff) against 0.034, 0.010 and 0.144 with the fit (the ff figure fell because the fit's x0.5 was 0.35 of the
  ff reference's current). The iref bench measures the sag against a second iref instance whose npn is scaled to
  1e-6 by alter: sag_ln 0.0473 at ss, 85 C (0.0476 against 16/25) and 0.0145 at ff, 85 C (0.0230).
- A slip on the way: iref was first listed as a cell of signoff/trackload.toml; the single-bench runs (`signoff sim`)
  read the row as met, but `signoff run` of that analog configuration failed the row ("iref has no layout yet; met on
  the schematic"), first seen in the two-core CI. The reference is the bench's source, not part of the block under
  test, so the deck includes its netlist and the configuration lists the load alone: SIGNOFF PASS.

## F27. The hold at VH does not hold at ff, 85 C (header; kept, with its reason and its current counted)

- Seen in: design review R15, then calib at ff, 85 C, 1.32 V and tt, 85 C, 1.2 V (extracted core, the calib deck with
  VH and HTOP saved): at ff the held nodes sit at 0.863 / 0.860 V and VH at 0.852 V, 335 mV above VCMP (0.517 V),
  from the write to the release; at tt, 85 C VH sits 26 mV below VCMP (nodes 0.492 / 0.491 V).
- Cause: both held nodes pour their net current (copy less sink) into the one hold string (R_th about 0.87 MOhm).
  At ff, 85 C the copies give about 0.50 uA more than the sinks take; the string's foot then carries 0.62 uA
  (0.11 uA from its top). At tt, 85 C the HI sink outweighs and VH sags.
- Why it is kept: the offset is set by the same net currents that decide. A node held on its wrong side is the near
  one, and VH is pushed there by the far one; with both scaled to I_L, the near node crosses back within about
  2 x C x R_th (under 1 us) of release, against 500 us to the strobe, and where VH saturates (ff) both nodes are on
  their right side. Holding 0.5 uA within 30 mV would need a string of about 5 uA, more than the calibration's whole
  budget. The decide bench shows it on free nodes, with the copy at 1.25 and 1/1.25 of each threshold: tt, 85 C
  decide_ok = 1, nodes at least 420 mV from VCMP at the strobe, VH 9 and 14 mV off VCMP at release (new row
  decide_free_node_hot); ss, 0 C decide_ok = 1, 237 mV, as before the header's change. calib at ff and tt, 85 C reads
  the nodes on their right side at the strobe (0.994 / 0.982 V; 0.970 / 0.025 V).
- Current: the extra 0.5 uA flows only while held, at ff, 85 C (11.70 uA from VREF over the hold in calib there);
  at tt, 27 C, where calibration_current is judged, the held net currents are nA and the power bench counts them.

## F28. The model's staleness check saw ln r only, and its divider term lumped the V_B clamp into the sag (model; fixed)

- Seen in: design review R10 and R11. (a) params_drift compared the committed parameter sets with the bench's own fit
  in ln r alone, which holds none of the copies' or sinks' ratios: the tracking load's LO unit drawn at w = 2.2 um
  (tests/faults/trackload_lo_unit_wide.patch) moves the LO threshold by 0.108 in ln, and ln r by 4e-6 (tt, 85 C). (b)
  The divider term was fitted as V_B = kdiv VREF - rth I_B over 27/45/65 C at one VREF; rth came out at 138 to 184
  kOhm, 1.2 to 2.6 times the divider's Thevenin resistance, and ordered against the resistor corners (largest at ff).
  The model had no supply term, and its VREF slope was never compared with the circuit's.
- Cause: (b) every load on VB that grows with temperature went into rth: the gated clamp MNCB leaks 0.41 / 0.91 /
  2.0 nA at ff, 27 / 45 / 65 C against a base current of 0.39 / 1.07 / 2.92 nA (4.7 pA to 38 pA at ss), so the
  fitted resistance grew where the clamp leaks most.
- Fix: (a) params_drift is the worst of ln r, m_lo and m_hi (each threshold's copy-to-sink term) over 0-100 C; the
  planted layout slip now reads 0.108 against the row's 0.01. (b) Each divider term from its own block point: the
  unloaded V_B0 from a copy of iref whose npn base and clamp are fed from voltage-controlled copies of V_B, at VREF and
  VREF -/+ 10 mV (kdiv 0.6406 / 0.6404 / 0.6403 at ss / tt / ff, offset -1.5 mV); the base and clamp currents from 0 V
  ammeters in a copy of iref; the clamp's leakage fitted over temperature; rth(T) from V_B0 - V_B against both
  currents: 123 / 99 / 74 kOhm at 27 C (ss / tt / ff, now in the resistor corners' order), -0.20 to -0.25 %/K. The
  supply terms from the array and the reference at VDD = 1.08 and 1.32 V are at most 1.3e-4 per volt (neither sees
  VDD while enabled).
- Then (model bench, signoff sim, extracted mirror and load): lnratio_err 0.0042 / 0.0056 (ss, 0 / 85 C), 0.0020 /
  0.0021 (tt), 0.0015 / 0.0137 (ff), against 0.0009 / 0.0030, 0.0074 / 0.0049 and 0.0048 / 0.0208 before; at the
  other end of the supply range within 2e-5 of the same; d(ln r)/d(VREF) model against core at tt: -24.89 / -25.22
  per volt at 0 C, -21.86 / -21.93 at 45 C, -19.05 / -18.83 at 85 C (within 1.3 %).

## F29. With the root clock gate, the power bench's routed sequencer stopped at the edge that releases the timer (power; fixed)

- Seen in: the power bench at tt, 27 C (`signoff sim signoff/temvis.toml power --corner tt`) after the sequencer's clock
  gate became the kit's latch-based sg13g2_lgcp_1 at the root (R9), with the netlist routed by flow/run.sh: both
  sequencer parts (benches/power_seq_cal.sp at a 10 ns largest step, benches/power_seq_gated.sp at 20 ns) and the
  whole circuit in the gated check (benches/power_whole_gated.sp, 20 ns) stopped at 30.00028 us, 0.28 ns into the
  falling clock edge at which the synchroniser releases the timer's reset, 'timestep too small' on the header's node.
  Part (a), the macro with the RTL, ran through (92 CPU-s).
- Tried: the calibration part at a 5 ns largest step (stopped at the same instant); a print step of 0.1 ns in place of
  0.5 us at 10 ns (the same); the gated part at a 10 ns largest step, with maxord 2, with the sparse solver in place
  of KLU (the same). The same deck with a 0.1 ns print step, a 5 ns largest step and its output starting at 29.995 us
  passed the instant: the stop depends on the step history.
- Cause, as far as the runs show (the mechanism was not traced further): the decks carried the timer rail's 50 fF at
  the header's drain and 1 Ohm of rail between it and the cells (an aid from F11 and F13), a node of 50 fs time
  constant; and at the default absolute tolerances the Newton iteration at that edge failed at every step size.
- Fix, in two parts. (1) The 50 fF sits on the cells' rail with no series resistor, as in temvis_core (which never
  had the 1 Ohm): the calibration part and the whole circuit then run through. Calibration part, tt, 27 C: the 50 fF
  behind the 1 Ohm and no resistor gave i_count 119.501 and 119.498 nA, q_start 9.8685 and 9.8690 pC. (2) The gated
  part still stopped at the same instant with its 147 us run (a scratch copy run to 40 us only passed it: the step
  history again); tighter absolute tolerances, abstol 1e-14 A and vntol 1e-7 V against the defaults 1e-12 and 1e-6,
  take it through (also reltol 1e-5, or gmin 1e-15, did in runs to 40 us). Checked on the calibration part, which
  runs either way: the tighter tolerances give i_count 119.4976 against 119.4978 nA and q_start 9.8692 against 9.8690
  pC. Only the gated part carries them (it took 568 CPU-s with them; the calibration part 576 s without, 786 s with).
- Check of part (b)'s gated state against the whole circuit with the routed netlist (benches/power_whole_gated.sp,
  `make power-whole-gated`, outside CI; tt, 27 C; VREF held at 0 V past the cycle-2 check, so DONE at 65 us, then
  VREF up): the sequencer's share read 9.28 nA in the whole circuit (default tolerances, 570 CPU-s; 9.25 nA with reltol
  1e-5) against 9.00 nA in part (b): within 3 %.

## F30. The replica was not the bank's cell (replica array; fixed, the reference centred again)

- Seen in: a comparison of the replica's sram6t (all six devices 0.15/0.13) with the bitcell that the SRAM macros of the
  kit's sg13g2_sram library share (pull-downs and pass gates 0.3/0.13, pull-ups 0.15/0.13), in design review R21. One
  cell each with the kit's cards (the review's runs, not repeated here; Q = 1, both bit lines at the cell supply of
  0.8 V, word line low; supply plus bit-line current): the bank's cell leaked 1.62 / 1.45 / 1.23 times the replica's
  at tt, 0 / 27 / 85 C, 1.77 / 1.73 / 1.45 at ss and 1.13 / 1.05 / 0.97 at ff. The monitor read the banks through a
  factor that moved with corner and temperature (+0.57 to -0.04 in ln, against the typical window of +/-0.47).
- Cause: the first cut sized every cell device at the minimum for the widest Vt spread with corner, not as the cell it
  stands for.
- Fix: sram6t sized as the bank's cell (xschem/sram6t.sch). With only the cell changed (margin bench, extracted mirror
  and load, down-mirror 148:1), ln r at tt read +0.449 / +0.106 / +0.023 / +0.003 / +0.036 at 0 / 27 / 45 / 65 / 85 C
  (margin 1.276 at 0 C), ss -1.60 / -2.25 at 0 / 85 C (margin 2.47 / 4.72), ff +2.58 / +1.88 (6.57 / 3.26). The
  block mismatch runs (30 samples, `make model-yield`) put the array's mean at 1.13 times its nominal at 0 and 27 C,
  1.10 at 85 C (the first cut's cell: 1.28 and 1.20). The down-mirror 148:1 -> 105:1 centres that mean die on the
  yield over the npn's window and mismatch (F16, attempt 2): tt 1.824 / 1.560 / 1.438 / 1.409 / 1.457 at 0 / 27 /
  45 / 65 / 85 C, ss 3.50 at 0 C, ff 2.22 at 85 C. The write at power-up holds with the pass gates twice the pull-ups'
  width (replica_holds_pattern: calib, tt, 27 C, pattern_ok = 1). The model's array terms are fitted again from the
  new cell (make model-params) and its records renewed.
- Left: the bank's cell leaks with a flatter temperature slope than the npn's current at V_B = 16/25 of VREF (F16,
  attempt 2): the nominal typical die falls by 0.41 in ln r from 0 to 85 C.

## F31. The power bench's gated window sat on a timer rail still falling 5 mV/us (power; fixed)

- Seen in: the power bench at tt, 27 C with the routed sequencer (design review R19): the gated part read four clock
  cycles from 40 us after DONE, where VDDT fell from 0.502 V to 0.392 V and 0.288 V (start, middle, end of the
  window); the two halves' currents agreed within 0.16 %, so the sum passed. A copy of the gated deck run to 600 us
  after DONE (outside CI, 1,567 CPU-s) read 9.004, 9.026, 9.035, 9.040, 9.040 nA over 40 us windows from 40, 80, 120,
  160 and 200 us, then 9.034 to 9.038 nA, with VDDT settled at 6.75 mV.
- Cause: the routed timer holds about 1 pF on its rail and, with its header off, drains it through its own leakage,
  nearly linearly; a steady slope shifts both halves of a window alike, which the halves' check cannot see.
- Fix: the window starts 200 us after DONE (transient 307 us in place of 147 us); the deck prints the rail at the
  window's start, middle and end, and tools/power_sum.py fails the sum when 1.2 pF times the steeper half's slope
  exceeds the settling tolerance (2 % or 0.05 nA), or when a rail figure is missing. At tt: 9.040 nA for the
  sequencer with the rail moving 0.037 nA's worth (bound 0.18 nA), against 6.56 nA's worth in the old window.
  benches/power_whole_gated.sp (outside CI) keeps its old window from 40 us after DONE; its comparison with part (b)
  (9.28 against 9.00 nA, F29) was made with both on that window, and is not run again.


## F32. With the bank's cell, calib at its 5 us largest step stopped at 2 of CI's 63 points (calib; fixed)

- Seen in: the calib bench at every point of CI's rows with the bank's cell (F30), before CI (scratch runs of
  `signoff sim signoff/temvis.toml calib` and `signoff/temvis_schematic.toml calib`, reltol 1e-3, xtrtol 7, 5 us):
  at tt, 85 C, 1.32 V, extracted and schematic, ngspice stopped at 47.5 us with "time reversal (5e-05 -> 4.748e-05)
  in Icarus Shim VPI"; mismatch sample 11 at tt, 27 C stopped at 1.76001 ms, the second strobe, with "timestep too
  small" at the npn13G2. The other 61 ran through; with the first cut's cell all 63 had.
- Cause: a run of the first point to 60 us with its vectors saved shows the step from about 45 us into the clock edge
  at 50 us, where EN rises, taken at the 5 us largest step while VDDC still decays from the write (0.20 V at 42 us,
  0.12 V at 47 us, the array unpowered; the bank's wider pass gates couple more of the word line into it). The solver
  rejected that step after the event at 50 us had advanced the co-simulated RTL, which cannot step back. The stops at
  strobes are a step history at the npn's Newton iteration (V_B moves by about 0.3 mV at the strobe; a run with 1 pF
  on V_B and VCMP still stopped there, so the kick is not the cause).
- Tried, each at all 63 points or until a stop: xtrtol 5 at 5 us ran those two through but stopped tt, 100 C, 1.32 V
  at 50 us the same way; xtrtol 5 with reltol 5e-4 stopped tt, 85 C, 1.08 V at 50 us; a 2 us largest step (the
  setting before S4) ran every 50 us edge through but stopped 3 of the 30 samples at strobes; 2 us with xtrtol 5
  stopped sample 3 at 1.81 ms.
- Fix: xtrtol 5 at the 5 us step, and an isolated PWL source (vbp_aid, no part of the circuit) whose corners put time
  points at 46 to 49.97 us, so that the step into the edge at 50 us is short. All 63 points ran through (61
  distinct; scratch runs outside CI); against xtrtol 7 wherever that ran: code_ok and pattern_ok the same, ln_r within
  4e-5 (the 30 samples within 1e-6), t_done_ms within 1 us. Its cost is CI's (README, Simulation budget): the scratch
  runs shared a loaded machine with other runs and their analysis times do not compare.

## F33. A planted fault's patch no longer applied after the reference's schematic changed (faults; fixed)

- Seen in: the two-core CI of a49d02f: temvis's fault check failed on `tests/faults/divider_switch_at_foot.patch`
  ("1 out of 2 hunks FAILED"), so temvis ended SIGNOFF FAIL although every spec row it ran was met or listed.
- Cause: the patch's second hunk carried, as context, the text line beside the npn in xschem/iref.sch, which this
  change rewrote (one npn, not several, F16). The other iref patch had been made again after that edit; this one was
  checked with `git apply --check` before it, and not after.
- Fix: the patch made again from the schematic as committed (the same slip: the divider's switch at its foot); every
  patch in tests/faults/ then applies with `patch --dry-run -p1`. signoff's fault check was not run again on it (on
  its own it first reruns the whole clean specification); the iref bench on a copy with the patch applied misses
  iref_gated_current with 9,240 nA at ff (`signoff sim signoff/temvis.toml iref`), as the row must.

## F34. Larger steps in calib stopped a mismatch sample; the held-sensor decks took 20 us (CI budget)

- Seen in: scratch runs for CI's budget (`signoff sim signoff/temvis.toml calib --corner tt`, outside CI, 4 to 8 runs
  at once). calib at a 20 us largest step with noopiter (no plain Newton attempt at the operating point): mismatch
  sample 3 at tt stopped at 1.81 ms, the clock edge after DONE where the reference is switched off ("timestep too
  small", trouble at the npn13G2); four mismatch samples at ss (not CI points) stopped at 90 us, 1.76 ms and 1.81 ms
  the same way. At 10 us with noopiter, sample 3 stopped again at 1.81 ms. Nominal tt ran either way, with the same
  code, pattern, DONE time and ln r to 1e-6 (4,474 iterations at 20 us against 5,017 at 5 us).
- Cause, as far as the runs show: the step history into a bridge's edge while the npn turns on or off (F32's kind);
  a calib run's time is mostly in the ~650 points that follow the bridges' 16 edges, so a larger cap saves about a
  tenth and moves the history at every edge.
- Kept: calib at 5 us without noopiter, as validated at all 63 points (F32). Its deck's note said the digital clock's
  edges are analog time points; the raw file shows they are not (points 3.1 and 8.1 us past them); corrected.
- Changed instead: the decks of the held sensor (benches/margin.sp, decide.sp, vreftol.sp and the model bench's core
  deck), which have no XSPICE device: a 20 us largest step (from 10 us in margin, 5 us in the others) and noopiter
  (their plain Newton attempt failed at every point, singular at a PSP noise node, before ngspice stepped gmin: 153
  operating-point iterations became 52, the same solution). Run both ways at every point of CI's rows that use them
  (scratch runs: margin 21 + 55, decide 2 + 1, vreftol 5, model at its 7 points): every row's status the same, the
  listed misses the same (1.150, 1.116, 0.538, 1.051); ln r within 7.5e-6 on the typical die (every HBT corner,
  sample and npn edge), but at ss, 0 C, where VDDC still settles at the strobe: -1.94561 -> -1.94581 (margin_min
  3.49895 -> 3.49966); vref_tol at ss 45.97 -> 46.00 mV, at tt within 2e-4 mV; model figures within 4e-6 at tt.
  One run alone on a quiet machine: margin at tt, 0 C 18.9 -> 13.6 s, the model's core deck 22.2 -> 13.8 s.
  benches/settle.sp keeps 10 us (its note: the power-up is where its figure's error is made).

## F35. Reference layout: a Metal2 notch, rhigh without its implant layers, the npn generator (layout; fixed)

- Magic's DRC on the first build of layout/iref.tcl: 4 boxes of M2.b at the top switch's gate, where a 0.3 um Metal2
  stub between the 0.4 um patches of its Via1 and Via2 left notches of 0.175 um. Fix: that stub 0.4 um wide.
- Magic writes the rhigh units with pSD (14/0) but without nSD (7/0) and EXTBlock (111/0), which the kit's decks need
  to see an rhigh (Rhi.b: pSD and nSD identical). Fix: mk/layout_iref.mk adds both to each rhigh cell with KLayout,
  equal to its pSD (the poly grown by 0.18 um).
- Magic's npn13G2 generator (nx 1), tried in a scratch copy in place of the kit's cell: the kit's deck broke 7 rules
  on it (NBL.a, NBL.e, NBL.f, nSDB.c, nSDB.e, CntB.g, CntB.h1). Kept: the library cell npn13G2 of sg13g2_pr.gds, read
  with `gds readonly true`; that cell's p+ ring has no contacts, so the layout contacts it and ties it to the VSS
  ring. `signoff run signoff/iref.toml`: no DRC violation, LVS match, iref_tap_ratio 0.0018 / 0.0014 / 0.0037 at
  tt / ss / ff (max 0.02), the planted wrong-unit tap caught at 0.081 to 0.084.

## F36. The drawn comparator kicked its held input by 22 to 29 mV (strongarm layout; fixed)

- Seen in: `signoff run signoff/strongarm.toml`, first layout: strongarm_block_kickback 25.4 (tt), 22.3 (ss), 29.0 (ff)
  mV against 20 mV, from the extracted cell; 0.5 mV on the schematic. The step was +25 mV at CLK's rise and -25 mV at
  its fall: coupling, not charge left behind.
- Cause: TB's track lay low in the channel, so MSPP's gate stub (TB) ran 9 um down beside INP's stub, 0.25 um apart:
  1.9 fF from TB to INP against 0.6 fF from PT. At the strobe TB rises and PT falls; the two sampling gates' own
  charges cancel on the schematic, the wiring's did not, and the difference landed on the 75 fF sense node.
- Fix: TB on the top track, next to the PMOS row that it serves (its stubs about 1 um long), PT on the bottom one,
  next to the NMOS row; the sampling gates' clock columns one column further from INP/INN. Extracted kickback 3.7 (tt),
  2.9 (ss), 4.8 (ff) mV with the final layout.

## F37. The drawn comparator's offset came from sub-femtofarad asymmetries of an A B B A core (strongarm layout; fixed)

- Seen in: the block's row (decisions 5 mV either side of VCMP, no mismatch) and a scan of the input step in 1-2 mV
  steps on the extracted cell (scratch deck, not kept). With the tail MT as one 0.3/2 device on the axis, its TS
  contact on one side: decisions wrong at tt and ff, offset about -7 mV (the schematic's +1 mV, from the bench's
  unequal source impedances). MT and MRT split about the axis: +3 (tt), +2 (ss), +5 (ff) mV, so +5 mV at ff just
  decided. Moving the latch units that flank the tail swung it past -4 mV.
- Cause: with A B B A (common-centroid) units, each net's two units are mirror images of each other, but GP's units do
  not see what GN's see (nor XP's what XN's do). The residue, a few tenths of a fF, is large for this comparator: 55 fF
  on each hold node and a weak tail. Setting each extracted coupling of XP and XN to the mean of it and its twin
  moved the ff threshold from +5 to +2 mV, and that of XP/XN to TS alone (2.89 against 2.67 fF) to 0 mV. TS jumps
  when the tail turns on.
- Fix: the core drawn as its own mirror image with the halves' nets exchanged (M3 opposite M4, M1 opposite M2, M5
  opposite M6, each reset and sampling gate opposite its twin), units interleaved M1 M2 | M1 M2 (centroids one pitch,
  1.5 um, apart: 1.5 uV for a Vt gradient of 1 mV/mm, against sigma(dVt) = 2.2 mV); the pairs' tracks nested in
  mirror order between a VSS and a VDD shield, each pair's stubs reaching both of its tracks. Extracted: GP/GN
  18.62/18.63 fF, XP/XN 29.31/29.32 fF; threshold +1 (tt), +1 (ss), +2 (ff) mV against the schematic's +1 at each.

## F38. The power bench lost the sequencer's image in a checkout whose path has capitals (power; fixed at attempt 1)

- Seen in: the two-core CI of de16748 on a fresh clone under `mktemp -d` (/tmp/tmp.eERalnrpex/t): the power bench
  exited with "temvis_seq.vvp: Unable to open input file" and "measure t_en when(WHEN): out of interval", and the rows
  calibration_current and standby_current had no value (SIGNOFF FAIL). Every deck run by signoff itself passed.
- Cause: mk/power.mk wrote the checkout's absolute path into d_cosim's sim_args of part (a); ngspice lowercases the
  deck's lines, the quoted argument too, and looked for /tmp/tmp.eeralnrpex/t/build/rtl/cosim/temvis_seq.vvp. The
  decks that signoff runs get a copy of the image in their run folder under a lower-case name, so only this command
  bench was exposed; a checkout path in lower case hid it.
- Fix: the recipe copies the image into the run folder and names it ./temvis_seq.vvp in the deck. `signoff sim
  signoff/temvis.toml power --corner tt` in the same checkout then printed i_cal_avg_ua 3.0267 and i_standby_na 11.376,
  the figures of the CI of 0f37fe0.
