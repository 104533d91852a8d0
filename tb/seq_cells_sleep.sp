* TEMVIS sequencer on transistors, asleep: the mapped kit-cell netlist
* build/rtl/temvis_seq_cells.spice with its timer supply VDDT behind a PMOS
* header driven by SLEEP, as in the macro. tt models, 27 C, VDD = 1.2 V.
* Run from build/rtl with the kit's .spiceinit (make seq-cells-sleep).
*
* VREF_OK is held low, so the sequencer takes its short path: VREF checked
* at cycle 2, ERR = 1, CODE = 01, DONE and SLEEP at the start of cycle 3
* (about 65 us after RST_N). The clock keeps running to the end.
* What it shows on transistors: the VREF-missing path; the header cutting
* VDDT; the always-on part's isolation holding EN = RLS = WR = STB = 0 while
* the timer's outputs float down with VDDT (no crowbar current in its
* gates); the VDD current once asleep, the header's leakage included.
* Inputs as in tb/seq_cells_tran.sp: 1 kOhm, 5 ns edges, 20 fF of route.
* Models and integration as in tb/seq_cells_tran.sp (swigate = 0: add the
* VDD gate current of make seq-cells-igate to i_vdd_sleep_na), but with
* 1 us as the largest step: the timer runs only five cycles here. That step
* made false flip-flop flips in the long run; this run's result matches the
* logic (DONE at cycle 3, ERR, CODE 01), which is all it was checked against.
*
* Prints t_done_ms, code, err, vddt_end_v (VDDT at the end), en_max_v (the
* highest of EN, RLS, WR, STB after DONE), i_vdd_sleep_na (average VDD
* current, header included, over the last 0.3 ms).

.lib models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include temvis_seq_cells.spice

.param vdd = 1.2
.temp 27
.options method = gear reltol = 1e-4 klu

Vvdd  vdd  0 {vdd}
Vld   vld  0 {vdd}

* timer header: 2/0.13 um sg13_lv_pmos, gate = SLEEP (junction areas left
* to the kit's subcircuit), and 1 Ohm of rail to the timer's cells. With
* the header's drain right on the cells' supply node ngspice stopped at the
* first clock edges ("timestep too small" on VDDT); the rail resistance
* (which the layout has anyway) removes that.
XMH   vddt_h sleep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Rrail vddt_h vddt 1

Vclk  clk_s   0 PWL(0 0 0.5n {0.1*vdd} 1n {0.2*vdd} 1.5n {0.3*vdd} 2n {0.4*vdd} 2.5n {0.5*vdd} 3n {0.6*vdd} 3.5n {0.7*vdd} 4n {0.8*vdd} 4.5n {0.9*vdd} 5n {1*vdd} 5u {vdd} 5000.5n {0.9*vdd} 5001n {0.8*vdd} 5001.5n {0.7*vdd} 5002n {0.6*vdd} 5002.5n {0.5*vdd} 5003n {0.4*vdd} 5003.5n {0.3*vdd} 5004n {0.2*vdd} 5004.5n {0.1*vdd} 5005n {0*vdd} 10u 0) r=0
Rclk  clk_s   clk 1k
Vrst  rst_s   0 PWL(0 0 20.1u 0 20.105u {vdd})
Rrst  rst_s   rst_n 1k
Vlo   lo_s    0 {vdd}
Rlo   lo_s    cmp_lo 1k
Vhi   hi_s    0 0
Rhi   hi_s    cmp_hi 1k
Vref  vref_s  0 0
Rref  vref_s  vref_ok 1k
Cclk  clk     0 20f
Crst  rst_n   0 20f
Clo   cmp_lo  0 20f
Chi   cmp_hi  0 20f
Cref  vref_ok 0 20f

Xseq clk rst_n cmp_lo cmp_hi vref_ok en rls wr stb code1 code0 err done sleep
+    vdd vddt 0 temvis_seq_cells

XLen   en_b   en    vld 0 sg13g2_inv_1
XLrls  rls_b  rls   vld 0 sg13g2_inv_1
XLwr   wr_b   wr    vld 0 sg13g2_inv_1
XLstb  stb_b  stb   vld 0 sg13g2_inv_1
XLc1   c1_b   code1 vld 0 sg13g2_inv_1
XLc0   c0_b   code0 vld 0 sg13g2_inv_1
XLerr  err_b  err   vld 0 sg13g2_inv_1
XLdone done_b done  vld 0 sg13g2_inv_1
XLslp  slp_b  sleep vld 0 sg13g2_inv_1

.tran 1u 1m

.control
run
meas tran t_rst  when v(rst_n) = 0.6 rise = 1
meas tran t_done when v(done)  = 0.6 rise = 1
let t_after = t_done + 1u
meas tran v_c1  find v(code1) at = 0.99m
meas tran v_c0  find v(code0) at = 0.99m
meas tran v_err find v(err)   at = 0.99m
meas tran vddt_end_v find v(vddt) at = 0.99m
meas tran en_max  max v(en)  from = $&t_after to = 1m
meas tran rls_max max v(rls) from = $&t_after to = 1m
meas tran wr_max  max v(wr)  from = $&t_after to = 1m
meas tran stb_max max v(stb) from = $&t_after to = 1m
meas tran iavg_vdd_sleep avg i(vvdd) from = 0.7m to = 1m
let t_done_ms = (t_done - t_rst) * 1e3
let code = 2 * (v_c1 gt 0.6) + (v_c0 gt 0.6)
let err  = v_err gt 0.6
let en_max_v = en_max
if rls_max gt en_max_v
  let en_max_v = rls_max
end
if wr_max gt en_max_v
  let en_max_v = wr_max
end
if stb_max gt en_max_v
  let en_max_v = stb_max
end
let i_vdd_sleep_na = -iavg_vdd_sleep * 1e9
print t_done_ms
print code
print err
print vddt_end_v
print en_max_v
print i_vdd_sleep_na
.endc

.end
