// TEMVIS sequencer, always-on part (supply VDD).
//
// Holds what must survive the calibration: the reset synchroniser, the
// corner code, the error flag and DONE (six flip-flops). After DONE it
// gates its own clock and the timer's at the root, cuts the timer's supply
// (SLEEP drives the PMOS header of VDDT) and holds every timer output at its
// safe value.
//
// Clocking between the two modules: every signal that crosses between
// temvis_aon and temvis_timer is launched on the FALLING clock edge and
// captured on the rising edge. The two modules are placed and routed
// apart and their clock trees differ; launching on the falling edge gives
// half a clock period (5 us at 100 kHz) of hold margin against that skew,
// and as much setup margin. Here that means: the synchronised reset
// rst_sync_n is launched by falling-edge flops, and the timer's results
// (t_code, t_err, t_done) arrive launched on the falling edge and are
// captured on the rising edge by code_q, err_q and done_q.
//
// Clock gate: the kit's latch-based gate sg13g2_lgcp_1 at the root of the
// sequencer's clock, GATE = run = ~done_q: a latch transparent while CLK is
// low holds run, and GCLK = CLK & latch. Every flip-flop of this module, its
// clock tree and the timer (port gclk) sit after it, so that after DONE no
// clock-tree cell switches: only the gate's own CLK pin sees the free clock
// (a gate written as clk | done_q gets the flow's tree buffers ahead of it,
// which keep switching, and no gating check in STA).
// Edges: while run = 1, GCLK follows CLK (one gate delay later), so the
// falling-edge synchroniser and the rising-edge result flops see the edges
// they would see on CLK itself. done_q rises just after the rising edge that
// captures DONE, while CLK is high: the latch is closed and still holds 1,
// so that high phase ends as usual, with the falling edge in the middle of
// the DONE cycle (the timer, already asleep and isolated, and the
// synchroniser, whose stages already hold 1, take it unchanged). At that
// falling edge the latch opens on run = 0, and GCLK stays low from then on:
// no glitch, no shortened pulse. When RST_N clears done_q, run returns to 1
// and GCLK resumes with the next whole high phase of CLK (the latch passes
// run only while CLK is low). STA checks run at GATE against the rising edge
// of CLK (setup and hold of the latch, flow/sta.tcl).
// In synthesis the gate is the kit cell, instantiated by name: the cell is
// dont_use, so no mapping would infer it, and the flow keeps a placed
// instance. In simulation it is the same latch and AND written
// behaviourally.
//
// Isolation: while SLEEP = 1 the timer's outputs float with its cut
// supply. Each one enters this module only through a 2-input AND with
// awake = ~done_q & rst_sync_n. In the kit's and2 (sg13g2_and2_1) both
// inputs sit in the NMOS series stack: with awake = 0 the stack is open
// and a floating input cannot draw crowbar current. The flip-flops' D pins
// (a static NAND with RESET_B inside sg13g2_dfrbpq) see only isolated
// signals for the same reason. In synthesis the isolation gates are that
// kit cell, instantiated by name so that no mapping can move a floating
// input into an inverter; in simulation they are the same AND written
// behaviourally. awake is also low during reset, so the outputs are safe
// while the timer's supply comes back after a sleep.
`timescale 1ns/1ps
`default_nettype none

module temvis_aon (
    input  wire       clk,        // 100 kHz bench clock, free running
    input  wire       rst_n,      // asynchronous reset, active low
    output wire       gclk,       // gated clock: own flops and the timer (low after DONE)
    output wire       rst_sync_n, // reset for the timer, released on a falling edge
    // from the timer (launched on the falling edge of gclk)
    input  wire [1:0] t_code,     // voted code {hi, lo}; 01 until the vote
    input  wire       t_err,      // thermometer error or missing VREF
    input  wire       t_done,     // request to finish
    input  wire       t_en,       // sensor enable
    input  wire       t_rls,      // sense-node release
    input  wire       t_wr,       // replica array write
    input  wire       t_stb,      // comparator strobe
    // block outputs
    output wire       en,
    output wire       rls,
    output wire       wr,
    output wire       stb,
    output wire [1:0] code,       // {hi, lo}: slow 00, typical 01, fast 11
    output wire       err,
    output wire       done,
    output wire       sleep       // 1: timer supply VDDT cut, outputs held
);

    // Reset synchroniser, two stages on the falling edge: RST_N asserts
    // everything at once and is released half a period before a rising
    // edge of the timer and of code_q/err_q/done_q.
    reg sync1_q, sync2_q;
    always @(negedge gclk or negedge rst_n)
        if (!rst_n) {sync2_q, sync1_q} <= 2'b00;
        else        {sync2_q, sync1_q} <= {sync1_q, 1'b1};
    assign rst_sync_n = sync2_q;

    reg [1:0] code_q;
    reg       err_q, done_q;
    // Timer outputs pass only while the timer is powered and out of reset:
    // not while asleep, and not while RST_N (through the synchroniser)
    // holds it, when VDDT may still be rising after a sleep.
    wire      awake = ~done_q & rst_sync_n;

    // Isolation of the timer's outputs (see the header).
    wire [1:0] i_code;
    wire       i_err, i_done;
`ifdef SYNTHESIS
    sg13g2_and2_1 u_iso_en   (.X(en),        .A(t_en),      .B(awake));
    sg13g2_and2_1 u_iso_rls  (.X(rls),       .A(t_rls),     .B(awake));
    sg13g2_and2_1 u_iso_wr   (.X(wr),        .A(t_wr),      .B(awake));
    sg13g2_and2_1 u_iso_stb  (.X(stb),       .A(t_stb),     .B(awake));
    sg13g2_and2_1 u_iso_c1   (.X(i_code[1]), .A(t_code[1]), .B(awake));
    sg13g2_and2_1 u_iso_c0   (.X(i_code[0]), .A(t_code[0]), .B(awake));
    sg13g2_and2_1 u_iso_err  (.X(i_err),     .A(t_err),     .B(awake));
    sg13g2_and2_1 u_iso_done (.X(i_done),    .A(t_done),    .B(awake));
`else
    assign en     = t_en   & awake;
    assign rls    = t_rls  & awake;
    assign wr     = t_wr   & awake;
    assign stb    = t_stb  & awake;
    assign i_code = t_code & {2{awake}};
    assign i_err  = t_err  & awake;
    assign i_done = t_done & awake;
`endif

    // Result registers. No enable is needed: after DONE the clock stops
    // (gclk stays low). Before the vote the timer presents 01 and no
    // error, so code_q is 01 until the rising edge after the vote; DONE
    // follows one cycle later and holds itself until reset.
    always @(posedge gclk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            code_q <= 2'b01;
            err_q  <= 1'b0;
            done_q <= 1'b0;
        end else begin
            code_q <= i_code;
            err_q  <= i_err;
            done_q <= i_done | done_q;
        end

    // Root clock gate (see the header): enabled until DONE.
    wire run = ~done_q;
`ifdef SYNTHESIS
    sg13g2_lgcp_1 u_cg (.GCLK(gclk), .CLK(clk), .GATE(run));
`else
    reg run_l;                       // the gate's latch, transparent while CLK is low
    always @(clk or run)
        if (!clk) run_l = run;
    assign gclk = clk & run_l;
`endif

    // CODE reads 01 and ERR 0 until DONE.
    assign code  = done_q ? code_q : 2'b01;
    assign err   = done_q & err_q;
    assign done  = done_q;
    assign sleep = done_q;

endmodule

`default_nettype wire
