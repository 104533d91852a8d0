# The sequencer's image for ngspice's d_cosim in the calib bench (benches/calib.sp).
# The RTL is compiled with a time unit and precision of 1 us: Icarus then advances in 1 us ticks, no finer than the
# analog solver's largest step (1 us in calib). ngspice may reject an analog step after the Verilog side has already
# run to its end; with 1 us ticks such a step back stays inside one tick, which Icarus's shim accepts, where with 1 ps
# ticks it reports a time reversal. The RTL is synchronous (no delays), so its behaviour does not depend on the unit;
# every clock edge of the bench lies on the 1 us grid.
COSIM_DIR := build/rtl/cosim
COSIM_SRC := rtl/temvis_aon.sv rtl/temvis_timer.sv rtl/temvis_seq.sv

.PHONY: cosim
cosim: $(COSIM_DIR)/temvis_seq.vvp
$(COSIM_DIR)/temvis_seq.vvp: $(COSIM_SRC) mk/cosim.mk
	@mkdir -p $(COSIM_DIR)
	@for f in $(COSIM_SRC); do sed 's|^`timescale .*|`timescale 1us/1us|' $$f >$(COSIM_DIR)/$$(basename $$f); done
	@grep -q '^`timescale 1us/1us' $(COSIM_DIR)/temvis_seq.sv || { echo "no timescale line to set in rtl/temvis_seq.sv"; exit 1; }
	iverilog -g2012 -Wall -s temvis_seq -o $@ $(addprefix $(COSIM_DIR)/,$(notdir $(COSIM_SRC))) >$(COSIM_DIR)/iverilog.log 2>&1 \
	  || { cat $(COSIM_DIR)/iverilog.log; exit 1; }
