// Self-checking bench of the TEMVIS sequencer (temvis_seq), for the RTL and
// for the mapped kit-cell netlist (same ports, same hierarchy).
//
// Around it: a 100 kHz clock and a model of the two comparators. Each
// comparator's output latch takes its next value from the case's pattern
// 100 ns after a rising STB (the StrongARM's decision) and is cleared by
// the analog side while EN = 0.
//
// Cycle k starts at the k-th rising edge after the two falling edges of
// the reset synchroniser. Every cycle is checked twice: early (2.5 us in,
// before the falling edge; outputs still show cycle k-1's launch, DONE and
// the isolation already show cycle k) and late (7.5 us in, after the
// falling edge that launches cycle k's values). Any unknown output bit at
// a check counts as a failure.
//
// Cases: comparator patterns 00, 01, 11; a thermometer error 10; split
// 2-of-3 votes; VREF missing; reset in the middle of the run and after
// DONE; the outputs held while the timer sleeps (timer outputs forced to
// 1 and X); the clock stopped after DONE.
//
// Prints "failures = N" last; details go before it.
`timescale 1ns/1ps

module temvis_seq_tb;

    localparam real T = 10000.0;   // ns, 100 kHz

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;   // flops unknown until the first reset
    reg        vref_ok = 1'b1;
    reg        cmp_lo = 1'b0, cmp_hi = 1'b0;
    wire [8:0] dout;

    temvis_seq dut (.din({vref_ok, cmp_hi, cmp_lo, rst_n, clk}), .dout(dout));

    wire en = dout[0], rls = dout[1], wr = dout[2], stb = dout[3];
    wire [1:0] code = dout[5:4];
    wire err = dout[6], done = dout[7], sleep = dout[8];

    always #(T/2) clk = ~clk;

    integer failures = 0;
    integer gclk_moves = 0;
    always @(dut.gclk) gclk_moves = gclk_moves + 1;
    integer checks = 0;

    // ---- comparator model ----
    reg [2:0] lo_pat = 3'b000, hi_pat = 3'b000;  // bit i: answer to strobe i
    integer   n_stb = 0;
    always @(posedge stb) begin
        #100;
        if (n_stb < 3) begin
            cmp_lo = lo_pat[n_stb];
            cmp_hi = hi_pat[n_stb];
        end else begin
            cmp_lo = 1'bx;   // a fourth strobe is an error: poison the result
            cmp_hi = 1'bx;
        end
        n_stb = n_stb + 1;
    end
    always @(en) if (en !== 1'b1) begin cmp_lo = 1'b0; cmp_hi = 1'b0; end

    // ---- expected sequence ----
    // Timer outputs launched at the falling edge of cycle k (k < 0: none).
    function automatic [3:0] t_out(input integer k, input bit vfail);
        // {stb, wr, rls, en}
        if (k < 0)
            t_out = 4'b0000;
        else if (vfail)
            t_out = {1'b0, k <= 1, 1'b0, k == 1};
        else
            t_out = {(k == 170 || k == 172 || k == 174),
                     (k <= 4),
                     (k >= 120 && k <= 176),
                     (k >= 1 && k <= 176)};
    endfunction

    // DONE during cycle k (captured at its rising edge).
    function automatic bit done_at(input integer k, input bit vfail);
        done_at = vfail ? (k >= 3) : (k >= 178);
    endfunction

    task automatic expect_out(input string tag, input [8:0] exp);
        checks = checks + 1;
        if (dout !== exp) begin
            failures = failures + 1;
            if (failures <= 40)
                $display("FAIL %s t=%0.3f us: dout=%b expected %b", tag, $realtime/1000.0, dout, exp);
        end
    endtask

    function automatic [8:0] pack(input [3:0] t, input bit d, input [1:0] c, input bit e);
        // dout = {sleep, done, err, code, stb, wr, rls, en}
        pack = {d, d, d & e, d ? c : 2'b01, d ? 4'b0000 : t};
    endfunction

    reg [8:0] held;   // outputs frozen at DONE (static: used in force)
    localparam [8:0] IDLE = 9'b0_0_0_01_0000;   // sleep done err code stb wr rls en

    // Assert reset at the current time and check the idle state right away
    // (asynchronous) and one cycle later.
    task automatic do_reset(input string tag);
        rst_n = 1'b0;
        #1;
        expect_out({tag, " reset (async)"}, IDLE);
        #(T);
        expect_out({tag, " reset (held)"}, IDLE);
    endtask

    // One calibration run. rst_at >= 0: reset asserted late in that cycle,
    // then the run is abandoned (the caller starts the next one).
    task automatic run_case(input string name, input [2:0] lo_p, input [2:0] hi_p,
                            input bit vref, input integer rst_at,
                            input [1:0] exp_code, input bit exp_err,
                            input real phase, input bit sleep_tests);
        integer k, kend, gclk_edges, f0;
        bit vfail;
        vfail = !vref;
        do_reset(name);
        lo_pat = lo_p; hi_pat = hi_p; n_stb = 0;
        vref_ok = vref;
        // release RST_N at the given phase after a rising edge
        @(posedge clk); #(phase);
        rst_n = 1'b1;
        @(negedge clk); @(negedge clk);          // synchroniser, two stages
        kend = vfail ? 12 : 186;
        f0 = failures;
        for (k = 0; k <= kend; k = k + 1) begin
            @(posedge clk);
            #(T/4);
            expect_out($sformatf("%s cycle %0d early", name, k),
                       pack(t_out(k - 1, vfail), done_at(k, vfail), exp_code, exp_err));
            #(T/2);
            expect_out($sformatf("%s cycle %0d late", name, k),
                       pack(t_out(k, vfail), done_at(k, vfail), exp_code, exp_err));
            if (k == rst_at) begin
                #(T/8);
                do_reset($sformatf("%s mid-run at cycle %0d", name, k));
                k = kend + 1;                      // abandon this run
            end
        end
        if (rst_at < 0 && n_stb != (vfail ? 0 : 3)) begin
            failures = failures + 1;
            $display("FAIL %s: %0d strobes seen", name, n_stb);
        end
        if (rst_at < 0) begin
            // clock stopped after DONE: no edge of gclk for 10 cycles
            gclk_edges = gclk_moves;
            #(10*T);
            if (gclk_moves != gclk_edges) begin
                failures = failures + 1;
                $display("FAIL %s: gclk moved %0d times after DONE", name, gclk_moves - gclk_edges);
            end
        end
        if (rst_at < 0 && sleep_tests) begin
            // The timer's supply is cut: its outputs float. Drive them to 1
            // and to X; the block's outputs must stay safe and unchanged.
            held = dout;
            force dut.t_en = 1'b1; force dut.t_rls = 1'b1;
            force dut.t_wr = 1'b1; force dut.t_stb = 1'b1;
            force dut.t_code = 2'b10; force dut.t_err = 1'b1;   // never a valid pair
            force dut.t_done = 1'b0;
            #(3*T);
            expect_out({name, " sleep, timer outputs at 1"}, held);
            force dut.t_en = 1'bx; force dut.t_rls = 1'bx;
            force dut.t_wr = 1'bx; force dut.t_stb = 1'bx;
            force dut.t_code = 2'bxx; force dut.t_err = 1'bx;
            force dut.t_done = 1'bx;
            #(3*T);
            expect_out({name, " sleep, timer outputs at X"}, held);
            // reset while asleep: SLEEP falls, the timer is powered again
            // and held in reset, so its outputs come back at once
            release dut.t_en; release dut.t_rls; release dut.t_wr; release dut.t_stb;
            release dut.t_code; release dut.t_err; release dut.t_done;
            do_reset({name, " asleep"});
        end
        $display("case %-28s %s", name, (failures == f0) ? "ok" : "FAILED");
    endtask

    initial begin
        // name               lo      hi   vref rst  code  err phase  sleep
        run_case("slow 00",   3'b000, 3'b000, 1, -1, 2'b00, 0, 1000.0, 1);
        run_case("typical 01",3'b111, 3'b000, 1, -1, 2'b01, 0, 3000.0, 0);
        run_case("fast 11",   3'b111, 3'b111, 1, -1, 2'b11, 0, 6000.0, 1);
        run_case("therm 10",  3'b000, 3'b111, 1, -1, 2'b01, 1, 9000.0, 0);
        run_case("split lo 101 hi 010", 3'b101, 3'b010, 1, -1, 2'b01, 0, 4500.0, 0);
        run_case("split lo 011 hi 110", 3'b011, 3'b110, 1, -1, 2'b11, 0, 5500.0, 0);
        run_case("split lo 100 hi 000", 3'b100, 3'b000, 1, -1, 2'b00, 0, 200.0, 0);
        run_case("split lo 110 hi 100", 3'b110, 3'b100, 1, -1, 2'b01, 0, 7000.0, 0);
        run_case("split lo 001 hi 011", 3'b001, 3'b011, 1, -1, 2'b01, 1, 2000.0, 0);
        run_case("vref missing",        3'b111, 3'b000, 0, -1, 2'b01, 1, 2500.0, 1);
        run_case("reset at cycle 1",    3'b111, 3'b111, 1, 1,  2'b11, 0, 800.0, 0);
        run_case("reset at cycle 100",  3'b111, 3'b111, 1, 100, 2'b11, 0, 800.0, 0);
        run_case("reset at cycle 171",  3'b111, 3'b111, 1, 171, 2'b11, 0, 800.0, 0);
        run_case("after mid-run reset", 3'b111, 3'b111, 1, -1, 2'b11, 0, 5200.0, 1);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog, counted in cycles
    initial begin
        #(6000.0 * T);
        $display("FAIL watchdog: bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
