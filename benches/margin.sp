* TEMVIS margin bench: the sensor alone, each sense node's copy and sink held at VCMP, read at the first strobe
*
* The sensor (temvis_sensor) is driven through the core's own kit-cell drivers (temvis_drivers) by bench sources with
* 1 kOhm source impedance and 1 ns edges, with the sequence of the sequencer (100 kHz clock, cycle 0 at 25 us):
* WR at cycles 0-4 (writes the replica array's checkerboard while it powers up), EN from cycle 1, RLS at cycle 120,
* first strobe at cycle 170.
* Each copy (CPY_*) and sink (SNK_*) is held at VCMP by a unity voltage-controlled source whose current is the copy's or
* the sink's current; the comparators are left out, since a held node sees no kickback. tools/margin.py reads them at
* the first strobe (t = 1.725 ms) and prints margin_min: the worst of both thresholds, on the corner's side.
* Corner parameters: vdd, vref, corner_code (defaults below are tt's; the sign-off command sets its own).
.param vdd=1.2 vref=1.0 corner_code=1
.include held_sensor.inc

.control
* Solver: reltol 1e-3 and a 20 us largest step (the control edges are breakpoints, each followed by its own cluster
* of short steps); no plain Newton attempt at the operating point (noopiter: it failed at every point, singular at a
* PSP noise node, before ngspice stepped gmin). Earlier steps: against reltol 1e-4 and 2 us, a 5 us step moved
* margin_min by under 1e-5 at tt, 0 C; against 5 us, 10 us moved ln r by at most 3e-5 over CI's margin points but at
* ss, 0 C, where VDDC still settles at the strobe (ln r -2.10543 -> -2.10576). Against 10 us with the plain attempt,
* 20 us and noopiter took 974 iterations in place of 1,237 at tt, 0 C (typical die, HBT typical) and moved the LO
* copy by 7e-6 of itself; over CI's points see doc/failures.md F34. The decide, vreftol and model core decks use the same.
option reltol=1e-3 noopiter
tran 1u 1.73m 0 20u
* Copies source current into their holder (positive into its + node); sinks draw it out (negated in the post script).
meas tran i_copy_lo find i(ecl) at=1.725m
meas tran i_sink_lo find i(esl) at=1.725m
meas tran vddc_strobe find v(xsens.vddc) at=1.725m
meas tran vcmp_strobe find v(vcmp) at=1.725m
write margin.raw i(ecl) i(esl) i(ech) i(esh) v(vcmp) v(xsens.vddc)
rusage time
.endc
.end
