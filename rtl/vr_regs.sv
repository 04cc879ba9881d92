module vr_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wr,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [4:0] tgt_p,     // pending target N
    output logic [7:0] rate_p,    // pending ramp rate, MHz/us
    output logic       stby_p,    // pending standby request
    output logic       man_p,     // pending manual (bring-up) mode
    output logic       mcal_p,    // pending: the manual trim counts as calibrated
    output logic [2:0] band_p,    // pending manual band
    output logic [4:0] trim_p,    // pending manual trim
    output logic       tgt_new,   // addr 0 written at the last edge
    output logic       rate_new,  // addr 1 written at the last edge
    output logic       ctl_new,   // addr 2 written at the last edge
    output logic       man_new    // addr 3 written at the last edge
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tgt_p    <= 5'd16;
            rate_p   <= 8'd100;
            stby_p   <= 1'b0;
            man_p    <= 1'b0;
            mcal_p   <= 1'b0;
            band_p   <= 3'd0;
            trim_p   <= 5'd16;
            tgt_new  <= 1'b0;
            rate_new <= 1'b0;
            ctl_new  <= 1'b0;
            man_new  <= 1'b0;
        end else begin
            tgt_new  <= wr && (addr == 2'd0);
            rate_new <= wr && (addr == 2'd1);
            ctl_new  <= wr && (addr == 2'd2);
            man_new  <= wr && (addr == 2'd3);
            if (wr) begin
                case (addr)
                    2'd0: tgt_p  <= wdata[4:0];
                    2'd1: rate_p <= wdata;
                    2'd2: begin
                        stby_p <= wdata[0];
                        man_p  <= wdata[1];
                        mcal_p <= wdata[2];
                    end
                    default: begin
                        band_p <= wdata[7:5];
                        trim_p <= wdata[4:0];
                    end
                endcase
            end
        end
    end

endmodule
