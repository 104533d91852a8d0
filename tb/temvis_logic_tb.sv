// Logic bench of TEMVIS: the sequencer (temvis_seq, RTL or the mapped
// kit-cell netlist, same ports) closed around the behavioural sensor and
// comparators of tb/temvis_sensor_model.sv, which carry model/temvis_lnr.va's
// equations with each corner's fitted parameters (model/temvis_params.svh).
//
// Each calibration: set the case (corner, temperature, VDD, VREF), assert
// RST_N (outputs idle at once and two cycles later), release it at a given
// phase of the 100 kHz clock, and run to DONE. Checked:
//   - during the run, every quarter period: no unknown output bit, DONE,
//     SLEEP and ERR low and CODE = 01 until DONE;
//   - DONE within 2 ms of RST_N's release (time printed);
//   - a quarter period after DONE: SLEEP = 1, CODE = the corner's code
//     (ss 00, tt 01, ff 11; 01 with a missing or lost VREF), ERR (0; 1 with
//     a missing or lost VREF), EN = RLS = WR = STB = 0;
//   - strobes seen: 3 (0 with a missing VREF);
//   - 20 cycles after DONE: every output unchanged at every quarter
//     period, and no further strobe.
// Any unknown output bit at a check counts as a failure.
//
// Cases: ss, tt, ff x 0, 27, 45, 65, 85 C x VDD 1.08, 1.32 V (VDD has no
// term in the sensor's model; it sets the VREF check's switching point);
// VREF missing (0 V) at each corner and VDD; reset in the middle of a
// calibration (1 ms after release, at the second strobe, and between the
// vote and DONE), each followed by a full calibration; a second calibration
// after DONE (reset, release, calibrate again); VREF lost in the middle of a
// calibration (present at the check of cycle 2, then 0 V, or sagged below
// the VREF check's switching point but above the sensor's supply threshold,
// from 1 ms after the release to the end: the check at the vote must flag
// it), each followed by a full calibration with VREF back. The first reset comes from
// the power-up state (every flop unknown). The three corners at 100 C and
// both VDD are run as extra cases: printed, with their own count
// ("extra_failures"), and not counted in "failures".
//
// Prints one line per case, "extra_failures = N", then "failures = N" last.
`timescale 1ns/1ps

module temvis_logic_tb;

    localparam real T      = 10000.0;   // ns, 100 kHz
    localparam real T_MAX  = 2.0e6;     // ns, RST_N release to DONE
    localparam [8:0] IDLE  = 9'b0_0_0_01_0000;   // sleep done err code stb wr rls en

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;     // flops unknown until the first reset
    wire       cmp_lo, cmp_hi, vref_ok;
    wire [8:0] dout;

    temvis_seq dut (.din({vref_ok, cmp_hi, cmp_lo, rst_n, clk}), .dout(dout));

    wire en = dout[0], rls = dout[1], wr = dout[2], stb = dout[3];
    wire [1:0] code = dout[5:4];
    wire err = dout[6], done = dout[7], sleep = dout[8];

    // case settings
    integer corner = 1;
    real    temp_c = 27.0, vref = 1.0, vdd = 1.2, sm = 0.0;
    // VREF lost mid-calibration: from lose_at_ns after the release, VREF is
    // lose_to_v (lose_at_ns <= 0: not lost)
    real    lose_at_ns = -1.0, lose_to_v = 0.0;

    temvis_sensor_model sens (
        .en(en), .rls(rls), .wr(wr), .stb(stb),
        .corner(corner), .temp_c(temp_c), .vref(vref), .vdd(vdd), .sm(sm),
        .cmp_lo(cmp_lo), .cmp_hi(cmp_hi), .vref_ok(vref_ok)
    );

    always #(T/2) clk = ~clk;

    integer failures = 0, extra_failures = 0, checks = 0, cases = 0, extras = 0;
    bit     extra = 0;           // the running case is an extra one
    integer n_stb = 0;
    always @(posedge stb) n_stb = n_stb + 1;
    real    t_done = -1.0;
    always @(posedge done) t_done = $realtime;

    function automatic [1:0] corner_code(input integer c);
        corner_code = (c == 0) ? 2'b00 : (c == 1) ? 2'b01 : 2'b11;
    endfunction
    function automatic string corner_name(input integer c);
        corner_name = (c == 0) ? "ss" : (c == 1) ? "tt" : "ff";
    endfunction

    task automatic fail(input string msg);
        if (extra) extra_failures = extra_failures + 1;
        else       failures = failures + 1;
        if (failures + extra_failures <= 60) $display("FAIL %s (t = %0.3f us)", msg, $realtime / 1000.0);
    endtask

    // one check: each unknown output bit counts
    task automatic check_known(input string tag);
        integer i;
        checks = checks + 1;
        for (i = 0; i < 9; i = i + 1)
            if (dout[i] !== 1'b0 && dout[i] !== 1'b1)
                fail($sformatf("%s: dout[%0d] = %b", tag, i, dout[i]));
    endtask
    task automatic check_eq(input string tag, input [8:0] exp);
        check_known(tag);
        if ((dout ^ exp) !== 9'b0 && $isunknown(dout) == 0)
            fail($sformatf("%s: dout = %b, expected %b", tag, dout, exp));
    endtask

    task automatic set_case(input integer c, input real t, input real v_dd, input real v_ref);
        corner = c; temp_c = t; vdd = v_dd; vref = v_ref;
        #1;
    endtask

    // Assert RST_N now; idle outputs at once (asynchronous) and two cycles later.
    task automatic do_reset(input string tag);
        rst_n = 1'b0;
        #1;
        check_eq({tag, ", reset (async)"}, IDLE);
        #(2*T);
        check_eq({tag, ", reset (held)"}, IDLE);
    endtask

    // Release RST_N at the given phase after a rising clock edge.
    task automatic release_reset(input real phase, output real t0);
        @(posedge clk); #(phase);
        rst_n = 1'b1;
        t0 = $realtime;
        n_stb = 0;
        t_done = -1.0;
    endtask

    // Run from the release until DONE or T_MAX + 0.5 ms, checking the
    // outputs every quarter period; a quarter period past DONE at the end.
    task automatic run_to_done(input string tag, input real t0);
        while (done !== 1'b1 && $realtime - t0 < T_MAX + 5.0e5) begin
            #(T/4);
            check_known(tag);
            if (done !== 1'b1 && (sleep !== 1'b0 || err !== 1'b0 || code !== 2'b01))
                fail($sformatf("%s: before DONE sleep %b err %b code %b", tag, sleep, err, code));
        end
        #(T/4);
    endtask

    // One whole calibration with its checks; prints its line.
    task automatic calibrate(input string name, input integer c, input real t, input real v_dd,
                             input real v_ref, input bit is_extra, input real phase);
        real    t0, t_ms;
        integer f0, n_held;
        bit     missing, lost;
        reg [8:0] held, exp;
        reg [1:0] exp_code;
        string  tag, margins, verdict;
        missing = (v_ref < 0.1);
        lost = !missing && (lose_at_ns > 0.0);
        exp_code = (missing || lost) ? 2'b01 : corner_code(c);
        tag = $sformatf("%s (%s, %0.0f C, VDD %0.2f V, VREF %0.2f V)", name, corner_name(c), t, v_dd, v_ref);
        if (lost) tag = $sformatf("%s, VREF %0.2f V from %0.3f ms", tag, lose_to_v, lose_at_ns / 1.0e6);
        extra = is_extra;
        f0 = failures + extra_failures;
        set_case(c, t, v_dd, v_ref);
        sens.evaluate;
        if (!missing && !sens.solved) fail({tag, ": sensor model did not converge"});
        if (sens.solved) margins = $sformatf("lnr %7.3f  m_lo %+7.3f  m_hi %+7.3f", sens.lnr, sens.m_lo, sens.m_hi);
        else             margins = "sensor unpowered";
        do_reset(tag);
        release_reset(phase, t0);
        if (lost) fork begin #(lose_at_ns); vref = lose_to_v; end join_none
        run_to_done(tag, t0);
        t_ms = (t_done < 0.0) ? -1.0 : (t_done - t0) / 1.0e6;
        if (t_done < 0.0)            fail({tag, ": DONE not reached"});
        else if (t_done - t0 >= T_MAX) fail($sformatf("%s: DONE at %0.4f ms", tag, t_ms));
        exp = {1'b1, 1'b1, missing || lost, exp_code, 4'b0000};
        check_eq({tag, ", at DONE"}, exp);
        if (n_stb != (missing ? 0 : 3)) fail($sformatf("%s: %0d strobes", tag, n_stb));
        // outputs hold, no strobe
        held = dout;
        n_held = n_stb;
        repeat (80) begin
            #(T/4);
            check_eq({tag, ", after DONE"}, held);
        end
        if (n_stb != n_held) fail($sformatf("%s: %0d strobes after DONE", tag, n_stb - n_held));
        if (is_extra) extras = extras + 1; else cases = cases + 1;
        if (failures + extra_failures == f0) verdict = is_extra ? "ok (extra)" : "ok";
        else                                 verdict = is_extra ? "FAILED (extra, not counted)" : "FAILED";
        $display("case %-26s %s %3.0f C  VDD %4.2f  VREF %4.2f  code %b err %b  t_done %7.4f ms  strobes %0d  %s  %s",
                 name, corner_name(c), t, v_dd, v_ref, held[5:4], held[6], t_ms, n_stb, margins, verdict);
        extra = 0;
    endtask

    // A calibration cut by RST_N at a point given by `at`: 0 = 1 ms after the
    // release (EN on, before RLS), 1 = at the second strobe, 2 = between the
    // vote and DONE. The full calibration that must follow is the caller's.
    task automatic interrupted(input string name, input integer c, input real t, input integer at);
        real    t0;
        integer f0;
        string  tag, where;
        tag = $sformatf("%s (%s, %0.0f C)", name, corner_name(c), t);
        f0 = failures;
        set_case(c, t, 1.2, 1.0);
        do_reset(tag);
        release_reset(4000.0, t0);
        case (at)
            0: #(1.0e6);
            1: begin @(posedge stb); @(posedge stb); #(T/4); end
            // third strobe rises in cycle 174; +2.75 T is after the rising
            // edge of 177 (code captured) and before its falling edge (DONE request)
            default: begin repeat (3) @(posedge stb); #(2.75*T); end
        endcase
        check_known({tag, ", before the reset"});
        if (done !== 1'b0) fail({tag, ": DONE before the reset"});
        do_reset({tag, ", mid-run"});
        if (cmp_lo !== 1'b0 || cmp_hi !== 1'b0)
            fail($sformatf("%s: comparators not cleared in reset (%b %b)", tag, cmp_lo, cmp_hi));
        cases = cases + 1;
        if (at == 0)      where = "1 ms after release";
        else if (at == 1) where = "the second strobe";
        else              where = "the vote + 0.75 cycle";
        $display("case %-26s %s %3.0f C  reset at %s  %s", name, corner_name(c), t, where,
                 (failures == f0) ? "ok" : "FAILED");
    endtask

    integer ic, it, iv;
    real    temps [0:4];
    real    vdds  [0:1];
    initial begin
        temps[0] = 0.0; temps[1] = 27.0; temps[2] = 45.0; temps[3] = 65.0; temps[4] = 85.0;
        vdds[0] = 1.08; vdds[1] = 1.32;
        #(2.3*T);   // power-up: flops unknown, clock running
        for (ic = 0; ic < 3; ic = ic + 1)
            for (it = 0; it < 5; it = it + 1)
                for (iv = 0; iv < 2; iv = iv + 1)
                    calibrate("corner", ic, temps[it], vdds[iv], 1.0, 0, 1000.0 + 1700.0 * (it + iv));
        for (ic = 0; ic < 3; ic = ic + 1)
            for (iv = 0; iv < 2; iv = iv + 1)
                calibrate("vref missing", ic, 27.0, vdds[iv], 0.0, 0, 2500.0 + 3000.0 * iv);
        interrupted("reset at 1 ms", 2, 27.0, 0);
        calibrate("after reset at 1 ms", 2, 27.0, 1.2, 1.0, 0, 6000.0);
        interrupted("reset at strobe 2", 1, 45.0, 1);
        calibrate("after reset at strobe 2", 1, 45.0, 1.2, 1.0, 0, 300.0);
        interrupted("reset before DONE", 2, 65.0, 2);
        calibrate("after reset before DONE", 2, 65.0, 1.2, 1.0, 0, 8000.0);
        interrupted("reset before DONE", 0, 0.0, 2);
        calibrate("after reset before DONE", 0, 0.0, 1.2, 1.0, 0, 5000.0);
        // a second calibration of the same die after DONE (reset, release, again)
        calibrate("first calibration", 1, 27.0, 1.2, 1.0, 0, 2000.0);
        calibrate("second calibration", 1, 27.0, 1.2, 1.0, 0, 7500.0);
        calibrate("second, VREF missing", 1, 85.0, 1.08, 0.0, 0, 1500.0);
        calibrate("third, VREF back", 1, 85.0, 1.08, 1.0, 0, 9500.0);
        // VREF lost in the middle of a calibration, 1 ms after the release
        // (after the check of cycle 2, before RLS): to 0 V (sensor unpowered,
        // comparators unknown), and sagged to 0.55 V at VDD 1.2 V (sensor
        // powered, VREF_OK low); each followed by a calibration with VREF back
        lose_at_ns = 1.0e6; lose_to_v = 0.0;
        calibrate("vref lost mid-run", 2, 27.0, 1.2, 1.0, 0, 3000.0);
        lose_at_ns = -1.0;
        calibrate("after vref lost, back", 2, 27.0, 1.2, 1.0, 0, 4500.0);
        lose_at_ns = 1.0e6; lose_to_v = 0.55;
        calibrate("vref sagged mid-run", 0, 85.0, 1.2, 1.0, 0, 6500.0);
        lose_at_ns = -1.0;
        calibrate("after vref sagged, back", 0, 85.0, 1.2, 1.0, 0, 1200.0);
        // extra: 100 C, printed, not counted
        for (ic = 0; ic < 3; ic = ic + 1)
            for (iv = 0; iv < 2; iv = iv + 1)
                calibrate("extra 100 C", ic, 100.0, vdds[iv], 1.0, 1, 3500.0 + 2000.0 * iv);
        if (sens.solve_failures != 0) begin
            $display("FAIL sensor model: %0d solves did not converge", sens.solve_failures);
            failures = failures + 1;
        end
        $display("cases = %0d (+ %0d extra)", cases, extras);
        $display("checks = %0d", checks);
        $display("extra_failures = %0d", extra_failures);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog: the whole bench takes about 130 ms of simulated time
    initial begin
        #(400.0e6);
        $display("FAIL watchdog: bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
