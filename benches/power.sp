* TEMVIS power bench: supply current of the whole circuit, sequencer as kit cells on transistors
*
* temvis_core (sensor, comparators, kit cells on every digital pin, the timer's PMOS header) with the sequencer mapped
* by Yosys to kit standard cells (build/rtl/temvis_seq_cells.spice, made by the Makefile), every cell at transistor
* level: always-on cells on VDD, timer cells on VDDT behind the header, which SLEEP cuts after DONE (D4).
* Pins: CLK (100 kHz) and RST_N from bench sources through 1 kOhm with 5 ns edges and 20 fF of route; the clock keeps
* running after DONE. The outputs drive kit inverters (the next stage) on a supply of their own, outside the figures.
* Figures (ngspice measures):
*   i_cal_avg_ua     average current of VDD and VREF together from reset release (RST_N at VDD/2) to gating
*                    (DONE at VDD/2); calibration_current
*   i_standby_na     the same once gated, 100 us after DONE to the end of the run (200 us), clock running;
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

* Clock and reset pins: 100 kHz, 5 ns edges, through 1 kOhm with 20 fF of route; RST_N released at 15 us
vclk clks 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
vrst rsts 0 pwl(0 0 15u 0 15.005u {vdd})
rclk clks clk 1k
rrst rsts rst_n 1k
cclk clk 0 20f
crst rst_n 0 20f

* The sequencer on transistors, and the macro below it
xseq clk rst_n cmp_lo cmp_hi vref_ok en rls wr stb code1 code0 err done sleep vdd vddt 0 temvis_seq_cells
xcore vdd vref 0 en rls wr stb sleep cmp_lo cmp_hi vref_ok vddt temvis_core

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
tran 0.5u 2.01m 0 1u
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
