module vr_search #(
    parameter int CENTRE_LEN = 5120,       // at modulus 5: the count is f/f_ref in Q.10
    parameter int GAIN_LEN   = 1280,       // Q.8
    parameter int FLL_LEN    = 2560,       // Q.9
    parameter int SETTLE     = 8,          // RC and divider settling before a count
    parameter int POINT      = 4800,       // gain points at +-0.3 V, fine LSB-cycles
    parameter int K_NOM      = 4623        // mirror per Q.10 count, Q.12, with no table: band 6 at tt
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               on,
    input  logic [3:0]         cnt,
    input  logic signed [15:0] mirror,
    input  logic signed [5:0]  d,
    input  logic               fll_go,
    output logic [16:0]        count,
    output logic               count_done,
    input  logic               sel_go,
    input  logic [4:0]         sel_n,
    output logic               sel_done,
    output logic               sel_ok,
    output logic [2:0]         sel_band,
    output logic signed [15:0] sel_est,
    input  logic [4:0]         est_n,
    input  logic [2:0]         est_band,
    output logic signed [15:0] est,
    output logic               est_in,
    output logic [15:0]        k_cur,
    output logic               busy,
    output logic               valid,
    output logic               fault,
    output logic [2:0]         s_band,
    output logic               s_irst,
    output logic               s_ien,
    output logic               s_seek,
    output logic signed [15:0] s_goal
);

    typedef enum logic [3:0] {
        IDLE, IRST, SETTLE_C, CENTRE, SEEK_P, HOLD_P, GAIN_P, SEEK_N, HOLD_N, GAIN_N,
        DIVIDE, NEXT
    } step_t;

    step_t             step;
    logic [4:0]        timer;
    logic [15:0]       centre [8];
    logic [15:0]       gain_k [8];
    logic [7:0]        band_ok;
    logic [15:0]       c_plus;
    logic signed [15:0] m_plus, m_minus;

    // count engine
    logic        settled;
    logic        counting;
    logic [12:0] cleft;
    logic [16:0] acc;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counting   <= 1'b0;
            cleft      <= '0;
            acc        <= '0;
            count      <= '0;
            count_done <= 1'b0;
        end else begin
            count_done <= 1'b0;
            if (start) begin
                counting <= 1'b0;
            end else if (fll_go || settled) begin
                counting <= 1'b1;
                acc      <= '0;
                cleft    <= fll_go ? 13'(FLL_LEN - 1) :
                            (step == SETTLE_C) ? 13'(CENTRE_LEN - 1) : 13'(GAIN_LEN - 1);
            end else if (counting) begin
                acc <= acc + 17'(cnt);
                if (cleft == '0) begin
                    counting   <= 1'b0;
                    count      <= acc + 17'(cnt);
                    count_done <= 1'b1;
                end else begin
                    cleft <= cleft - 13'd1;
                end
            end
        end
    end

    // k = (m_plus - m_minus) * 2^12 / (4 * (c_plus - c_minus)), restoring division
    logic [4:0]  dstep;
    logic [28:0] num;
    logic [17:0] den;
    logic [17:0] rem;
    logic [28:0] quo;
    logic [18:0] rem_s;

    assign rem_s = {rem[17:0], num[28]};

    // sequence over the bands
    logic [2:0] band_i;
    logic       seek_done;

    assign seek_done = timer >= 5'd2 && d == 6'sd0;
    assign settled   = (step == SETTLE_C || step == HOLD_P || step == HOLD_N) && timer == 5'(SETTLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step    <= IDLE;
            timer   <= '0;
            band_i  <= '0;
            band_ok <= '0;
            valid   <= 1'b0;
            fault   <= 1'b0;
            c_plus  <= '0;
            m_plus  <= '0;
            m_minus <= '0;
            dstep   <= '0;
            num     <= '0;
            den     <= '0;
            rem     <= '0;
            quo     <= '0;
            for (int b = 0; b < 8; b++) begin
                centre[b] <= '0;
                gain_k[b] <= '0;
            end
        end else begin
            fault <= 1'b0;
            timer <= (timer == 5'd31) ? timer : timer + 5'd1;
            case (step)
                IDLE: ;
                IRST: if (timer == 5'd1) begin
                    step  <= SETTLE_C;
                    timer <= '0;
                end
                SETTLE_C: if (settled) step <= CENTRE;
                HOLD_P:   if (settled) step <= GAIN_P;
                HOLD_N:   if (settled) step <= GAIN_N;
                CENTRE: if (count_done) begin
                    centre[band_i] <= (count > 17'hffff) ? 16'hffff : count[15:0];
                    step           <= SEEK_P;
                    timer          <= '0;
                end
                SEEK_P: if (seek_done) begin
                    step  <= HOLD_P;
                    timer <= '0;
                end
                SEEK_N: if (seek_done) begin
                    step  <= HOLD_N;
                    timer <= '0;
                end
                GAIN_P: if (count_done) begin
                    c_plus <= count[15:0];
                    m_plus <= mirror;
                    step   <= SEEK_N;
                    timer  <= '0;
                end
                GAIN_N: if (count_done) begin
                    m_minus <= mirror;
                    num     <= 29'(33'($signed(m_plus) - $signed(mirror)) << 12);
                    den     <= (c_plus > count[15:0]) ? {c_plus - count[15:0], 2'b00} : '0;
                    rem     <= '0;
                    quo     <= '0;
                    dstep   <= 5'd28;
                    step    <= DIVIDE;
                end
                DIVIDE: begin
                    if (den == '0 || m_plus <= m_minus) begin
                        step <= NEXT;
                    end else begin
                        if (rem_s >= {1'b0, den}) begin
                            rem <= 18'(rem_s - {1'b0, den});
                            quo <= {quo[27:0], 1'b1};
                        end else begin
                            rem <= rem_s[17:0];
                            quo <= {quo[27:0], 1'b0};
                        end
                        num   <= {num[27:0], 1'b0};
                        dstep <= dstep - 5'd1;
                        if (dstep == '0) step <= NEXT;
                    end
                end
                NEXT: begin
                    gain_k[band_i]  <= (quo > 29'hffff) ? 16'hffff : quo[15:0];
                    band_ok[band_i] <= den != '0 && m_plus > m_minus && quo != '0 && quo <= 29'hffff;
                    timer           <= '0;
                    if (band_i == 3'd7) begin
                        step  <= IDLE;
                        valid <= 1'b1;
                    end else begin
                        band_i <= band_i + 3'd1;
                        step   <= IRST;
                    end
                end
                default: step <= IDLE;
            endcase

            if (start) begin
                step    <= IRST;
                band_i  <= '0;
                band_ok <= '0;
                valid   <= 1'b0;
                timer   <= '0;
            end else if (!on) begin
                step <= IDLE;
            end

            // a window with no count at all: divider fault
            if ((step == CENTRE || step == GAIN_P || step == GAIN_N) && count_done && count == '0) begin
                fault <= 1'b1;
                step  <= IDLE;
            end
        end
    end

    assign busy   = step != IDLE;
    assign s_band = band_i;
    assign s_irst = step == IRST;
    assign s_ien  = step == SEEK_P || step == SEEK_N;
    assign s_seek = s_ien;
    assign s_goal = (step == SEEK_N) ? -16'(POINT) : 16'(POINT);

    // V_diff of band b at N, (N f_ref - f_b) / G_b, in mirror units; one multiplier shared by
    // the band selection and the estimate of the band in use
    logic              sweeping;
    logic [3:0]        sweep_i;
    logic [2:0]        m_band;
    logic [4:0]        m_n;
    logic signed [17:0] diff;
    logic signed [34:0] prod, prod_q;
    logic [2:0]         index_m;
    logic               sweep_m;
    logic signed [22:0] vraw;
    logic signed [15:0] vsat;
    logic              vin, sweep_q;
    logic [15:0]       best_abs, vabs;
    logic signed [15:0] vsat_q;
    logic [2:0]        index_q;

    assign m_band = sweeping ? sweep_i[2:0] : est_band;
    assign m_n    = sweeping ? sel_n : est_n;

    // table read, product and compare each take a cycle, for the slow corner
    logic [15:0] centre_q, gain_q;
    logic [4:0]  n_q;
    logic [2:0]  index_p;
    logic        sweep_p;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            centre_q <= '0;
            gain_q   <= '0;
            n_q      <= '0;
            index_p  <= '0;
            sweep_p  <= 1'b0;
        end else begin
            centre_q <= centre[m_band];
            gain_q   <= gain_k[m_band];
            n_q      <= m_n;
            index_p  <= m_band;
            sweep_p  <= sweeping;
        end
    end

    always_comb begin
        diff = $signed({3'd0, n_q, 10'd0}) - $signed({2'd0, centre_q});
        prod = 35'(diff) * $signed({19'd0, gain_q});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prod_q  <= '0;
            index_m <= '0;
            sweep_m <= 1'b0;
        end else begin
            prod_q  <= prod;
            index_m <= index_p;
            sweep_m <= sweep_p;
        end
    end

    always_comb begin
        vraw = 23'(prod_q >>> 12);
        if (vraw > 23'sd32767)       vsat = 16'sd32767;
        else if (vraw < -23'sd32767) vsat = -16'sd32767;
        else                          vsat = vraw[15:0];
    end

    always_comb begin
        vabs = vsat_q[15] ? 16'(-vsat_q) : vsat_q;
        vin  = vabs <= 16'(POINT);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vsat_q  <= '0;
            index_q <= '0;
            sweep_q <= 1'b0;
        end else begin
            vsat_q  <= vsat;
            index_q <= index_m;
            sweep_q <= sweep_m;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sweeping <= 1'b0;
            sweep_i  <= '0;
            sel_done <= 1'b0;
            sel_ok   <= 1'b0;
            sel_band <= '0;
            sel_est  <= '0;
            best_abs <= '1;
            est      <= '0;
            est_in   <= 1'b0;
            k_cur    <= 16'(K_NOM);
        end else begin
            sel_done <= 1'b0;
            if (!valid)       k_cur <= 16'(K_NOM);
            else if (!sweep_p) k_cur <= gain_q;
            if (sel_go) begin
                sweeping <= 1'b1;
                sweep_i  <= '0;
                sel_ok   <= 1'b0;
                best_abs <= '1;
            end else begin
                if (sweeping) begin
                    sweep_i <= sweep_i + 4'd1;
                    if (sweep_i == 4'd7) sweeping <= 1'b0;
                end
                if (sweep_q) begin
                    if (valid && band_ok[index_q] && vin && vabs < best_abs) begin
                        best_abs <= vabs;
                        sel_ok   <= 1'b1;
                        sel_band <= index_q;
                        sel_est  <= vsat_q;
                    end
                    if (index_q == 3'd7) sel_done <= 1'b1;
                end else begin
                    est    <= vsat_q;
                    est_in <= valid && band_ok[index_q] && vin;
                end
            end
        end
    end

endmodule
