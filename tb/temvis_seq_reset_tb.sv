// Reset test of the TEMVIS sequencer: counts unknown (X or Z) output bits
// after reset, for the RTL and for the mapped kit-cell netlist.
//
// Power-up: every flop starts unknown, the clock runs, and the comparator
// and VREF_OK inputs are unknown while RST_N is low. RST_N is asserted
// in the middle of a clock phase; from 1 ns later on, the nine outputs are
// read at every quarter period: through 5 cycles of reset, a whole
// calibration, 10 cycles after DONE, a second reset after DONE, and a reset
// in the middle of a second calibration. Each unknown bit at a read counts.
//
// Prints "unknown_outputs = N" last.
`timescale 1ns/1ps

module temvis_seq_reset_tb;

    localparam real T = 10000.0;   // ns, 100 kHz

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;
    reg        vref_ok = 1'bx;
    reg        cmp_lo = 1'bx, cmp_hi = 1'bx;
    wire [8:0] dout;

    temvis_seq dut (.din({vref_ok, cmp_hi, cmp_lo, rst_n, clk}), .dout(dout));

    always #(T/2) clk = ~clk;

    integer unknown = 0;
    integer reads = 0;
    bit     watching = 0;

    // count the unknown bits of one read
    task automatic read_out;
        integer i;
        reads = reads + 1;
        for (i = 0; i < 9; i = i + 1)
            if (dout[i] !== 1'b0 && dout[i] !== 1'b1) begin
                unknown = unknown + 1;
                if (unknown <= 20)
                    $display("unknown dout[%0d] = %b at %0.3f us", i, dout[i], $realtime/1000.0);
            end
    endtask

    always begin
        #(T/4);
        if (watching) read_out;
    end

    task automatic reset_pulse(input real cycles);
        vref_ok = 1'bx; cmp_lo = 1'bx; cmp_hi = 1'bx;
        rst_n = 1'b0;
        #1 read_out;
        watching = 1;
        #(cycles * T);
        vref_ok = 1'b1; cmp_lo = 1'b0; cmp_hi = 1'b0;   // cleared latches, VREF up
        #(T/3);
        rst_n = 1'b1;
    endtask

    initial begin
        #(2.3 * T);                 // unknown state, clock running
        reset_pulse(5);
        #(200 * T);                 // whole calibration and 20 cycles after DONE
        if (dout[7] !== 1'b1) begin
            $display("DONE not reached");
            unknown = unknown + 1;
        end
        reset_pulse(2);             // reset after DONE
        #(90 * T);
        reset_pulse(2);             // reset in the middle of a calibration
        #(200 * T);
        $display("reads = %0d", reads);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
