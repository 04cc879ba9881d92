module vr_mash #(
    parameter int WF = 16                    // fraction bits: 1/65536 of f_ref = 763 Hz
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          en,
    input  logic [WF-1:0] frac,              // fractional part of the modulus
    input  logic [4:0]    n,                 // integer part, 8..16
    output logic [4:0]    m                  // divider modulus, registered
);

    logic [WF-1:0] acc1, acc2, acc3;
    logic          c2_z, c3_z, c3_zz;        // delayed carries
    logic [WF:0]   s1, s2, s3;               // sums with their carry bit
    logic signed [3:0] c;                    // -3..+4
    logic [4:0]    msum;                     // N + c, mod 32 (exact: 5..20)
    logic          on;

    always_comb begin
        on   = en && (frac != '0);
        s1   = {1'b0, acc1} + {1'b0, frac};
        s2   = {1'b0, acc2} + {1'b0, s1[WF-1:0]};
        s3   = {1'b0, acc3} + {1'b0, s2[WF-1:0]};
        c    = $signed({3'd0, s1[WF]})
             + $signed({3'd0, s2[WF]}) - $signed({3'd0, c2_z})
             + $signed({3'd0, s3[WF]}) - $signed({2'd0, c3_z, 1'b0}) + $signed({3'd0, c3_zz});
        msum = n + 5'(c);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1  <= '0;
            acc2  <= '0;
            acc3  <= '0;
            c2_z  <= 1'b0;
            c3_z  <= 1'b0;
            c3_zz <= 1'b0;
            m     <= 5'd16;
        end else if (!on) begin
            acc1  <= '0;
            acc2  <= '0;
            acc3  <= '0;
            c2_z  <= 1'b0;
            c3_z  <= 1'b0;
            c3_zz <= 1'b0;
            m     <= n;
        end else begin
            acc1  <= s1[WF-1:0];
            acc2  <= s2[WF-1:0];
            acc3  <= s3[WF-1:0];
            c2_z  <= s2[WF];
            c3_z  <= s3[WF];
            c3_zz <= c3_z;
            m     <= msum;
        end
    end

endmodule
