* TEMVIS power bench, whole circuit in one run: supply current with the sequencer as kit cells on transistors
*
* temvis_core (sensor, comparators, kit cells on every digital pin, the timer's PMOS header) with the sequencer mapped
* by Yosys to kit standard cells (build/rtl/temvis_seq_cells.spice, made by the Makefile), every cell at transistor
* level: always-on cells on VDD, timer cells on VDDT behind the header, which SLEEP cuts after DONE (D4).
* Not the sign-off's power bench: one run of this deck needs about 17,000 s of CPU (the first 120 us took 1,015 s),
* over ten times the power bench's budget. Sign-off sums two transistor-level parts instead (make power-sum,
* mk/power.mk: benches/power_macro.sp, benches/power_seq_cal.sp, benches/power_seq_gated.sp); this deck is the
* reference they are checked against, run outside CI (doc/failures.md F11): over its first 120 us at tt, 27 C, 1.2 V
* it drew 2102.39 nA from VDD and VREF, the two parts 2102.44 nA.
* Pins: CLK (100 kHz, rising edges at 5 us + k x 10 us) and RST_N from bench sources through 1 kOhm with 5 ns edges and
* 20 fF of route; the clock keeps running after DONE. The outputs drive kit inverters (the next stage) on a supply of
* their own, outside the figures.
* Convergence and accuracy aids, each needed (doc/failures.md F11, F13):
*   - the clock is a repeated PWL whose edge points (every 0.5 ns) are breakpoints, so that no step spans an edge;
*     with a PULSE clock ngspice stopped at clock edges ('timestep too small', Newton failing at every step size);
*   - 1 Ohm of timer rail between the header's drain (the core's VDDT pin) and the timer's cells (the layout has it);
*     the sequencer's own run behind its header (tb/seq_cells_sleep.sp) stopped at clock edges on VDDT without it;
*   - largest step 20 ns: with 1 us the timer's flip-flops flipped between clock edges; with 100 ns ngspice stopped
*     at a clock edge, on VDDT (the sequencer alone, at 25 us) or on vref (this deck with .option cshunt=1e-15 added,
*     at 115 us). With these three aids and no added capacitance the first 120 us ran (EN at 50 us, write to 90 us).
* Figures (ngspice measures):
*   i_cal_avg_ua     average current of VDD and VREF together from reset release (RST_N at VDD/2) to gating
*                    (DONE at VDD/2); calibration_current
*   i_standby_na     the same once gated, 100 us after DONE to the end (2.01 ms), clock running;
*                    standby_current
*   i_vref_gated_na  VREF's part of it (D1)
*   i_pre_strobe_ua  average of VDD and VREF from reset release to the first strobe (D8: no latch crowbar)
*   t_done_ms, code_end, err_end  so that a run whose sequence went wrong is seen beside its currents
* Corner parameters: vdd, vref, corner_code (defaults below are tt's; the sign-off command sets its own).
.param vdd=1.2 vref=1.0 corner_code=1
.include ../spice/temvis_core.spice
.include ../spice/temvis_sensor.spice
.include ../spice/replica_array.spice
.include ../build/xschem/sram6t.spice
.include ../build/xschem/blcond.spice
.include ../build/xschem/header.spice
.include ../build/xschem/mirror.spice
.include ../build/xschem/trackload.spice
.include ../build/xschem/iref.spice
.include ../build/xschem/strongarm.spice

.include ../build/rtl/temvis_seq_cells.spice

* Supplies, each measured: VDD (logic, comparators, drivers, always-on cells, and the timer through its header);
* VREF from the bench through 100 Ohm with its net's wire load; the next stages' own supply
vvdd vdd 0 {vdd}
vvref vrefs 0 {vref}
rvref vrefs vref 100
cvref vref 0 200f
vld vld 0 {vdd}

* Clock and reset pins: 100 kHz, 5 ns edges (a point every 0.5 ns), through 1 kOhm with 20 fF of route; RST_N
* released at 15 us
vclk clks 0 pwl(0 0 5u 0 5.0005u {0.1*vdd} 5.001u {0.2*vdd} 5.0015u {0.3*vdd} 5.002u {0.4*vdd} 5.0025u {0.5*vdd}
+ 5.003u {0.6*vdd} 5.0035u {0.7*vdd} 5.004u {0.8*vdd} 5.0045u {0.9*vdd} 5.005u {vdd} 10u {vdd} 10.0005u {0.9*vdd}
+ 10.001u {0.8*vdd} 10.0015u {0.7*vdd} 10.002u {0.6*vdd} 10.0025u {0.5*vdd} 10.003u {0.4*vdd} 10.0035u {0.3*vdd}
+ 10.004u {0.2*vdd} 10.0045u {0.1*vdd} 10.005u 0 15u 0) r=5u
vrst rsts 0 pwl(0 0 15u 0 15.005u {vdd})
rclk clks clk 1k
rrst rsts rst_n 1k
cclk clk 0 20f
crst rst_n 0 20f

* The sequencer on transistors, and the macro below it
xseq clk rst_n cmp_lo cmp_hi vref_ok en rls wr stb code1 code0 err done sleep vdd vddt 0 temvis_seq_cells
xcore vdd vref 0 en rls wr stb sleep cmp_lo cmp_hi vref_ok vddt_h temvis_core
* timer rail from the header's drain to the timer's cells
rrail vddt_h vddt 1

* Next stages of the output pins, on their own supply
xlc1 n_c1 code1 vld 0 sg13g2_inv_1
xlc0 n_c0 code0 vld 0 sg13g2_inv_1
xler n_er err vld 0 sg13g2_inv_1
xldn n_dn done vld 0 sg13g2_inv_1
cwc1 code1 0 20f
cwc0 code0 0 20f
cwer err 0 20f
cwdn done 0 20f

.control
tran 0.5u 2.01m 0 20n
rusage time
meas tran vdd_now find v(vdd) at=1u
let vhalf = vdd_now / 2
meas tran t_rst when v(rst_n)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
meas tran t_stb when v(xcore.stb_i)=$&vhalf rise=1
let t_sb = t_done + 100u
meas tran iv_cal avg i(vvdd) from=$&t_rst to=$&t_done
meas tran ir_cal avg i(vvref) from=$&t_rst to=$&t_done
meas tran iv_pre avg i(vvdd) from=$&t_rst to=$&t_stb
meas tran ir_pre avg i(vvref) from=$&t_rst to=$&t_stb
meas tran iv_sb avg i(vvdd) from=$&t_sb to=2.01m
meas tran ir_sb avg i(vvref) from=$&t_sb to=2.01m
meas tran v_c1 find v(code1) at=2.0m
meas tran v_c0 find v(code0) at=2.0m
meas tran v_er find v(err) at=2.0m
let i_cal_avg_ua = -(iv_cal + ir_cal) * 1e6
let i_pre_strobe_ua = -(iv_pre + ir_pre) * 1e6
let i_standby_na = -(iv_sb + ir_sb) * 1e9
let i_vref_gated_na = -ir_sb * 1e9
let t_done_ms = (t_done - t_rst) * 1e3
let code_end = 2 * (v_c1 gt vhalf) + (v_c0 gt vhalf)
let err_end = v_er gt vhalf
print i_cal_avg_ua i_standby_na i_vref_gated_na i_pre_strobe_ua t_done_ms code_end err_end
.endc
.end
