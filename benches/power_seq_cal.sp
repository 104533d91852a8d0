* TEMVIS power, part (b) of two, calibration: the sequencer's own supply current while it counts
*
* The sequencer as routed by the stock flow (build/rtl/temvis_seq_routed.spice, from flow/run.sh; the Yosys-mapped
* build/rtl/temvis_seq_cells.spice has the same subcircuit), every cell on transistors with the
* kit's models as the sign-off command supplies them (PSP gate tunnelling on): always-on cells on VDD, timer cells on
* VDDT behind the kit PMOS header, as temvis_core's xmpt (4/0.13, gate SLEEP) with its 50 fF of timer rail.
* The rest of the macro is part (a), benches/power_macro.sp (sensor, comparators and the core's kit cells on
* transistors, the sequencer as RTL); calibration_current is the sum of the two runs (mk/power.mk).
* Inputs as in benches/power_macro.sp: 100 kHz clock with rising edges at 5 us + k x 10 us, RST_N released at 15 us,
* each through 1 kOhm with 5 ns edges and 20 fF of route; comparators held at the typical result (LO = 1, HI = 0) and
* VREF_OK = 1. Loads: each output drives the kit cell that takes it in temvis_core (EN, WR: buf_1; RLS: inv_1;
* STB: buf_2; SLEEP: the header's gate) or the next stage (CODE, ERR, DONE: inv_1 and 20 fF), on a supply of their
* own (VLD) outside this part: their inputs' charge comes from the sequencer's supply, their own current is part (a)'s.
*
* Window: the run covers reset release, the synchroniser, cycles 0-5 (write, enable, VREF check) and then four whole
* counting cycles. The calibration lasts 178 cycles (RST_N to DONE), most of them counting; a cycle's charge depends
* on how many counter bits toggle, on average 2 per cycle over the count, and the window (count 6 to 10) toggles 8
* bits, 2 a cycle (at tt, 27 C its average, 108.1 nA, is within 0.8 % of eight cycles', count 6 to 14). The figure of
* this part is
*   i_seq_cal = (Q(RST_N to window start) + I_count x (t_done - window start)) / (t_done - RST_N),
* with t_done from part (a) (same clock phase and reset). Left out: the few output edges at cycles 120-177 (RLS, three
* strobes, vote, DONE, SLEEP; about 20 edges of 10 fF at 1.2 V, 0.3 pJ, under 0.2 nA over the calibration).
* Prints: t_rst_us, t_en_us, t_w0_us (window start), q_start_pc (VDD charge from RST_N to the window start, pC),
* i_count_na (average VDD current over the window; the timer's part through its header is not read apart: a bench
* reads no device by its name, and a 0 V ammeter beside the header would change the node that stopped ngspice, F29), and
* seq_ok = 1 when the sequence in the window is the RTL's: WR from cycle 0, EN one cycle later, WR low after five
* cycles, RLS, STB, ERR and DONE low throughout.
*
* Convergence and accuracy aids (stated): the clock is a repeated PWL whose edge points (every 0.5 ns) are
* breakpoints, so no step spans an edge; with a PULSE clock ngspice stopped at clock edges with the header on VDDT
* (doc/failures.md F11). Largest step 10 ns: with 1 us the timer's flip-flops flipped between clock edges (F13); with
* 100 ns ngspice stopped at the clock edge at 25 us ('timestep too small' on VDDT, with or without a rail's 1 Ohm);
* with 20 ns the mapped netlist ran through (108.1 nA) but the routed one stopped at the clock edge at 65 us on the
* header's node, also with cshunt = 1 fF; 15 ns stopped at 25 us, 20 ns with reltol 1e-3 at 10 us (F23).
* With the root clock gate (R9) the routed netlist stopped at 30.00028 us, the falling clock edge that releases the
* timer's reset, 'timestep too small' on the header's node, at a largest step of 10 ns and of 5 ns alike, while 1 Ohm
* of rail stood between the header's drain (with the rail's 50 fF) and the cells; with the 50 fF on the cells' rail
* and no resistor, as in temvis_core, it runs through, and moving the 50 fF behind the 1 Ohm gave the same count
* current to 3e-5 (doc/failures.md F29).
* Run by make power-sum (mk/power.mk), which adds the sign-off header (models, corner, temperature, .param vdd) and
* the cells (kit standard cells) that the command bench lists, and the sequencer's netlist (POWER_SEQ_NETLIST).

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
vlo los 0 {vdd}
vhi his 0 0
vok oks 0 {vdd}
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

.save v(vdd) v(rst_n) v(en) v(wr) v(rls) v(stb) v(err) v(done) v(vddt) i(vvdd)

.control
tran 0.5u 134u 0 10n
rusage time
let vhalf = 0.5 * v(vdd)[0]
let ivdd = -i(vvdd)
meas tran t_rst when v(rst_n)=$&vhalf rise=1
meas tran t_wr when v(wr)=$&vhalf rise=1
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_wrf when v(wr)=$&vhalf fall=1
let t_w0 = t_wrf + 2.5u
let t_w1 = t_w0 + 40u
meas tran q_start integ ivdd from=$&t_rst to=$&t_w0
meas tran i_count avg ivdd from=$&t_w0 to=$&t_w1
meas tran v_rls max v(rls) from=$&t_rst to=$&t_w1
meas tran v_stb max v(stb) from=$&t_rst to=$&t_w1
meas tran v_err max v(err) from=$&t_rst to=$&t_w1
meas tran v_done max v(done) from=$&t_rst to=$&t_w1
let en_ok = abs(t_en - t_wr - 10u) lt 1u
let wr_ok = abs(t_wrf - t_wr - 50u) lt 1u
let quiet_ok = (v_rls lt vhalf) and (v_stb lt vhalf) and (v_err lt vhalf) and (v_done lt vhalf)
let seq_ok = en_ok and wr_ok and quiet_ok
let t_rst_us = t_rst * 1e6
let t_en_us = t_en * 1e6
let t_w0_us = t_w0 * 1e6
let q_start_pc = q_start * 1e12
let i_count_na = i_count * 1e9
print t_rst_us t_en_us t_w0_us q_start_pc i_count_na seq_ok
write power_seq_cal.raw
.endc
.end
