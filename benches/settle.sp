* TEMVIS settle bench: the mirror's copies at the first strobe against their settled currents (plan D5)
*
* Two sensors in one run, each driven through its own kit-cell drivers (temvis_drivers) by the same bench controls,
* with the sequencer's timing (100 kHz clock, cycle 0 at 25 us): WR at cycles 0-4, EN from cycle 1, RLS at cycle 120
* (1.225 ms); the first strobe would be at cycle 170 (1.725 ms). The run goes on past it, to 5 ms, with EN and RLS
* left on, until both sensors have settled; its last point gives the settled values.
*   held: the margin bench's circuit (held_sensor.inc): each copy and sink held at VCMP by a unity VCVS whose current
*         is the copy's or the sink's current (i(ecl), i(ech): the LO and HI copies).
*   free: a second sensor (xsensf, its own VREF source and wiring) with each copy joined to its sink in a sense node
*         carrying the comparators (temvis_compare), as temvis_core joins them: the header holds the nodes at VH until
*         RLS, then they are free and swing to their decision as in the calib bench. STB is held low: the reading is
*         taken at the strobe's time, before its edge, and a strobe's kick would only move the settled value later.
* Figures (tools/settle.py, from settle.raw):
*   settle_excess       the larger of the held copies' |I(1.725 ms) / I(5 ms) - 1|;
*   settle_excess_free  |exp(k (V_SG(1.725 ms) - V_SG(5 ms))) - 1| with the free sensor's diode V_SG = v(xsensf.vs) -
*                       v(xsensf.vddc) (nodes of temvis_sensor, the hand-written level): the excess of a copy at a
*                       fixed drain under the free sensor's gate voltage; k = d ln I / d V_SG of the held copies over
*                       the same span (never above q/kT). At ss, 0 C (extracted core, first cut's cell), 0 V ammeters between the free
*                       copies and their nodes (a run outside the bench) read excesses of 0.0372 and 0.0371 where this
*                       figure reads 0.0379: both nodes then sit within 8 mV of VSS, so the copies' drains hardly move;
*   settle_drift, settle_drift_free  each sensor's move over the last 1 ms, as a fraction of the current.
* Each excess is printed only when its sensor has settled: its copies' current (for the free sensor, k times V_SG)
* moves by at most 5e-4 over the run's last 1 ms (1 % of the 0.05 of D5); a run that has not settled prints no
* excess, and the row that reads it fails.
* What each figure leaves out:
*   settle_excess: the held copies' drains do not move, so the sense nodes' own swing after release (which couples
*     into VDDC through the copies' gate-drain capacitance, and pulls it down by about 1.5 mV within 0.1 ms of
*     release at ss, 0 C) is not in it; settle_excess_free holds it.
*   settle_excess_free: the strobes' own kick (their edges come after the reading), and the copy's drain swing, which
*     is the decision itself rather than settling; k comes from the held sensor. With mismatch samples the two
*     sensors would be two different dies.
* Run length and step, from VDDC's approach at ss, 0 C (extracted core; the slowest, with the least array current),
* measured with the first cut's replica cell (with the bank's cell the excess at the strobe reads 0.0032, so the approach
* is faster and the same run leaves more margin):
* after release the held copies' excess falls with a time constant of 0.35 ms (1.1e-2 at 1.725 ms, 5e-3 at 2 ms,
* 3e-4 at 3 ms); the free sensor's V_SG, kicked by its nodes' swing at release, falls with the same 0.35 ms. 5 ms is
* the strobe plus 9 time constants, and the last 1 ms is about 3 of them (a single exponential then leaves at most
* 1/16 of the last stretch's move after the run's end). Solver: the configuration's reltol (1e-4) and a 10 us
* largest step, a 35th of the time constant. Against 5 us and 2 us at ss, 0 C (extracted core, 5 ms runs)
* settle_excess read 0.01116, 0.01127, 0.01130 and the free V_SG's excess at the strobe 1056, 1061, 1061 uV
* (settle_excess_free 0.0379, 0.0381, 0.0381): the error is made in the array's power-up (25-200 us), where VDDC
* moves fastest. Analysis time 85 s with 10 us (5 us: 104 s, 2 us: 192 s).
* Corner parameters: vdd, vref, corner_code (defaults below are tt's; the sign-off command sets its own).
.param vdd=1.2 vref=1.0 corner_code=1
.include held_sensor.inc
.include ../build/xschem/strongarm.spice

* The free sensor: its own VREF source and wiring as in held_sensor.inc (100 Ohm, 200 fF), its own drivers
vvreff vrefsf 0 {vref}
rvreff vrefsf vreff 100
cvreff vreff 0 200f
xdrvf en rls wr vdd 0 en_if enbf rlsbf wr_if temvis_drivers
xsensf vreff vdd 0 en_if enbf rlsbf wr_if snsf_lo snsf_hi snsf_lo snsf_hi vcmpf temvis_sensor
* STB low through the core's kit buffer and wire load: the comparators stay in their reset phase
vstbf stbf 0 0
xbstbf stbf_i stbf vdd 0 sg13g2_buf_2
cw_stbf stbf_i 0 20f
xcmpf snsf_lo snsf_hi vcmpf stbf_i enbf vdd 0 cmpf_lo cmpf_hi temvis_compare

.control
set num_threads=1
tran 1u 5m 0 10u
write settle.raw i(ecl) i(ech) i(esl) i(esh) v(xsens.vs) v(xsens.vddc) v(xsensf.vs) v(xsensf.vddc) v(snsf_lo) v(snsf_hi)
rusage time
.endc
.end
