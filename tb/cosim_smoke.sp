* TEMVIS sequencer in ngspice's d_cosim (Icarus through ivlng): smoke test.
* Runs build/rtl/temvis_seq.vvp (make build/rtl/temvis_seq.vvp), from build/rtl
* with the kit's .spiceinit (make cosim-smoke does both).
* 100 kHz clock from a pulse source, RST_N released 0.1 us after a rising
* edge at 20 us, comparators held at lo = 1, hi = 0 (typical), VREF_OK = 1.
* Expected: DONE rises 180 cycles after RST_N (2 synchroniser cycles + 178),
* i.e. 1.80 ms (1.795 to 1.805 ms with the phase of RST_N), code 01, err 0.

.param vdd = 1.2

* bench sources, 5 ns edges
Vclk  clk     0 PULSE(0 {vdd} 0 5n 5n 4.995u 10u)
Vrst  rst_n   0 PWL(0 0 20.1u 0 20.105u {vdd})
Vlo   cmp_lo  0 {vdd}
Vhi   cmp_hi  0 0
Vref  vref_ok 0 {vdd}

* analog to digital at mid-supply
Aadc [clk rst_n cmp_lo cmp_hi vref_ok] [d_clk d_rst_n d_lo d_hi d_vref] a2d
.model a2d adc_bridge(in_low = 0.6 in_high = 0.6)

* the sequencer: din[4:0] and dout[8:0], each listed from its left bit
Adut [d_vref d_hi d_lo d_rst_n d_clk]
+    [d_sleep d_done d_err d_code1 d_code0 d_stb d_wr d_rls d_en] seq
.model seq d_cosim simulation = "ivlng" sim_args = ["temvis_seq.vvp"]

* back to analog, 1 ns edges, for the measurements
Adac [d_en d_rls d_wr d_stb d_code0 d_code1 d_err d_done d_sleep]
+    [en rls wr stb code0 code1 err done sleep] d2a
.model d2a dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n)

.tran 0.5u 2.1m

.control
run
meas tran t_rst  when v(rst_n) = 0.6 rise = 1
meas tran t_en   when v(en)    = 0.6 rise = 1
meas tran t_wr   when v(wr)    = 0.6 rise = 1
meas tran t_rls  when v(rls)   = 0.6 rise = 1
meas tran t_stb1 when v(stb)   = 0.6 rise = 1
meas tran t_stb3 when v(stb)   = 0.6 rise = 3
meas tran t_enf  when v(en)    = 0.6 fall = 1
meas tran t_done when v(done)  = 0.6 rise = 1
meas tran v_c1 find v(code1) at = 2.05m
meas tran v_c0 find v(code0) at = 2.05m
meas tran v_err find v(err) at = 2.05m
let t_done_ms = (t_done - t_rst) * 1e3
let cyc_en   = (t_en - t_rst) / 10u
let cyc_wr   = (t_wr - t_rst) / 10u
let cyc_rls  = (t_rls - t_rst) / 10u
let cyc_stb1 = (t_stb1 - t_rst) / 10u
let cyc_stb3 = (t_stb3 - t_rst) / 10u
let cyc_enf  = (t_enf - t_rst) / 10u
let code = 2 * (v_c1 gt 0.6) + (v_c0 gt 0.6)
let err  = v_err gt 0.6
echo "periods after RST_N (cycle k + 2.5): EN $&cyc_en, WR $&cyc_wr, RLS $&cyc_rls, STB $&cyc_stb1 to $&cyc_stb3, EN off $&cyc_enf"
print t_done_ms
print code
print err
.endc

.end
