* TEMVIS calib bench: the whole circuit from reset to 20 us after DONE, sequencer in d_cosim
*
* temvis_core on transistors (sensor, comparators, kit cells on every digital pin) with the sequencer's RTL
* (rtl/temvis_seq.sv, built into build/rtl/temvis_seq.vvp by the Makefile) in ngspice's d_cosim through Icarus.
* Chip pins: RST_N comes from a bench source through 1 kOhm with a 5 ns edge into a kit buffer; CODE[1:0], ERR and DONE
* leave through kit buffers loaded by a kit inverter (the next stage) and 20 fF of wire.
* CLK (100 kHz) reaches only the sequencer, which this bench runs as RTL: it is an XSPICE digital clock (d_osc, 1 ns
* edges), not an analog source. An analog clock edge costs the whole 1,800-transistor circuit about 28 solver points
* (the step recovers from each breakpoint by doubling), which made one run 16 CPU-minutes; with the digital clock it is
* about 3. The power bench drives the same pin through 1 kOhm with 5 ns edges into the transistor-level sequencer.
* Between the RTL and the kit cells, XSPICE bridges (adc_bridge at VDD/2, dac_bridge with 1 ns edges) only translate
* logic levels; every analog node is driven by transistors.
* Figures (tools/timing.py, from calib.raw): code_ok (1 only if DONE = 1, ERR = 0 and CODE = corner_code at the end),
* pattern_ok (every replica cell holds its written checkerboard value at the first strobe), t_done_ms (RST_N to DONE),
* and beside them ln_r = ln(I_A / I_L), 1 us before the first strobe (the ammeters also carry the displacement current
* that the strobe's edge couples into the array's supply, so they are read ahead of it). The copies' settling at the
* strobe is the settle bench's (benches/settle.sp), against a simulated settled value.
* Corner parameters: vdd, vref, corner_code (defaults below are tt's; the sign-off command sets its own).
.param vdd=1.2 vref=1.0 corner_code=1
.include calib_circuit.inc

* Saved: pins, strobe, the sensor's currents and each cell's Q. I_A and I_L are read from the sensor's two 0 V ammeters
* (spice/temvis_sensor.spice): vam_ia in series with the array's supply, vam_il between the reference's output and the
* tracking load (I_L as it reaches the load). Both read the same in the schematic view and with any block drawn.
.save v(rst_pin) v(done) v(err) v(code1) v(code0) v(xcore.stb_i) v(xcore.sns_lo) v(xcore.sns_hi) v(xcore.xsens.vddc)
.save i(v.xcore.xsens.vam_ia) i(v.xcore.xsens.vam_il)
.save v(xcore.xsens.xarr.xr0.xc0.q) v(xcore.xsens.xarr.xr0.xc1.q) v(xcore.xsens.xarr.xr0.xc2.q) v(xcore.xsens.xarr.xr0.xc3.q) v(xcore.xsens.xarr.xr0.xc4.q) v(xcore.xsens.xarr.xr0.xc5.q) v(xcore.xsens.xarr.xr0.xc6.q) v(xcore.xsens.xarr.xr0.xc7.q) v(xcore.xsens.xarr.xr0.xc8.q) v(xcore.xsens.xarr.xr0.xc9.q) v(xcore.xsens.xarr.xr0.xc10.q) v(xcore.xsens.xarr.xr0.xc11.q) v(xcore.xsens.xarr.xr0.xc12.q) v(xcore.xsens.xarr.xr0.xc13.q) v(xcore.xsens.xarr.xr0.xc14.q) v(xcore.xsens.xarr.xr0.xc15.q)
.save v(xcore.xsens.xarr.xr1.xc0.q) v(xcore.xsens.xarr.xr1.xc1.q) v(xcore.xsens.xarr.xr1.xc2.q) v(xcore.xsens.xarr.xr1.xc3.q) v(xcore.xsens.xarr.xr1.xc4.q) v(xcore.xsens.xarr.xr1.xc5.q) v(xcore.xsens.xarr.xr1.xc6.q) v(xcore.xsens.xarr.xr1.xc7.q) v(xcore.xsens.xarr.xr1.xc8.q) v(xcore.xsens.xarr.xr1.xc9.q) v(xcore.xsens.xarr.xr1.xc10.q) v(xcore.xsens.xarr.xr1.xc11.q) v(xcore.xsens.xarr.xr1.xc12.q) v(xcore.xsens.xarr.xr1.xc13.q) v(xcore.xsens.xarr.xr1.xc14.q) v(xcore.xsens.xarr.xr1.xc15.q)
.save v(xcore.xsens.xarr.xr2.xc0.q) v(xcore.xsens.xarr.xr2.xc1.q) v(xcore.xsens.xarr.xr2.xc2.q) v(xcore.xsens.xarr.xr2.xc3.q) v(xcore.xsens.xarr.xr2.xc4.q) v(xcore.xsens.xarr.xr2.xc5.q) v(xcore.xsens.xarr.xr2.xc6.q) v(xcore.xsens.xarr.xr2.xc7.q) v(xcore.xsens.xarr.xr2.xc8.q) v(xcore.xsens.xarr.xr2.xc9.q) v(xcore.xsens.xarr.xr2.xc10.q) v(xcore.xsens.xarr.xr2.xc11.q) v(xcore.xsens.xarr.xr2.xc12.q) v(xcore.xsens.xarr.xr2.xc13.q) v(xcore.xsens.xarr.xr2.xc14.q) v(xcore.xsens.xarr.xr2.xc15.q)
.save v(xcore.xsens.xarr.xr3.xc0.q) v(xcore.xsens.xarr.xr3.xc1.q) v(xcore.xsens.xarr.xr3.xc2.q) v(xcore.xsens.xarr.xr3.xc3.q) v(xcore.xsens.xarr.xr3.xc4.q) v(xcore.xsens.xarr.xr3.xc5.q) v(xcore.xsens.xarr.xr3.xc6.q) v(xcore.xsens.xarr.xr3.xc7.q) v(xcore.xsens.xarr.xr3.xc8.q) v(xcore.xsens.xarr.xr3.xc9.q) v(xcore.xsens.xarr.xr3.xc10.q) v(xcore.xsens.xarr.xr3.xc11.q) v(xcore.xsens.xarr.xr3.xc12.q) v(xcore.xsens.xarr.xr3.xc13.q) v(xcore.xsens.xarr.xr3.xc14.q) v(xcore.xsens.xarr.xr3.xc15.q)
.save v(xcore.xsens.xarr.xr4.xc0.q) v(xcore.xsens.xarr.xr4.xc1.q) v(xcore.xsens.xarr.xr4.xc2.q) v(xcore.xsens.xarr.xr4.xc3.q) v(xcore.xsens.xarr.xr4.xc4.q) v(xcore.xsens.xarr.xr4.xc5.q) v(xcore.xsens.xarr.xr4.xc6.q) v(xcore.xsens.xarr.xr4.xc7.q) v(xcore.xsens.xarr.xr4.xc8.q) v(xcore.xsens.xarr.xr4.xc9.q) v(xcore.xsens.xarr.xr4.xc10.q) v(xcore.xsens.xarr.xr4.xc11.q) v(xcore.xsens.xarr.xr4.xc12.q) v(xcore.xsens.xarr.xr4.xc13.q) v(xcore.xsens.xarr.xr4.xc14.q) v(xcore.xsens.xarr.xr4.xc15.q)
.save v(xcore.xsens.xarr.xr5.xc0.q) v(xcore.xsens.xarr.xr5.xc1.q) v(xcore.xsens.xarr.xr5.xc2.q) v(xcore.xsens.xarr.xr5.xc3.q) v(xcore.xsens.xarr.xr5.xc4.q) v(xcore.xsens.xarr.xr5.xc5.q) v(xcore.xsens.xarr.xr5.xc6.q) v(xcore.xsens.xarr.xr5.xc7.q) v(xcore.xsens.xarr.xr5.xc8.q) v(xcore.xsens.xarr.xr5.xc9.q) v(xcore.xsens.xarr.xr5.xc10.q) v(xcore.xsens.xarr.xr5.xc11.q) v(xcore.xsens.xarr.xr5.xc12.q) v(xcore.xsens.xarr.xr5.xc13.q) v(xcore.xsens.xarr.xr5.xc14.q) v(xcore.xsens.xarr.xr5.xc15.q)
.save v(xcore.xsens.xarr.xr6.xc0.q) v(xcore.xsens.xarr.xr6.xc1.q) v(xcore.xsens.xarr.xr6.xc2.q) v(xcore.xsens.xarr.xr6.xc3.q) v(xcore.xsens.xarr.xr6.xc4.q) v(xcore.xsens.xarr.xr6.xc5.q) v(xcore.xsens.xarr.xr6.xc6.q) v(xcore.xsens.xarr.xr6.xc7.q) v(xcore.xsens.xarr.xr6.xc8.q) v(xcore.xsens.xarr.xr6.xc9.q) v(xcore.xsens.xarr.xr6.xc10.q) v(xcore.xsens.xarr.xr6.xc11.q) v(xcore.xsens.xarr.xr6.xc12.q) v(xcore.xsens.xarr.xr6.xc13.q) v(xcore.xsens.xarr.xr6.xc14.q) v(xcore.xsens.xarr.xr6.xc15.q)
.save v(xcore.xsens.xarr.xr7.xc0.q) v(xcore.xsens.xarr.xr7.xc1.q) v(xcore.xsens.xarr.xr7.xc2.q) v(xcore.xsens.xarr.xr7.xc3.q) v(xcore.xsens.xarr.xr7.xc4.q) v(xcore.xsens.xarr.xr7.xc5.q) v(xcore.xsens.xarr.xr7.xc6.q) v(xcore.xsens.xarr.xr7.xc7.q) v(xcore.xsens.xarr.xr7.xc8.q) v(xcore.xsens.xarr.xr7.xc9.q) v(xcore.xsens.xarr.xr7.xc10.q) v(xcore.xsens.xarr.xr7.xc11.q) v(xcore.xsens.xarr.xr7.xc12.q) v(xcore.xsens.xarr.xr7.xc13.q) v(xcore.xsens.xarr.xr7.xc14.q) v(xcore.xsens.xarr.xr7.xc15.q)
.save v(xcore.xsens.xarr.xr8.xc0.q) v(xcore.xsens.xarr.xr8.xc1.q) v(xcore.xsens.xarr.xr8.xc2.q) v(xcore.xsens.xarr.xr8.xc3.q) v(xcore.xsens.xarr.xr8.xc4.q) v(xcore.xsens.xarr.xr8.xc5.q) v(xcore.xsens.xarr.xr8.xc6.q) v(xcore.xsens.xarr.xr8.xc7.q) v(xcore.xsens.xarr.xr8.xc8.q) v(xcore.xsens.xarr.xr8.xc9.q) v(xcore.xsens.xarr.xr8.xc10.q) v(xcore.xsens.xarr.xr8.xc11.q) v(xcore.xsens.xarr.xr8.xc12.q) v(xcore.xsens.xarr.xr8.xc13.q) v(xcore.xsens.xarr.xr8.xc14.q) v(xcore.xsens.xarr.xr8.xc15.q)
.save v(xcore.xsens.xarr.xr9.xc0.q) v(xcore.xsens.xarr.xr9.xc1.q) v(xcore.xsens.xarr.xr9.xc2.q) v(xcore.xsens.xarr.xr9.xc3.q) v(xcore.xsens.xarr.xr9.xc4.q) v(xcore.xsens.xarr.xr9.xc5.q) v(xcore.xsens.xarr.xr9.xc6.q) v(xcore.xsens.xarr.xr9.xc7.q) v(xcore.xsens.xarr.xr9.xc8.q) v(xcore.xsens.xarr.xr9.xc9.q) v(xcore.xsens.xarr.xr9.xc10.q) v(xcore.xsens.xarr.xr9.xc11.q) v(xcore.xsens.xarr.xr9.xc12.q) v(xcore.xsens.xarr.xr9.xc13.q) v(xcore.xsens.xarr.xr9.xc14.q) v(xcore.xsens.xarr.xr9.xc15.q)
.save v(xcore.xsens.xarr.xr10.xc0.q) v(xcore.xsens.xarr.xr10.xc1.q) v(xcore.xsens.xarr.xr10.xc2.q) v(xcore.xsens.xarr.xr10.xc3.q) v(xcore.xsens.xarr.xr10.xc4.q) v(xcore.xsens.xarr.xr10.xc5.q) v(xcore.xsens.xarr.xr10.xc6.q) v(xcore.xsens.xarr.xr10.xc7.q) v(xcore.xsens.xarr.xr10.xc8.q) v(xcore.xsens.xarr.xr10.xc9.q) v(xcore.xsens.xarr.xr10.xc10.q) v(xcore.xsens.xarr.xr10.xc11.q) v(xcore.xsens.xarr.xr10.xc12.q) v(xcore.xsens.xarr.xr10.xc13.q) v(xcore.xsens.xarr.xr10.xc14.q) v(xcore.xsens.xarr.xr10.xc15.q)
.save v(xcore.xsens.xarr.xr11.xc0.q) v(xcore.xsens.xarr.xr11.xc1.q) v(xcore.xsens.xarr.xr11.xc2.q) v(xcore.xsens.xarr.xr11.xc3.q) v(xcore.xsens.xarr.xr11.xc4.q) v(xcore.xsens.xarr.xr11.xc5.q) v(xcore.xsens.xarr.xr11.xc6.q) v(xcore.xsens.xarr.xr11.xc7.q) v(xcore.xsens.xarr.xr11.xc8.q) v(xcore.xsens.xarr.xr11.xc9.q) v(xcore.xsens.xarr.xr11.xc10.q) v(xcore.xsens.xarr.xr11.xc11.q) v(xcore.xsens.xarr.xr11.xc12.q) v(xcore.xsens.xarr.xr11.xc13.q) v(xcore.xsens.xarr.xr11.xc14.q) v(xcore.xsens.xarr.xr11.xc15.q)
.save v(xcore.xsens.xarr.xr12.xc0.q) v(xcore.xsens.xarr.xr12.xc1.q) v(xcore.xsens.xarr.xr12.xc2.q) v(xcore.xsens.xarr.xr12.xc3.q) v(xcore.xsens.xarr.xr12.xc4.q) v(xcore.xsens.xarr.xr12.xc5.q) v(xcore.xsens.xarr.xr12.xc6.q) v(xcore.xsens.xarr.xr12.xc7.q) v(xcore.xsens.xarr.xr12.xc8.q) v(xcore.xsens.xarr.xr12.xc9.q) v(xcore.xsens.xarr.xr12.xc10.q) v(xcore.xsens.xarr.xr12.xc11.q) v(xcore.xsens.xarr.xr12.xc12.q) v(xcore.xsens.xarr.xr12.xc13.q) v(xcore.xsens.xarr.xr12.xc14.q) v(xcore.xsens.xarr.xr12.xc15.q)
.save v(xcore.xsens.xarr.xr13.xc0.q) v(xcore.xsens.xarr.xr13.xc1.q) v(xcore.xsens.xarr.xr13.xc2.q) v(xcore.xsens.xarr.xr13.xc3.q) v(xcore.xsens.xarr.xr13.xc4.q) v(xcore.xsens.xarr.xr13.xc5.q) v(xcore.xsens.xarr.xr13.xc6.q) v(xcore.xsens.xarr.xr13.xc7.q) v(xcore.xsens.xarr.xr13.xc8.q) v(xcore.xsens.xarr.xr13.xc9.q) v(xcore.xsens.xarr.xr13.xc10.q) v(xcore.xsens.xarr.xr13.xc11.q) v(xcore.xsens.xarr.xr13.xc12.q) v(xcore.xsens.xarr.xr13.xc13.q) v(xcore.xsens.xarr.xr13.xc14.q) v(xcore.xsens.xarr.xr13.xc15.q)
.save v(xcore.xsens.xarr.xr14.xc0.q) v(xcore.xsens.xarr.xr14.xc1.q) v(xcore.xsens.xarr.xr14.xc2.q) v(xcore.xsens.xarr.xr14.xc3.q) v(xcore.xsens.xarr.xr14.xc4.q) v(xcore.xsens.xarr.xr14.xc5.q) v(xcore.xsens.xarr.xr14.xc6.q) v(xcore.xsens.xarr.xr14.xc7.q) v(xcore.xsens.xarr.xr14.xc8.q) v(xcore.xsens.xarr.xr14.xc9.q) v(xcore.xsens.xarr.xr14.xc10.q) v(xcore.xsens.xarr.xr14.xc11.q) v(xcore.xsens.xarr.xr14.xc12.q) v(xcore.xsens.xarr.xr14.xc13.q) v(xcore.xsens.xarr.xr14.xc14.q) v(xcore.xsens.xarr.xr14.xc15.q)
.save v(xcore.xsens.xarr.xr15.xc0.q) v(xcore.xsens.xarr.xr15.xc1.q) v(xcore.xsens.xarr.xr15.xc2.q) v(xcore.xsens.xarr.xr15.xc3.q) v(xcore.xsens.xarr.xr15.xc4.q) v(xcore.xsens.xarr.xr15.xc5.q) v(xcore.xsens.xarr.xr15.xc6.q) v(xcore.xsens.xarr.xr15.xc7.q) v(xcore.xsens.xarr.xr15.xc8.q) v(xcore.xsens.xarr.xr15.xc9.q) v(xcore.xsens.xarr.xr15.xc10.q) v(xcore.xsens.xarr.xr15.xc11.q) v(xcore.xsens.xarr.xr15.xc12.q) v(xcore.xsens.xarr.xr15.xc13.q) v(xcore.xsens.xarr.xr15.xc14.q) v(xcore.xsens.xarr.xr15.xc15.q)

* Solver aid (an isolated node, no part of the circuit): time points just before the clock edge of cycle 1 at 50 us,
* where EN rises, so that the step into that edge is short (doc/failures.md F32)
vbp_aid nbp_aid 0 pwl(0 0 46u 0 47u 1m 48u 0 48.5u 1m 49u 0 49.4u 1m 49.7u 0 49.9u 1m 49.97u 0)
rbp_aid nbp_aid 0 1meg

.control
* Solver settings: with any XSPICE device ngspice forces trtol = 1; xtrtol sets it for this run. reltol 1e-3 and a 5 us
* largest step. The sequencer's outputs reach the analog side through the bridges' 1 ns edges, which are breakpoints,
* each followed by a cluster of short steps (about 40 points each, some 650 of a run's 1,034 at tt); the digital clock's
* own edges are not analog time points (between clusters the raw file's points lie 3.1 and 8.1 us past them), so the
* step caps the quiet stretches. Larger steps stopped a mismatch sample (doc/failures.md F34). With the first cut's
* replica cell xtrtol 7 (the usual trtol) ran every calib point of CI (S4); with the bank's cell 2 of the 63 points
* stopped (doc/failures.md F32): the step into the clock edge at 50 us, where EN rises, was rejected after the d_cosim
* image had been advanced to that edge ("time reversal ... in Icarus Shim VPI": the co-simulated RTL cannot step back),
* and a mismatch sample stopped at a strobe ("timestep too small" at the npn). xtrtol 5 (a truncation-error tolerance of
* 5 in place of 7) and the time points of vbp_aid before that edge run all 63 (61 distinct points, scratch runs outside
* CI): code_ok and pattern_ok as with xtrtol 7 wherever that ran, ln_r within 4e-5 (the 30 samples within 1e-6),
* t_done_ms within 1 us.
set xtrtol=5
option reltol=1e-3
tran 0.5u 1.84m 0 5u
write calib.raw all
rusage time
.endc
.end
