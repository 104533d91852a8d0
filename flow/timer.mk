# temvis_timer: the timer (supply VDDT behind the header), one routed macro.
include $(TEMVIS_ROOT)/flow/common.mk
export DESIGN_NAME     = temvis_timer
export DESIGN_NICKNAME = temvis_timer
export VERILOG_FILES   = $(TEMVIS_ROOT)/rtl/temvis_timer.sv

# 97 cells (24 flip-flops), 1,900 um2 after synthesis.
export CORE_UTILIZATION = 60
