* TEMVIS iref bench: the reference alone, gated and enabled, loaded by the tracking load, beside the header on VREF
*
* iref (divider, npn13G2, down-mirror, clamps) drives the tracking load's input NG, its next stage; the load's sinks are
* held at VCMP as in the margin bench. The header (power gate and hold string) hangs on the same VREF pin, so that the
* gated VREF current is the whole of what the sensor draws from VREF while gated: the header's VS is pulled to VSS by
* its own clamp as in the sensor, its sense-node holds sit on two nodes held at VCMP (as the margin bench holds them).
* EN comes from a bench source (1 kOhm, 5 ns edges) through the core's kit-cell drivers (temvis_drivers). Gated from 0
* to 60 us, enabled from 60 us.
* Unloaded divider: a second instance of the same iref cell (xrefu, on its own VREF source and its own NG and VCMP
* nodes) whose npn is scaled to 1e-6 of its size by alter (its base current 1e-6 of the loaded one's): its V_B over
* its RTOP is the divider's own ratio as simulated (rhigh's voltage and body terms included), not the design's 16/25.
* Figures:
*   i_vref_gated_na  current from the VREF pin while gated, averaged over 30-60 us: the reference and the header
*                    together (D1: no path may conduct; design review R14); i_ref_gated_na, i_hdr_gated_na its parts
*   vb_sag_mv        base-current sag of V_B: the loaded divider's RTOP times the unloaded copy's V_B / RTOP, less the
*                    loaded V_B, at 200 us (D3); vb_ratio_u the unloaded copy's V_B / RTOP (16/25 = 0.64 by design)
*   sag_ln           that sag in ln I_L: vb_sag / (NF * kT/q), NF = 1.018 (the npn13G2 card). If the unloaded copy's
*                    base current is not below 1 % of the loaded one's (unloaded_ok = 0: the alter missed; the kit's
*                    unscaled leakage terms leave 4e-3 at ss, 0 C, 1e-4 at 85 C, and move the sag by as much), sag_ln
*                    is raised by 1000 so that the row fails rather than reads a sag of zero; a missing device voids
*                    the run (its saved base current is a vector that other lines use)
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
xref vref_r en_i enb ng vcmp 0 0 iref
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
* unloaded copy of the divider
vvrefu vrefus 0 {vref}
rvrefu vrefus vrefu 100
cvrefu vrefu 0 200f
xrefu vrefu en_i enb ngu vcmpu 0 0 iref
vngu ngu 0 0
* the npns' base currents, for the unloaded copy's check
.save all @q.xref.xqn.qnpn13g2[ib] @q.xrefu.xqn.qnpn13g2[ib]
cw_vcmpu vcmpu 0 20f
* kT/q at the simulated temperature, for sag_ln
bvt vt 0 v=8.617333e-5*(temper+273.15)
rvt vt 0 1meg

.control
set num_threads=1
alter @q.xrefu.xqn.qnpn13g2[m]=1e-6
tran 0.2u 200u 0 1u
meas tran i_vref_gated avg i(vvref) from=30u to=60u
meas tran i_ref_gated avg i(var) from=30u to=60u
meas tran i_hdr_gated avg i(vah) from=30u to=60u
meas tran v_rtop find v(xref.rtop) at=200u
meas tran v_b find v(xref.vb) at=200u
meas tran v_rtopu find v(xrefu.rtop) at=200u
meas tran v_bu find v(xrefu.vb) at=200u
meas tran i_b find @q.xref.xqn.qnpn13g2[ib] at=200u
meas tran i_bu find @q.xrefu.xqn.qnpn13g2[ib] at=200u
meas tran i_vref_on avg i(vvref) from=190u to=200u
meas tran i_sink_lo find i(esl) at=200u
meas tran v_t find v(vt) at=200u
let i_vref_gated_na = -i_vref_gated * 1e9
let i_ref_gated_na = i_ref_gated * 1e9
let i_hdr_gated_na = i_hdr_gated * 1e9
let vb_ratio_u = v_bu / v_rtopu
let i_l_na = -2 * i_sink_lo * 1e9
let ib_ratio_u = i_bu / i_b
let unloaded_ok = abs(ib_ratio_u) lt 0.01
let vb_sag_mv = (v_rtop * vb_ratio_u - v_b) * 1e3
let vb_sag_design_mv = (v_rtop * 16 / 25 - v_b) * 1e3
let sag_ln = (v_rtop * vb_ratio_u - v_b) / (1.018 * v_t) + 1e3 * (1 - unloaded_ok)
let i_vref_on_ua = -i_vref_on * 1e6
let i99 = 0.99 * i_sink_lo
meas tran t_il99 when i(esl)=$&i99 cross=last
let t_il_settle_us = (t_il99 - 60u) * 1e6
print i_vref_gated_na i_ref_gated_na i_hdr_gated_na
print vb_ratio_u vb_sag_mv vb_sag_design_mv sag_ln unloaded_ok ib_ratio_u
print i_l_na i_vref_on_ua t_il_settle_us
rusage time
.endc
.end
