# StrongARM comparator leaf cell (xschem/strongarm.sch) and its bench (benches/strongarm_tb.sp).
#
#   make strongarm-bench   netlist, then the bench at tt, 27 C, 1.2 V (about one CPU-minute);
#                          prints its figures and fails unless decide_ok = 1
#
# The bench loads the kit's models itself (mos_tt, cap_typ); other corners, temperatures
# and supplies are the sign-off tool's runs of the same deck. This target runs tt only.
SA_DIR := build/strongarm

$(SA_DIR)/.spiceinit: $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
	@mkdir -p $(SA_DIR)
	@{ cat $<; echo "set num_threads=1"; } >$@

.PHONY: strongarm-bench
strongarm-bench: build/xschem/strongarm.spice $(SA_DIR)/.spiceinit benches/strongarm_tb.sp
	@cd benches && SPICE_USERINIT_DIR=$(abspath $(SA_DIR)) ngspice -b strongarm_tb.sp \
	  >$(abspath $(SA_DIR))/strongarm_tb.log 2>&1 || { tail -20 $(abspath $(SA_DIR))/strongarm_tb.log; exit 1; }
	@! grep -qiE '^error|timestep too small|failed' $(SA_DIR)/strongarm_tb.log \
	  || { grep -iE '^error|timestep too small|failed' $(SA_DIR)/strongarm_tb.log | head -5; exit 1; }
	@grep -E '^[a-z_]+ = ' $(SA_DIR)/strongarm_tb.log
	@grep -qE '^decide_ok = 1(\.0+e\+00)?$$' $(SA_DIR)/strongarm_tb.log \
	  || { echo "strongarm: decide_ok is not 1 (see $(SA_DIR)/strongarm_tb.log)"; exit 1; }
