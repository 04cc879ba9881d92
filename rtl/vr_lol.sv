module vr_lol #(
    parameter int WIN  = 128,              // count window, reference cycles
    parameter int TOL  = 2,                // allowed count error over a window
    parameter int SKIP = 6                 // cycles ignored after a restart
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] cnt,                // fdiv edges in the last reference cycle
    input  logic       restart,
    input  logic       live,               // the ring and divider run: a count is due
    input  logic       expect_one,         // divider at N: one edge per reference cycle
    output logic       lol_hit,
    output logic       dead_hit,
    output logic       in_bound
);

    localparam int AW = $clog2(WIN * 16 + 1);

    logic [2:0]    skip;
    logic [7:0]    wcount;
    logic [AW-1:0] total;
    logic [AW:0]   next_total;
    logic          w_end, near;

    // the first cycles after a restart carry the last modulus's count
    always_comb begin
        next_total = {1'b0, total} + (AW + 1)'(cnt);
        w_end      = skip == '0 && wcount == 8'(WIN - 1);
        near       = next_total <= (AW + 1)'(WIN + TOL) && next_total >= (AW + 1)'(WIN - TOL);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            skip     <= 3'(SKIP);
            wcount   <= '0;
            total    <= '0;
            lol_hit  <= 1'b0;
            dead_hit <= 1'b0;
            in_bound <= 1'b0;
        end else begin
            lol_hit  <= 1'b0;
            dead_hit <= 1'b0;
            if (restart || !live) begin
                skip     <= 3'(SKIP);
                wcount   <= '0;
                total    <= '0;
                in_bound <= 1'b0;
            end else if (skip != '0) begin
                skip <= skip - 3'd1;
            end else if (w_end) begin
                wcount   <= '0;
                total    <= '0;
                dead_hit <= next_total == '0;
                lol_hit  <= expect_one && !near;
                in_bound <= expect_one && near;
            end else begin
                wcount <= wcount + 8'd1;
                total  <= next_total[AW-1:0];
            end
        end
    end

endmodule
