* TEMVIS sequencer cells: supply currents at rest, for the gate-current correction
* The long transient run of the cell netlist (tb/seq_cells_tran.sp) uses
* the kit's MOS models with the PSP gate-tunnelling current off (swigate =
* 0; see mk/rtl.mk). This operating point is run twice by make
* seq-cells-igate, once with the kit's models as they are and once with
* swigate = 0: the difference is the gate current that the transient run
* leaves out. make inserts the .lib line after this title.
* State: RST_N, clock and the comparator inputs low, VREF_OK high: every
* flip-flop is held by its RESET_B, so the operating point has one solution
* (no latch is left to the solver). tt, 27 C, VDD = VDDT = 1.2 V.
* Prints i_vdd_na and i_vddt_na.

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include temvis_seq_cells.spice

.param vdd = 1.2
.temp 27
.options method = gear reltol = 1e-4 klu

Vvdd  vdd  0 {vdd}
Vvddt vddt 0 {vdd}
Vld   vld  0 {vdd}
Vclk  clk     0 0
Vrst  rst_n   0 0
Vlo   cmp_lo  0 0
Vhi   cmp_hi  0 0
Vref  vref_ok 0 {vdd}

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

.control
op
let i_vdd_na  = -i(vvdd) * 1e9
let i_vddt_na = -i(vvddt) * 1e9
print i_vdd_na
print i_vddt_na
print v(done) v(code0) v(en)
.endc

.end
