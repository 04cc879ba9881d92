// vr_jsync: the divider's Johnson count of fdiv, brought into the ref domain (R6).
//
// j[7:0] comes from vr_div, asynchronous to ref. Only one bit changes per fdiv edge, so a
// two-flop synchroniser on each bit always yields a valid Johnson state (the bit in flight
// resolves to its old or its new value, both valid), unambiguous up to 7 edges a cycle.
//
// Assumed counter order (vr_div's to confirm): j0 fills first, q <= {q[6:0], ~q[7]}:
//   0000_0000, 0000_0001, 0000_0011, ... 1111_1111, 1111_1110, ... 1000_0000
// so pos = j7 ? 16 - popcount(j) : popcount(j), 0..15.
//
// Outputs: pos, the synchronised position, and cnt, the fdiv edges counted in the last
// reference cycle (pos difference mod 16). Lock and loss-of-lock will use cnt;
// until then nothing reads it and synthesis removes this block.
module vr_jsync (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] j,      // asynchronous Johnson count of fdiv
    output logic [3:0] pos,    // position 0..15 after two flops
    output logic [3:0] cnt     // fdiv edges in the last reference cycle, mod 16
);

    logic [7:0] j_m, j_s;      // first (metastable) and second synchroniser flops
    logic [3:0] pos_q;         // position one cycle earlier
    logic [3:0] pop;

    always_comb begin
        pop = 4'd0;
        for (int i = 0; i < 8; i++) pop = pop + {3'd0, j_s[i]};
        pos = j_s[7] ? 4'(5'd16 - {1'b0, pop}) : pop;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            j_m   <= 8'd0;
            j_s   <= 8'd0;
            pos_q <= 4'd0;
            cnt   <= 4'd0;
        end else begin
            j_m   <= j;
            j_s   <= j_m;
            pos_q <= pos;
            cnt   <= pos - pos_q;
        end
    end

endmodule
