* TEMVIS power: the sequencer's root clock gate alone after DONE (kit sg13g2_lgcp_1 on transistors, GATE low)
*
* The always-on part's clock gate (temvis_aon u_cg, routed as aon_8 in build/rtl/temvis_seq_routed.spice) is the one
* cell of the sequencer that still sees the free-running clock after DONE: GATE = run = ~done_q is low, so GCLK holds
* low, but the cell's own clock inverters (CLKB, CLKBB), the latch's clocked switches and the CLK input of its output
* NAND keep switching at 100 kHz. This deck runs the kit's transistor netlist of sg13g2_lgcp_1
* ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice) alone, driven and loaded as in the power
* bench's part (b) and the routed netlist, and reads its average VDD current: its share of the sequencer's standby.
* Run by make power-clock-gate (mk/power.mk, outside CI), which puts the kit's models (MOS lv, gate tunnelling on as
* the kit sets it, as in part (b)), the sign-off's simulator options, the temperature and VDD in front of it.
*
* Drive: CLK as benches/power_seq_gated.sp drives the sequencer's clock pin: a 100 kHz PWL with 5 ns edges (points
* every 0.5 ns), through 1 kOhm, 20 fF on the pin. GATE: from a kit inv_1 whose input is done_q = 1, as the routed
* aon_35 drives it, with the flow's 1.54 fF of wire on run (6_final.spef of temvis_aon).
* Load on GCLK as routed (aon_net6): the gclk port buffer (buf_1, which drives the timer's clock-root buf_2), the four
* result flip-flops' CLK (dfrbpq_1) and the two clock inverters of the falling-edge synchroniser (inv_1), with the
* flow's 7.05 fF of wire. The loads and the GATE driver sit on their own supply (vld), so that vvdd carries the clock
* gate's current alone; their inputs hold the gated state's values (RESET_B = 1; D of err_q 0, done_q 1, code_q[1] 0,
* the inverted code_q[0] 1).
*
* Prints (average VDD current of the gate, over four whole clock cycles from 40 us):
*   i_clock_gate_na       the gate's standby share (switching and leakage)
*   i_first_na, i_last_na the window's first and last two cycles (settled when they agree)
*   i_leak_clk_hi_na, i_leak_clk_lo_na  static current late in a high and in a low phase of CLK
*   e_cycle_fj            switching energy from VDD per clock cycle: (i_clock_gate - mean static) x 10 us x VDD
*   gclk_max_mv           GCLK's highest point over the window; gate_ok = 1 when it stays below VDD/10 and the
*                         run reached its end (85 us)
* Accuracy: largest step 20 ns and the clock's edge points as breakpoints, abstol 1e-14 A and vntol 1e-7 V, as the
* gated part (b) (doc/failures.md F11, F29).
* Read at tt, 27 C, 1.2 V (make power-clock-gate, 18 CPU-s): 3.231 nA, of it 0.30 nA static (0.278 with CLK high,
* 0.325 low) and 35.2 fJ a cycle of switching; GCLK rose no higher than 3.1 uV. The kit's Liberty (typical, 1.2 V,
* 25 C) gives 0.38 nW of leakage in this state and 16.1 fJ a cycle at its fastest input slew (18.6 ps), 30.2 fJ at its
* slowest (2.5 ns): the clock inverters' crowbar current grows with the edge time. The same deck with 2 ns and 0.5 ns
* edges read 2.071 nA (21.2 fJ) and 1.558 nA (15.1 fJ); with 1 ns edges ngspice stopped at 15 us (timestep too small
* on clk).

* Supplies: the gate's own (measured) and the loads' and GATE driver's
vvdd vdd 0 {vdd}
vld vld 0 {vdd}

* Clock as in benches/power_seq_gated.sp: rising edges (5 ns) at 5 us + k x 10 us, falling at 10 us + k x 10 us
vclk clks 0 pwl(0 0 5u 0 5.0005u {0.1*vdd} 5.001u {0.2*vdd} 5.0015u {0.3*vdd} 5.002u {0.4*vdd} 5.0025u {0.5*vdd}
+ 5.003u {0.6*vdd} 5.0035u {0.7*vdd} 5.004u {0.8*vdd} 5.0045u {0.9*vdd} 5.005u {vdd} 10u {vdd} 10.0005u {0.9*vdd}
+ 10.001u {0.8*vdd} 10.0015u {0.7*vdd} 10.002u {0.6*vdd} 10.0025u {0.5*vdd} 10.003u {0.4*vdd} 10.0035u {0.3*vdd}
+ 10.004u {0.2*vdd} 10.0045u {0.1*vdd} 10.005u 0 15u 0) r=5u
rclk clks clk 1k
cclk clk 0 20f

* GATE held low as after DONE: run = ~done_q from a kit inv_1 (routed aon_35), done_q = 1
xgd run dq vld 0 sg13g2_inv_1
vdq dq 0 {vdd}
crun run 0 1.54f

* The gate under test (routed aon_8: GCLK CLK GATE)
xcg gclk clk run vdd 0 sg13g2_lgcp_1

* GCLK's load as routed: wire, port buffer to the timer's clock root, four result flops, two synchroniser inverters
cgclk gclk 0 7.05f
xlb gclk_t gclk vld 0 sg13g2_buf_1
xlt gclk_r gclk_t vld 0 sg13g2_buf_2
cgclk_t gclk_t 0 0.75f
xlf_er q_er gclk d0 vld vld 0 sg13g2_dfrbpq_1
xlf_dn q_dn gclk vld vld vld 0 sg13g2_dfrbpq_1
xlf_c1 q_c1 gclk d0 vld vld 0 sg13g2_dfrbpq_1
xlf_c0 q_c0 gclk vld vld vld 0 sg13g2_dfrbpq_1
vd0 d0 0 0
xli1 gclk_n1 gclk vld 0 sg13g2_inv_1
xli2 gclk_n2 gclk vld 0 sg13g2_inv_1

.save v(vdd) v(clk) v(gclk) v(run) i(vvdd)

.control
option abstol=1e-14 vntol=1e-7
tran 0.5u 85u 0 20n
rusage time
let ivdd = -i(vvdd)
meas tran i_cg avg ivdd from=40u to=80u
meas tran i_first avg ivdd from=40u to=60u
meas tran i_last avg ivdd from=60u to=80u
* static: late in the high phase (rise at 45 us, fall at 50 us) and in the low phase (fall at 50 us, rise at 55 us)
meas tran i_lk_hi avg ivdd from=47u to=49.9u
meas tran i_lk_lo avg ivdd from=52u to=54.9u
meas tran gclk_max max v(gclk) from=40u to=80u
let vddv = v(vdd)[0]
let i_clock_gate_na = i_cg * 1e9
let i_first_na = i_first * 1e9
let i_last_na = i_last * 1e9
let i_leak_clk_hi_na = i_lk_hi * 1e9
let i_leak_clk_lo_na = i_lk_lo * 1e9
let e_cycle_fj = (i_cg - 0.5 * (i_lk_hi + i_lk_lo)) * 10e-6 * vddv * 1e15
let gclk_max_mv = gclk_max * 1e3
* the run must reach its end (a stopped transient leaves the measures at 0)
let t_end = time[length(time) - 1]
let gate_ok = (gclk_max lt (0.1 * vddv)) and (t_end ge 84.999u)
print i_clock_gate_na i_first_na i_last_na i_leak_clk_hi_na i_leak_clk_lo_na e_cycle_fj gclk_max_mv gate_ok
.endc
.end
