# STA of the routed sequencer at one corner, as sign-off times a block: one
# Liberty loaded, parasitics of the routed layout, clocks propagated, on-chip
# variation with the SDC's 5 % derate, recovery/removal and clock-gating
# checks on. Run by flow/run.sh in OpenSTA (sta -no_init -exit flow/sta.tcl)
# with these variables:
#   STA_LIB      the corner's Liberty
#   STA_VERILOG  routed netlists; for temvis_seq also the top that joins them
#   STA_TOP      temvis_aon, temvis_timer or temvis_seq
#   STA_SPEF     words INSTANCE=FILE, "." for the top itself
#   STA_SDC      flow/temvis.sdc
#   STA_REPORT   file for the worst paths
# Prints "slack KIND NS" for setup, hold, recovery and removal: the worst
# over all path ends of that kind (setup takes output and path-delay ends
# too, hold the output ends; the checks of the root clock gate count as setup
# and hold); "violations electrical N", the pins past a slew, capacitance or
# fanout limit; for temvis_aon, how each timer output enters; for temvis_aon
# and temvis_seq, "slack gate_setup NS" and "slack gate_hold NS": the worst
# setup and hold slack at the GATE pin of the root clock gate (the kit's
# sg13g2_lgcp_1, whose latch takes GATE against the rising edge of CLK), and
# "clock_gates N", how many such gates the netlist holds. A netlist with no
# gate, or a gate with no timed path at its GATE pin, prints no gate slack.

read_liberty $::env(STA_LIB)
foreach file $::env(STA_VERILOG) { read_verilog $file }
link_design $::env(STA_TOP)
source $::env(STA_SDC)
foreach item $::env(STA_SPEF) {
  lassign [split $item =] path file
  if {$path eq "."} { read_spef $file } else { read_spef -path $path $file }
}
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1

# Worst slack of the path ends of one kind, or nothing if there is none.
proc worst {delay roles} {
  set found {}
  foreach end [find_timing_paths -path_delay $delay -group_path_count 1000 -endpoint_path_count 1 -sort_by_slack] {
    set role [sta::path_end_check_role $end]
    if {$role ni $roles} continue
    set slack [get_property $end slack]
    if {$found eq "" || $slack < $found} { set found $slack }
  }
  return $found
}

proc sta::path_end_check_role {end} {
  if {[$end is_check]} {
    set role [$end check_role]
  } elseif {[$end is_output_delay]} {
    set role output
  } elseif {[$end is_path_delay]} {
    set role path_delay
  } elseif {[$end is_gated_clock]} {
    set role gating
  } else {
    set role other
  }
  return $role
}

set out [open $::env(STA_REPORT) w]
puts $out "[file tail $::env(STA_LIB)]: $::env(STA_TOP)"
close $out
report_checks -path_delay max -group_path_count 3 -fields {slew capacitance} -digits 3 >> $::env(STA_REPORT)
report_checks -path_delay min -group_path_count 3 -fields {slew capacitance} -digits 3 >> $::env(STA_REPORT)
check_setup -verbose >> $::env(STA_REPORT)

# Slew, capacitance and fanout past the Liberty's or the SDC's limits.
set file $::env(STA_REPORT).electrical
report_check_types -violators -max_slew -max_capacitance -max_fanout > $file
set in [open $file]
set count [regexp -all {VIOLATED} [read $in]]
close $in
puts "violations electrical $count"

foreach {kind delay roles} {
  setup    max {setup output path_delay gating}
  hold     min {hold output path_delay gating}
  recovery max {recovery}
  removal  min {removal}
} {
  set slack [worst $delay $roles]
  if {$slack ne ""} { puts [format "slack %s %.4f" $kind $slack] }
}

# Root clock gate: the kit's sg13g2_lgcp_1 (any instance name: the flow may
# rename it), setup and hold of its latch at GATE against CLK, worst over the
# path ends at that pin. None found, or no path end at GATE: no line printed.
proc gate_pin {cell} {
  foreach pin [get_pins -of_objects $cell] {
    if {[get_property $pin lib_pin_name] eq "GATE"} { return $pin }
  }
  return {}
}
if {$::env(STA_TOP) ne "temvis_timer"} {
  set gates {}
  foreach cell [get_cells -hierarchical *] {
    if {[string match sg13g2_lgcp_* [get_property $cell ref_name]]} { lappend gates $cell }
  }
  puts "clock_gates [llength $gates]"
  foreach {kind delay} {gate_setup max gate_hold min} {
    set found {}
    foreach cell $gates {
      set pin [gate_pin $cell]
      foreach end [find_timing_paths -to $pin -path_delay $delay -group_path_count 10 -endpoint_path_count 10] {
        if {![$end is_check]} continue
        set slack [get_property $end slack]
        if {$found eq "" || $slack < $found} { set found $slack }
      }
    }
    if {$found ne ""} { puts [format "slack %s %.4f" $kind $found] }
  }
  if {[llength $gates]} {
    report_checks -to [gate_pin [lindex $gates 0]] -path_delay min_max \
      -fields {slew capacitance} -digits 3 >> $::env(STA_REPORT)
  }
}

# temvis_aon: each timer output must reach the logic through one input of its
# isolation gate (a kit and2, any drive) and nothing else: no buffer, no
# other gate whose input would float while VDDT is cut.
if {$::env(STA_TOP) eq "temvis_aon"} {
  foreach port [get_ports t_*] {
    set name [get_full_name $port]
    set loads {}
    foreach pin [get_pins -of_objects [get_nets $name]] {
      if {[get_property $pin direction] eq "input"} {
        lappend loads "[get_property [get_cells -of_objects $pin] ref_name]/[get_property $pin lib_pin_name]"
      }
    }
    if {[llength $loads] == 1 && [regexp {^sg13g2_and2_\d+/[AB]$} [lindex $loads 0]]} {
      puts "isolated $name [lindex $loads 0]"
    } else {
      puts "isolation broken at $name: [join $loads {, }]"
    }
  }
}
