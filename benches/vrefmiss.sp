* TEMVIS vrefmiss bench: the whole circuit with the reference pin missing (VREF = 0 V), reset to 40 us after DONE
*
* The circuit of the calib bench (calib_circuit.inc: temvis_core on transistors, the sequencer's RTL in d_cosim, the
* chip pins through kit cells), run with the corner parameter vref = 0 (the rows set it). The sequencer samples VREF_OK
* at cycle 2, finishes at once with ERR = 1 and CODE = 01 and gates the sensor (D7): DONE rises about 55 us after
* reset release, so the run ends at 100 us rather than the calibration's 1.84 ms.
* Figures (tools/timing.py, from calib.raw): err_end, code_end, done_end, t_done_ms.
.param vdd=1.2 vref=1.0 corner_code=1
.include calib_circuit.inc

.save v(rst_pin) v(done) v(err) v(code1) v(code0) v(xcore.stb_i)
.control
* the calib bench's xtrtol and reltol (see benches/calib.sp); the 2 us largest step that calib had before its 5 us
* (a 100 us run, not rerun with 5 us)
set xtrtol=7
option reltol=1e-3
tran 0.5u 100u 0 2u
write calib.raw all
rusage time
.endc
.end
