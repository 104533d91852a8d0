TEMVIS design review
====================

The plan (architecture, blocks, budgets) was reviewed before any design work by reviewers who had no part in it, each
hunting one kind of failure by reading and hand calculation: ordinary operation; limits, errors and mode changes;
budgets. A second review of the plan added cases R1-R3; a review of the first circuit as built added R4-R7 and the
simulation findings S1-S3; a review of the built macro (after the model, the logic bench, the flow and the
datasheet) added R8-R15 and S4; a review of those repairs added R16-R21. Each row keeps the failing case, its severity, the fix as
built in this design (or the reason for none), and the test or run that covers it. A run named "pending" is not
built yet; its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - id
     - severity
     - failing case
     - fix as built
     - test or run
   * - D1
     - fatal
     - Gated (EN = 0, also before cycle 0): a divider switched only at its foot lets VREF drive the npn's base through
       R1; the collector saturates and the down-mirror conducts uA, so standby fails by 10x-1000x.
     - ``iref``: PMOS top switch MPS (4/0.13) above the divider; VB and NG clamped to VSS by MNCB, MNCG (gate ENB);
       the down-mirror gate pulled to VREF by MPCG (gate EN); no switch in the emitter. ``header``: MNVS also pulls
       VS to VSS while gated.
     - Own rows ``iref_gated_current`` (iref bench, every corner) and ``iref_gated_current_low_supply`` (every corner
       at 1.08 V: at ff, 85 C the first cut's 4/0.13 switch leaked 2.1 nA there, doc/failures.md F17; now 8/0.3);
       the planted fault ``tests/faults/divider_switch_at_foot.patch`` moves the switch to the foot and must fail
       ``iref_gated_current``; ``standby_current`` (power bench).
   * - D2
     - serious
     - At 85 C a fixed Vt shift gives a smaller leakage ratio (x5 at 27 C is x3.85 at 85 C); with the HBT corner
       (+0.30 at ss/wcs, -0.23 at ff/bcs) the plan's margin was 1.07 (ss) and 1.15 (ff).
     - Cell devices at minimum size 0.15/0.13 (widest Vt spread); V_B = 16/25 VREF (0.64 V) chosen to match the
       npn's temperature slope to the mean of the ss and ff leakage slopes; thresholds unchanged. Measured array
       ratios (schematic): ff/tt and tt/ss far above the 4.9 and 5.3 the plan needs (README).
     - ``decision_margin`` (margin bench at every corner, 0 and 85 C, 1.08 and 1.32 V) with the extracted mirror and
       tracking load; ``decision_margin_mid`` at 27, 45 and 65 C.
   * - D3
     - serious
     - ss (wcs IS x0.74, IBEI x1.33, rhigh 1700 Ohm/sq), 85 C: the npn's base current through the divider's
       Thevenin resistance sags V_B and ln I_L towards typical; a two-temperature model fit extrapolates it badly.
     - The collector current at the V_BE that tracks is 0.37 uA at tt, 27 C, above the plan's 0.1 uA, so R_th had to
       fall instead: 25 equal rhigh units of 2u/24u give R_th of about 0.1 MOhm at 2.3 uA of divider current; the
       first cut's 0.26 MOhm sagged 0.12 (doc/failures.md F4).
     - Own row ``iref_base_sag`` (iref bench at ss, 85 C); ``decision_margin`` at ss, 85 C includes the sag;
       ``model_agreement`` at 85 C (the model bench fits the sag term I_C / beta(T) R_th at 27, 45 and 65 C and meets
       the extracted core within 0.021 at every corner and end; doc/failures.md F22).
   * - D4
     - serious
     - Gated at tt, 27 C with the clock running, 21-23 flip-flops and 40-60 gates leak 13-18 nA against a 6 nA
       budget; standby 17-24 nA against 20 nA.
     - The sequencer in two modules: ``temvis_aon`` (always on) and ``temvis_timer`` behind a sg13_lv PMOS header
       (``temvis_core``: MPT, VDD to VDDT, off while SLEEP); the timer's outputs are held at their safe values by
       always-on gates while it sleeps.
     - ``standby_current`` with the clock running (power bench, the sum of two transistor-level runs); the logic
       bench and the sequence bench check that the outputs hold while the timer sleeps (``logic_bench``).
   * - D5
     - serious
     - ss, 0 C: I_A of 0.05-0.2 nA charges VDDC slowly, so the copies still carry excess current at the first strobe;
       sense nodes pumped up at enable would fall back on tens of pA.
     - Write at cycles 0-4 (across the array's power-up, S1); sense nodes held by ``header`` (MNR_LO, MNR_HI) until
       RLS at cycle 120, first at VSS, since R4 at VH (= VCMP); strobes at 170, 172, 174.
     - Own rows ``copies_settled_at_strobe`` and ``copies_settled_at_strobe_free`` (settle bench, ss, 0 C, extracted
       core; ``_schematic`` rows in the schematic view; R17); calib at ss, 0 C (``function_corners``,
       ``time_to_code``) and at tt and ff, 0 C (``code_matches_corner``).
   * - D6
     - moderate
     - CI: about 49 calib runs at 4-10 CPU-min each.
     - calib ends 20 us after DONE; explicit maximum step; KLU solver (a 256-cell array on shared nets filled the
       default sparse matrix tenfold: doc/failures.md F3).
     - CPU per bench and the wall time of ``.ci/run`` in README.
   * - D7
     - moderate
     - VREF missing (0 V) with VDD up: both comparators see 0 V against 0 V, and about a quarter of dies would read
       fast with ERR = 0.
     - ``temvis_core``: VREF read by a kit NAND2 with EN (xnvr) and an inverter into VREF_OK; the sequencer samples
       it at cycle 2 and finishes with ERR = 1, CODE = 01.
     - Own row ``vref_missing_err`` (calib with VREF = 0 V, tt): ERR = 1 and CODE = 01; logic-bench vector.
   * - D8
     - moderate
     - tt, t = 0 operating point: an SR output latch with equal inputs sits at its metastable point and draws
       crowbar current, so calibration_current passes or fails by numerical noise.
     - ``strongarm``: output latch cleared while CLR (= ENB: sensor off or in reset); no .ic in any bench.
     - ``calibration_current`` (power bench).
   * - R1
     - serious
     - A typical MOS die with a wcs or bcs HBT (the corners pair them only for ss and ff): I_L x0.74 gives +0.30 in
       ln r, x1.26 gives -0.23; on the plan's budget a typical die read fast.
     - The tt point was centred between both HBT cases (down-mirror 172:1), and the temperature residual kept small
       (V_B choice, cascoded load): on the schematic ln r at tt spans -0.15 to +0.09 over 0-85 C with the typical
       HBT.
     - Own configuration ``signoff/temvis_hbt.toml``: margin at tt with hbt = wcs and with hbt = bcs, 0 and 85 C.
   * - R2
     - serious
     - code_ok compared only the code; every error also gives CODE = 01, so at tt a failed sensor passed.
     - ``tools/timing.py``: code_ok = 1 only when DONE = 1, ERR = 0 and CODE = corner_code, all read at the end.
     - ``tests/test_timing.py``: ERR = 1 with CODE = 01 at a typical corner gives code_ok = 0; a run without DONE
       gives code_ok = 0.
   * - R3
     - serious
     - Hold between the two separately routed sequencer modules (their clock trees differ) was never checked: a late
       always-on clock misses a one-cycle load pulse.
     - Every signal between ``temvis_aon`` and ``temvis_timer`` is launched on the falling clock edge and captured on
       the rising one: half a clock period of hold margin.
     - The flow bench (flow/run.sh: both modules routed by the stock flow, timed apart and joined, slow and fast
       corners, 5 % derate): ``flow_hold_slack``, own rows ``flow_joint_hold_slack`` and ``flow_reset_removal``.
   * - R4
     - serious
     - The decision was a race: each sense node was held at VSS until RLS and had to climb to VCMP (0.52 V) on about
       73 fF within the 500 us before the first strobe; at tt, 0 C the LO threshold was really 0.5 I_L + about 70 pA
       (margin about 1.64, not the held-node 2.19), and a die 1.25x above the LO threshold at 0 C read slow.
     - ``header``: the sense nodes are held at VH, the tap of a gated rhigh string of their own (13/25 of VREF, the
       comparators' VCMP), until RLS: each node departs from the threshold and moves by its net current alone. The
       string is apart from the reference divider, whose tap V_B sets I_L, so the held nodes' difference currents (up
       to about 0.6 uA at ff, 85 C) do not reach the reference.
     - Own rows ``decide_free_node`` (decide bench, ss, 0 C) and ``decide_free_node_fast_hbt`` (tt with the fast HBT,
       0 C, ``signoff/temvis_hbt.toml``): the whole decision on free nodes with the copy at 1.25 and 1/1.25 of each
       threshold, with the real release-to-strobe time and comparator.
   * - R5
     - serious
     - V_B is 16/25 of VREF, so ln I_L moves by 20 to 27 per volt of VREF and the array's current hardly at all: a
       reference 13 to 26 mV off moved a typical die across a threshold with ERR = 0; the VREF check sees only a
       reference below about VDD/2, once.
     - No circuit change: VREF's tolerance is a condition of use (README), measured at every corner. VREF_OK is not
       checked again at the strobes: it would only catch a missing reference, never a few mV of error.
     - Own rows ``vref_tolerance`` (vreftol bench: the margin bench at VREF -/+ 10 mV; tt at 0, 45 and 85 C) and
       ``vref_tolerance_corners`` (ss and ff at their own temperature and supply): at least 5 mV either way.
   * - R6
     - moderate
     - The margin was judged only at 0 and 85 C; the typical curve of ln r is not monotonic (its lowest point lies near
       45 C), and a typical die with the fast HBT sits closest to a threshold between the ends.
     - Rows between the ends; the down-mirror was re-centred for R7 (below), not on the nominal curve.
     - Own rows ``decision_margin_mid`` (every corner, 27, 45 and 65 C) and ``typical_die_any_hbt_margin_mid``
       (``signoff/temvis_hbt.toml``, tt with each HBT at 27, 45 and 65 C).
   * - R7
     - serious
     - The array's mismatch raises its mean leakage: each cell device's leakage is lognormal (about 28 mV of Vt sigma
       at 0.15/0.13), so 256 cells sum to about 1.2 to 1.35 times the nominal, and a design centred on the nominal die
       reads a typical die 0.2 to 0.3 towards fast; with the slow HBT at 0 C a typical die read fast.
     - The down-mirror went from 172:1 to 148:1, which centres the typical die's mismatch mean over 0-85 C (the
       nominal die now sits 0.15 below the centre); with the bank's cell (R21) 105:1, set on the model's yield over
       the npn's window and mismatch, the nominal die 0.13 below the mean. The spread itself is larger than the plan's budget (sigma of
       ln r about 0.15 to 0.18, mostly in I_L: the kit's npn13G2 carries a 10 % sigma on its emitter area, one draw per
       instance); see doc/failures.md F16.
     - Own row ``typical_die_mismatch_margin`` (``signoff/temvis_hbt.toml``: tt with each HBT, 0 and 85 C, the mean
       less three sigma of 6 fixed-seed samples); ``mismatch_reads_typical`` (30 samples at tt, 27 C, ln_r beside);
       the model carries the mean as exp(sm (T0/T)^2), and ``make model-yield`` records block mismatch sigmas and a
       1000-draw classification yield (doc/model_yield.md).
   * - S1
     - serious
     - The 30 mismatch samples stopped at the enable edge (doc/failures.md F12): the cells resolved from their
       metastable point while the array powered up.
     - The sequencer writes the checkerboard while the array powers up (WR at cycles 0-4, EN from cycle 1); the
       benches that drive the sensor from sources use 1 ns control edges (F15).
     - ``mismatch_reads_typical``; the mismatch rows of ``signoff/temvis_hbt.toml``.
   * - S2
     - serious
     - The power bench stopped at clock edges (doc/failures.md F11), so the supply-current rows were unmeasured.
     - Each figure is the sum of two transistor-level runs at the same corner (the macro with its RTL in d_cosim; the
       sequencer as routed by the stock flow behind its header over a counting window scaled to the calibration, and
       gated; doc/failures.md F23), checked
       against the whole circuit over its first 120 us (doc/failures.md F11); the whole circuit in one run needs about
       17,000 s of CPU.
     - ``calibration_current``, ``standby_current`` (power bench, ``make power-sum``).
   * - S3
     - serious
     - CI cost: about 52 calib runs of 4.6 to 8 CPU-minutes would take about 180 minutes on a two-core machine.
     - calib: ``set xtrtol=7``, reltol 1e-3, a 2 us largest step (5 us since S4, shown against 2 us at every calib
       point of CI); vrefmiss runs to 100 us only.
     - The CPU budget in README: the sum of ngspice's analysis times over ``.ci/run``.

   * - R8
     - serious
     - The specification's code row holds "schematic and with the extracted core", but CI ran only the extracted core,
       and calib and the model bench read I_A by the extracted mirror's device numbers (X0, X4): a schematic run
       voided, and a change of the layout script's order would have probed a copy without a word.
     - ``temvis_sensor``: 0 V ammeters in series with the array's supply (``vam_ia``) and with the reference's output
       into the tracking load (``vam_il``); calib and the model bench read them, in every view. An ammeter in a
       supply line also carries the displacement current that the strobe's edge couples into the array's supply
       (I_A read -0.5 uA for a few ns at tt, 27 C), so calib reads both 1 us before the strobe's crossing
       (``tools/timing.py --read-before``, tested).
     - Own row ``code_matches_corner_schematic`` (``signoff/temvis_schematic.toml``: calib with every block from its
       schematic, no layout key, at the 12 points of ``code_matches_corner``), in CI: right at all 12, ln r within
       1e-4 of the extracted core's.
   * - R9
     - serious
     - After DONE the raw clock still drove the clock tree: gclk = clk OR done_q sat after five clock-tree buffers that
       kept switching (13.05 of the 15.39 nA of standby on the routed netlist), and OpenSTA timed no gating check on
       the OR.
     - ``temvis_aon``: the kit's latch-based gate ``sg13g2_lgcp_1`` at the root, GATE = ~done_q, placed by name under
       SYNTHESIS (a latch and an AND in simulation); every always-on flop and the timer after it. The flow now puts
       no clock-tree buffer ahead of it (CLK reaches the gate alone). The gate's own clock inverters still switch with
       CLK after DONE: with the Yosys netlist the sequencer's standby share rose from 5.61 to 8.26 nA. The power
       bench's decks stopped at the edge that releases the timer until the timer rail's 1 Ohm aid was removed
       (doc/failures.md F29).
     - Own rows ``flow_clock_gate_setup`` and ``flow_clock_gate_hold`` (flow bench: GATE against CLK of the lgcp, slow
       and fast corners; the flow fails when it finds no gate or no timed path at GATE: 9,998.9 and 0.248 ns);
       ``standby_current`` and ``calibration_current`` on the routed netlist (power bench: 11.34 nA, 9.00 of it the
       sequencer's, against 15.39 and 13.05 before; 3.022 uA).
   * - R10
     - serious
     - ``model_params_current`` compared only ln r, which holds none of the copies' or sinks' ratios: a tracking-load
       change that moves the LO sink by 10 % left the row at 0.
     - ``params_drift`` is the worst of ln r, m_lo and m_hi (ln r with each copy-to-sink ratio) over 0 to 100 C.
     - ``model_params_current``; the planted layout slip ``tests/faults/trackload_lo_unit_wide.patch`` (the LO sink's
       unit drawn at w = 2.2 um) reads 0.108 at tt, where ln r alone moves by 4e-6.
   * - R11
     - serious
     - The model had no supply term and never fitted or checked its VREF slope; its base-sag resistance (138 to
       184 kOhm) lumped the top switch's and the V_B clamp's temperature effects and stood against the resistor
       corners' order.
     - The divider's terms from their own block points: the unloaded V_B at VREF and VREF -/+ 10 mV (a copy of iref
       whose base and clamp are fed from copies of V_B), the base and clamp currents by 0 V ammeters, the clamp's
       leakage fitted over temperature, rth(T) from V_B0 - V_B (123 / 99 / 74 kOhm at ss / tt / ff); supply terms
       from block points at 1.08 and 1.32 V (at most 1.3e-4 per volt).
     - Own rows ``model_vref_slope`` (the model's d(ln r)/d(VREF) within 10 % of the held core's, tt, 0/45/85 C) and
       ``model_agreement_supply`` (the model against the core at the other end of the supply range, 0 and 85 C).
   * - R12
     - serious
     - The 1000-draw yield drew mismatch about the typical HBT only, and the kit's HBT corners span less than the
       process specification's window for the npn13G2 (2.6 / 3.8 / 5.2 uA at V_BE = 0.7 V; the cards give 2.73 /
       3.69 / 4.65 uA); the yield's calib figures were typed in.
     - ``make model-yield`` simulates the cards at the window's bias and draws the npn's own process spread (3 sigma
       at the window's edges) beside the block mismatch; it prints the classification and 1.25-margin yields from 0 to
       85 C and what a typical die at each edge reads; calib figures come from a calib run's folder (``--calib``). The
       datasheet states the window and the mixed corners sf and fs.
     - ``doc/model_yield.md`` (generated, recorded).
   * - R13
     - moderate
     - The two binding supply-current figures came from an awk sum with no test; its settling check was printed, not
       enforced; the pending reason of ``calib_clock`` was untrue; the whole-circuit reference used the unrouted
       netlist over 120 us only.
     - ``tools/power_sum.py`` (fails on a missing log or key, an unparsed value, parts whose reset or EN times differ,
       a standby part whose first and last cycles differ by more than 2 % or 0.05 nA, a wrong code), its tests in
       ``tests/test_power_sum.py``; the parts run one after another; ``calib_clock`` and ``power_whole_circuit``
       restated; ``make power-whole-gated`` runs the whole circuit with the routed netlist into its gated state.
     - ``calibration_current``, ``standby_current``; pytest; the gated whole-circuit run (routed netlist, outside CI:
       the sequencer's share 9.28 nA against part (b)'s 9.00 nA), recorded in README and F29.
   * - R14
     - moderate
     - The header's switches MPH (2/0.13) and MPHV (0.5/0.13) held their gates at VDD = 1.08 V against VREF = 1.0 V
       while gated: 1.50 nA together at ff, 85 C, 1.08 V, beyond the reference's 1 nA share.
     - MPH 4/0.5 and MPHV 1/0.5 (0.207 nA together there; MPH's on-drop 2.2 mV at the largest current, VDDC 1.1 mV
       lower); the iref bench carries the header on the same VREF pin (doc/failures.md F25).
     - ``iref_gated_current`` and ``iref_gated_current_low_supply`` (reference and header together; 0.81 nA at ff,
       85 C, 1.08 V).
   * - R15
     - moderate
     - trackload_tb fed NG from a typed-in I_L(T) fit; the iref bench took the sag against the design ratio; the hold
       at VH sits off VCMP at 85 C and the decision was run only at 0 C; VREF_OK was sampled once, so a reference lost
       during the 1.7 ms wait was not flagged; in calib at ff, 85 C the held sense nodes sit at 0.86 V, not at VH.
     - trackload_tb driven by the real iref cell, its netlist included as the bench's source (ff: 0.144 became 0.088); the sag against an unloaded copy of the
       divider as simulated (F26); VREF_OK sampled again at the vote (cycle 176: ERR, CODE 01); the hold kept as it
       is at ff, 85 C with its reason and its current (F27: each node is already on its right side; holding 0.5 uA
       within 30 mV would need a string of about 5 uA). The tracking load's cascodes against their share of the LO
       sink's mismatch are part of the second attempt on F16 (not in this change).
     - ``trackload_sink_ratio`` (signoff/trackload.toml), ``iref_base_sag``, own row ``decide_free_node_hot`` (tt,
       85 C), two logic-bench cases (VREF lost and VREF sagged to 0.55 V at 1 ms, each followed by a calibration).
   * - R16
     - serious
     - The model bench read I_L by a device's name inside the reference (``@n.xref.xmpo``, ``@n.xsens.xref.xmpo``),
       and so did the yield's block runs; the iref bench read the npn's base currents by name and built its unloaded
       divider by altering the copy's npn by name. Drawn, the reference's devices get other names, and the probes
       void or read another device (R8's fault again); the device probe also read the down-mirror's drain ahead of the
       gated clamp, where calib reads the ammeter after it.
     - I_L from 0 V ammeters: the sensor's ``vam_il`` in the model bench's core decks, the deck's own ``vil`` between
       the reference's NG and the load in its block decks and in ``model/blocks_mm.py``. The iref cell has its
       npn's emitter as a port (VE; the sensor ties it to VSS): the iref bench's unloaded copy is the same cell with
       VE lifted to its own VREF (no alter), and 0 V ammeters at both VE pins check that the copy's emitter current is
       below 2e-5 of the loaded one's (under 1 % of its base current for beta up to 499). The model bench's npn-alone
       deck copies the netlist's npn13G2 instances (count and parameters) instead of typing one in. Its block deck
       still puts two ammeters into a copy of the iref netlist, found by the model name npn13G2 and the net VB (not by
       a device name): a drawn reference must keep the net VB labelled.
     - ``tests/test_probes.py`` scans every bench deck and the model's decks for a probe or an alter of a device
       inside a block; ``iref_base_sag`` (0.04729 at ss, 85 C, against 0.04729 with the alter); ``model_agreement``,
       ``model_params_current`` (parameter sets fitted again with the ammeters, ``make model-params``).
   * - R17
     - serious
     - D5's settling check was void in its binding view: calib at ss, 0 C, 1.08 V with the extracted core printed
       "settle_excess not estimated" (a three-point extrapolation of I_A; the release pulls VDDC down about 1.1 mV
       and VDDC still rose about 3.9 mV/ms at the strobe), and no row read the figure.
     - Settle bench (``benches/settle.sp``, ``tools/settle.py``): the margin bench's held sensor and a second sensor
       whose sense nodes are released as in the core, run on past the first strobe to 5 ms (the strobe plus about nine
       of VDDC's time constants at ss, 0 C); each copy's current at the strobe against its value at the run's end
       (held), and the diode's V_SG at the strobe against its settled value, as a current through the held copies'
       own slope (free: the sense nodes' kick at release included). Each figure is printed only when its sensor
       moves by under 5e-4 over the run's last 1 ms; else the row fails. The three-point estimate is gone from
       calib's post script.
     - Own rows ``copies_settled_at_strobe`` and ``copies_settled_at_strobe_free`` (ss, 0 C, max 0.05, extracted
       core) and the same two with ``_schematic`` in ``signoff/temvis_schematic.toml``.
   * - R18
     - serious
     - The main figure over the npn's process window: with the npn's spread drawn at its window (3 sigma at 2.6 and
       5.2 uA), 7.8 % of the model's typical dies fell below 1.25 somewhere from 0 to 85 C and 0.1 % misread; a typical
       die with its npn at the window's lower edge read 1.12 at 0 C, and no corner row saw it.
     - The reference centred on the model's yield over the window and mismatch (F16, attempt 2): the down-mirror at
       105:1 is the top of that yield (0.871 at 1.25 or more at every 1 C step with the window, 0.970 with mismatch
       alone; 0.853 and 0.849 with the level moved by -0.05 and +0.05 in ln), with the bank's cell (R21). The window
       rows are not met: the bank's cell tilts the typical curve (doc/failures.md F16).
     - Own row ``typical_die_npn_window_margin`` (``signoff/temvis_hbt.toml``: a typical MOS die with the npn's IS
       and IBEI scaled to each edge of the window, 0 and 85 C); unmet and listed in ``signoff/pending`` with its
       figure; ``make model-yield`` (doc/model_yield.md) records both yields.
   * - R19
     - moderate
     - The gated part of the power bench read a window 40 to 80 us after DONE judged only by its halves' currents:
       with the routed netlist at tt the timer rail fell from 0.50 to 0.29 V across it (5.3 mV/us), the halves agreed
       within 0.16 % and the sum passed, and nothing judged the rail (its figure 9.004 nA was 0.4 % below the settled
       9.034 to 9.040 nA of a run to 600 us after DONE, outside CI).
     - ``benches/power_seq_gated.sp`` prints the timer rail at its window's start, middle and end; ``tools/power_sum.py``
       fails the sum when 1.2 pF (the rail's largest capacitance, from an AC run of the routed netlist, with the
       bench's 50 fF) times the steeper half's slope exceeds the gated current's settling tolerance (2 % or 0.05 nA),
       or when a rail figure is missing: a rail moving at a steady slope shifts both halves alike, which the current
       check alone passed. The window now starts 200 us after DONE, where the rail has settled (6.9 mV; 387 CPU-s
       more) (doc/failures.md F31).
     - ``standby_current`` (power bench at tt: i_vddt_move_na 0.037 nA against 0.18 nA; 11.38 nA, 9.04 nA of it the
       sequencer); ``tests/test_power_sum.py`` (a steadily decaying rail and an output without the rail's figures are
       refused; settled and moving rails).
   * - R20
     - moderate
     - With the root clock gate the sequencer's standby share rose by 2.65 nA on the Yosys netlist, read as the
       gate's own switching but not run alone; the Liberty accounts for about 1.7 nA. The always-on domain's 37 routed
       cells (about 5.9 nA by the Liberty) were not read cell by cell.
     - ``benches/power_clock_gate.sp`` (``make power-clock-gate``, outside CI, 18 CPU-s): the kit's sg13g2_lgcp_1 on
       transistors, CLK at 100 kHz with the power bench's 5 ns edges through 1 kOhm, GATE low, GCLK loaded as routed:
       3.23 nA (35.2 fJ a cycle and 0.30 nA static; 1.56 nA with 0.5 ns edges, 2.07 nA with 2 ns: the Liberty's 16 fJ
       holds only for fast edges). README names the gate's share and which always-on cells the design needs: the six
       flip-flops, eight isolation ANDs, the gate, its NOR and inverters, the tie cell, the OR that holds DONE and the
       gates that hold CODE 01 and ERR 0 until DONE; the eleven output buffers the flow adds (about 1.0 nA) could go.
     - ``make power-clock-gate`` (a run outside CI; the gate's current is inside ``standby_current`` through the
       power bench's part (b)).
   * - R21
     - serious
     - The replica was not the bank's cell: the kit's sg13g2_sram macros share a bitcell with pull-downs and pass gates
       0.3/0.13 and pull-ups 0.15/0.13; the replica's six devices were all 0.15/0.13. The bank's cell leaks 1.62 /
       1.45 / 1.23 times the replica's at tt, 0 / 27 / 85 C (1.77 to 0.97 over the corners): the monitor misread the
       bank by a factor that moved with corner and temperature.
     - ``sram6t`` sized as the bank's cell; the write at power-up holds (pass gates twice the pull-ups' width); the
       down-mirror 148:1 -> 105:1 (R18) and the tracking load's LO sink in two units (F16, attempt 2); the model's
       array terms fitted again and its records renewed (doc/failures.md F30).
     - Every calib and margin row with the new cell; ``replica_holds_pattern``; ``model_agreement``,
       ``model_params_current``; doc/model_yield.md, doc/model_map.csv.
   * - S4
     - serious
     - CI on a two-core machine: a fresh clone's ``.ci/run`` held to two cores was green in 93 minutes against CI's
       120, and R8's schematic row adds about 9 minutes there.
     - The power bench's three parts run one after another instead of three at once in one sign-off slot; the
       model rows whose figure does not depend on the run's temperature (``decision_margin_model_map``,
       ``model_params_current``) read its 85 C runs only, so each model fault costs three runs, not six; the routed
       sequencer's calibration part takes about 425 CPU-s against 985 (F29). Then (106.3 minutes on two cores, still
       over the aim): calib's largest step 2 us -> 5 us and margin's 5 us -> 10 us, each run both ways at every point
       of CI's rows that use its deck (code and pattern the same at all 63 calib points, ln r within 2.1e-4 in calib
       and 3.3e-4 in margin, both at ss, 0 C; README, Simulation budget); the flow bench times the routing that
       ``make all`` made instead of routing again.
     - The two-core ``.ci/run`` on a fresh clone, recorded in README: 85.8 minutes and 8,570 s of analysis time
       (commit 59f8458; 106.3 minutes and 10,765 s before the steps changed), inside the 100-minute aim. With the
       bank's cell (R21), the settle bench (R17), the settled gated window (R19) and the npn-window rows (R18): 95.9
       minutes and 9,841 s (commit a49d02f, red on a stale fault patch, F33), over the next aim of 90. Then the
       held-sensor decks (margin, decide, vreftol, the model's core) at 20 us with noopiter, run both ways at every CI
       point of their rows (F34; calib at larger steps stopped a mismatch sample and keeps 5 us): green in 89.7
       minutes and 8,997 s (commit 0f37fe0), within 90. The 8-core aim of 30 minutes stays open in
       ``signoff/pending`` (ci_cpu_budget; 40.6 minutes when last run).
