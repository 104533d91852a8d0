# TEMVIS sequencer (rtl/temvis_aon.sv, rtl/temvis_timer.sv, wrapper rtl/temvis_seq.sv).
#
#   make build/rtl/temvis_seq.vvp          Icarus image for ngspice's d_cosim (ivlng)
#   make build/rtl/temvis_seq_cells.spice  kit-cell netlist, one flat subcircuit
#   make logic-bench                       RTL and mapped netlist benches in Icarus
#   make cosim-smoke                       tb/cosim_smoke.sp: d_cosim run, t_done_ms
#   make seq-cells-tran                    tb/seq_cells_tran.sp: the mapped netlist on
#                                          transistors (tt, 27 C, 1.2 V; about two hours of CPU)
#   make seq-cells-sleep                   tb/seq_cells_sleep.sp: VREF missing, then asleep
#                                          with VDDT behind its PMOS header (tt, 27 C, 1.2 V)
#   make seq-cells-igate                   gate current left out of the two runs above
#
# Synthesis: Yosys (read_verilog, which defines SYNTHESIS: the always-on part's
# isolation gates are then kit cells), typical Liberty (1.20 V, 25 C),
# dfflibmap and abc, both modules kept apart (no flattening before mapping).
# The cell modules are read as blackboxes written from the kit's SPICE (port
# order of the SPICE subcircuits, less VDD and VSS), so that write_spice lists
# each cell's pins in the kit's order. Cells of u_timer get VDDT, all others VDD.
#
# What the benches cover: logic-bench runs the same three benches on the RTL and
# on the mapped netlist with the kit's Verilog models at zero delay (no timing:
# that is the flow's STA): the pattern-driven sequence bench, the reset test,
# and the logic bench around the sensor's behavioural model (its equations and
# each corner's parameters from model/temvis_params.svh; corners as parameter
# sets, not as cell libraries). seq-cells-tran is one transistor-level run at tt,
# 27 C, 1.2 V, with VDDT a source of its own (its current after DONE is what
# the header removes); seq-cells-sleep is one more there, VREF missing, with
# VDDT behind a PMOS header. No other corner is run here.

RTL_DIR    := build/rtl
RTL_SRC    := rtl/temvis_aon.sv rtl/temvis_timer.sv rtl/temvis_seq.sv
SC_DIR     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SC_LIB     := $(SC_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SC_SPICE   := $(SC_DIR)/spice/sg13g2_stdcell.spice
SC_VLOG    := $(SC_DIR)/verilog/sg13g2_stdcell.v
SC_UDP     := $(SC_DIR)/verilog/sg13g2_udp.v

.PHONY: rtl logic-bench cosim-smoke seq-cells-tran seq-cells-sleep seq-cells-igate
rtl: $(RTL_DIR)/temvis_seq.vvp $(RTL_DIR)/temvis_seq_cells.spice

# ---- d_cosim image: the RTL, with the behavioural isolation gates ----
$(RTL_DIR)/temvis_seq.vvp: $(RTL_SRC)
	@mkdir -p $(RTL_DIR)
	@iverilog -g2012 -Wall -s temvis_seq -o $@ $(RTL_SRC) >$(RTL_DIR)/temvis_seq.iverilog.log 2>&1 \
	  || { cat $(RTL_DIR)/temvis_seq.iverilog.log; exit 1; }

# ---- kit cells as blackboxes, pins in the kit SPICE order without supplies ----
# Output pins of the kit: Y X Q Q_N Z GCLK L_HI L_LO; every other pin is an input.
$(RTL_DIR)/sg13g2_stubs.v: $(SC_SPICE)
	@mkdir -p $(RTL_DIR)
	@awk 'BEGIN { split("Y X Q Q_N Z GCLK L_HI L_LO", o, " "); for (i in o) out[o[i]] = 1 } \
	  tolower($$1) == ".subckt" { pl = ""; dl = ""; \
	    for (i = 3; i <= NF; i++) { if ($$i == "VDD" || $$i == "VSS") continue; \
	      pl = pl (pl == "" ? "" : ", ") $$i; dl = dl "  " (out[$$i] ? "output " : "input ") $$i ";\n" } \
	    printf "(* blackbox *)\nmodule %s (%s);\n%sendmodule\n", $$2, pl, dl }' $< >$@

# ---- synthesis ----
define RTL_YOSYS
read_verilog $(RTL_DIR)/sg13g2_stubs.v;
read_verilog -sv $(RTL_SRC);
hierarchy -check -top temvis_seq;
synth -top temvis_seq;
dfflibmap -liberty $(SC_LIB);
abc -liberty $(SC_LIB);
opt_clean -purge;
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO;
insbuf -buf sg13g2_buf_1 A X;
opt_clean -purge;
check -assert;
tee -o $(RTL_DIR)/temvis_seq_cells.stat stat -liberty $(SC_LIB);
write_verilog -noattr -noexpr $(RTL_DIR)/temvis_seq_cells.v;
write_spice -big_endian $(RTL_DIR)/temvis_seq_cells.hier.sp
endef

# Flattening of write_spice's hierarchy (temvis_aon and temvis_timer as
# subcircuits, the top temvis_seq outside any) into one subcircuit: each leaf cell gets its supplies
# (VDDT in temvis_timer, VDD elsewhere), a sub-instance's internal nets and
# cell names get the prefix aon_ or tmr_, the top's bits become the ports.
# Any X line that is neither a kit cell nor one of the two modules fails.
RTL_PORTS := din.0=clk din.1=rst_n din.2=cmp_lo din.3=cmp_hi din.4=vref_ok \
  dout.0=en dout.1=rls dout.2=wr dout.3=stb dout.4=code0 dout.5=code1 \
  dout.6=err dout.7=done dout.8=sleep
define RTL_FLATTEN
BEGIN {
  n = split(ports, p, " "); for (i = 1; i <= n; i++) { split(p[i], kv, "="); top[kv[1]] = kv[2] }
  pre["temvis_aon"] = "aon_"; pre["temvis_timer"] = "tmr_"
  sup["temvis_aon"] = "VDD VSS"; sup["temvis_timer"] = "VDDT VSS"
}
/^\.SUBCKT/ { cur = $$2; np[cur] = NF - 2; for (i = 3; i <= NF; i++) pin[cur, i - 2] = $$i; next }
/^\.ENDS/ { cur = ""; next }
/^[A-Za-z]/ { c = (cur == "" ? "temvis_seq" : cur); nl[c]++; body[c, nl[c]] = $$0; if ($$1 !~ /^X/) bad = "element " $$1 }
END {
  print ".subckt temvis_seq_cells clk rst_n cmp_lo cmp_hi vref_ok en rls wr stb code1 code0 err done sleep VDD VDDT VSS"
  for (l = 1; l <= nl["temvis_seq"]; l++) {
    m = split(body["temvis_seq", l], f, " "); cell = f[m]
    if (cell in pre) {
      delete map
      for (k = 1; k <= np[cell]; k++) map[pin[cell, k]] = f[k + 1]
      for (j = 1; j <= nl[cell]; j++) {
        q = split(body[cell, j], g, " "); leaf = g[q]
        if (leaf !~ /^sg13g2_/) bad = "cell " leaf
        out = "X" pre[cell] substr(g[1], 2)
        for (k = 2; k < q; k++) out = out " " name(g[k] in map ? map[g[k]] : pre[cell] g[k])
        print out " " sup[cell] " " leaf
      }
    } else {
      if (cell !~ /^sg13g2_/) bad = "cell " cell
      out = "Xtop_" substr(f[1], 2)
      for (k = 2; k < m; k++) out = out " " name(f[k])
      print out " VDD VSS " cell
    }
  }
  print ".ends temvis_seq_cells"
  if (bad != "") { print "unexpected " bad > "/dev/stderr"; exit 1 }
}
function name(s) { if (s in top) return top[s]; gsub(/[^A-Za-z0-9_]/, "_", s); return s }
endef
export RTL_FLATTEN

$(RTL_DIR)/temvis_seq_cells.v $(RTL_DIR)/temvis_seq_cells.spice &: $(RTL_SRC) $(RTL_DIR)/sg13g2_stubs.v $(SC_LIB)
	@mkdir -p $(RTL_DIR)
	@TMPDIR=/tmp TERM=xterm yosys -q -l $(RTL_DIR)/temvis_seq_cells.yosys.log -p '$(strip $(RTL_YOSYS))' >/dev/null \
	  || { tail -20 $(RTL_DIR)/temvis_seq_cells.yosys.log; exit 1; }
	@{ echo "* TEMVIS sequencer mapped to the kit standard cells (Yosys, typical Liberty),"; \
	   echo "* written by mk/rtl.mk from rtl/temvis_aon.sv, rtl/temvis_timer.sv, rtl/temvis_seq.sv."; \
	   echo "* Cells aon_* (always-on) on VDD; cells tmr_* (timer) on VDDT, which a PMOS"; \
	   echo "* header cuts while sleep = 1. Needs the kit's stdcell SPICE."; \
	   awk -v ports='$(RTL_PORTS)' "$$RTL_FLATTEN" $(RTL_DIR)/temvis_seq_cells.hier.sp; } >$(RTL_DIR)/temvis_seq_cells.spice.tmp \
	  || { rm -f $(RTL_DIR)/temvis_seq_cells.spice.tmp; exit 1; }
	@mv $(RTL_DIR)/temvis_seq_cells.spice.tmp $(RTL_DIR)/temvis_seq_cells.spice

# ---- kit Verilog models for Icarus: specify blocks removed (Icarus rejects
#      their ifnone edge paths; all their delays are 0) and each delayed_*
#      copy that a $setuphold made is assigned from its pin instead ----
$(RTL_DIR)/sg13g2_stdcell_sim.v: $(SC_VLOG) $(SC_UDP)
	@mkdir -p $(RTL_DIR)
	@cat $(SC_UDP) $(SC_VLOG) | awk ' \
	  /^[ \t]*specify/ { skip = 1 } \
	  !skip { print } \
	  !skip && /^[ \t]*wire[ \t].*delayed_/ { \
	    s = $$0; sub(/^[ \t]*wire[ \t]+/, "", s); gsub(/[ \t;]/, "", s); n = split(s, w, ","); \
	    for (i = 1; i <= n; i++) { pin = w[i]; sub(/^delayed_/, "", pin); print "\tassign " w[i] " = " pin ";" } } \
	  /^[ \t]*endspecify/ { skip = 0 }' >$@

# ---- benches: RTL and mapped netlist, each with the sequence bench, the
#      reset test and the logic bench (sensor model, parameters included
#      from model/temvis_params.svh, hence -I .) ----
RTL_TB     := tb/temvis_seq_tb.sv
RTL_RST_TB := tb/temvis_seq_reset_tb.sv
LOGIC_TB   := tb/temvis_logic_tb.sv tb/temvis_sensor_model.sv
LOGIC_INC  := model/temvis_params.svh
GL_SRC     := $(RTL_DIR)/temvis_seq_cells.v $(RTL_DIR)/sg13g2_stdcell_sim.v

$(RTL_DIR)/tb_rtl.vvp: $(RTL_TB) $(RTL_SRC)
	@mkdir -p $(RTL_DIR); iverilog -g2012 -s temvis_seq_tb -o $@ $^ >$@.log 2>&1 || { cat $@.log; exit 1; }
$(RTL_DIR)/tb_rtl_reset.vvp: $(RTL_RST_TB) $(RTL_SRC)
	@mkdir -p $(RTL_DIR); iverilog -g2012 -s temvis_seq_reset_tb -o $@ $^ >$@.log 2>&1 || { cat $@.log; exit 1; }
$(RTL_DIR)/tb_rtl_logic.vvp: $(LOGIC_TB) $(RTL_SRC) $(LOGIC_INC)
	@mkdir -p $(RTL_DIR); iverilog -g2012 -I . -s temvis_logic_tb -o $@ $(LOGIC_TB) $(RTL_SRC) >$@.log 2>&1 || { cat $@.log; exit 1; }
$(RTL_DIR)/tb_gl.vvp: $(RTL_TB) $(GL_SRC)
	@mkdir -p $(RTL_DIR); iverilog -g2012 -s temvis_seq_tb -o $@ $^ >$@.log 2>&1 || { cat $@.log; exit 1; }
$(RTL_DIR)/tb_gl_reset.vvp: $(RTL_RST_TB) $(GL_SRC)
	@mkdir -p $(RTL_DIR); iverilog -g2012 -s temvis_seq_reset_tb -o $@ $^ >$@.log 2>&1 || { cat $@.log; exit 1; }
$(RTL_DIR)/tb_gl_logic.vvp: $(LOGIC_TB) $(GL_SRC) $(LOGIC_INC)
	@mkdir -p $(RTL_DIR); iverilog -g2012 -I . -s temvis_logic_tb -o $@ $(LOGIC_TB) $(GL_SRC) >$@.log 2>&1 || { cat $@.log; exit 1; }

# Prints exactly "failures = N" (sequence bench and logic bench) and
# "unknown_outputs = N" (reset test), each summed over the RTL and the mapped
# netlist; the runs' details are in build/rtl/*.out. Exits non-zero when a
# bench cannot be built or run or prints no result.
logic-bench: $(foreach b,tb_rtl tb_gl,$(RTL_DIR)/$(b).vvp $(RTL_DIR)/$(b)_reset.vvp $(RTL_DIR)/$(b)_logic.vvp)
	@f=0; u=0; \
	for b in tb_rtl tb_gl; do \
	  for r in $$b $${b}_logic; do \
	    vvp -n $(RTL_DIR)/$$r.vvp >$(RTL_DIR)/$$r.out 2>&1 || { echo "$$r did not run (see $(RTL_DIR)/$$r.out)" >&2; exit 1; }; \
	    n=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $(RTL_DIR)/$$r.out | tail -1); \
	    [ -n "$$n" ] || { echo "$$r printed no failure count" >&2; exit 1; }; f=$$((f + n)); \
	  done; \
	  vvp -n $(RTL_DIR)/$${b}_reset.vvp >$(RTL_DIR)/$${b}_reset.out 2>&1 || { echo "$${b}_reset did not run" >&2; exit 1; }; \
	  n=$$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $(RTL_DIR)/$${b}_reset.out | tail -1); \
	  [ -n "$$n" ] || { echo "$${b}_reset printed no unknown count" >&2; exit 1; }; u=$$((u + n)); \
	done; \
	echo "failures = $$f"; echo "unknown_outputs = $$u"

# ---- ngspice runs, from build/rtl with the kit's .spiceinit, one thread ----
$(RTL_DIR)/.spiceinit: $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
	@mkdir -p $(RTL_DIR)
	@{ cat $<; echo "set num_threads=1"; } >$@

# The kit's sg13_lv MOS models with the PSP gate-tunnelling current switched
# off (swigate = 0), for the long transient runs of the cell netlist only.
# With swigate = 1, ngspice stops those runs at a clock edge with "timestep
# too small" (Newton fails at any step; the node named is one that only gates
# load, such as clk, or VDDT behind the header); tolerances, integration
# method, solver, itl4, rshunt and gmin did not help, swigate = 0 did. The
# gate current this leaves out is measured apart (make seq-cells-igate).
MOS_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
$(RTL_DIR)/models/cornerMOSlv.lib: $(MOS_DIR)/cornerMOSlv.lib $(MOS_DIR)/sg13g2_moslv_mod.lib $(MOS_DIR)/sg13g2_moslv_parm.lib
	@mkdir -p $(RTL_DIR)/models
	@m=$$(cd $(RTL_DIR)/models && pwd); \
	sed 's/\(swigate *= *\)1\.0/\10.0/' $(MOS_DIR)/sg13g2_moslv_parm.lib >$$m/sg13g2_moslv_parm.lib; \
	grep -q 'swigate *= *0\.0' $$m/sg13g2_moslv_parm.lib || { echo "swigate not found in the kit's parameters"; exit 1; }; \
	! grep -q 'swigate *= *1' $$m/sg13g2_moslv_parm.lib || { echo "swigate = 1 left"; exit 1; }; \
	sed "s|^\( *\.include *\)sg13g2_moslv_parm.lib|\1$$m/sg13g2_moslv_parm.lib|" $(MOS_DIR)/sg13g2_moslv_mod.lib >$$m/sg13g2_moslv_mod.lib; \
	sed -e "s|^\( *\.include *\)sg13g2_moslv_mod.lib|\1$$m/sg13g2_moslv_mod.lib|" \
	    -e "s|^\( *\.include *\)\(sg13g2_moslv_[a-z_]*\.lib\)|\1$(MOS_DIR)/\2|" $(MOS_DIR)/cornerMOSlv.lib >$@

cosim-smoke: $(RTL_DIR)/temvis_seq.vvp $(RTL_DIR)/.spiceinit tb/cosim_smoke.sp
	@cd $(RTL_DIR) && ngspice -b ../../tb/cosim_smoke.sp >cosim_smoke.log 2>&1 \
	  || { tail -20 cosim_smoke.log; exit 1; }
	@grep -E '^(t_done_ms|code|err) = ' $(RTL_DIR)/cosim_smoke.log \
	  || { echo "cosim_smoke printed no result (see $(RTL_DIR)/cosim_smoke.log)"; exit 1; }

seq-cells-tran: $(RTL_DIR)/temvis_seq_cells.spice $(RTL_DIR)/.spiceinit $(RTL_DIR)/models/cornerMOSlv.lib tb/seq_cells_tran.sp
	@cd $(RTL_DIR) && { TIMEFORMAT='cpu_s = %U'; time ngspice -b ../../tb/seq_cells_tran.sp >seq_cells_tran.log 2>seq_cells_tran.err; } 2>seq_cells_tran.cpu \
	  || { tail -20 seq_cells_tran.log seq_cells_tran.err; exit 1; }
	@grep -E '^(t_done_ms|code|err|i_vdd_run_ua|i_vddt_run_ua|i_run_ua|i_vdd_sleep_na|i_vddt_sleep_na|i_sleep_na) = ' $(RTL_DIR)/seq_cells_tran.log \
	  || { echo "seq_cells_tran printed no result (see $(RTL_DIR)/seq_cells_tran.log)"; exit 1; }
	@cat $(RTL_DIR)/seq_cells_tran.cpu


# Gate current that swigate = 0 leaves out: the operating point in reset with
# the kit's models and with the copy, and their difference.
seq-cells-igate: $(RTL_DIR)/temvis_seq_cells.spice $(RTL_DIR)/.spiceinit $(RTL_DIR)/models/cornerMOSlv.lib tb/seq_cells_igate.sp
	@cd $(RTL_DIR) && for m in kit swigate0; do \
	  if [ $$m = kit ]; then lib=$(MOS_DIR)/cornerMOSlv.lib; else lib=models/cornerMOSlv.lib; fi; \
	  sed "1a .lib $$lib mos_tt" ../../tb/seq_cells_igate.sp >seq_cells_igate_$$m.sp; \
	  ngspice -b seq_cells_igate_$$m.sp >seq_cells_igate_$$m.log 2>&1 || { tail -20 seq_cells_igate_$$m.log; exit 1; }; \
	done; \
	awk '/^i_vdd_na = /  { v[FILENAME] = $$3 } /^i_vddt_na = / { t[FILENAME] = $$3 } \
	  END { k = "seq_cells_igate_kit.log"; z = "seq_cells_igate_swigate0.log"; \
	    if (!(k in v) || !(z in v) || !(k in t) || !(z in t)) { print "seq_cells_igate printed no result"; exit 1 } \
	    printf "i_vdd_kit_na = %.4g\ni_vdd_swigate0_na = %.4g\nigate_vdd_na = %.4g\n", v[k], v[z], v[k] - v[z]; \
	    printf "i_vddt_kit_na = %.4g\ni_vddt_swigate0_na = %.4g\nigate_vddt_na = %.4g\n", t[k], t[z], t[k] - t[z] }' \
	  seq_cells_igate_kit.log seq_cells_igate_swigate0.log

seq-cells-sleep: $(RTL_DIR)/temvis_seq_cells.spice $(RTL_DIR)/.spiceinit $(RTL_DIR)/models/cornerMOSlv.lib tb/seq_cells_sleep.sp
	@cd $(RTL_DIR) && { TIMEFORMAT='cpu_s = %U'; time ngspice -b ../../tb/seq_cells_sleep.sp >seq_cells_sleep.log 2>seq_cells_sleep.err; } 2>seq_cells_sleep.cpu \
	  || { tail -20 seq_cells_sleep.log seq_cells_sleep.err; exit 1; }
	@grep -E '^(t_done_ms|code|err|vddt_end_v|en_max_v|i_vdd_sleep_na) = ' $(RTL_DIR)/seq_cells_sleep.log \
	  || { echo "seq_cells_sleep printed no result (see $(RTL_DIR)/seq_cells_sleep.log)"; exit 1; }
	@cat $(RTL_DIR)/seq_cells_sleep.cpu
