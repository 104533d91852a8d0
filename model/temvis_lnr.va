// temvis_lnr: the log leakage ratio of TEMVIS, ln r = ln I_A - ln I_L, and the two decisions taken from it.
//
// A continuous-time model for OpenVAF (no events, no timers): every output is a function of the temperature
// ($temperature), of VREF (the sensor's supply), of VDD (the logic supply of its controls and word-line driver) and
// of the corner's fitted parameters. The parameters come from
// block simulations at the same corner (model/bench.py fits them at 27, 45 and 65 C); a corner is a parameter set.
//
//   Array (16 x 16 replica 6T cells in standby, supply V_C = VDDC), channel and gate leakage apart:
//     ln I_ch = lnich0 - ea_ch (1/T - 1/T0) + xt_ch ln(T/T0) + dch0 (T0/T) (V_C - VC0)      subthreshold and DIBL
//     ln I_g  = lnig0 + tc_g (T - T0) + d_g (V_C - VC0)                                      gate tunnelling
//     I_A     = [I_ch exp(sm (T0/T)^2) + I_g] exp(kv_a (VDD - vdd0))
//                                                   sm: the cells' Vt mismatch raises the mean of the channel part
//                                                   (lognormal: exp(sigma^2 / 2), sigma ~ 1/T); gate tunnelling
//                                                   carries no such shift. 0 = the nominal netlist.
//                                                   kv_a: the supply term, from the array at VDD = 1.08 and 1.32 V
//   Mirror diode (PMOS in subthreshold between VREF and VDDC, V_SG = VREF - V_C; the header's drop at nA is left
//   out). Its drain sits at its gate, so at the smallest currents (V_SG of a few V_T) it is not saturated:
//     V_SG    = vsg0 + tc_sg (T - T0) + n_sg V_T [ln(I_A / 1 nA) - ln(1 - exp(-V_SG / V_T))]     solved with I_A
//   Reference (npn13G2 at a fixed V_BE from the rhigh divider, VBIC saturation current form):
//     ln I_C  = lnis0 - ea_q (1/T - 1/T0) + xt_q ln(T/T0) + V_BE / (nf V_T)
//     V_BE    = V_B0 - rth(T) [I_C / beta(T) + I_cl(T)]                                      base-current sag
//     V_B0    = kdiv VREF + vbo + tc_vb (T - T0)      the unloaded divider (npn base and clamp fed by copies of V_B);
//                                                     kdiv is its slope, from points at VREF -/+ 10 mV
//     rth(T)  = rth0 (1 + tc_r (T - T0))              the divider's Thevenin resistance with the top switch, from
//                                                     V_B0 - V_B against the base and clamp currents read in iref
//     beta(T) = beta0 (T/T0)^xt_b                     the npn alone
//     ln I_cl = lncl0 - ea_cl (1/T - 1/T0) + xt_cl ln(T/T0)     the gated V_B clamp MNCB's leakage, read in iref
//     I_L     = kd0 (1 + kd1 (T - T0)) I_C exp(kv_l (VDD - vdd0))                            down-mirror (148:1)
//   Decision (copies k_c I_A against sinks k_s I_L, each sense node high when its copy wins; the copies sit
//   saturated at VCMP, so they carry the diode's unsaturated deficit as a gain, 1 / (1 - exp(-V_SG / V_T))):
//     ln r    = ln I_A - ln I_L
//     m_lo    = ln r + ln(k_clo / k_slo) - ln(1 - exp(-V_SG / V_T))                          (k_slo ~ 0.5)
//     m_hi    = ln r + ln(k_chi / k_shi) - ln(1 - exp(-V_SG / V_T))                          (k_shi ~ 2)
//
// Terminals: vref, vdd (inputs, volts); lnr, mlo, mhi (outputs, volts equal to the log quantities); vc and vbe are the
// internal unknowns of the two implicit equations, each held by a 1 S residual that the simulator drives to zero.
// The logic bench's sensor model (tb/temvis_sensor_model.sv) carries the same equations and parameters.
`include "constants.vams"
`include "disciplines.vams"

module temvis_lnr(vref, vdd, lnr, mlo, mhi);
    inout vref, vdd, lnr, mlo, mhi;
    electrical vref, vdd, lnr, mlo, mhi;
    electrical vc, vbe;

    // array, channel (subthreshold) part
    parameter real lnich0 = -20.5 from (-60:0);     // ln A at T0 and VC0
    parameter real ea_ch  = 5000 from [0:inf);      // K
    parameter real xt_ch  = 0;
    parameter real dch0   = 1.0;                    // 1/V at T0
    // array, gate part
    parameter real lnig0  = -25.0 from (-60:0);     // ln A at T0 and VC0
    parameter real tc_g   = 0;                      // 1/K
    parameter real d_g    = 5.0;                    // 1/V
    parameter real vc0    = 0.8;                    // V, reference point of the supply terms
    parameter real sm     = 0;                      // mismatch mean of ln I_ch at T0
    // mirror diode
    parameter real vsg0   = 0.2;                    // V at T0 and 1 nA
    parameter real tc_sg  = -1.0e-3;                // V/K
    parameter real n_sg   = 1.3;
    // npn and its divider
    parameter real lnis0  = -40.0 from (-80:0);     // ln A at T0
    parameter real ea_q   = 8000 from [0:inf);      // K
    parameter real xt_q   = 3.0;
    parameter real nf     = 1.0 from (0:inf);
    parameter real kdiv   = 0.64 from (0:1);        // dV_B0 / dVREF, the unloaded divider's slope
    parameter real vbo    = 0;                      // V, V_B0 - kdiv VREF at T0
    parameter real tc_vb  = 0;                      // V/K
    parameter real rth0   = 1.0e5 from [0:inf);     // Ohm, Thevenin resistance at the base (divider and top switch)
    parameter real tc_r   = 0;                      // 1/K
    parameter real lncl0  = -25.0 from (-80:0);     // ln A at T0, the V_B clamp's leakage
    parameter real ea_cl  = 5000 from [0:inf);      // K
    parameter real xt_cl  = 0;
    parameter real beta0  = 600 from (0:inf);
    parameter real xt_b   = -1.0;
    // down-mirror, copies and sinks
    parameter real kd0    = 6.7e-3 from (0:inf);
    parameter real kd1    = 0;                      // 1/K
    parameter real k_clo  = 1.0 from (0:inf);
    parameter real k_chi  = 1.0 from (0:inf);
    parameter real k_slo  = 0.5 from (0:inf);
    parameter real k_shi  = 2.0 from (0:inf);
    // supply (VDD) terms, 1/V about vdd0
    parameter real vdd0   = 1.2;
    parameter real kv_a   = 0;
    parameter real kv_l   = 0;

    real T, T0, vt, lnich, lnig, ia, vsg, unsat, lnic, ic, beta, icl, vb0, rth, il, r;

    analog begin
        T0 = 300.15;
        T  = $temperature;
        vt = `P_K * T / `P_Q;

        // array leakage at the supply V(vc), and the supply that the mirror diode leaves it
        lnich = lnich0 - ea_ch * (1.0 / T - 1.0 / T0) + xt_ch * ln(T / T0) + dch0 * (T0 / T) * (V(vc) - vc0);
        lnig  = lnig0 + tc_g * (T - T0) + d_g * (V(vc) - vc0);
        ia    = (limexp(lnich) * exp(sm * (T0 / T) * (T0 / T)) + limexp(lnig)) * exp(kv_a * (V(vdd) - vdd0));
        vsg   = V(vref) - V(vc);
        unsat = ln(1.0 - exp(-max(vsg, 1.0e-6) / vt));
        I(vc) <+ vsg0 + tc_sg * (T - T0) + n_sg * vt * (ln(ia / 1.0e-9) - unsat) - vsg;

        // npn collector current at the base voltage that its own base current leaves
        lnic  = lnis0 - ea_q * (1.0 / T - 1.0 / T0) + xt_q * ln(T / T0) + V(vbe) / (nf * vt);
        ic    = limexp(lnic);
        beta  = beta0 * pow(T / T0, xt_b);
        icl   = limexp(lncl0 - ea_cl * (1.0 / T - 1.0 / T0) + xt_cl * ln(T / T0));
        vb0   = kdiv * V(vref) + vbo + tc_vb * (T - T0);
        rth   = rth0 * (1.0 + tc_r * (T - T0));
        I(vbe) <+ V(vbe) - (vb0 - rth * (ic / beta + icl));

        il    = kd0 * (1.0 + kd1 * (T - T0)) * ic * exp(kv_l * (V(vdd) - vdd0));
        r     = ln(ia) - ln(il);
        V(lnr) <+ r;
        V(mlo) <+ r + ln(k_clo / k_slo) - unsat;
        V(mhi) <+ r + ln(k_chi / k_shi) - unsat;
    end
endmodule
