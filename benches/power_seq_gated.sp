* TEMVIS power, part (b) of two, gated: the sequencer's own supply current once DONE has gated its timer
*
* The sequencer as routed by the stock flow (build/rtl/temvis_seq_routed.spice; or the Yosys-mapped
* build/rtl/temvis_seq_cells.spice, the same subcircuit) on transistors with the kit's models
* as the sign-off command supplies them (PSP gate tunnelling on), VDDT behind the kit PMOS header as temvis_core's
* xmpt, with the inputs and loads of benches/power_seq_cal.sp but for the comparators' (both 0 here, as the core
* holds them while gated). The rest of the macro is part (a), benches/power_macro.sp; standby_current is the sum of
* the two runs (mk/power.mk).
* The gated state is reached by the sequencer's short path: VREF_OK is held low, so the timer flags the missing
* reference at cycle 2 and DONE gates it at cycle 3, 1.7 ms sooner than after a calibration. The gated state is the
* same (timer unpowered behind the header, the always-on cells holding CODE, ERR, DONE with their clock gated, the
* clock pin running) but for one always-on flip-flop and its output gate, which hold ERR = 1 here and ERR = 0 after a
* calibration: at tt, 27 C a kit dfrbpq_1 with two and2_1 on its output draws 0.71 nA holding 1 and 0.57 nA holding 0,
* so this part reads about 0.14 nA high.
* Window: four whole clock cycles from 200 us after DONE, where the timer rail VDDT has settled. The routed netlist's
* timer (about 1 pF on its rail) drains VDDT through its own leakage once the header is off, nearly linearly: run to
* 600 us after DONE at tt, 27 C (this deck with a longer transient, 1,567 CPU-s), VDDT read 0.502, 0.392, 0.288 V at
* the start, middle and end of a window from 40 us after DONE (the window this deck had), 0.113 V at 120 us, 7.7 mV at
* 200 us, 6.9 mV at 240 us and 6.75 mV from 320 us on. Over 40 us windows from 40, 80, 120, 160 and 200 us after DONE
* the VDD current read 9.004, 9.026, 9.035, 9.040 and 9.040 nA, then 9.034 to 9.038 nA up to 560 us: the halves of the
* window from 40 us agreed within 0.16 % with the rail still falling 5 mV a microsecond, because the header's and the
* always-on cells' currents hardly depend on VDDT (that figure was 0.4 % below the settled one), and tools/power_sum.py
* now fails a window whose rail still moves. From 200 us the window's halves move VDDT by 0.62 and 0.20 mV (bound
* 0.037 nA). The run to 307 us (t_done + 240 us) in place of 147 us costs about 2.2 CPU-s per simulated microsecond
* more, about 350 s.
* Earlier figures: the Yosys-mapped netlist read 5.613 and 5.619 nA over the first and last two cycles of a window from
* 50 to 110 us after DONE; the routed netlist read 13.05 nA while the flow's clock tree of temvis_aon sat on CLK ahead
* of an OR clock gate and kept switching after DONE (F23); with the kit's latch-based gate at the root (R9) only the
* gate's CLK pin sees the clock after DONE (its own share: benches/power_clock_gate.sp). Prints i_seq_gated_na
* (average VDD current, header included), i_first_na and i_last_na (the window's first and last two cycles:
* tools/power_sum.py fails the sum when they disagree), the timer rail at the window's start, middle and end
* (vddt_start_v, vddt_mid_v, vddt_end_v) and its length t_win_us (tools/power_sum.py fails the sum when the rail's
* capacitance times its slope, the most by which its movement shifts the gated current, exceeds the current's settling
* tolerance: a rail decaying at a steady slope shifts both halves of the window alike, which the current check alone
* passes), and seq_ok = 1 when DONE, ERR and CODE 01 hold at the end and EN, RLS, WR, STB stay low after DONE.
* Convergence and accuracy aids as benches/power_seq_cal.sp: PWL clock with its edge points as breakpoints, largest
* step 20 ns (doc/failures.md F11, F13, F29).
* Run by make power-sum (mk/power.mk), which adds the sign-off header and the cells.

* Supplies: VDD for the always-on cells and, through the header, the timer; the loads' own supply
vvdd vdd 0 {vdd}
vld vld 0 {vdd}

* Timer header as temvis_core's xmpt (sg13_lv PMOS 4/0.13, off while SLEEP = 1) with its 50 fF of timer rail on the
* timer's cells' rail, as temvis_core has it (the 1 Ohm of rail that stood between them, 50 fs with the 50 fF, stopped
* ngspice at the root clock gate's edge, doc/failures.md F29)
xmpt vddt sleep vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
cw_vddt vddt 0 50f

* Clock: rising edges (5 ns, points every 0.5 ns) at 5 us + k x 10 us, falling at 10 us + k x 10 us
vclk clks 0 pwl(0 0 5u 0 5.0005u {0.1*vdd} 5.001u {0.2*vdd} 5.0015u {0.3*vdd} 5.002u {0.4*vdd} 5.0025u {0.5*vdd}
+ 5.003u {0.6*vdd} 5.0035u {0.7*vdd} 5.004u {0.8*vdd} 5.0045u {0.9*vdd} 5.005u {vdd} 10u {vdd} 10.0005u {0.9*vdd}
+ 10.001u {0.8*vdd} 10.0015u {0.7*vdd} 10.002u {0.6*vdd} 10.0025u {0.5*vdd} 10.003u {0.4*vdd} 10.0035u {0.3*vdd}
+ 10.004u {0.2*vdd} 10.0045u {0.1*vdd} 10.005u 0 15u 0) r=5u
vrst rsts 0 pwl(0 0 15u 0 15.005u {vdd})
* inputs as the core holds them while gated: comparators cleared (CLR = ENB), VREF check gated by EN
vlo los 0 0
vhi his 0 0
vok oks 0 0
rclk clks clk 1k
rrst rsts rst_n 1k
rlo los cmp_lo 1k
rhi his cmp_hi 1k
rok oks vref_ok 1k
cclk clk 0 20f
crst rst_n 0 20f
clo cmp_lo 0 20f
chi cmp_hi 0 20f
cok vref_ok 0 20f

xseq clk rst_n cmp_lo cmp_hi vref_ok en rls wr stb code1 code0 err done sleep vdd vddt 0 temvis_seq_cells

* Loads: the cells that take each output in temvis_core, and the next stages of the output pins
xlen en_l en vld 0 sg13g2_buf_1
xlwr wr_l wr vld 0 sg13g2_buf_1
xlrls rls_l rls vld 0 sg13g2_inv_1
xlstb stb_l stb vld 0 sg13g2_buf_2
xlc1 c1_l code1 vld 0 sg13g2_inv_1
xlc0 c0_l code0 vld 0 sg13g2_inv_1
xler er_l err vld 0 sg13g2_inv_1
xldn dn_l done vld 0 sg13g2_inv_1
cwc1 code1 0 20f
cwc0 code0 0 20f
cwer err 0 20f
cwdn done 0 20f

.save v(vdd) v(rst_n) v(en) v(wr) v(rls) v(stb) v(err) v(done) v(code1) v(code0) v(vddt) i(vvdd)

* Tighter absolute tolerances than the sign-off header's defaults (abstol 1e-12 A, vntol 1e-6 V): with them ngspice
* stopped at 30.00028 us, the falling edge that releases the timer's reset ('timestep too small' on VDDT) with the
* routed netlist of the root clock gate; with these it runs through. In the calibration part, which runs through
* either way, they leave i_count and q_start as they were to 2e-5 (doc/failures.md F29).
.control
option abstol=1e-14 vntol=1e-7
tran 0.5u 307u 0 20n
rusage time
let vhalf = 0.5 * v(vdd)[0]
let ivdd = -i(vvdd)
meas tran t_done when v(done)=$&vhalf rise=1
let t_w0 = t_done + 200u
let t_w1 = t_w0 + 40u
let t_w2 = t_w0 + 20u
let t_w3 = t_w1 - 20u
meas tran i_sleep avg ivdd from=$&t_w0 to=$&t_w1
meas tran i_first avg ivdd from=$&t_w0 to=$&t_w2
meas tran i_last avg ivdd from=$&t_w3 to=$&t_w1
meas tran vddt_start find v(vddt) at=$&t_w0
meas tran vddt_mid find v(vddt) at=$&t_w2
meas tran vddt_end find v(vddt) at=$&t_w1
meas tran v_en max v(en) from=$&t_done to=$&t_w1
meas tran v_rls max v(rls) from=$&t_done to=$&t_w1
meas tran v_wr max v(wr) from=$&t_done to=$&t_w1
meas tran v_stb max v(stb) from=$&t_done to=$&t_w1
* DONE must hold from 1 us after its crossing (from the crossing itself, the window can take the point before it)
let t_dh = t_done + 1u
meas tran v_dn min v(done) from=$&t_dh to=$&t_w1
meas tran v_er find v(err) at=$&t_w1
meas tran v_c1 find v(code1) at=$&t_w1
meas tran v_c0 find v(code0) at=$&t_w1
let quiet_ok = (v_en lt vhalf) and (v_rls lt vhalf) and (v_wr lt vhalf) and (v_stb lt vhalf)
let seq_ok = quiet_ok and (v_dn gt vhalf) and (v_er gt vhalf) and (v_c1 lt vhalf) and (v_c0 gt vhalf)
let t_done_us = t_done * 1e6
let i_seq_gated_na = i_sleep * 1e9
let i_first_na = i_first * 1e9
let i_last_na = i_last * 1e9
let vddt_start_v = vddt_start
let vddt_mid_v = vddt_mid
let vddt_end_v = vddt_end
let t_win_us = (t_w1 - t_w0) * 1e6
print t_done_us i_seq_gated_na i_first_na i_last_na vddt_start_v vddt_mid_v vddt_end_v t_win_us seq_ok
write power_seq_gated.raw
.endc
.end
