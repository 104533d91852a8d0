# TEMVIS sequencer on the stock flow (ORFS, platform ihp-sg13g2): settings that
# temvis_aon (flow/aon.mk) and temvis_timer (flow/timer.mk) share.
# TEMVIS_ROOT is the project's root, set by flow/run.sh.
export PLATFORM      = ihp-sg13g2
export SDC_FILE      = $(TEMVIS_ROOT)/flow/temvis.sdc

# SystemVerilog through slang; SYNTHESIS selects the isolation gates written
# as kit cells (sg13g2_and2_1) in temvis_aon.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D SYNTHESIS

# The kit's own Liberty (its stdcell revision, not the flow's copy): typical
# for synthesis, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) for placement,
# tree, repair and routing, both corners at once.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold repaired 0.1 ns past zero at both corners (the SDC's 5 % derate
# included), so that the extracted parasitics of the routed layout, with
# +/-12 % capacitance in the final STA, keep it positive. Setup needs no
# margin at 100 kHz.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: a small macro, no core ring. Metal1 rails, Metal4 and Metal5
# stripes (flow/pdn.tcl); 4 um between core and die for the pins' escapes.
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PDN_TCL           = $(TEMVIS_ROOT)/flow/pdn.tcl
export PLACE_DENSITY     = 0.70

# Tracks on the cells' grid (0.48 um sites, 0.42 um of a 3.78 um row): the
# router's pin access on the timer takes 22 s with them, 85 s with the
# platform's. Global routing holds back 30 % of Metal2 to Metal5.
export MAKE_TRACKS   = $(TEMVIS_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(TEMVIS_ROOT)/flow/fastroute.tcl

# The Liberty fanout limit of 8 holds on the clock nets too: leaves of at
# most 8 sinks, and buffers every 100 um from the root.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Fill without decaps (decap cells placed after routing leave DRC errors).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
