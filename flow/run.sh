#!/usr/bin/env bash
# TEMVIS sequencer on the stock flow (ORFS at $FLOW_HOME, platform ihp-sg13g2,
# the kit's sg13g2_stdcell Liberty): temvis_aon and temvis_timer are each
# synthesised (slang, -D SYNTHESIS), placed, given a clock tree, repaired at
# the slow and the fast corner together and routed, as two macros, under
# build/flow/. The routed macros are then timed in OpenSTA with flow/sta.tcl,
# one corner loaded at a time (slow: 1.08 V, 125 C, extracted C +12 %; fast:
# 1.32 V, -40 C, C -12 %), with the 5 % derate of flow/temvis.sdc: each macro
# alone, and both joined as rtl/temvis_seq.sv joins them (the top netlist is
# written from that file by Yosys), where the reset rst_sync_n from
# temvis_aon meets the timer's flip-flops (recovery and removal).
#
# Prints, last:
#   electrical_violations  pins past a slew, capacitance or fanout limit
#                        (Liberty's, and the SDC's fanout of 8), all sessions
#   joint_hold_slack_ns  worst hold slack of the joined macros, both corners
#   removal_slack_ns     worst removal slack of the joined macros, both corners
#   setup_slack_ns       worst setup-type slack (setup, recovery, gating, ports,
#                        path delay): each macro and the joined, both corners
#   hold_slack_ns        worst hold-type slack (hold, removal, gating, ports):
#                        each macro and the joined, both corners
#   clock_gate_setup_slack_ns, clock_gate_hold_slack_ns
#                        setup and hold slack of the root clock gate's
#                        enable (GATE of the kit's sg13g2_lgcp_1 against the
#                        rising edge of CLK), temvis_aon alone and joined,
#                        both corners; a session that finds not exactly one
#                        gate, or no timed path at its GATE pin, fails
#   route_violations     the detailed router's DRC errors left after its last
#                        iteration plus the nets that break the antenna rule,
#                        both macros summed (ORFS metrics 5_2_route.json)
# Stages: flow/run.sh route places and routes both macros from scratch (what
# `make all` runs, once, when the RTL or a flow file is newer than the routed
# netlists); flow/run.sh time times what build/flow holds and prints the
# figures (the flow bench, `make -s flow-time`, after make has routed them if
# stale); with no stage, both, one after the other.
# It also checks that each timer output enters temvis_aon through its kit
# and2 isolation gate and nothing else. Any failed step, check or unread
# figure exits non-zero. At most two threads: each macro's flow on one.
#
# Last run (make -s flow, 8-core machine shared with other jobs), with the
# root clock gate:
#   electrical_violations = 0
#   joint_hold_slack_ns = 0.133  (fast corner)
#   removal_slack_ns = 5000.173  (rst_sync_n into the timer, fast corner)
#   setup_slack_ns = 999.522     (temvis_aon, a port path: both 2,000 ns port
#                                 budgets in one half period)
#   hold_slack_ns = 0.133        (the same path as the joint figure; the timer
#                                 alone gives it too)
#   clock_gate_setup_slack_ns = 9998.864  (slow corner: GATE has the whole
#                                 period, from the rising edge that sets
#                                 done_q to the next)
#   clock_gate_hold_slack_ns = 0.248      (fast corner: done_q, clocked after
#                                 the gate, through its inverter to GATE)
#   route_violations = 0
# CPU time of that run (bash time): 116 s user + 36 s system, 84 s wall.
# temvis_aon's clock tree now lies wholly after the gate: CLK reaches only
# the gate's CLK pin; after it, two inverters for the falling-edge
# synchroniser and the output buffer of gclk (no tree buffer: 7 sinks).
set -euo pipefail
export TMPDIR=/tmp TERM=xterm
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow} PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS at FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
[ -d "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" ] || { echo "flow: no ihp-sg13g2 kit at PDK_ROOT=$PDK_ROOT" >&2; exit 1; }

root=$(cd "$(dirname "$0")/.." && pwd)
stage=${1:-all}
case $stage in route|time|all) ;; *) echo "flow: unknown stage '$stage' (route, time or none)" >&2; exit 1 ;; esac
work=$root/build/flow
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
designs="temvis_aon temvis_timer"
res() { echo "$work/results/ihp-sg13g2/$1/base"; }

fail() { echo "flow: $*" >&2; exit 1; }

# ---- the two macros, each from scratch, side by side on one thread each ----
if [ "$stage" != time ]; then
  for d in $designs; do
    rm -rf "$work"/{results,logs,reports,objects}/ihp-sg13g2/$d "$work/run_$d"
    mkdir -p "$work/run_$d"
  done
  pids=()
  for d in $designs; do
    ( cd "$work/run_$d" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/${d#temvis_}.mk" \
        TEMVIS_ROOT="$root" WORK_HOME="$work" NUM_CORES=1 "$(res $d)/6_final.v" >"$work/$d.log" 2>&1 ) &
    pids+=($!)
  done
  status=0
  for i in "${!pids[@]}"; do
    wait "${pids[$i]}" || { d=$(echo $designs | cut -d' ' -f$((i + 1))); echo "flow: $d failed (see $work/$d.log):" >&2
                            tail -20 "$work/$d.log" >&2; status=1; }
  done
  [ $status -eq 0 ] || exit 1
fi
[ "$stage" != route ] || exit 0
for d in $designs; do
  [ -s "$(res $d)/6_final.v" ] && [ -s "$(res $d)/6_final.spef" ] || fail "$d is not routed (flow/run.sh route)"
done

# ---- detailed router's violations, read from its metrics ----
violations=0
for d in $designs; do
  m=$work/logs/ihp-sg13g2/$d/base/5_2_route.json
  n=$(python3 -c 'import json, sys
d = json.load(open(sys.argv[1]))
print(int(d["detailedroute__route__drc_errors"]) + int(d["detailedroute__antenna__violating__nets"]))' "$m") \
    || fail "no DRC or antenna count in $m"
  [[ $n =~ ^[0-9]+$ ]] || fail "unreadable violation count in $m"
  violations=$((violations + n))
done

# ---- parasitics at each corner: ORFS's extraction (the kit's rules), C scaled ----
sta_dir=$work/sta
rm -rf "$sta_dir"; mkdir -p "$sta_dir"
for d in $designs; do
  for c in slow:1.12 fast:0.88; do
    out=$sta_dir/${d}_${c%%:*}.spef
    sed "s/^\*C_UNIT 1 PF$/*C_UNIT ${c#*:} PF/" "$(res $d)/6_final.spef" >"$out"
    grep -q "^\*C_UNIT ${c#*:} PF$" "$out" || fail "no C_UNIT to scale in $(res $d)/6_final.spef"
  done
done

# ---- the top that joins them, from rtl/temvis_seq.sv, the macros as black boxes ----
yosys -q -l "$sta_dir/top.yosys.log" -p "read_verilog -lib $(res temvis_aon)/6_final.v $(res temvis_timer)/6_final.v;
  read_slang $root/rtl/temvis_seq.sv --top temvis_seq; hierarchy -check -top temvis_seq; opt_clean -purge;
  check -assert; write_verilog -noattr -selected $sta_dir/temvis_seq_top.v" >/dev/null \
  || fail "the joining top was not written (see $sta_dir/top.yosys.log)"

# ---- STA: one session for each corner and design ----
run_sta() {  # corner top verilog spef
  STA_LIB=$lib/$2 STA_TOP=$3 STA_VERILOG=$4 STA_SPEF=$5 STA_SDC=$root/flow/temvis.sdc \
    STA_REPORT=$sta_dir/$3_$1.rpt sta -no_init -exit "$root/flow/sta.tcl" >"$sta_dir/$3_$1.log" 2>&1 \
    || fail "STA of $3 at $1 failed (see $sta_dir/$3_$1.log)"
  grep -q '^Error' "$sta_dir/$3_$1.log" && fail "STA of $3 at $1 reported an error (see $sta_dir/$3_$1.log)"
  for k in setup hold recovery removal; do
    grep -Eq "^slack $k -?[0-9]+\.[0-9]+$" "$sta_dir/$3_$1.log" || fail "no $k slack from $3 at $1"
  done
  grep -Eq "^violations electrical [0-9]+$" "$sta_dir/$3_$1.log" || fail "no electrical check from $3 at $1"
  # the root clock gate (temvis_aon alone and joined): one gate, its setup and hold at GATE
  if [ "$3" != temvis_timer ]; then
    grep -Eq "^clock_gates 1$" "$sta_dir/$3_$1.log" || fail "not one root clock gate (sg13g2_lgcp) in $3 at $1"
    for k in gate_setup gate_hold; do
      grep -Eq "^slack $k -?[0-9]+\.[0-9]+$" "$sta_dir/$3_$1.log" || fail "no $k slack (no timed path to the clock gate) from $3 at $1"
    done
  fi
  sed -n "s/^slack \([a-z_]*\) \(.*\)$/$1 $3 \1 \2/p" "$sta_dir/$3_$1.log" >>"$sta_dir/slacks.txt"
  electrical=$((electrical + $(sed -n 's/^violations electrical //p' "$sta_dir/$3_$1.log")))
}
electrical=0
for c in slow:sg13g2_stdcell_slow_1p08V_125C.lib fast:sg13g2_stdcell_fast_1p32V_m40C.lib; do
  corner=${c%%:*}
  for d in $designs; do
    run_sta "$corner" "${c#*:}" "$d" "$(res $d)/6_final.v" ".=$sta_dir/${d}_$corner.spef"
  done
  run_sta "$corner" "${c#*:}" temvis_seq \
    "$(res temvis_aon)/6_final.v $(res temvis_timer)/6_final.v $sta_dir/temvis_seq_top.v" \
    "u_aon=$sta_dir/temvis_aon_$corner.spef u_timer=$sta_dir/temvis_timer_$corner.spef"
done

# ---- isolation: each timer output reaches temvis_aon's logic only through its and2 ----
iso=$(grep -c '^isolated ' "$sta_dir/temvis_aon_slow.log" || true)
[ "$iso" -eq 8 ] || { grep '^isolation' "$sta_dir/temvis_aon_slow.log" >&2; fail "$iso of 8 timer outputs enter temvis_aon through their isolation gate alone"; }

# ---- figures ----
column -t "$sta_dir/slacks.txt"
awk -v v="$violations" -v e="$electrical" '
  function lo(a, b) { return a < b ? a : b }
  { k = $2 " " $3; if (!(k in s) || $4 + 0 < s[k]) s[k] = $4 + 0 }
  END {
    setup = ""; hold = ""
    for (k in s) { split(k, p, " ")
      if (p[2] == "setup" || p[2] == "recovery") setup = (setup == "") ? s[k] : lo(setup, s[k])
      if (p[2] == "hold" || p[2] == "removal") hold = (hold == "") ? s[k] : lo(hold, s[k]) }
    gs = ""; gh = ""
    for (k in s) { split(k, p, " ")
      if (p[2] == "gate_setup") gs = (gs == "") ? s[k] : lo(gs, s[k])
      if (p[2] == "gate_hold") gh = (gh == "") ? s[k] : lo(gh, s[k]) }
    if (!("temvis_seq hold" in s) || !("temvis_seq removal" in s) || setup == "" || hold == "") exit 1
    if (!("temvis_aon gate_setup" in s) || !("temvis_seq gate_setup" in s) || \
        !("temvis_aon gate_hold" in s) || !("temvis_seq gate_hold" in s)) exit 1
    printf "electrical_violations = %d\n", e
    printf "joint_hold_slack_ns = %.3f\n", s["temvis_seq hold"]
    printf "removal_slack_ns = %.3f\n", s["temvis_seq removal"]
    printf "setup_slack_ns = %.3f\n", setup
    printf "hold_slack_ns = %.3f\n", hold
    printf "clock_gate_setup_slack_ns = %.3f\n", gs
    printf "clock_gate_hold_slack_ns = %.3f\n", gh
    printf "route_violations = %d\n", v
  }' "$sta_dir/slacks.txt" || fail "slacks could not be read from $sta_dir/slacks.txt"
