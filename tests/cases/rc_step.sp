* RC step: a known transient for reading ngspice's own raw files (tests/test_rawfile.py)
* 1 V step at 1 us into 1 kOhm and 1 nF (tau = 1 us); Vmeas reads the charging current.
* Writes the transient alone, binary and ascii, and an operating point followed by the
* transient in one file (rc_step_two.raw), as a deck that runs both analyses leaves them.
V1 in 0 PULSE(0 1 1u 1n 1n 20u 40u)
Vmeas in m 0
R1 m out 1k
C1 out 0 1n
.control
set num_threads=1
op
tran 5n 8u
write rc_step_bin.raw v(in) v(out) i(vmeas) i(v1)
set filetype=ascii
write rc_step_asc.raw v(in) v(out) i(vmeas) i(v1)
set appendwrite
setplot op1
write rc_step_two.raw
setplot tran1
write rc_step_two.raw v(out) i(vmeas) i(v1)
.endc
.end
