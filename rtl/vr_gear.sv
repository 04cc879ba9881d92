module vr_gear #(
    parameter int HOLD      = 32,          // cycles a gear holds before any change
    parameter int STEP_SUM  = 4,           // step down when |sum ed| <= this over HOLD cycles
    parameter int RUN_UP    = 48,          // run of equal e that steps up one gear, ACQ and BWCAL
    // in LOCK: |sum ed| over a 128-cycle window, four times its spread of 28 at the ring's budget
    // on BWCAL's trim; three times it (96) still rose twice in 1e5 calibrated cycles
    parameter int UP_WIN    = 128,
    parameter int UP_SUM    = 112,
    parameter int SLEW_RUN  = 16,          // a run this long is a slew: the slope stops learning
    parameter int LOCK_WIN  = 64,
    parameter int LOCK_RUN  = 32,
    parameter int LOCK_SUM  = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       e,
    input  logic       active,
    input  logic       start,
    input  logic       by_sum,
    input  logic [1:0] start_gear,
    output logic [1:0] gear,
    output logic       lock_ok,
    output logic       run_up,
    output logic       slewing
);

    localparam logic [1:0] X16 = 2'b10;
    localparam logic [1:0] X4  = 2'b01;
    localparam logic [1:0] X1  = 2'b00;

    logic [30:0]       history;
    logic [5:0]        hold;
    logic              e_q;
    logic [5:0]        run;
    logic [6:0]        wcount;
    logic signed [7:0] wsum;
    logic              wbad;
    logic [4:0]        ones;
    logic [7:0]        ucount;
    logic signed [8:0] usum;

    assign slewing = run >= 6'(SLEW_RUN);

    // ones among the last 31 samples
    always_comb begin
        ones = '0;
        for (int i = 0; i < 31; i++) ones = ones + {4'd0, history[i]};
    end

    // next state for e = 0 and e = 1; e drives only the final multiplexer
    localparam int NW = 2 + 6 + 6 + 7 + 8 + 1 + 1 + 1 + 8 + 9;
    logic [NW-1:0] next [2];

    for (genvar g = 0; g < 2; g++) begin : cand
        logic              eg, steady, down, up, w_end, u_end, u_far;
        logic [7:0]        c_ucount;
        logic signed [8:0] c_usum;
        logic [1:0]        c_gear;
        logic [5:0]        c_hold, c_run;
        logic [6:0]        c_wcount;
        logic signed [7:0] c_wsum, sum32;
        logic              c_wbad, c_lock_ok, c_run_up;

        assign eg = (g == 1);

        always_comb begin
            // window of 32 samples, ed = +1 for e = 0
            sum32  = 8'sd32 - 8'sd2 * $signed({2'd0, {1'b0, ones} + {5'd0, eg}});
            c_run  = (eg == e_q) ? ((run == 6'd63) ? run : run + 6'd1) : 6'd1;
            steady = hold >= 6'(HOLD - 1);
            down   = steady && gear != X1 && sum32 <= 8'(STEP_SUM) && sum32 >= -8'(STEP_SUM);

            // the window of the sum rule runs whatever the gear, and restarts at each change
            c_ucount = ucount + 8'd1;
            c_usum   = usum + (eg ? -9'sd1 : 9'sd1);
            u_end    = c_ucount == 8'(UP_WIN);
            u_far    = u_end && (c_usum >= 9'(UP_SUM) || c_usum <= -9'(UP_SUM));
            if (u_end) begin
                c_ucount = '0;
                c_usum   = '0;
            end
            up = steady && gear != X16 && (by_sum ? u_far : c_run >= 6'(RUN_UP));

            c_gear    = gear;
            c_hold    = (hold == 6'd63) ? hold : hold + 6'd1;
            c_lock_ok = 1'b0;
            c_run_up  = 1'b0;
            if (down) begin
                c_gear = (gear == X16) ? X4 : X1;
                c_hold = '0;
            end else if (up) begin
                c_gear   = (gear == X1) ? X4 : X16;
                c_hold   = '0;
                c_run    = '0;
                c_run_up = 1'b1;
            end
            if (down || up) begin
                c_ucount = '0;
                c_usum   = '0;
            end

            // lock window, at x1 only
            c_wcount = '0;
            c_wsum   = '0;
            c_wbad   = 1'b0;
            w_end    = 1'b0;
            if (gear == X1 && c_gear == X1) begin
                c_wcount = wcount + 7'd1;
                c_wsum   = wsum + (eg ? -8'sd1 : 8'sd1);
                c_wbad   = wbad || (c_run > 6'(LOCK_RUN));
                w_end    = c_wcount == 7'(LOCK_WIN);
                if (w_end) begin
                    c_lock_ok = !c_wbad && c_wsum <= 8'(LOCK_SUM) && c_wsum >= -8'(LOCK_SUM);
                    c_wcount  = '0;
                    c_wsum    = '0;
                    c_wbad    = 1'b0;
                end
            end

            if (start) begin
                c_ucount  = '0;
                c_usum    = '0;
                c_gear    = start_gear;
                c_hold    = '0;
                c_run     = 6'd1;
                c_wcount  = '0;
                c_wsum    = '0;
                c_wbad    = 1'b0;
                c_lock_ok = 1'b0;
                c_run_up  = 1'b0;
            end
            if (!active) begin
                c_ucount  = '0;
                c_usum    = '0;
                c_gear    = X1;
                c_hold    = '0;
                c_wcount  = '0;
                c_wsum    = '0;
                c_wbad    = 1'b0;
                c_lock_ok = 1'b0;
                c_run_up  = 1'b0;
            end
        end

        assign next[g] = {c_gear, c_hold, c_run, c_wcount, c_wsum, c_wbad, c_lock_ok, c_run_up, c_ucount, c_usum};
    end

    logic [1:0]        gear_d;
    logic [5:0]        hold_d, run_d;
    logic [6:0]        wcount_d;
    logic signed [7:0] wsum_d;
    logic              wbad_d, lock_ok_d, run_up_d;
    logic [7:0]        ucount_d;
    logic signed [8:0] usum_d;

    assign {gear_d, hold_d, run_d, wcount_d, wsum_d, wbad_d, lock_ok_d, run_up_d, ucount_d, usum_d} =
        e ? next[1] : next[0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear    <= X1;
            hold    <= '0;
            history <= 31'h5555_5555;
            e_q     <= 1'b0;
            run     <= '0;
            wcount  <= '0;
            wsum    <= '0;
            wbad    <= 1'b0;
            lock_ok <= 1'b0;
            run_up  <= 1'b0;
            ucount  <= '0;
            usum    <= '0;
        end else begin
            gear    <= gear_d;
            hold    <= hold_d;
            history <= {history[29:0], e};
            e_q     <= e;
            run     <= run_d;
            wcount  <= wcount_d;
            wsum    <= wsum_d;
            wbad    <= wbad_d;
            lock_ok <= lock_ok_d;
            run_up  <= run_up_d;
            ucount  <= ucount_d;
            usum    <= usum_d;
        end
    end

endmodule
