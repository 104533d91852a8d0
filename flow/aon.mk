# temvis_aon: the always-on part (supply VDD), one routed macro.
include $(TEMVIS_ROOT)/flow/common.mk
export DESIGN_NAME     = temvis_aon
export DESIGN_NICKNAME = temvis_aon
export VERILOG_FILES   = $(TEMVIS_ROOT)/rtl/temvis_aon.sv

# 25 cells, 450 um2 after synthesis.
export CORE_UTILIZATION = 40

# Outputs buffered, inputs not: each timer output enters through its own
# isolation AND (kit and2, both inputs in the NMOS stack). An input buffer
# ahead of it would float with VDDT cut and draw crowbar current.
export BUFFER_PORTS_ARGS = -outputs
