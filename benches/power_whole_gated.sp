* TEMVIS power, whole circuit once gated: the check of part (b)'s gated state (outside CI)
*
* temvis_core (sensor, comparators, the core's kit cells, the timer's PMOS header) and the sequencer as routed by the
* stock flow (build/rtl/temvis_seq_routed.spice), every cell on transistors in one run, as benches/power.sp but for a
* short window: the power bench's part (b) (benches/power_seq_gated.sp) runs the sequencer alone, its inputs from
* sources and its outputs into copies of the core's input cells; this deck checks that state against the sequencer in
* its real place, beside the analog core, with a real clock source through 1 kOhm.
* Path to the gated state: the short one of part (b). VREF is held at 0 V until after the VREF check of cycle 2 (its
* rising edge at 55 us samples VREF_OK low), so the timer finishes at once and DONE rises at 65 us with ERR = 1,
* CODE = 01, as in part (b). VREF then rises (62 to 62.1 us, EN already low) and stays at its value, so that the
* core is gated with its reference present, as after a calibration (part (a)'s standby state).
* Window: as part (b)'s, four whole clock cycles from 40 us after DONE (t_done + 40 us to t_done + 80 us).
* Figures, each an average over the window (nA, positive into the circuit):
*   i_whole_na       VDD and VREF together: the whole macro with its sequencer (compare with part (a)'s
*                    i_standby_macro_na plus part (b)'s i_seq_gated_na)
*   i_seq_na         the sequencer's own share: its always-on cells' VDD (a source of their own here, at VDD) and the
*                    timer's rail from the header (a 0 V source in series with the rail); compare with part (b)'s
*                    i_seq_gated_na, which counts the same (VDD of the always-on cells and of the header)
*   i_macro_na       i_whole_na less i_seq_na: the rest of the macro (compare with part (a)'s i_standby_macro_na,
*                    taken after a calibration, 100 us after DONE)
*   i_seq_first_na, i_seq_last_na, i_whole_first_na, i_whole_last_na  the window's first and last two cycles
*   t_done_us, seq_ok (DONE, ERR, CODE 01 hold at the end, EN, RLS, WR, STB low after DONE), vddt_end_v
* Aids as benches/power.sp (doc/failures.md F11, F13): PWL clock with its edge points as breakpoints, no added
* capacitance, largest step 20 ns. The timer's rail has no series resistor: with 1 Ohm of it (as benches/power.sp has)
* ngspice stopped at 30.00028 us with the routed netlist of the root clock gate, the falling edge that releases the
* timer's reset (doc/failures.md F29).
* Run by make power-whole-gated (mk/power.mk), which adds a power run's sign-off header and cells, the hand-written
* levels and the routed sequencer.

* Supplies: VDD of the core and the header; VDD of the sequencer's always-on cells (the same voltage, measured apart);
* VREF through 100 Ohm with its net's wire load; the next stages' own supply
vvdd vdd 0 {vdd}
vvdds vdds 0 {vdd}
vvref vrefs 0 pwl(0 0 62u 0 62.1u {vref})
rvref vrefs vref 100
cvref vref 0 200f
vld vld 0 {vdd}

* Clock and reset pins as benches/power.sp: 100 kHz, 5 ns edges (a point every 0.5 ns), rising at 5 us + k x 10 us,
* through 1 kOhm with 20 fF of route; RST_N released at 15 us
vclk clks 0 pwl(0 0 5u 0 5.0005u {0.1*vdd} 5.001u {0.2*vdd} 5.0015u {0.3*vdd} 5.002u {0.4*vdd} 5.0025u {0.5*vdd}
+ 5.003u {0.6*vdd} 5.0035u {0.7*vdd} 5.004u {0.8*vdd} 5.0045u {0.9*vdd} 5.005u {vdd} 10u {vdd} 10.0005u {0.9*vdd}
+ 10.001u {0.8*vdd} 10.0015u {0.7*vdd} 10.002u {0.6*vdd} 10.0025u {0.5*vdd} 10.003u {0.4*vdd} 10.0035u {0.3*vdd}
+ 10.004u {0.2*vdd} 10.0045u {0.1*vdd} 10.005u 0 15u 0) r=5u
vrst rsts 0 pwl(0 0 15u 0 15.005u {vdd})
rclk clks clk 1k
rrst rsts rst_n 1k
cclk clk 0 20f
crst rst_n 0 20f

* The sequencer on transistors, and the macro below it; the timer's rail from the header's drain (with the rail's 50 fF
* inside temvis_core) through a 0 V ammeter to the timer's cells
xseq clk rst_n cmp_lo cmp_hi vref_ok en rls wr stb code1 code0 err done sleep vdds vddt 0 temvis_seq_cells
xcore vdd vref 0 en rls wr stb sleep cmp_lo cmp_hi vref_ok vddt_h temvis_core
vrail vddt_h vddt 0

* Next stages of the output pins, on their own supply
xlc1 n_c1 code1 vld 0 sg13g2_inv_1
xlc0 n_c0 code0 vld 0 sg13g2_inv_1
xler n_er err vld 0 sg13g2_inv_1
xldn n_dn done vld 0 sg13g2_inv_1
cwc1 code1 0 20f
cwc0 code0 0 20f
cwer err 0 20f
cwdn done 0 20f

.save v(vdd) v(vref) v(rst_n) v(en) v(wr) v(rls) v(stb) v(err) v(done) v(code1) v(code0) v(vddt) i(vvdd) i(vvdds)
+ i(vvref) i(vrail)

.control
tran 0.5u 147u 0 20n
rusage time
let vhalf = 0.5 * v(vdd)[0]
let iwhole = -(i(vvdd) + i(vvdds) + i(vvref))
let iseq = -i(vvdds) + i(vrail)
meas tran t_done when v(done)=$&vhalf rise=1
let t_w0 = t_done + 40u
let t_w1 = t_w0 + 40u
let t_w2 = t_w0 + 20u
let t_w3 = t_w1 - 20u
meas tran i_whole avg iwhole from=$&t_w0 to=$&t_w1
meas tran i_seq avg iseq from=$&t_w0 to=$&t_w1
meas tran i_whole_first avg iwhole from=$&t_w0 to=$&t_w2
meas tran i_whole_last avg iwhole from=$&t_w3 to=$&t_w1
meas tran i_seq_first avg iseq from=$&t_w0 to=$&t_w2
meas tran i_seq_last avg iseq from=$&t_w3 to=$&t_w1
meas tran vddt_end find v(vddt) at=$&t_w1
meas tran vref_end find v(vref) at=$&t_w1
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
let i_whole_na = i_whole * 1e9
let i_seq_na = i_seq * 1e9
let i_macro_na = (i_whole - i_seq) * 1e9
let i_whole_first_na = i_whole_first * 1e9
let i_whole_last_na = i_whole_last * 1e9
let i_seq_first_na = i_seq_first * 1e9
let i_seq_last_na = i_seq_last * 1e9
let vddt_end_v = vddt_end
let vref_end_v = vref_end
print t_done_us i_whole_na i_seq_na i_macro_na i_whole_first_na i_whole_last_na i_seq_first_na i_seq_last_na
print vddt_end_v vref_end_v seq_ok
.endc
.end
