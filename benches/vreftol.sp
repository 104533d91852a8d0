* TEMVIS vreftol bench: the VREF tolerance that keeps the decision margin, from the margin bench at VREF -/+ 10 mV
*
* The circuit of the margin bench (held_sensor.inc: the sensor through its kit-cell drivers, each copy and sink held at
* VCMP) is run twice, with the bench reference 10 mV below and 10 mV above its corner value. V_B is 16/25 of VREF, so
* ln I_L moves by about 0.64 / (NF kT/q), 20 to 27 per volt, while the array's current moves through VDDC only.
* For each threshold j (LO, HI), lm_j = ln(margin_j) on the corner's side (ln of the copy-to-sink ratio, negated where
* the corner's code wants the copy below its sink), read at the first strobe (1.725 ms):
*   slope_j   = (lm_j(VREF + 10 mV) - lm_j(VREF - 10 mV)) / 20 mV
*   lm_j(0)   = the mean of the two (the margin at VREF, to second order)
*   tol_j     = (lm_j(0) - ln 1.25) / |slope_j|       how far VREF may move, in the direction that shrinks margin j,
*                                                     before margin j reaches the specification's 1.25
* Figures: vref_tol_mv = min(tol_LO, tol_HI) in mV; dlnr_dvref, the slope of ln(I_A / I_L) per volt (through the LO
* pair); margin_at_vref, exp(min(lm_LO(0), lm_HI(0))).
* Corner parameters: vdd, vref, corner_code (defaults below are tt's; the sign-off command sets its own).
.param vdd=1.2 vref=1.0 corner_code=1
.include held_sensor.inc
* The corner's code as a node, for the control block
vcode ncode 0 {corner_code}
rcode ncode 0 1meg

.control
* Solver: reltol 1e-3, a 20 us largest step (the control edges are breakpoints) and noopiter, as benches/margin.sp
* (its notes give the figures against smaller steps).
option reltol=1e-3 noopiter
set num_threads=1
* the corner's VREF and code, from the operating point
op
let vnom = v(vrefs)
let code = v(ncode)
* signs: +1 where the corner's code wants the copy above its sink (LO for typical and fast, HI for fast), else -1
let s_lo = 2 * (code gt 0.5) - 1
let s_hi = 2 * (code gt 2) - 1
set s_lo_v = $&s_lo
set s_hi_v = $&s_hi
* run "a": VREF - 10 mV
let va = vnom - 0.01
let vb = vnom + 0.01
set vb_v = $&vb
alter vvref dc = $&va
tran 1u 1.73m 0 20u
meas tran cl_a find i(ecl) at=1.725m
meas tran sl_a find i(esl) at=1.725m
meas tran ch_a find i(ech) at=1.725m
meas tran sh_a find i(esh) at=1.725m
* each transient makes a plot of its own: run a's readings are kept as variables
set cl_a_v = $&cl_a
set sl_a_v = $&sl_a
set ch_a_v = $&ch_a
set sh_a_v = $&sh_a
* run "b": VREF + 10 mV
alter vvref dc = $vb_v
tran 1u 1.73m 0 20u
meas tran cl_b find i(ecl) at=1.725m
meas tran sl_b find i(esl) at=1.725m
meas tran ch_b find i(ech) at=1.725m
meas tran sh_b find i(esh) at=1.725m
* sinks draw current out of their holders: their currents read negative
let lm_lo_a = $s_lo_v * ln($cl_a_v / (-1 * $sl_a_v))
let lm_lo_b = $s_lo_v * ln(cl_b / (-1 * sl_b))
let lm_hi_a = $s_hi_v * ln($ch_a_v / (-1 * $sh_a_v))
let lm_hi_b = $s_hi_v * ln(ch_b / (-1 * sh_b))
let slope_lo = (lm_lo_b - lm_lo_a) / 0.02
let slope_hi = (lm_hi_b - lm_hi_a) / 0.02
let lm_lo = (lm_lo_a + lm_lo_b) / 2
let lm_hi = (lm_hi_a + lm_hi_b) / 2
let tol_lo_mv = 1e3 * (lm_lo - ln(1.25)) / abs(slope_lo)
let tol_hi_mv = 1e3 * (lm_hi - ln(1.25)) / abs(slope_hi)
let vref_tol_mv = (tol_lo_mv + tol_hi_mv - abs(tol_lo_mv - tol_hi_mv)) / 2
let dlnr_dvref = $s_lo_v * slope_lo
let margin_at_vref = exp((lm_lo + lm_hi - abs(lm_lo - lm_hi)) / 2)
print vref_tol_mv dlnr_dvref margin_at_vref tol_lo_mv tol_hi_mv slope_lo slope_hi
rusage time
.endc
.end
