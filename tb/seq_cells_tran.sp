* TEMVIS sequencer on transistors: the mapped kit-cell netlist
* build/rtl/temvis_seq_cells.spice (make build/rtl/temvis_seq_cells.spice) with the
* kit's stdcell SPICE, tt models, 27 C. Run from build/rtl with the kit's
* .spiceinit (make seq-cells-tran does both).
*
* Supplies: VDD (always-on cells) and VDDT (timer cells) from two 1.2 V
* sources, so that each current is read apart. In the macro a PMOS header
* driven by SLEEP cuts VDDT after DONE; here VDDT stays on, and its current
* after DONE is the timer leakage that the header removes.
* Inputs: 100 kHz clock through 1 kOhm with 5 ns edges and 20 fF of route; RST_N low until
* 20.1 us, then released with a 5 ns edge through 1 kOhm; comparators held
* at lo = 1, hi = 0 (typical), VREF_OK = 1, each through 1 kOhm.
* Loads: each output drives a kit inverter (the next stage's input) on a
* supply of its own, outside the measured currents.
* Reset is held over the first two clock cycles, so every flip-flop gets its
* state from the transient, not from the operating point.
*
* Prints t_done_ms (RST_N to DONE), code, err, the average supply currents
* from RST_N to DONE (i_vdd_run_ua, i_vddt_run_ua, i_run_ua) and after DONE
* with the clock running, 0.1 ms after DONE to the end (i_vdd_sleep_na,
* i_vddt_sleep_na, i_sleep_na); make seq-cells-tran adds the CPU time, cpu_s.

* Models: the kit's tt models with the PSP gate-tunnelling current off
* (swigate = 0), copied by make into build/rtl/models: with it on, ngspice
* stops these runs at a clock edge ("timestep too small"; see mk/rtl.mk).
* The gate current left out is measured by make seq-cells-igate.
* Integration: gear, reltol 1e-4. Trapezoidal at the default tolerance let a
* flip-flop take a false edge on a numerical ringing (EN one cycle early).
.lib models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include temvis_seq_cells.spice

.param vdd = 1.2
.temp 27
.options method = gear reltol = 1e-4 klu

Vvdd  vdd  0 {vdd}
Vvddt vddt 0 {vdd}
Vld   vld  0 {vdd}

* bench sources through 1 kOhm
* 100 kHz, 5 ns linear edges, written as a repeated PWL with a point every
* 0.5 ns on each edge: the points are breakpoints, so no time step spans an
* edge. With a PULSE source (and 1 us steps) ngspice stepped over a whole
* edge once (3 ns) and two flip-flops of the timer came out of that step
* flipped.
Vclk  clk_s   0 PWL(0 0 0.5n {0.1*vdd} 1n {0.2*vdd} 1.5n {0.3*vdd} 2n {0.4*vdd} 2.5n {0.5*vdd} 3n {0.6*vdd} 3.5n {0.7*vdd} 4n {0.8*vdd} 4.5n {0.9*vdd} 5n {1*vdd} 5u {vdd} 5000.5n {0.9*vdd} 5001n {0.8*vdd} 5001.5n {0.7*vdd} 5002n {0.6*vdd} 5002.5n {0.5*vdd} 5003n {0.4*vdd} 5003.5n {0.3*vdd} 5004n {0.2*vdd} 5004.5n {0.1*vdd} 5005n {0*vdd} 10u 0) r=0
Rclk  clk_s   clk 1k
Vrst  rst_s   0 PWL(0 0 20.1u 0 20.105u {vdd})
Rrst  rst_s   rst_n 1k
Vlo   lo_s    0 {vdd}
Rlo   lo_s    cmp_lo 1k
Vhi   hi_s    0 0
Rhi   hi_s    cmp_hi 1k
Vref  vref_s  0 {vdd}
Rref  vref_s  vref_ok 1k
* route to each input, 20 fF (with only a few gate inputs on it, the clock
* node alone made ngspice stop with "timestep too small" at falling edges)
Cclk  clk     0 20f
Crst  rst_n   0 20f
Clo   cmp_lo  0 20f
Chi   cmp_hi  0 20f
Cref  vref_ok 0 20f

Xseq clk rst_n cmp_lo cmp_hi vref_ok en rls wr stb code1 code0 err done sleep
+    vdd vddt 0 temvis_seq_cells

* next stages
XLen   en_b   en    vld 0 sg13g2_inv_1
XLrls  rls_b  rls   vld 0 sg13g2_inv_1
XLwr   wr_b   wr    vld 0 sg13g2_inv_1
XLstb  stb_b  stb   vld 0 sg13g2_inv_1
XLc1   c1_b   code1 vld 0 sg13g2_inv_1
XLc0   c0_b   code0 vld 0 sg13g2_inv_1
XLerr  err_b  err   vld 0 sg13g2_inv_1
XLdone done_b done  vld 0 sg13g2_inv_1
XLslp  slp_b  sleep vld 0 sg13g2_inv_1

* Largest step 20 ns. With 1 us (tstep, which ngspice also takes as the
* largest step), flip-flops of the timer changed state in quiet time or at
* the first point of a clock edge, with no clock on them (STB rose at 240 us,
* DONE with ERR at 1.25 ms): the runs went wrong, not the circuit (the same
* netlist is right in Icarus). At 20 ns the first 300 us ran right (EN at
* cycle 0, no STB at 240 us) in 830 s of CPU; the whole 2.3 ms at 20 ns
* (about 1.8 hours of CPU) has not been run yet.
.tran 1u 2.3m 0 20n

.control
run
meas tran t_rst  when v(rst_n) = 0.6 rise = 1
meas tran t_en   when v(en)    = 0.6 rise = 1
meas tran t_stb1 when v(stb)   = 0.6 rise = 1
meas tran t_done when v(done)  = 0.6 rise = 1
let t_sl = t_done + 100u
meas tran v_c1  find v(code1) at = 2.25m
meas tran v_c0  find v(code0) at = 2.25m
meas tran v_err find v(err)   at = 2.25m
meas tran iavg_vdd_run   avg i(vvdd)  from = $&t_rst to = $&t_done
meas tran iavg_vddt_run  avg i(vvddt) from = $&t_rst to = $&t_done
meas tran iavg_vdd_sleep  avg i(vvdd)  from = $&t_sl to = 2.3m
meas tran iavg_vddt_sleep avg i(vvddt) from = $&t_sl to = 2.3m
let t_done_ms = (t_done - t_rst) * 1e3
let code = 2 * (v_c1 gt 0.6) + (v_c0 gt 0.6)
let err  = v_err gt 0.6
let i_vdd_run_ua   = -iavg_vdd_run * 1e6
let i_vddt_run_ua  = -iavg_vddt_run * 1e6
let i_run_ua       = i_vdd_run_ua + i_vddt_run_ua
let i_vdd_sleep_na  = -iavg_vdd_sleep * 1e9
let i_vddt_sleep_na = -iavg_vddt_sleep * 1e9
let i_sleep_na      = i_vdd_sleep_na + i_vddt_sleep_na
print t_done_ms
print code
print err
print i_vdd_run_ua
print i_vddt_run_ua
print i_run_ua
print i_vdd_sleep_na
print i_vddt_sleep_na
print i_sleep_na
.endc

.end
