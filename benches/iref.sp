* TEMVIS iref bench: the reference alone, gated and enabled, loaded by the tracking load, beside the header on VREF
*
* iref (divider, npn13G2, down-mirror, clamps) drives the tracking load's input NG, its next stage; the load's sinks are
* held at VCMP as in the margin bench. The header (power gate and hold string) hangs on the same VREF pin, so that the
* gated VREF current is the whole of what the sensor draws from VREF while gated: the header's VS is pulled to VSS by
* its own clamp as in the sensor, its sense-node holds sit on two nodes held at VCMP (as the margin bench holds them).
* EN comes from a bench source (1 kOhm, 5 ns edges) through the core's kit-cell drivers (temvis_drivers). Gated from 0
* to 60 us, enabled from 60 us.
* Unloaded divider: a second instance of the same iref cell (xrefu, on its own VREF source and its own NG and VCMP
* nodes) with its npn's emitter (port VE) lifted to its own VREF: the base-emitter junction is then reverse-biased by
* about 0.36 V, and the base-collector junction too (with no collector current the down-mirror diode lets PDG rise to
* about VREF), so its divider carries no base current but the reversed junctions' leakage (below). Its V_B over its
* RTOP is the divider's own ratio as simulated (rhigh's voltage and body terms included), not the design's 16/25. Both
* instances are the cell as netlisted: no device inside the cell is named, probed or altered (the deck reads the
* cell's nets RTOP and VB by name, and its currents at its own 0 V sources only).
* 0 V ammeters at the two VE pins: vqe, the loaded npn's emitter current into VSS (I_E = I_C + I_B); vqeu, the unloaded
* copy's from its VREF (its reverse-biased junction's leakage).
* Figures:
*   i_vref_gated_na  current from the VREF pin while gated, averaged over 30-60 us: the reference and the header
*                    together (D1: no path may conduct; design review R14); i_ref_gated_na, i_hdr_gated_na its parts
*   vb_sag_mv        base-current sag of V_B: the loaded divider's RTOP times the unloaded copy's V_B / RTOP, less the
*                    loaded V_B, at 200 us (D3); vb_ratio_u the unloaded copy's V_B / RTOP (16/25 = 0.64 by design)
*   sag_ln           that sag in ln I_L: vb_sag / (NF * kT/q), NF = 1.018 (the npn13G2 card). unloaded_ok = 1 when
*                    the unloaded copy's emitter current is below 2e-5 of the loaded npn's emitter current: below 1 %
*                    of the loaded base current for beta up to 499 (I_B = I_E / (beta + 1); the kit's npn13G2 alone,
*                    V_CE 0.5 V, 30 nA to 10 uA, 0 to 85 C, reads beta 240 to 520 on its wcs card, the row's, 400 to
*                    930 on typ and 690 to 1710 on bcs). The copy's collector-base junction, reversed as well, adds
*                    about as much again to its base current, unseen at VE. Both are mostly the simulator's gmin
*                    (1e-12 S) across the reversed junctions: the copy's emitter reads 0.72 pA at every corner, 1.4e-5
*                    of I_E at ss, 0 C (the least I_E), 1.8e-7 at ss, 85 C; the ratio reads 1.0 with its VE left at VSS.
*                    If unloaded_ok = 0 (the copy's npn conducts and its V_B is not the unloaded one), sag_ln is
*                    raised by 1000 so that the row fails rather than reads a sag of zero. A missing ammeter reading
*                    leaves its figures unset, and a missing figure fails its row
*   ie_ratio_u       |I_E of the unloaded copy| / I_E of the loaded npn, the figure of that check; i_e_ua the loaded I_E
*   i_l_na           I_L delivered into NG at 200 us; i_vref_on_ua the VREF current then (reference and header)
*   t_il_settle_us   start-up: time from EN (60 us) until I_L last crosses 99 % of its value at 200 us
.param vdd=1.2 vref=1.0 corner_code=1
.include ../spice/temvis_core.spice
.include ../build/xschem/iref.spice
.include ../build/xschem/trackload.spice
.include ../build/xschem/header.spice

vvdd vdd 0 {vdd}
vvref vrefs 0 {vref}
rvref vrefs vref 100
cvref vref 0 200f
* 0 V ammeters: the reference's and the header's share of the VREF pin
var vref vref_r 0
vah vref vref_h 0
ven ens 0 pwl(0 0 60u 0 60.005u {vdd})
ren ens en 1k
cen en 0 2f
vrl rl 0 0
vwr wr 0 0
xdrv en rl wr vdd 0 en_i enb rlsb wr_i temvis_drivers
xref vref_r en_i enb ng vcmp 0 ve iref
* the loaded npn's emitter current, into VSS
vqe ve 0 0
xld ng snk_lo snk_hi 0 trackload
esl snk_lo 0 vcmp 0 1
esh snk_hi 0 vcmp 0 1
cw_ng ng 0 15f
cw_vcmp vcmp 0 20f
* header: VS with the sensor's 20 fF of route (no mirror: gated, VS is held at VSS by the header's own clamp)
xhdr vref_h vs enb rlsb hsl hsh 0 header
cw_vs vs 0 20f
ehl hsl 0 vcmp 0 1
ehh hsh 0 vcmp 0 1
* unloaded copy of the divider: its VE lifted to its own VREF through a 0 V ammeter
vvrefu vrefus 0 {vref}
rvrefu vrefus vrefu 100
cvrefu vrefu 0 200f
xrefu vrefu en_i enb ngu vcmpu 0 veu iref
vqeu vrefu veu 0
vngu ngu 0 0
cw_vcmpu vcmpu 0 20f
* kT/q at the simulated temperature, for sag_ln
bvt vt 0 v=8.617333e-5*(temper+273.15)
rvt vt 0 1meg

.control
set num_threads=1
tran 0.2u 200u 0 1u
meas tran i_vref_gated avg i(vvref) from=30u to=60u
meas tran i_ref_gated avg i(var) from=30u to=60u
meas tran i_hdr_gated avg i(vah) from=30u to=60u
meas tran v_rtop find v(xref.rtop) at=200u
meas tran v_b find v(xref.vb) at=200u
meas tran v_rtopu find v(xrefu.rtop) at=200u
meas tran v_bu find v(xrefu.vb) at=200u
meas tran i_e find i(vqe) at=200u
meas tran i_eu find i(vqeu) at=200u
meas tran i_vref_on avg i(vvref) from=190u to=200u
meas tran i_sink_lo find i(esl) at=200u
meas tran v_t find v(vt) at=200u
let i_vref_gated_na = -i_vref_gated * 1e9
let i_ref_gated_na = i_ref_gated * 1e9
let i_hdr_gated_na = i_hdr_gated * 1e9
let vb_ratio_u = v_bu / v_rtopu
let i_l_na = -2 * i_sink_lo * 1e9
let i_e_ua = i_e * 1e6
let ie_ratio_u = abs(i_eu) / i_e
let unloaded_ok = (i_e gt 0) * (abs(i_eu) lt 2e-5 * i_e)
let vb_sag_mv = (v_rtop * vb_ratio_u - v_b) * 1e3
let vb_sag_design_mv = (v_rtop * 16 / 25 - v_b) * 1e3
let sag_ln = (v_rtop * vb_ratio_u - v_b) / (1.018 * v_t) + 1e3 * (1 - unloaded_ok)
let i_vref_on_ua = -i_vref_on * 1e6
let i99 = 0.99 * i_sink_lo
meas tran t_il99 when i(esl)=$&i99 cross=last
let t_il_settle_us = (t_il99 - 60u) * 1e6
print i_vref_gated_na i_ref_gated_na i_hdr_gated_na
print vb_ratio_u vb_sag_mv vb_sag_design_mv sag_ln unloaded_ok ie_ratio_u i_e_ua
print i_l_na i_vref_on_ua t_il_settle_us
rusage time
.endc
.end
