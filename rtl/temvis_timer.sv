// TEMVIS sequencer, timer (supply VDDT, cut by a PMOS header while SLEEP = 1).
//
// Counts the calibration's cycles, drives the sensor (EN, WR, RLS, STB),
// checks VREF_OK (at the start and again at the vote), samples both
// comparators three times, votes and asks the always-on part to finish.
//
// Cycle k runs from the k-th rising edge of gclk after rst_sync_n is
// released (k = 0 at the first one) to the next. cnt holds k during cycle
// k; it leaves reset at 255 ("before cycle 0") and wraps to 0 at the first
// rising edge.
//
// Clocking between the two modules: every signal that crosses to the
// always-on part (and on through its isolation gates to the sensor) is
// launched by a falling-edge flip-flop in the middle of its cycle and is
// captured on a rising edge. The modules are routed apart with different
// clock trees; the half period (5 us) is their hold and setup margin. The
// timer's own state (cnt, the VREF and comparator samples) runs on the
// rising edge. rst_n (rst_sync_n of the always-on part, launched on a
// falling edge) is taken only by rising-edge flip-flops, half a period
// before the first rising edge; the falling-edge flip-flops are released
// by rst_fall_n, a rising-edge flip-flop of the timer itself, half a period
// before their first falling edge. Every reset still asserts at once.
//
//   cycle        action (outputs change at the falling edge inside the cycle)
//   0-4          WR = 1: the replica array is written while it powers up,
//                so that no cell resolves from its metastable point
//   1            EN = 1 (the array's supply rises with the write already on)
//   2            VREF_OK sampled at the rising edge; if low: ERR, CODE 01,
//                finish request, EN = 0, WR = 0
//   120-176      RLS = 1 (until the sensor is gated)
//   170,172,174  STB = 1; the comparators (held by their output latches)
//                are sampled at the rising edges 171, 173, 175
//   176          VREF_OK sampled again at the rising edge (a reference lost
//                during the wait, which moves the decision, is flagged):
//                if low, as at cycle 2: ERR, CODE 01, finish request, EN =
//                RLS = 0 (DONE at the rising edge of 177); otherwise the
//                majority of three per comparator, code and error presented
//   177          EN = RLS = 0, finish request (DONE at the next rising edge)
//
// Each VREF_OK sample falls while EN is high (EN rises inside cycle 1 and
// falls inside cycle 177), as the core's NAND2 reads VREF only with EN.
`timescale 1ns/1ps
`default_nettype none

module temvis_timer (
    input  wire       clk,        // gclk from the always-on part
    input  wire       rst_n,      // rst_sync_n from the always-on part
    input  wire       vref_ok,    // reference present (sampled at cycles 2 and 176)
    input  wire       cmp_lo,     // sensed current above 0.5 I_ref (latched)
    input  wire       cmp_hi,     // sensed current above 2 I_ref (latched)
    output reg        en,
    output reg        rls,
    output reg        wr,
    output reg        stb,
    output reg  [1:0] code,       // {hi, lo}
    output reg        err,
    output reg        done
);

    localparam [7:0] C_EN   = 8'd1;    // sensor enabled (one cycle into the write)
    localparam [7:0] C_VREF = 8'd2;    // VREF_OK sampled at this cycle's edge
    localparam [7:0] C_WR1  = 8'd4;    // replica write from cycle 0 to this one
    localparam [7:0] C_RLS  = 8'd120;  // sense nodes released
    localparam [7:0] C_STB0 = 8'd170;  // strobes at 170, 172, 174
    localparam [7:0] C_STB1 = 8'd172;
    localparam [7:0] C_STB2 = 8'd174;
    localparam [7:0] C_VOTE = 8'd176;
    localparam [7:0] C_LAST = 8'd177;  // sensor gated, finish request

    // ---- rising edge: cycle counter and input samples ----
    reg [7:0] cnt;
    reg       vref_fail;               // VREF_OK was low at cycle 2 or at the vote
    reg [2:0] lo_s, hi_s;              // comparator samples, oldest in bit 0

    // Stops at the last cycle, or at cycle 2 or 176 when VREF is missing;
    // the clock stops one cycle later anyway.
    wire run = (cnt != C_LAST) && !vref_fail;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cnt       <= 8'hff;
            vref_fail <= 1'b0;
            lo_s      <= 3'b000;
            hi_s      <= 3'b000;
        end else begin
            if (run) cnt <= cnt + 8'd1;
            // cnt is k-1 at the rising edge that starts cycle k
            if (cnt == C_VREF - 8'd1 || cnt == C_VOTE - 8'd1) vref_fail <= !vref_ok;
            if (cnt == C_STB0 || cnt == C_STB1 || cnt == C_STB2) begin
                lo_s <= {cmp_lo, lo_s[2:1]};
                hi_s <= {cmp_hi, hi_s[2:1]};
            end
        end

    // Two of three per comparator.
    wire lo_v = (lo_s[0] & lo_s[1]) | (lo_s[0] & lo_s[2]) | (lo_s[1] & lo_s[2]);
    wire hi_v = (hi_s[0] & hi_s[1]) | (hi_s[0] & hi_s[2]) | (hi_s[1] & hi_s[2]);
    // {hi, lo} = 10 is no thermometer code: error, and CODE reads 01.
    wire therm_err = hi_v & ~lo_v;

    // Release of the falling-edge flip-flops, half a period after rst_n's.
    reg rst_fall_n;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) rst_fall_n <= 1'b0;
        else        rst_fall_n <= 1'b1;

    // ---- falling edge: everything that leaves the timer ----
    always @(negedge clk or negedge rst_fall_n)
        if (!rst_fall_n) begin
            en   <= 1'b0;
            rls  <= 1'b0;
            wr   <= 1'b0;
            stb  <= 1'b0;
            code <= 2'b01;
            err  <= 1'b0;
            done <= 1'b0;
        end else begin
            en   <= (cnt >= C_EN) && (cnt < C_LAST) && !vref_fail;
            rls  <= (cnt >= C_RLS) && (cnt < C_LAST) && !vref_fail;
            wr   <= (cnt <= C_WR1) && !vref_fail;
            stb  <= (cnt == C_STB0 || cnt == C_STB1 || cnt == C_STB2);
            if (vref_fail) begin
                code <= 2'b01;
                err  <= 1'b1;
                done <= 1'b1;
            end else begin
                if (cnt == C_VOTE) begin
                    code <= therm_err ? 2'b01 : {hi_v, lo_v};
                    err  <= therm_err;
                end
                if (cnt == C_LAST) done <= 1'b1;
            end
        end

endmodule

`default_nettype wire
