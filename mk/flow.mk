# TEMVIS sequencer on the stock flow (ORFS, ihp-sg13g2): both macros placed and
# routed under build/flow/, then timed at the slow and the fast corner.
#
#   make -s flow     flow/run.sh: routes both macros from scratch, then prints
#                    setup_slack_ns, hold_slack_ns, the root clock gate's
#                    clock_gate_setup_slack_ns and clock_gate_hold_slack_ns, and
#                    route_violations last (about 3 CPU-minutes, two threads)
#   make -s flow-time  the flow bench (signoff): the same figures from the macros
#                    that `make all` routed (routed again first only when stale)
#   make build/rtl/temvis_seq_routed.spice   (part of `make all`) the routed netlist
#                    as one subcircuit of kit cells, for the power bench
.PHONY: flow flow-time
flow:
	@flow/run.sh

# The routed sequencer as one flat subcircuit of kit cells (the same name and ports as the Yosys-mapped
# build/rtl/temvis_seq_cells.spice, so that the power bench's sequencer decks take either): the two routed netlists
# of the flow (6_final.v: the mapped cells plus the flow's clock-tree, port, hold and resizing cells; no filler)
# joined by rtl/temvis_seq.sv, cells of the timer on VDDT, the others on VDD (RTL_FLATTEN of mk/rtl.mk).
FLOW_RES := build/flow/results/ihp-sg13g2
FLOW_FINAL := $(FLOW_RES)/temvis_aon/base/6_final.v $(FLOW_RES)/temvis_timer/base/6_final.v
# `make all` routes the sequencer once; the power bench simulates that routing (build/rtl/temvis_seq_routed.spice)
# and the flow bench (signoff, make -s flow-time) times the same one, so both benches judge one routed netlist.
all: build/rtl/temvis_seq_routed.spice
$(FLOW_FINAL) &: rtl/temvis_aon.sv rtl/temvis_timer.sv rtl/temvis_seq.sv $(filter-out %.log,$(wildcard flow/*))
	@mkdir -p build/flow
	@flow/run.sh route >build/flow/build.log 2>&1 || { tail -20 build/flow/build.log; exit 1; }
flow-time: $(FLOW_FINAL)
	@flow/run.sh time
ROUTED_YOSYS := read_verilog build/rtl/sg13g2_stubs.v; \
  read_verilog $(FLOW_RES)/temvis_aon/base/6_final.v $(FLOW_RES)/temvis_timer/base/6_final.v; \
  read_verilog -sv rtl/temvis_seq.sv; hierarchy -check -top temvis_seq; proc; opt_clean -purge; check -assert; \
  write_spice -big_endian build/rtl/temvis_seq_routed.hier.sp
build/rtl/temvis_seq_routed.spice: $(FLOW_FINAL) rtl/temvis_seq.sv build/rtl/sg13g2_stubs.v
	@TMPDIR=/tmp TERM=xterm yosys -q -l build/rtl/temvis_seq_routed.yosys.log -p '$(ROUTED_YOSYS)' >/dev/null \
	  || { tail -20 build/rtl/temvis_seq_routed.yosys.log; exit 1; }
	@{ echo "* TEMVIS sequencer as routed by the stock flow (flow/run.sh, ORFS 6_final.v of temvis_aon and temvis_timer),"; \
	   echo "* written by mk/flow.mk; subcircuit named as the Yosys-mapped one. Cells aon_* on VDD, tmr_* on VDDT."; \
	   awk -v ports='$(RTL_PORTS)' "$$RTL_FLATTEN" build/rtl/temvis_seq_routed.hier.sp; } >$@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
