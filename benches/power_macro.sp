* TEMVIS power, part (a) of two: supply current of the macro below its sequencer, sequencer in d_cosim
*
* temvis_core on transistors (sensor, comparators, the timer's PMOS header and the kit cells on every digital pin)
* with the sequencer's RTL (build/rtl/cosim/temvis_seq.vvp) in ngspice's d_cosim, as benches/calib.sp, run on past
* DONE with the clock running. The sequencer's own cells on transistors are part (b) (benches/power_seq_cal.sp,
* benches/power_seq_gated.sp); calibration_current and standby_current are the sums of the two parts (mk/power.mk).
* Pins as in benches/calib.sp: VDD through 1 Ohm of pin and grid; VREF through 100 Ohm with 200 fF of net; RST_N
* released at 15 us through 1 kOhm (5 ns edge) into a kit buffer; the outputs leave through kit buffers, each
* loaded by a kit inverter and 20 fF; a 100 kHz XSPICE digital clock (rising edges at 5 us + k x 10 us, the phase of
* part (b)'s clock) reaches only the RTL. The bridges translate logic levels only: the charge that the sequencer's
* outputs put into the core's input cells is counted in part (b), whose outputs drive copies of those cells.
* The core's VDDT pin carries only the header and its 50 fF here (no timer cells): the header's current is part (b)'s.
* Prints (currents of VDD and VREF together, positive into the macro):
*   i_cal_macro_ua      average from reset release (RST_N pin at VDD/2) to DONE at VDD/2
*   i_standby_macro_na  average once gated, from 100 us after DONE to the end (2.02 ms), clock running
*   i_sb_first_na, i_sb_last_na  the same over the first and the last half of that window: tools/power_sum.py
*                       fails the sum when they differ (the gated state has not settled)
*   i_vref_gated_na     VREF's part of it (D1)
*   i_pre_strobe_ua     average from reset release to the first strobe (D8: no latch crowbar)
*   t_rst_us, t_en_us, t_done_us, t_done_ms (RST_N to DONE), code_end, err_end: part (b) takes t_rst_us and t_done_us
*   to scale its counting window to the whole calibration, and must see RST_N and EN at the same times; a run whose
*   sequence went wrong is seen beside its currents.
* Solver settings: xtrtol = 7 (XSPICE forces trtol = 1) and reltol 1e-3 as benches/calib.sp, and a 2 us largest step
* (calib's before it went to 5 us; this part was not rerun with 5 us, so it keeps the step its figures were taken with).
* Run by make power-sum (mk/power.mk), which adds the sign-off header (models, corner, .param vdd, vref), the cells
* that the command bench lists (xschem leaf cells, kit standard cells) and the hand-written levels
* spice/temvis_core.spice, spice/temvis_sensor.spice and spice/replica_array.spice.

* Supplies
vvdd vdds 0 {vdd}
rvdd vdds vdd 1
vvref vrefs 0 {vref}
rvref vrefs vref 100
cvref vref 0 200f

* Clock (digital, to the RTL only): init_phase 0 gives rising edges at 5 us + k x 10 us, as part (b)'s PWL clock and
* benches/power.sp (init_phase 180, as in benches/calib.sp, gives them at k x 10 us: the sequence then runs half a
* cycle earlier than part (b)'s, EN at 45 us instead of 50 us). Reset pin: released at 15 us, between the falling
* edges (10, 20 us) at which the reset synchroniser samples.
vctl ctl 0 1
aclk ctl d_clk clkosc
.model clkosc d_osc(cntl_array=[0 2] freq_array=[100k 100k] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
vrst rsts 0 pwl(0 0 15u 0 15.005u {vdd})
rrst rsts rst_pin 1k
xbrst rst_i rst_pin vdd 0 sg13g2_buf_1

* The sequencer (RTL) in d_cosim: din = {vref_ok, cmp_hi, cmp_lo, rst_n, clk}, dout = {sleep, done, err, code1, code0, stb, wr, rls, en}
aadc [rst_i cmp_lo cmp_hi vref_ok] [d_rst d_lo d_hi d_vok] a2d
.model a2d adc_bridge(in_low={vdd/2} in_high={vdd/2})
aseq [d_vok d_hi d_lo d_rst d_clk] [d_sleep d_done d_err d_code1 d_code0 d_stb d_wr d_rls d_en] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cosim/temvis_seq.vvp"]
adac [d_en d_rls d_wr d_stb d_sleep d_code1 d_code0 d_err d_done] [en rls wr stb sleep c1_i c0_i err_i done_i] d2a
.model d2a dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* The macro below its sequencer
xcore vdd vref 0 en rls wr stb sleep cmp_lo cmp_hi vref_ok vddt temvis_core

* Output pins: kit buffers, each loaded by a kit inverter and 20 fF of wire
xbc1 code1 c1_i vdd 0 sg13g2_buf_1
xbc0 code0 c0_i vdd 0 sg13g2_buf_1
xber err err_i vdd 0 sg13g2_buf_1
xbdn done done_i vdd 0 sg13g2_buf_1
xlc1 n_c1 code1 vdd 0 sg13g2_inv_1
xlc0 n_c0 code0 vdd 0 sg13g2_inv_1
xler n_er err vdd 0 sg13g2_inv_1
xldn n_dn done vdd 0 sg13g2_inv_1
cwc1 code1 0 20f
cwc0 code0 0 20f
cwer err 0 20f
cwdn done 0 20f

.save v(vdds) v(rst_pin) v(en) v(done) v(err) v(code1) v(code0) v(xcore.stb_i) i(vvdd) i(vvref)

.control
set xtrtol=7
option reltol=1e-3
tran 0.5u 2.02m 0 2u
rusage time
let vhalf = 0.5 * v(vdds)[0]
let itot = -(i(vvdd) + i(vvref))
let iref = -i(vvref)
meas tran t_rst when v(rst_pin)=$&vhalf rise=1
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
meas tran t_stb when v(xcore.stb_i)=$&vhalf rise=1
let t_sb = t_done + 100u
meas tran i_cal avg itot from=$&t_rst to=$&t_done
meas tran i_pre avg itot from=$&t_rst to=$&t_stb
meas tran i_sb avg itot from=$&t_sb to=2.02m
meas tran ir_sb avg iref from=$&t_sb to=2.02m
let t_sbm = (t_sb + 2.02m) / 2
meas tran i_sb1 avg itot from=$&t_sb to=$&t_sbm
meas tran i_sb2 avg itot from=$&t_sbm to=2.02m
meas tran v_c1 find v(code1) at=2.01m
meas tran v_c0 find v(code0) at=2.01m
meas tran v_er find v(err) at=2.01m
let i_cal_macro_ua = i_cal * 1e6
let i_pre_strobe_ua = i_pre * 1e6
let i_standby_macro_na = i_sb * 1e9
let i_vref_gated_na = ir_sb * 1e9
let i_sb_first_na = i_sb1 * 1e9
let i_sb_last_na = i_sb2 * 1e9
let t_rst_us = t_rst * 1e6
let t_en_us = t_en * 1e6
let t_done_us = t_done * 1e6
let t_done_ms = (t_done - t_rst) * 1e3
let code_end = 2 * (v_c1 gt vhalf) + (v_c0 gt vhalf)
let err_end = v_er gt vhalf
print i_cal_macro_ua i_standby_macro_na i_sb_first_na i_sb_last_na i_vref_gated_na i_pre_strobe_ua t_rst_us t_en_us t_done_us t_done_ms code_end err_end
write power_macro.raw
.endc
.end
