* TEMVIS iref bench: the reference alone, gated and enabled, loaded by the tracking load
*
* iref (divider, npn13G2, down-mirror, clamps) drives the tracking load's input NG, its next stage; the load's sinks are
* held at VCMP as in the margin bench. EN comes from a bench source (1 kOhm, 5 ns edges) through the core's kit-cell
* drivers (temvis_drivers). Gated from 0 to 60 us, enabled from 60 us.
* Figures:
*   i_vref_gated_na  current from the VREF pin while gated, averaged over 30-60 us (D1: no path may conduct)
*   vb_sag_mv        base-current sag of V_B: the unloaded divider's V_B, (R2 + R3)/(R1 + R2 + R3) = 16/25 of the
*                    voltage after the top switch (equal rhigh units), less the loaded V_B, at 200 us (D3)
*   sag_ln           that sag in ln I_L: vb_sag / (NF * kT/q), NF = 1.018 (the npn13G2 card)
*   i_l_na           I_L delivered into NG at 200 us; i_vref_on_ua the VREF current then
*   t_il_settle_us   start-up: time from EN (60 us) until I_L last crosses 99 % of its value at 200 us
.param vdd=1.2 vref=1.0 corner_code=1
.include ../spice/temvis_core.spice
.include ../build/xschem/iref.spice
.include ../build/xschem/trackload.spice

vvdd vdd 0 {vdd}
vvref vrefs 0 {vref}
rvref vrefs vref 100
cvref vref 0 200f
ven ens 0 pwl(0 0 60u 0 60.005u {vdd})
ren ens en 1k
cen en 0 2f
vrl rl 0 0
vwr wr 0 0
xdrv en rl wr vdd 0 en_i enb rlsb wr_i temvis_drivers
xref vref en_i enb ng vcmp 0 iref
xld ng snk_lo snk_hi 0 trackload
esl snk_lo 0 vcmp 0 1
esh snk_hi 0 vcmp 0 1
cw_ng ng 0 15f
cw_vcmp vcmp 0 20f
* kT/q at the simulated temperature, for sag_ln
bvt vt 0 v=8.617333e-5*(temper+273.15)
rvt vt 0 1meg

.control
tran 0.2u 200u 0 1u
meas tran i_vref_gated avg i(vvref) from=30u to=60u
meas tran v_rtop find v(xref.rtop) at=200u
meas tran v_b find v(xref.vb) at=200u
meas tran i_vref_on avg i(vvref) from=190u to=200u
meas tran i_sink_lo find i(esl) at=200u
meas tran v_t find v(vt) at=200u
let i_vref_gated_na = -i_vref_gated * 1e9
let vb_sag_mv = (v_rtop * 16 / 25 - v_b) * 1e3
let sag_ln = (v_rtop * 16 / 25 - v_b) / (1.018 * v_t)
let i_l_na = -2 * i_sink_lo * 1e9
let i_vref_on_ua = -i_vref_on * 1e6
let i99 = 0.99 * i_sink_lo
meas tran t_il99 when i(esl)=$&i99 cross=last
let t_il_settle_us = (t_il99 - 60u) * 1e6
print i_vref_gated_na vb_sag_mv sag_ln i_l_na i_vref_on_ua t_il_settle_us
rusage time
.endc
.end
