* TEMVIS decide bench: the whole decision on free sense nodes, with the copy at 1.25 and at 1/1.25 of each threshold
*
* The sensor (temvis_sensor) and the two comparators (temvis_compare) are driven through the core's own kit-cell drivers
* (temvis_drivers) and strobe buffer by bench sources with 1 kOhm source impedance and 1 ns edges, with the sequencer's
* timing (100 kHz clock, cycle 0 at 25 us): WR at cycles 0-4, EN from cycle 1, RLS at cycle 120 (1.225 ms), the first
* strobe at cycle 170 (1.725 ms, one cycle long). Each sense node joins its mirror copy (CPY_*) and its load sink
* (SNK_*) through a 0 V ammeter, so the bench reads both currents; before release the header holds the node at VH.
* Three transients of the same sample (mismatch kept):
*   1. held: each sense node held at VCMP by a bench follower through 1 Ohm; the copy and sink currents are read at
*      the strobe (the margin bench's reading);
*   2. free, "a": a bench current source adds k * I_sink - I_copy to each node (k as read in run 1), so that the
*      node's inflow is 1.25 x its sink on LO (must read 1) and 1/1.25 x on HI (must read 0);
*   3. free, "b": 1/1.25 on LO (must read 0) and 1.25 on HI (must read 1).
* The added current only moves the copy's level: the copy, the sink, the free node with its real capacitance (hold
* switch, wires, the comparator's sampling capacitor), the hold at VH until release, the release-to-strobe time and
* the comparator are the circuit's own.
* Figures: decide_ok (1 when all four decisions are right), dv_min_mv (the smallest distance of a node from VCMP at
* the strobe, on its right side; negative when wrong), and i_sink_lo_pa, i_sink_hi_pa (the thresholds, run 1).
* Printed beside them (no row): vh_off_a_mv, vh_off_b_mv, the hold string's VH less VCMP just before release (1.22 ms)
* in runs 2 and 3, where the held nodes' net currents (the copies less the sinks) land on VH.
* Corner parameters: vdd, vref, corner_code (defaults below are tt's; the sign-off command sets its own).
.param vdd=1.2 vref=1.0 corner_code=1
.include ../spice/temvis_core.spice
.include ../spice/temvis_sensor.spice
.include ../spice/replica_array.spice
.include ../build/xschem/sram6t.spice
.include ../build/xschem/blcond.spice
.include ../build/xschem/header.spice
.include ../build/xschem/mirror.spice
.include ../build/xschem/trackload.spice
.include ../build/xschem/iref.spice
.include ../build/xschem/strongarm.spice

vvdd vdd 0 {vdd}
* VREF from the bench through 100 Ohm of pin and wiring, with its net's wire load
vvref vrefs 0 {vref}
rvref vrefs vref 100
cvref vref 0 200f
* Controls: VDD-level pulses through 1 kOhm, 1 ns edges (as the sequencer's kit flip-flops give; with 5 ns edges
* ngspice stopped 1.5 ns into the write's edges under mismatch, doc/failures.md F15)
ven ens 0 pwl(0 0 35u 0 35.001u {vdd})
vwr wrs 0 pwl(0 0 25u 0 25.001u {vdd} 75u {vdd} 75.001u 0)
vrls rlss 0 pwl(0 0 1.225m 0 1.225001m {vdd})
vstb stbs 0 pwl(0 0 1.725m 0 1.725001m {vdd} 1.735m {vdd} 1.735001m 0)
ren ens en 1k
rwr wrs wr 1k
rrls rlss rls 1k
rstb stbs stb 1k
cen en 0 2f
cwr wr 0 2f
crls rls 0 2f
cstb stb 0 2f

xdrv en rls wr vdd 0 en_i enb rlsb wr_i temvis_drivers
xsens vref vdd 0 en_i enb rlsb wr_i cpy_lo cpy_hi snk_lo snk_hi vcmp temvis_sensor
xbstb stb_i stb vdd 0 sg13g2_buf_2
cw_stb stb_i 0 20f
xcmp sns_lo sns_hi vcmp stb_i enb vdd 0 cmp_lo cmp_hi temvis_compare
* The next stage of each result: a kit inverter
xilo n_lo cmp_lo vdd 0 sg13g2_inv_1
xihi n_hi cmp_hi vdd 0 sg13g2_inv_1

* Ammeters: copy into the node, node into the sink
vcl cpy_lo sns_lo 0
vch cpy_hi sns_hi 0
vsl sns_lo snk_lo 0
vsh sns_hi snk_hi 0
* Run 1 holds each node at VCMP (1 Ohm); runs 2 and 3 open the hold (1e15 Ohm) and add the current of ilo, ihi
ehold vhold 0 vcmp 0 1
rhl vhold sns_lo 1
rhh vhold sns_hi 1
ilo 0 sns_lo dc 0
ihi 0 sns_hi dc 0

.control
* Solver: reltol 1e-3, a 20 us largest step (the control edges are breakpoints) and noopiter, as benches/margin.sp
* (its notes give the figures against smaller steps).
option reltol=1e-3 noopiter
set num_threads=1
* Each transient makes a plot of its own: the readings are kept as variables ($name) across the three runs.
* run 1: held nodes, currents at the strobe's rising edge
tran 1u 1.74m 0 20u
meas tran icl find i(vcl) at=1.725m
meas tran isl find i(vsl) at=1.725m
meas tran ich find i(vch) at=1.725m
meas tran ish find i(vsh) at=1.725m
meas tran vdd_r find v(vdd) at=1.72m
set icl_v = $&icl
set isl_v = $&isl
set ich_v = $&ich
set ish_v = $&ish
set vh_v = $&vdd_r
let i_sink_lo_pa = isl * 1e12
let i_sink_hi_pa = ish * 1e12
let ratio_lo_held = icl / isl
let ratio_hi_held = ich / ish
print i_sink_lo_pa i_sink_hi_pa ratio_lo_held ratio_hi_held
alter rhl = 1e15
alter rhh = 1e15
* run 2 ("a"): LO copy at 1.25 x its sink, HI copy at 1/1.25 x its sink
let ia_lo = 1.25 * $isl_v - $icl_v
let ia_hi = $ish_v / 1.25 - $ich_v
alter ilo dc = $&ia_lo
alter ihi dc = $&ia_hi
tran 1u 1.74m 0 20u
let dvlo = v(sns_lo) - v(vcmp)
let dvhi = v(sns_hi) - v(vcmp)
meas tran dlo_a find dvlo at=1.7249m
meas tran dhi_a find dvhi at=1.7249m
meas tran lo_a find v(cmp_lo) at=1.738m
meas tran hi_a find v(cmp_hi) at=1.738m
meas tran vh_a find v(xsens.xhdr.vh) at=1.22m
meas tran vc_a find v(vcmp) at=1.22m
let vh_off_a = vh_a - vc_a
set vh_off_a_v = $&vh_off_a
set dlo_a_v = $&dlo_a
set dhi_a_v = $&dhi_a
set lo_a_v = $&lo_a
set hi_a_v = $&hi_a
* run 3 ("b"): LO copy at 1/1.25 x its sink, HI copy at 1.25 x its sink
let ib_lo = $isl_v / 1.25 - $icl_v
let ib_hi = 1.25 * $ish_v - $ich_v
alter ilo dc = $&ib_lo
alter ihi dc = $&ib_hi
tran 1u 1.74m 0 20u
let dvlo = v(sns_lo) - v(vcmp)
let dvhi = v(sns_hi) - v(vcmp)
meas tran dlo_b find dvlo at=1.7249m
meas tran dhi_b find dvhi at=1.7249m
meas tran lo_b find v(cmp_lo) at=1.738m
meas tran hi_b find v(cmp_hi) at=1.738m
meas tran vh_b find v(xsens.xhdr.vh) at=1.22m
meas tran vc_b find v(vcmp) at=1.22m
let vh = $vh_v / 2
let decide_ok = ($lo_a_v gt vh) * ($hi_a_v lt vh) * (lo_b lt vh) * (hi_b gt vh)
* distance of each node from VCMP at the strobe, signed so that positive is the right side
let m_a = ($dlo_a_v - $dhi_a_v - abs($dlo_a_v + $dhi_a_v)) / 2
let m_b = (dhi_b - dlo_b - abs(dhi_b + dlo_b)) / 2
let dv_min_mv = 1e3 * (m_a + m_b - abs(m_a - m_b)) / 2
let lo_a_out = $lo_a_v
let hi_a_out = $hi_a_v
let vh_off_a_mv = 1e3 * $vh_off_a_v
let vh_off_b_mv = 1e3 * (vh_b - vc_b)
print decide_ok dv_min_mv lo_a_out hi_a_out lo_b hi_b dlo_b dhi_b
print vh_off_a_mv vh_off_b_mv
echo "run a: dlo = $dlo_a_v V, dhi = $dhi_a_v V"
rusage time
.endc
.end
