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
# whole 2 ms, about 17,000 s of CPU, far beyond the bench's budget (doc/failures.md F11); the parts take about 1,400 s
# (the gated part runs to 240 us after DONE, where the timer rail has settled).
# Checked against it at tt, 27 C, 1.2 V over the first 120 us of benches/power.sp (reset release, power-up, write,
# enable, four counting cycles; 969 s): VDD and VREF drew 2102.39 nA there and 2102.44 nA in the parts (a) + (b);
# 3081.49 and 3081.73 nA over 60-120 us.
# Each part is a plain deck; this recipe puts the sign-off header, the cells and the project's hand-written levels in
# front of it, gives d_cosim a copy of the sequencer's image in the run folder by a relative, lower-case name (ngspice
# lowercases the deck's lines, d_cosim's quoted arguments too, so an absolute path with capitals is not found:
# doc/failures.md F38), runs the three one after another in SIGNOFF_DIR (one ngspice thread, from signoff's start-up
# file: the bench holds one sign-off slot, so it runs one simulation at a time), and fails when a run reports an error.
# The sum is tools/power_sum.py (tests/test_power_sum.py), which fails when a measure is missing or not a number, a
# run's sequence is not the RTL's, the parts release reset or raise EN at different times, a standby part has not
# settled (its window's first and last parts disagree), or the gated part's timer rail VDDT still moves (its capacitance
# times its slope, the most by which it can shift the gated current, exceeds the same tolerance).

POWER_DECKS := benches/power_macro.sp benches/power_seq_cal.sp benches/power_seq_gated.sp
POWER_LEVELS := spice/temvis_core.spice spice/temvis_sensor.spice spice/replica_array.spice
POWER_ERR := '^[[:space:]]*(Error|ERROR|Fatal|FATAL)\b|^[[:space:]]*error:|simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small|no such command|Unable to open input file|^Undefined parameter|Too (few|many) parameters for subcircuit'

# The sequencer's netlist in part (b): POWER_SEQ_NETLIST, by default the routed one (the stock flow's cells: clock
# trees, port, hold and resized cells beside the mapped logic), which `make all` writes. It is not a prerequisite here:
# a bench must not set off a routing while other benches run; a missing file fails.
# With the Yosys-mapped netlist (build/rtl/temvis_seq_cells.spice) the sequencer's standby share read 5.61 nA against
# the routed netlist's 13.05 nA (tt, 27 C; doc/failures.md F23), so the routed one stands in the figures.
POWER_SEQ_NETLIST ?= build/rtl/temvis_seq_routed.spice
.PHONY: power-sum
power-sum: $(POWER_DECKS) $(POWER_LEVELS) build/rtl/cosim/temvis_seq.vvp tools/power_sum.py
	@set -e; \
	for v in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR; do \
	  [ -n "$${!v}" ] || { echo "power-sum: $$v is not set (run it as signoff's command bench)" >&2; exit 1; }; done; \
	[ -s "$(POWER_SEQ_NETLIST)" ] || { echo "power-sum: $(POWER_SEQ_NETLIST) is missing (make all)" >&2; exit 1; }; \
	root=$$(pwd); d="$$SIGNOFF_DIR"; \
	cp build/rtl/cosim/temvis_seq.vvp "$$d/temvis_seq.vvp"; \
	for p in macro seq_cal seq_gated; do \
	  { sed -n 1p benches/power_$$p.sp; \
	    echo ".include $$SIGNOFF_HEADER"; echo ".include $$SIGNOFF_NETLIST"; \
	    if [ $$p = macro ]; then for f in $(POWER_LEVELS); do echo ".include $$root/$$f"; done; \
	    else echo ".include $$root/$(POWER_SEQ_NETLIST)"; fi; \
	    sed -e 1d -e "s|\$$ROOT/build/rtl/cosim/temvis_seq.vvp|./temvis_seq.vvp|g" -e "s|\$$ROOT|$$root|g" \
	      benches/power_$$p.sp; } >"$$d/power_$$p.sp"; \
	done; \
	for p in macro seq_cal seq_gated; do \
	  rc=0; ( cd "$$d" && stdbuf -oL ngspice -b power_$$p.sp >power_$$p.log 2>&1 ) || rc=$$?; \
	  [ $$rc = 0 ] || { echo "power-sum: ngspice failed on part $$p (exit $$rc, see $$d/power_$$p.log)" >&2; exit 1; }; \
	  if grep -E -m3 $(POWER_ERR) "$$d/power_$$p.log" >&2; then \
	    echo "power-sum: part $$p did not run through (see $$d/power_$$p.log)" >&2; exit 1; fi; \
	done; \
	python3 tools/power_sum.py "$$d" --code "$$SIGNOFF_CORNER_CODE"

# The check of part (b)'s gated state against the whole circuit (outside CI, about half an hour of CPU):
#   make power-whole-gated POWER_RUN=build/signoff-h1/power/spec/power/tt
# benches/power_whole_gated.sp with the sign-off header and cells of a power run (POWER_RUN: its folder, which holds
# header.spice, cells.spice and power_*.log; its start-up file from the run's spice/ folder), the hand-written levels
# and the routed sequencer, run in build/power_whole_gated/. Prints the deck's figures beside the power run's parts.
POWER_WHOLE_DIR := build/power_whole_gated
.PHONY: power-whole-gated
power-whole-gated: benches/power_whole_gated.sp $(POWER_LEVELS)
	@set -e; \
	[ -n "$(POWER_RUN)" ] && [ -s "$(POWER_RUN)/header.spice" ] && [ -s "$(POWER_RUN)/cells.spice" ] \
	  || { echo "power-whole-gated: POWER_RUN must name a power run's folder (header.spice, cells.spice)" >&2; exit 1; }; \
	[ -s "$(POWER_SEQ_NETLIST)" ] || { echo "power-whole-gated: $(POWER_SEQ_NETLIST) is missing (make all)" >&2; exit 1; }; \
	init="$(POWER_RUN)/../../../spice/.spiceinit"; \
	[ -s "$$init" ] || { echo "power-whole-gated: no start-up file at $$init" >&2; exit 1; }; \
	root=$$(pwd); run=$$(cd "$(POWER_RUN)" && pwd); d=$(POWER_WHOLE_DIR); mkdir -p $$d; cp "$$init" $$d/.spiceinit; \
	{ sed -n 1p benches/power_whole_gated.sp; \
	  echo ".include $$run/header.spice"; echo ".include $$run/cells.spice"; \
	  for f in $(POWER_LEVELS) $(POWER_SEQ_NETLIST); do echo ".include $$root/$$f"; done; \
	  sed -e 1d benches/power_whole_gated.sp; } >$$d/power_whole_gated.sp; \
	rc=0; ( cd $$d && ngspice -b power_whole_gated.sp >power_whole_gated.log 2>&1 ) || rc=$$?; \
	[ $$rc = 0 ] || { echo "power-whole-gated: ngspice failed (exit $$rc, see $$d/power_whole_gated.log)" >&2; exit 1; }; \
	if grep -E -m3 $(POWER_ERR) $$d/power_whole_gated.log >&2; then \
	  echo "power-whole-gated: the run did not go through (see $$d/power_whole_gated.log)" >&2; exit 1; fi; \
	grep -E '^(t_done_us|i_[a-z_]*_na|vddt_end_v|vref_end_v|seq_ok) = |^Total analysis time' $$d/power_whole_gated.log; \
	grep -hE '^(i_standby_macro_na|i_seq_gated_na|i_first_na|i_last_na) = ' $$run/power_macro.log $$run/power_seq_gated.log \
	  | sed 's/^/power run: /'

# The root clock gate's standby share on transistors (outside CI, not in `all`; about 18 CPU-s):
#   make power-clock-gate                      tt, 27 C, 1.2 V (POWER_CG_CORNER, POWER_CG_TEMP, POWER_CG_VDD to change)
# benches/power_clock_gate.sp: the kit's sg13g2_lgcp_1 alone, CLK at 100 kHz as part (b) drives the sequencer's clock
# pin, GATE low as after DONE, GCLK loaded as routed; its average VDD current over four cycles, its static current in
# each phase of CLK and its switching energy a cycle. The recipe puts in front of the deck the kit's MOS lv models
# (gate tunnelling on, as the kit sets it and as part (b) runs), the kit's cell netlists, the sign-off's simulator
# options, the temperature and VDD; one ngspice thread, run in build/power_clock_gate/. It fails when ngspice fails or
# reports an error, when a figure is missing, or when GCLK rose (gate_ok). Prints the figures and the CPU time.
POWER_CG_DIR := build/power_clock_gate
POWER_CG_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
POWER_CG_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
POWER_CG_INIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
POWER_CG_CORNER ?= tt
POWER_CG_TEMP ?= 27
POWER_CG_VDD ?= 1.2
POWER_CG_KEYS := i_clock_gate_na i_first_na i_last_na i_leak_clk_hi_na i_leak_clk_lo_na e_cycle_fj gclk_max_mv gate_ok
.PHONY: power-clock-gate
power-clock-gate: benches/power_clock_gate.sp
	@set -e; d=$(POWER_CG_DIR); \
	for f in $(POWER_CG_CELLS) $(POWER_CG_MODELS) $(POWER_CG_INIT); do \
	  [ -s "$$f" ] || { echo "power-clock-gate: $$f is missing" >&2; exit 1; }; done; \
	rm -rf $$d; mkdir -p $$d; \
	{ cat $(POWER_CG_INIT); echo "set num_threads=1"; echo "set numdgt=10"; } >$$d/.spiceinit; \
	{ sed -n 1p benches/power_clock_gate.sp; \
	  echo ".lib $(POWER_CG_MODELS) mos_$(POWER_CG_CORNER)"; echo ".include $(POWER_CG_CELLS)"; \
	  echo ".option seed=1 method=gear reltol=1e-4 klu"; echo ".temp $(POWER_CG_TEMP)"; \
	  echo ".param vdd=$(POWER_CG_VDD)"; \
	  sed -e 1d benches/power_clock_gate.sp; } >$$d/power_clock_gate.sp; \
	rc=0; ( cd $$d && { TIMEFORMAT='cpu_s = %U'; time ngspice -b power_clock_gate.sp >power_clock_gate.log 2>&1; } \
	  2>power_clock_gate.cpu ) || rc=$$?; \
	[ $$rc = 0 ] || { echo "power-clock-gate: ngspice failed (exit $$rc, see $$d/power_clock_gate.log)" >&2; exit 1; }; \
	if grep -E -m3 $(POWER_ERR) $$d/power_clock_gate.log >&2; then \
	  echo "power-clock-gate: the run did not go through (see $$d/power_clock_gate.log)" >&2; exit 1; fi; \
	for k in $(POWER_CG_KEYS); do \
	  grep -qE "^$$k = [-+0-9.eE]+$$" $$d/power_clock_gate.log \
	    || { echo "power-clock-gate: $$k not printed as a number (see $$d/power_clock_gate.log)" >&2; exit 1; }; done; \
	grep -qE '^gate_ok = 1(\.0*(e\+?0+)?)?$$' $$d/power_clock_gate.log \
	  || { echo "power-clock-gate: GCLK rose above VDD/10 with GATE low (see $$d/power_clock_gate.log)" >&2; exit 1; }; \
	echo "corner = $(POWER_CG_CORNER), temp_c = $(POWER_CG_TEMP), vdd_v = $(POWER_CG_VDD)"; \
	grep -E "^($$(echo $(POWER_CG_KEYS) | tr ' ' '|')) = |^Total analysis time" $$d/power_clock_gate.log; \
	cat $$d/power_clock_gate.cpu
