// reset_test: Icarus reset test of vanramp_logic (the figure logic.reset_unknowns).
// iverilog -g2012 -s reset_test -o build/rtl/reset_test.vvp rtl/*.sv tb/reset_test.sv
//
// Every flop starts unknown (four-state). rst_n falls with no clock running: the
// asynchronous reset alone must clear every output (count 1). Then ref runs at 50 MHz with
// rst_n low for 3 cycles, rst_n rises 1 ns after a ref falling edge, and after 8 more
// cycles every output is counted again (count 2). Inputs are held at known values (e = 0,
// j = 0, no write). Prints one line per unknown output bit, then
// `reset_unknowns = N`, N the sum of both counts (0 to pass).
`timescale 1ns / 1ps
module reset_test;

    logic       refclk = 1'b0;
    logic       rst_n  = 1'b1;
    logic       e      = 1'b0;
    logic [7:0] j      = 8'd0;
    logic       wr     = 1'b0;
    logic [1:0] addr   = 2'd0;
    logic [7:0] wdata  = 8'd0;
    logic [2:0] band;
    logic [4:0] trim, m;
    logic [1:0] bst;
    logic [5:0] d;
    logic       pen, fine, ien, irst, run, lock, lol, cal_fail, ramping;

    vanramp_logic dut (
        .refclk, .rst_n, .e, .j, .wr, .addr, .wdata,
        .band, .trim, .pen, .bst, .d, .fine, .ien, .irst, .m, .run,
        .lock, .lol, .cal_fail, .ramping
    );

    // all 31 output bits, in the order of doc/blocks.md
    wire [30:0] outs = {band, trim, pen, bst, d, fine, ien, irst, m, run,
                        lock, lol, cal_fail, ramping};

    function automatic integer unknowns(input string when);
        integer n;
        n = 0;
        for (int i = 0; i < 31; i++) begin
            if (outs[i] === 1'bx || outs[i] === 1'bz) begin
                n++;
                $display("unknown: output bit %0d %s", i, when);
            end
        end
        return n;
    endfunction

    integer n1, n2;

    initial begin
        #5  rst_n = 1'b0;                       // asynchronous reset, no clock yet
        #5  n1 = unknowns("after the asynchronous reset");
        repeat (3) begin #10 refclk = 1'b1; #10 refclk = 1'b0; end
        #1  rst_n = 1'b1;
        #9;
        repeat (8) begin #10 refclk = 1'b1; #10 refclk = 1'b0; end
        #5  n2 = unknowns("8 cycles after reset");
        $display("reset_unknowns_async = %0d", n1);
        $display("reset_unknowns_run = %0d", n2);
        $display("reset_unknowns = %0d", n1 + n2);
        $finish;
    end

endmodule
