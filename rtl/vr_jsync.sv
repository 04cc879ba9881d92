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
