// Behavioural model of the TEMVIS sensor, its two StrongARM comparators and
// its VREF check, for the logic bench (tb/temvis_logic_tb.sv).
//
// It mirrors model/temvis_lnr.va equation by equation, with the same
// variable names and the same parameters (tvp_NAME(corner) from
// model/temvis_params.svh, written by model/params.py; corner 0 = ss,
// 1 = tt, 2 = ff). T in K, T0 = 300.15 K, V_T = k T / q:
//
//   ln I_ch = lnich0 - ea_ch (1/T - 1/T0) + xt_ch ln(T/T0) + dch0 (T0/T) (V_C - vc0)
//   ln I_g  = lnig0 + tc_g (T - T0) + d_g (V_C - vc0)
//   I_A     = [I_ch exp(sm (T0/T)^2) + I_g] exp(kv_a (VDD - vdd0))
//   V_SG    = vsg0 + tc_sg (T - T0) + n_sg V_T [ln(I_A / 1 nA) - ln(1 - exp(-V_SG / V_T))],
//             V_SG = VREF - V_C                                               (1) implicit in V_C
//   ln I_C  = lnis0 - ea_q (1/T - 1/T0) + xt_q ln(T/T0) + V_BE / (nf V_T)
//   V_BE    = V_B0 - rth(T) [I_C / beta(T) + I_cl(T)]                       (2) implicit in V_BE
//   V_B0    = kdiv VREF + vbo + tc_vb (T - T0),  rth(T) = rth0 (1 + tc_r (T - T0)),
//   beta(T) = beta0 (T/T0)^xt_b,  ln I_cl = lncl0 - ea_cl (1/T - 1/T0) + xt_cl ln(T/T0)
//   I_L     = kd0 (1 + kd1 (T - T0)) I_C exp(kv_l (VDD - vdd0))
//   ln r    = ln I_A - ln I_L
//   m_lo    = ln r + ln(k_clo / k_slo) - ln(1 - exp(-V_SG / V_T))
//   m_hi    = ln r + ln(k_chi / k_shi) - ln(1 - exp(-V_SG / V_T))
//
// The LO comparator reads 1 when m_lo > 0, the HI one when m_hi > 0.
// sm (mismatch mean of the channel part of ln I_A at T0) is not fitted per corner: it is an
// input here, 0 for the nominal netlist, as the Verilog-A default.
//
// The two implicit equations are solved by bisection with a fixed count
// (N_BISECT halvings, no early exit, no time limit). Both residuals are
// monotonic in their unknown (I_A rises with V_C; I_C with V_BE), so a
// bracket with a sign change holds exactly one root. The bracket's sign
// change and the final residual (below RES_TOL) are checked; a solve that
// fails either, or meets a parameter that is not a number (an unknown
// corner), adds one to solve_failures and makes that decision X.
//
// Comparators: each StrongARM's output latch takes its decision 100 ns
// after a rising STB (T_DEC) and holds it; it is cleared (0) while EN = 0
// (CLR = ENB in the core), and unknown while EN is (before the first
// reset); a decision still pending when EN falls is dropped. The sense
// nodes are held at VH until RLS: a strobe before RLS has been high in
// this enable leaves the latch at its cleared value. The array must have
// been written (WR high while EN is high) and the write ended (WR = 0) at
// the strobe: otherwise its cells hold no known pattern and the decision
// is X. No sensing device sees VDD: VDD enters only the VREF check below.
//
// Missing reference: below the sensor's supply threshold VREF_SUPPLY the
// sensor is unpowered and both comparators compare 0 V against 0 V. Their
// decision is then X, not a seeded random value: a random value would by
// chance give the code a check expects (CODE = 01 a quarter of the time),
// while X reaches every output that depends on it and is counted at every
// check, so any use of a comparator result after a missing reference is
// caught. (The sequencer is to give no strobe then; the bench counts them.)
//
// VREF_OK: the core reads VREF with a kit NAND2 (sg13g2_nand2_1, A = VREF,
// B = EN) and an inverter, so VREF_OK = EN and (VREF above the NAND2's
// switching point). A DC sweep of that NAND2 and sg13g2_inv_1 in ngspice
// (mos_ss/tt/ff/sf/fs, 0 and 85 C, VDD 1.08 and 1.32 V) put the switching
// point at 0.481 to 0.538 VDD: VREF above 0.54 VDD reads 1, below 0.48 VDD
// reads 0, and the band between is X.
`timescale 1ns/1ps

module temvis_sensor_model #(
    parameter real T_DEC       = 100.0,  // ns, StrongARM decision and latch after STB
    parameter real T_GATE      = 1.0,    // ns, kit buffer/NAND2/inverter on the digital pins
    parameter integer N_BISECT = 200,    // halvings: far past double resolution on both brackets
    parameter real RES_TOL     = 1.0e-9, // V, largest residual accepted for (1) and (2)
    parameter real VREF_SUPPLY = 0.5     // V, below it the sensor is taken as unpowered
) (
    input  wire    en,       // sensor on (from the sequencer)
    input  wire    rls,      // sense nodes released from VH
    input  wire    wr,       // replica array write
    input  wire    stb,      // comparator strobe
    input  integer corner,   // 0 = ss, 1 = tt, 2 = ff
    input  real    temp_c,   // die temperature, C
    input  real    vref,     // reference, V (0 = missing)
    input  real    vdd,      // logic supply, V (the VREF check and the supply terms kv_a, kv_l)
    input  real    sm,       // mismatch mean of ln I_A at T0 (0 = nominal)
    output reg     cmp_lo,   // LO comparator's latch
    output reg     cmp_hi,   // HI comparator's latch
    output reg     vref_ok   // VREF read as a logic 1, gated by EN
);

    `include "model/temvis_params.svh"

    localparam real P_K = 1.3806503e-23;   // constants.vams values (OpenVAF)
    localparam real P_Q = 1.602176462e-19;
    localparam real T0  = 300.15;

    // last solution, for the bench's printout
    real    vc, vbe, lnr, m_lo, m_hi;
    integer solve_failures = 0;
    bit     solved = 0;       // 1: vc, vbe, lnr, m_lo, m_hi hold a converged solution

    // ---- equations (1) and (2), as in model/temvis_lnr.va ----
    function automatic real vt_of(input real T);
        vt_of = P_K * T / P_Q;
    endfunction

    // array leakage at supply v_c (and the logic supply vdd)
    function automatic real ia_of(input integer c, input real T, input real v_c, input real sm_in);
        real lnich, lnig;
        lnich = tvp_lnich0(c) - tvp_ea_ch(c) * (1.0 / T - 1.0 / T0) + tvp_xt_ch(c) * $ln(T / T0)
                + tvp_dch0(c) * (T0 / T) * (v_c - tvp_vc0(c));
        lnig  = tvp_lnig0(c) + tvp_tc_g(c) * (T - T0) + tvp_d_g(c) * (v_c - tvp_vc0(c));
        ia_of = ($exp(lnich) * $exp(sm_in * (T0 / T) * (T0 / T)) + $exp(lnig))
                * $exp(tvp_kv_a(c) * (vdd - tvp_vdd0(c)));
    endfunction

    // ln(1 - exp(-V_SG / V_T)): the mirror diode's unsaturated deficit (V_SG floored at 1 uV, as in the .va)
    function automatic real unsat_of(input real T, input real v_sg);
        unsat_of = $ln(1.0 - $exp(-((v_sg > 1.0e-6) ? v_sg : 1.0e-6) / vt_of(T)));
    endfunction

    // residual of (1): vsg0 + tc_sg (T - T0) + n_sg V_T [ln(I_A(V_C) / 1 nA) - unsat(V_SG)] - V_SG,
    // V_SG = VREF - V_C; rising with V_C
    function automatic real res_vc(input integer c, input real T, input real v_ref,
                                   input real v_c, input real sm_in);
        real ia, vsg;
        ia     = ia_of(c, T, v_c, sm_in);
        vsg    = v_ref - v_c;
        res_vc = tvp_vsg0(c) + tvp_tc_sg(c) * (T - T0)
                 + tvp_n_sg(c) * vt_of(T) * ($ln(ia / 1.0e-9) - unsat_of(T, vsg)) - vsg;
    endfunction

    // npn collector current at base voltage v_be
    function automatic real ic_of(input integer c, input real T, input real v_be);
        real lnic;
        lnic  = tvp_lnis0(c) - tvp_ea_q(c) * (1.0 / T - 1.0 / T0) + tvp_xt_q(c) * $ln(T / T0)
                + v_be / (tvp_nf(c) * vt_of(T));
        ic_of = $exp(lnic);
    endfunction

    // the unloaded divider's V_B0
    function automatic real vb0_of(input integer c, input real T, input real v_ref);
        vb0_of = tvp_kdiv(c) * v_ref + tvp_vbo(c) + tvp_tc_vb(c) * (T - T0);
    endfunction

    // residual of (2): V_BE - (V_B0 - rth (I_C / beta + I_cl)), rising with V_BE
    function automatic real res_vbe(input integer c, input real T, input real v_ref, input real v_be);
        real beta, icl, rth;
        beta    = tvp_beta0(c) * $pow(T / T0, tvp_xt_b(c));
        icl     = $exp(tvp_lncl0(c) - tvp_ea_cl(c) * (1.0 / T - 1.0 / T0) + tvp_xt_cl(c) * $ln(T / T0));
        rth     = tvp_rth0(c) * (1.0 + tvp_tc_r(c) * (T - T0));
        res_vbe = v_be - (vb0_of(c, T, v_ref) - rth * (ic_of(c, T, v_be) / beta + icl));
    endfunction

    // a real that is not a number fails every comparison
    function automatic bit finite(input real x);
        finite = (x == x) && (x < 1.0e300) && (x > -1.0e300);
    endfunction

    // Solves (1) and (2) at the current settings; 1 when both converged.
    task automatic solve_eqs(output bit ok);
        integer i, c;
        real T, lo, hi, mid, f_lo, f_hi, f_mid, ia, ic, il;
        bit  ok_vc, ok_vbe;
        c = corner;
        T = temp_c + 273.15;

        // (1): V_C between VREF - 2 V (array current far below 1 nA, vsg well
        // under 2 V) and VREF + 1 V (vsg cannot reach -1 V at the array's
        // current); the sign change is checked, not assumed.
        lo = vref - 2.0; hi = vref + 1.0;
        f_lo = res_vc(c, T, vref, lo, sm); f_hi = res_vc(c, T, vref, hi, sm);
        ok_vc = finite(f_lo) && finite(f_hi) && f_lo < 0.0 && f_hi > 0.0;
        for (i = 0; i < N_BISECT; i = i + 1) begin
            mid = 0.5 * (lo + hi);
            f_mid = res_vc(c, T, vref, mid, sm);
            if (f_mid > 0.0) hi = mid; else lo = mid;
        end
        vc = 0.5 * (lo + hi);
        f_mid = res_vc(c, T, vref, vc, sm);
        ok_vc = ok_vc && finite(f_mid) && (f_mid < RES_TOL) && (f_mid > -RES_TOL);

        // (2): V_BE between 0 (I_C negligible: residual about -V_B0) and
        // V_B0 (residual +rth (I_C / beta + I_cl)).
        lo = 0.0; hi = vb0_of(c, T, vref);
        f_lo = res_vbe(c, T, vref, lo); f_hi = res_vbe(c, T, vref, hi);
        ok_vbe = finite(f_lo) && finite(f_hi) && f_lo < 0.0 && f_hi > 0.0;
        for (i = 0; i < N_BISECT; i = i + 1) begin
            mid = 0.5 * (lo + hi);
            f_mid = res_vbe(c, T, vref, mid);
            if (f_mid > 0.0) hi = mid; else lo = mid;
        end
        vbe = 0.5 * (lo + hi);
        f_mid = res_vbe(c, T, vref, vbe);
        ok_vbe = ok_vbe && finite(f_mid) && (f_mid < RES_TOL) && (f_mid > -RES_TOL);

        ia   = ia_of(c, T, vc, sm);
        ic   = ic_of(c, T, vbe);
        il   = tvp_kd0(c) * (1.0 + tvp_kd1(c) * (T - T0)) * ic * $exp(tvp_kv_l(c) * (vdd - tvp_vdd0(c)));
        lnr  = $ln(ia) - $ln(il);
        m_lo = lnr + $ln(tvp_k_clo(c) / tvp_k_slo(c)) - unsat_of(T, vref - vc);
        m_hi = lnr + $ln(tvp_k_chi(c) / tvp_k_shi(c)) - unsat_of(T, vref - vc);
        ok = ok_vc && ok_vbe && finite(m_lo) && finite(m_hi);
        if (!ok) begin
            solve_failures = solve_failures + 1;
            $display("sensor model: no converged solution (corner %0d, %0.1f C, VREF %0.3f V): vc %s, vbe %s",
                     corner, temp_c, vref, ok_vc ? "ok" : "failed", ok_vbe ? "ok" : "failed");
        end
    endtask

    // The settings' solution, for the bench to print (unpowered: none).
    task automatic evaluate;
        bit ok;
        if (vref < VREF_SUPPLY) solved = 1'b0;
        else begin solve_eqs(ok); solved = ok; end
    endtask

    // ---- VREF check: NAND2(VREF, EN) and an inverter ----
    function automatic logic vref_level(input real v_ref, input real v_dd);
        if (v_ref > 0.54 * v_dd)      vref_level = 1'b1;
        else if (v_ref < 0.48 * v_dd) vref_level = 1'b0;
        else                          vref_level = 1'bx;
    endfunction
    always @(en or vref or vdd) vref_ok <= #(T_GATE) en & vref_level(vref, vdd);

    // ---- comparators ----
    bit released = 0;   // RLS seen high in this enable
    bit written  = 0;   // WR seen high while EN was high in this enable
    always @(en or rls or wr) begin
        if (en !== 1'b1) begin
            released = 0;
            written  = 0;
        end else begin
            if (rls === 1'b1) released = 1;
            if (wr === 1'b1)  written  = 1;
        end
    end

    // Cleared while EN = 0; an unknown EN leaves the latches unknown. A
    // decision still pending when EN falls is dropped (en_epoch).
    integer en_epoch = 0;
    initial begin cmp_lo = 1'bx; cmp_hi = 1'bx; end
    always @(en) begin
        en_epoch = en_epoch + 1;
        if (en === 1'b0)      begin cmp_lo = 1'b0; cmp_hi = 1'b0; end
        else if (en !== 1'b1) begin cmp_lo = 1'bx; cmp_hi = 1'bx; end
    end

    always @(posedge stb) begin : decide
        integer epoch;
        bit     ok, rel, wrt, wr_off, on, powered;
        epoch   = en_epoch;
        on      = (en === 1'b1);
        rel     = released;
        wrt     = written;
        wr_off  = (wr === 1'b0);
        powered = (vref >= VREF_SUPPLY);
        ok = 1'b0;
        if (on && rel && powered) solve_eqs(ok);
        #(T_DEC);
        // the latch takes the decision only if the sensor stayed on
        if (on && en === 1'b1 && epoch == en_epoch && rel) begin
            if (!powered || !wrt || !wr_off || !ok) begin
                cmp_lo = 1'bx;
                cmp_hi = 1'bx;
            end else begin
                cmp_lo = (m_lo > 0.0);
                cmp_hi = (m_hi > 0.0);
            end
        end
    end

endmodule
