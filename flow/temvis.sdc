# TEMVIS sequencer: constraints of temvis_aon and temvis_timer, each routed as
# its own macro, and of the two joined as temvis_seq (rtl/temvis_seq.sv) for
# the STA across them. Units are the Liberty's: ns, pF.
#
# One clock, 100 kHz. Inside temvis_aon it passes the root clock gate (the
# kit's sg13g2_lgcp_1, enabled by ~done_q) and leaves as port gclk, which
# clocks the timer. No generated clock is needed: the gate passes the clock
# unchanged while enabled (OpenSTA propagates clk through its CLK -> GCLK
# arc, and checks GATE against the rising edge of CLK with the cell's own
# setup and hold), nothing divides the clock. Port gclk of temvis_aon, the
# timer's clock, is no data endpoint: the joined STA times what it clocks.
#
# Every signal between the two modules is launched on the falling edge and
# captured on the rising edge: half a period, 5,000 ns. Each side of a
# crossing has a budget of 2,000 ns of it at its port, which leaves 1,000 ns
# unassigned; the joined STA times the crossings as drawn.
# The sensor's digital pins (comparators, VREF_OK in; EN, RLS, WR, STB,
# CODE, ERR, DONE, SLEEP out) get the same 2,000 ns: the comparators are
# strobed on a falling edge and sampled on the next rising one, and the
# sensor acts on its controls within microseconds, not nanoseconds.
# Budgets count from the clock at the port, not from the mean arrival at
# the registers: the tree's 0.2 to 0.5 ns is 0.02 % of a budget, so the
# flow needs no second reading of this file after its clock tree.

set clk_period 10000.0
set port_budget 2000.0

# The design read: its ports tell which one.
if {[llength [get_ports -quiet t_en]]} {
  set design aon
} elseif {[llength [get_ports -quiet cmp_lo]]} {
  set design timer
} else {
  set design seq
}

if {$design eq "seq"} {
  # temvis_seq: din = {vref_ok, cmp_hi, cmp_lo, rst_n, clk}, dout all outputs
  set clk_port    [get_ports {din[0]}]
  set rst_port    [get_ports {din[1]}]
  set analog_in   [get_ports {din[2] din[3] din[4]}]
  set from_timer  {}
  set to_sensor   [get_ports {dout[*]}]
  set to_timer    {}
} elseif {$design eq "aon"} {
  set clk_port    [get_ports clk]
  set rst_port    [get_ports rst_n]
  set analog_in   {}
  set from_timer  [get_ports {t_code[*] t_err t_done t_en t_rls t_wr t_stb}]
  set to_sensor   [get_ports {en rls wr stb code[*] err done sleep}]
  set to_timer    [get_ports rst_sync_n]
} else {
  set clk_port    [get_ports clk]
  set rst_port    {}
  set analog_in   [get_ports {vref_ok cmp_lo cmp_hi}]
  # rst_n is rst_sync_n of temvis_aon, launched on the falling edge
  set from_timer  [get_ports rst_n]
  set to_sensor   {}
  set to_timer    [get_ports {en rls wr stb code[*] err done}]
}

create_clock -name clk -period $clk_period $clk_port
# least hold and setup uncertainty: jitter of the bench clock, and the flow's
# estimates before the tree
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: driven by a kit buffer (x4), loaded by 10 fF; fanout 8 as the
# Liberty's, on clocks too.
set inputs [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Launched on the falling edge (outside, or in the other module).
foreach ports [list $analog_in $from_timer] {
  if {[llength $ports]} {
    set_input_delay -clock clk -clock_fall -max $port_budget $ports
    set_input_delay -clock clk -clock_fall -min 0.0 $ports
  }
}
# Captured on the rising edge (by the other module), or settled by it (the sensor).
foreach ports [list $to_sensor $to_timer] {
  if {[llength $ports]} {
    set_output_delay -clock clk -max $port_budget $ports
    set_output_delay -clock clk -min 0.0 $ports
  }
}

# RST_N is asynchronous: it asserts at once, and only the reset synchroniser
# (sync1_q, sync2_q) sees its release. The release keeps a bound of its own,
# 2,000 ns from the pin, with no hold (removal) check.
if {[llength $rst_port]} {
  set_input_delay -clock clk 0.0 $rst_port
  # async reset: bound on its propagation, not a clocked capture
  set_max_delay -ignore_clock_latency $port_budget -from $rst_port
  # async reset: its release is synchronised, so no removal check
  set_false_path -hold -from $rst_port
}
