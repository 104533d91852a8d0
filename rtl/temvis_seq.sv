// TEMVIS sequencer: the always-on part and the timer, joined.
//
// One input vector and one output vector, so that ngspice's d_cosim can run
// it (Icarus through ivlng). d_cosim connects a vector's bits in the order
// of its declared range, left to right: list din[4] first in the instance.
//   din  = {vref_ok, cmp_hi, cmp_lo, rst_n, clk}
//   dout = {sleep, done, err, code[1], code[0], stb, wr, rls, en}
// Supplies: u_aon on VDD, u_timer on VDDT (PMOS header driven by sleep).
`timescale 1ns/1ps
`default_nettype none

module temvis_seq (
    input  wire [4:0] din,
    output wire [8:0] dout
);

    wire clk     = din[0];
    wire rst_n   = din[1];
    wire cmp_lo  = din[2];
    wire cmp_hi  = din[3];
    wire vref_ok = din[4];

    wire       gclk, rst_sync_n;
    wire [1:0] t_code;
    wire       t_err, t_done, t_en, t_rls, t_wr, t_stb;

    // dout = {sleep, done, err, code[1], code[0], stb, wr, rls, en}, driven
    // straight from the always-on part's ports
    temvis_aon u_aon (
        .clk(clk), .rst_n(rst_n), .gclk(gclk), .rst_sync_n(rst_sync_n),
        .t_code(t_code), .t_err(t_err), .t_done(t_done),
        .t_en(t_en), .t_rls(t_rls), .t_wr(t_wr), .t_stb(t_stb),
        .en(dout[0]), .rls(dout[1]), .wr(dout[2]), .stb(dout[3]),
        .code(dout[5:4]), .err(dout[6]), .done(dout[7]), .sleep(dout[8])
    );

    temvis_timer u_timer (
        .clk(gclk), .rst_n(rst_sync_n),
        .vref_ok(vref_ok), .cmp_lo(cmp_lo), .cmp_hi(cmp_hi),
        .en(t_en), .rls(t_rls), .wr(t_wr), .stb(t_stb),
        .code(t_code), .err(t_err), .done(t_done)
    );

endmodule

`default_nettype wire
