* calib_circuit.inc: the whole circuit of the calib and vrefmiss benches (included by both decks; no title line, no
* analysis): temvis_core on transistors with the sequencer's RTL in ngspice's d_cosim (see benches/calib.sp).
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

* Supplies: VDD through 1 Ohm of pin and grid; VREF from the bench through 100 Ohm, with its net's wire load
vvdd vdds 0 {vdd}
rvdd vdds vdd 1
vvref vrefs 0 {vref}
rvref vrefs vref 100
cvref vref 0 200f

* Clock: 100 kHz digital clock; init_phase 0 gives rising edges at 5 us + k x 10 us and falling edges at k x 10 us (on the
* 1 us grid of the d_cosim image, mk/cosim.mk; init_phase 180 gave them the other way round, so the reset pin released at
* 15 us fell on the synchroniser's sampling edge). Reset pin: released at 15 us, on a rising edge, half a period
* before the synchroniser samples it,
* 5 ns edge through 1 kOhm into a kit buffer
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

