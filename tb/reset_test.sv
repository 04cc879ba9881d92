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
    logic       pen, fine, ien, irst, run, lock, lol, cal_fail, ramping, trim_end;

    vanramp_logic dut (
        .refclk, .rst_n, .e, .j, .wr, .addr, .wdata,
        .band, .trim, .pen, .bst, .d, .fine, .ien, .irst, .m, .run,
        .lock, .lol, .cal_fail, .ramping, .trim_end
    );

    // every output bit, in the order of doc/blocks.md, then trim_end
    wire [31:0] outs = {band, trim, pen, bst, d, fine, ien, irst, m, run,
                        lock, lol, cal_fail, ramping, trim_end};

    function automatic integer unknowns(input string when);
        integer n;
        n = 0;
        for (int i = 0; i < 32; i++) begin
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
