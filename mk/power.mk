# TEMVIS supply current (rows calibration_current and standby_current): the sum of two transistor-level parts.
#
#   make power-sum      run by signoff as the power bench's command (needs SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                       SIGNOFF_DIR); prints i_cal_avg_ua, i_standby_na, i_vref_gated_na and their parts
#
# (a) benches/power_macro.sp: temvis_core on transistors, sequencer as RTL in d_cosim, run past DONE: the macro's
#     VDD and VREF current through the calibration and once gated.
# (b) the sequencer as routed by the stock flow (kit cells on transistors), VDDT behind the kit header, gate
#     tunnelling on:
#     benches/power_seq_cal.sp (reset, write, enable, VREF check and four counting cycles, scaled to the
#     calibration's length with part (a)'s RST_N and DONE times) and benches/power_seq_gated.sp (gated, clock running).
# Why two parts: the whole circuit in one run (benches/power.sp) needs the sequencer's 20 ns largest step across the
# whole 2 ms, about 17,000 s of CPU, far beyond the bench's budget (doc/failures.md F11); the parts take about 1,000 s.
# Checked against it at tt, 27 C, 1.2 V over the first 120 us of benches/power.sp (reset release, power-up, write,
# enable, four counting cycles; 969 s): VDD and VREF drew 2102.39 nA there and 2102.44 nA in the parts (a) + (b);
# 3081.49 and 3081.73 nA over 60-120 us.
# Each part is a plain deck; this recipe puts the sign-off header, the cells and the project's hand-written levels in
# front of it, runs the three at once (they are independent until the sum) in SIGNOFF_DIR (one ngspice thread each,
# from signoff's start-up file), and fails when a run
# reports an error, a measure is missing, or a run's sequence is not the RTL's.

POWER_DECKS := benches/power_macro.sp benches/power_seq_cal.sp benches/power_seq_gated.sp
POWER_LEVELS := spice/temvis_core.spice spice/temvis_sensor.spice spice/replica_array.spice
POWER_ERR := '^[[:space:]]*(Error|ERROR|Fatal|FATAL)\b|^[[:space:]]*error:|simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small|no such command|Unable to open input file|^Undefined parameter|Too (few|many) parameters for subcircuit'

# The sequencer's netlist in part (b): POWER_SEQ_NETLIST, by default the routed one (the stock flow's cells: clock
# trees, port, hold and resized cells beside the mapped logic), which `make all` writes. It is not a prerequisite here:
# the flow bench reroutes build/flow while this bench runs, and must not set off a rebuild; a missing file fails.
# With the Yosys-mapped netlist (build/rtl/temvis_seq_cells.spice) the sequencer's standby share read 5.61 nA against
# the routed netlist's 13.05 nA (tt, 27 C; doc/failures.md F23), so the routed one stands in the figures.
POWER_SEQ_NETLIST ?= build/rtl/temvis_seq_routed.spice
.PHONY: power-sum
power-sum: $(POWER_DECKS) $(POWER_LEVELS) build/rtl/cosim/temvis_seq.vvp
	@set -e; \
	for v in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR; do \
	  [ -n "$${!v}" ] || { echo "power-sum: $$v is not set (run it as signoff's command bench)" >&2; exit 1; }; done; \
	[ -s "$(POWER_SEQ_NETLIST)" ] || { echo "power-sum: $(POWER_SEQ_NETLIST) is missing (make all)" >&2; exit 1; }; \
	root=$$(pwd); d="$$SIGNOFF_DIR"; \
	for p in macro seq_cal seq_gated; do \
	  { sed -n 1p benches/power_$$p.sp; \
	    echo ".include $$SIGNOFF_HEADER"; echo ".include $$SIGNOFF_NETLIST"; \
	    if [ $$p = macro ]; then for f in $(POWER_LEVELS); do echo ".include $$root/$$f"; done; \
	    else echo ".include $$root/$(POWER_SEQ_NETLIST)"; fi; \
	    sed -e 1d -e "s|\$$ROOT|$$root|g" benches/power_$$p.sp; } >"$$d/power_$$p.sp"; \
	done; \
	for p in macro seq_cal seq_gated; do \
	  ( cd "$$d" && stdbuf -oL ngspice -b power_$$p.sp >power_$$p.log 2>&1; echo $$? >power_$$p.rc ) & \
	done; wait; \
	for p in macro seq_cal seq_gated; do \
	  [ "$$(cat "$$d/power_$$p.rc" 2>/dev/null)" = 0 ] \
	    || { echo "power-sum: ngspice failed on part $$p (see $$d/power_$$p.log)" >&2; exit 1; }; \
	  if grep -E -m3 $(POWER_ERR) "$$d/power_$$p.log" >&2; then \
	    echo "power-sum: part $$p did not run through (see $$d/power_$$p.log)" >&2; exit 1; fi; \
	done; \
	cd "$$d" && awk -v code="$$SIGNOFF_CORNER_CODE" ' \
	  /^[a-z_0-9]+ = [-+0-9.eE]+$$/ { p = FILENAME; sub(/^power_/, "", p); sub(/\.log$$/, "", p); v[p "." $$1] = $$3 } \
	  /^Total analysis time/ { p = FILENAME; sub(/^power_/, "", p); sub(/\.log$$/, "", p); cpu[p] = $$NF } \
	  function need(k) { if (!(k in v)) { print "power-sum: " k " not printed" > "/dev/stderr"; bad = 1 } return v[k] } \
	  END { \
	    icm = need("macro.i_cal_macro_ua"); ism = need("macro.i_standby_macro_na"); irg = need("macro.i_vref_gated_na"); \
	    tr = need("macro.t_rst_us"); td = need("macro.t_done_us"); ce = need("macro.code_end"); ee = need("macro.err_end"); \
	    w0 = need("seq_cal.t_w0_us"); q0 = need("seq_cal.q_start_pc"); ic = need("seq_cal.i_count_na"); \
	    ok1 = need("seq_cal.seq_ok"); tr_b = need("seq_cal.t_rst_us"); te = need("macro.t_en_us"); te_b = need("seq_cal.t_en_us"); \
	    ig = need("seq_gated.i_seq_gated_na"); ok2 = need("seq_gated.seq_ok"); \
	    if (bad) exit 1; \
	    if (code != "" && (ce != code || ee != 0)) { print "power-sum: part (a) latched code " ce ", err " ee ": its sequence went wrong" > "/dev/stderr"; exit 1 } \
	    if (ok1 != 1 || ok2 != 1) { print "power-sum: a sequencer run on transistors went wrong (seq_ok " ok1 ", " ok2 ")" > "/dev/stderr"; exit 1 } \
	    if ((tr_b - tr) > 0.01 || (tr - tr_b) > 0.01 || (te_b - te) > 2.5 || (te - te_b) > 2.5) { \
	      print "power-sum: parts (a) and (b) release reset (" tr ", " tr_b " us) or raise EN (" te ", " te_b " us) at different times" > "/dev/stderr"; exit 1 } \
	    ics = (q0 * 1e-12 + ic * 1e-9 * (td - w0) * 1e-6) / ((td - tr) * 1e-6) * 1e6; \
	    print "note: i_cal_avg_ua and i_standby_na are each the sum of two transistor-level runs: (a) the macro with its sequencer as RTL, (b) the sequencer routed by the stock flow, kit cells on transistors"; \
	    print "note: part (b) of i_cal_avg_ua is four counting cycles scaled to the calibration; part (b) of i_standby_na is gated by the VREF-missing path"; \
	    printf "i_cal_macro_ua = %.6g\ni_cal_seq_ua = %.6g\n", icm, ics; \
	    printf "i_standby_macro_na = %.6g\ni_standby_seq_na = %.6g\n", ism, ig; \
	    printf "i_cal_avg_ua = %.6g\ni_standby_na = %.6g\ni_vref_gated_na = %.6g\n", icm + ics, ism + ig, irg; \
	    printf "t_done_ms = %.6g\n", (td - tr) / 1000; \
	    for (p in cpu) printf "cpu_%s_s = %s\n", p, cpu[p] }' \
	  power_macro.log power_seq_cal.log power_seq_gated.log
