module vr_ctl #(
    // the quiet ring's bias settles within 3.4 us and its filter is released by 5.7 us
    parameter int BIAS_WAIT = 500,
    parameter int SETTLE    = 8,
    parameter int FLL_MAX   = 24,          // FLL iterations before FAIL
    // the integrator's range end in mirror units, set by the largest DAC step of the corners
    // (fast: 74.5 uV a unit) so that no corner passes 0.4 V; 0.36 V at tt
    parameter int EDGE      = 5300,
    parameter int SEARCH_M  = 5            // divider modulus while counting
) (
    input  logic               clk,
    input  logic               rst_n,
    // pending registers
    input  logic [4:0]         tgt_p,
    input  logic               tgt_new,
    input  logic               man_p,
    input  logic               mcal_p,
    input  logic               ctl_new,
    input  logic [2:0]         band_p,
    input  logic [4:0]         trim_p,
    input  logic               man_new,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic               stby_p,     // STANDBY, not built: held pending
    input  logic [7:0]         rate_p,     // RAMP, not built
    input  logic               rate_new,   // RAMP, not built
    /* verilator lint_on UNUSEDSIGNAL */
    // gear and lock detector
    input  logic               lock_ok,
    output logic               gear_active,
    output logic               gear_start,
    output logic               gear_by_sum,
    // count monitor
    input  logic               lol_hit,
    input  logic               dead_hit,
    input  logic               in_bound,
    output logic               lol_restart,
    output logic               lol_live,
    output logic               lol_expect,
    // band table
    input  logic [16:0]        count,
    input  logic               count_done,
    input  logic               sel_done,
    input  logic               sel_ok,
    input  logic [2:0]         sel_band,
    input  logic signed [15:0] sel_est,
    input  logic [15:0]        k_cur,
    input  logic               s_busy,
    input  logic               s_valid,
    input  logic               s_fault,
    input  logic [2:0]         s_band,
    input  logic               s_irst,
    input  logic               s_ien,
    input  logic               s_seek,
    input  logic signed [15:0] s_goal,
    output logic               s_start,
    output logic               s_on,
    output logic               fll_go,
    output logic               sel_go,
    output logic [4:0]         sel_n,
    // trim seed and loop-gain calibration
    input  logic               seed_done,
    input  logic [5:0]         seed_in,
    input  logic               cal_done,
    input  logic [4:0]         bw_trim,
    output logic               seed_go,
    output logic               cal_go,
    output logic               cal_on,
    // loop filter
    input  logic signed [5:0]  d,
    input  logic signed [15:0] mirror,
    output logic               lf_fine,
    output logic               lf_eon,
    output logic               lf_sen,
    output logic               lf_tclr,
    output logic               lf_seek,
    output logic signed [15:0] lf_goal,
    // analog controls and status, each from a flop
    output logic [2:0]         band,
    output logic [4:0]         trim,
    output logic               pen,
    output logic               ien,
    output logic               irst,
    output logic               run,
    output logic [4:0]         modulus,
    output logic [4:0]         n_active,
    output logic               trim_cal,
    output logic               lock,
    output logic               lol,
    output logic               cal_fail
);

    typedef enum logic [3:0] {
        S_RESET    = 4'd0,
        S_BIAS     = 4'd1,
        S_SEARCH   = 4'd2,
        S_TRIM     = 4'd3,
        S_FLL      = 4'd4,
        S_ACQ      = 4'd5,
        S_BWCAL    = 4'd6,
        S_LOCK     = 4'd7,
        S_FAIL     = 4'd11
    } state_t;

    typedef enum logic [2:0] {F_IRST, F_SEEK, F_HOLD, F_COUNT, F_MULT, F_SUM, F_STEP} fll_t;

    state_t             state, st_d;
    fll_t               fstep, fstep_d;
    logic [2:0]         sub, sub_d;
    logic [8:0]         timer, timer_d;
    logic [4:0]         fiter, fiter_d;
    logic [4:0]         n_d;
    logic               man, man_d;
    logic               cft, cft_d;
    logic [1:0]         tries, tries_d;
    logic               calibrated, calibrated_d;
    logic               trim_cal_d;
    logic [5:0]         seed, seed_d;
    logic signed [6:0]  trim_off, trim_off_d;
    logic signed [7:0]  trim_sum;
    logic [4:0]         trim_kept;
    logic               live_d, expect_d;
    logic               cal_started, cal_started_d;
    logic               check, check_d;
    logic [4:0]         check_n, check_n_d;
    logic signed [15:0] goal, goal_d;
    logic [2:0]         band_d;
    logic [4:0]         trim_d, mod_d;
    logic               lol_d, irst_force;
    logic               hop, hop_d;
    logic signed [1:0]  side;
    logic               s_start_d, fll_go_d, sel_go_d, seed_go_d, cal_go_d;
    logic               start_acq;
    logic               tgt_ok;

    assign tgt_ok = tgt_new && tgt_p >= 5'd8 && tgt_p <= 5'd16;

    logic signed [17:0] ferr, ferr_q;
    logic signed [34:0] fstep_prod, fprod_q;
    logic signed [24:0] fgoal;
    logic               fsmall;

    // the one hand-over test: a measured V_diff past a range end, FLL's next goal or the mirror in
    // LOCK. A band is chosen from the table within +-4800 and left past +-EDGE, and every
    // hand-over enters the adjacent band at its centre, so the test cannot send it back.
    function automatic logic signed [1:0] past_edge(input logic signed [24:0] v);
        if (v > 25'(EDGE))       past_edge = 2'sd1;
        else if (v < -25'(EDGE)) past_edge = -2'sd1;
        else                     past_edge = 2'sd0;
    endfunction

    // BWCAL's result as an offset from the seed, applied to every later seed
    always_comb begin
        trim_sum = $signed({2'b00, seed_in}) + 8'(trim_off);
        if (trim_sum < 8'sd0)       trim_kept = '0;
        else if (trim_sum > 8'sd31) trim_kept = 5'd31;
        else                        trim_kept = trim_sum[4:0];
    end

    // FLL: the count error at modulus 5 over 2560 cycles is in Q.9 of f_ref; the product is
    // registered, a multiplier and its compare do not fit one cycle at the slow corner
    always_comb begin
        ferr       = $signed({1'b0, count}) - $signed({4'd0, n_active, 9'd0});
        fstep_prod = 35'(ferr_q) * $signed({19'd0, k_cur});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ferr_q  <= '0;
            fprod_q <= '0;
            fgoal   <= '0;
            fsmall <= 1'b0;
        end else begin
            ferr_q  <= ferr;
            fprod_q <= fstep_prod;
            fgoal   <= 25'(mirror) - 25'(fprod_q >>> 11);
            fsmall <= ferr <= $signed({14'd0, n_active[4:1]}) &&
                      ferr >= -$signed({14'd0, n_active[4:1]});
        end
    end

    always_comb begin
        logic live, fault;

        st_d         = state;
        fstep_d      = fstep;
        sub_d        = sub;
        timer_d      = (timer == 9'h1ff) ? timer : timer + 9'd1;
        fiter_d      = fiter;
        n_d          = n_active;
        man_d        = man;
        cft_d        = cft;
        tries_d      = tries;
        calibrated_d = calibrated;
        trim_cal_d   = trim_cal;
        seed_d       = seed;
        trim_off_d   = trim_off;
        cal_started_d = cal_started;
        check_d      = check;
        check_n_d    = check_n;
        goal_d       = goal;
        band_d       = band;
        trim_d       = trim;
        mod_d        = modulus;
        lol_d        = lol;
        irst_force   = 1'b0;
        hop_d        = hop;
        side         = 2'sd0;
        s_start_d    = 1'b0;
        fll_go_d     = 1'b0;
        sel_go_d     = 1'b0;
        seed_go_d    = 1'b0;
        cal_go_d     = 1'b0;
        start_acq    = 1'b0;

        live  = state == S_SEARCH || state == S_FLL || state == S_ACQ || state == S_BWCAL ||
                state == S_LOCK;
        fault = live && (dead_hit || s_fault);

        // target write: range here, band cover from the table's sweep
        if (tgt_new && !tgt_ok) cft_d = 1'b1;

        case (state)
            S_RESET: begin
                man_d   = man_p;
                tries_d = '0;
                if (man_p) start_acq = 1'b1;
                else begin
                    st_d    = S_BIAS;
                    timer_d = '0;
                end
            end

            // ring and divider stopped; a divider fault comes back through here
            S_BIAS: if (timer == 9'(BIAS_WAIT - 1)) begin
                if (man) start_acq = 1'b1;
                else begin
                    st_d      = S_SEARCH;
                    s_start_d = 1'b1;
                    timer_d   = '0;
                    mod_d     = 5'(SEARCH_M);
                end
            end

            S_SEARCH: begin
                band_d = s_band;
                if (timer > 9'd2 && !s_busy && s_valid) begin
                    st_d    = S_TRIM;
                    sub_d   = '0;
                    timer_d = '0;
                    band_d  = '0;
                end
            end

            // band for the target, then the trim seed from its gain
            S_TRIM: begin
                case (sub)
                    3'd0: if (!check && !tgt_ok) begin
                        sel_go_d = 1'b1;
                        sub_d    = 3'd1;
                    end
                    3'd1: if (sel_done && !check) begin
                        if (sel_ok) begin
                            band_d  = sel_band;
                            goal_d  = sel_est;
                            sub_d   = 3'd2;
                            timer_d = '0;
                        end else begin
                            st_d  = S_FAIL;
                            cft_d = 1'b1;
                        end
                    end
                    3'd2: if (timer == 9'd3) begin
                        seed_go_d = 1'b1;
                        sub_d     = 3'd3;
                        if (!calibrated) cal_started_d = 1'b0;
                    end
                    default: if (seed_done) begin
                        seed_d     = seed_in;
                        trim_d     = calibrated ? trim_kept : bw_trim;
                        trim_cal_d = calibrated;
                        st_d    = S_FLL;
                        fstep_d = F_IRST;
                        if (!hop) fiter_d = '0;
                        hop_d   = 1'b0;
                        timer_d = '0;
                    end
                endcase
            end

            S_FLL: begin
                mod_d = 5'(SEARCH_M);
                case (fstep)
                    F_IRST: if (timer == 9'd1) begin
                        fstep_d = F_SEEK;
                        timer_d = '0;
                    end
                    F_SEEK: if (timer >= 9'd2 && d == 6'sd0) begin
                        fstep_d = F_HOLD;
                        timer_d = '0;
                    end
                    F_HOLD: if (timer == 9'(SETTLE)) begin
                        fll_go_d = 1'b1;
                        fstep_d  = F_COUNT;
                    end
                    F_COUNT: if (count_done) fstep_d = F_MULT;
                    F_MULT:  fstep_d = F_SUM;
                    F_SUM:   fstep_d = F_STEP;
                    default: begin
                        fiter_d = fiter + 5'd1;
                        timer_d = '0;
                        if (fsmall) begin
                            start_acq = 1'b1;
                        end else if (fiter == 5'(FLL_MAX - 1)) begin
                            st_d = S_FAIL;
                        end else if (past_edge(fgoal) != 2'sd0) begin
                            side = past_edge(fgoal);
                            if ((side > 0 && band == 3'd7) || (side < 0 && band == 3'd0)) st_d = S_FAIL;
                        end else begin
                            goal_d  = 16'(fgoal);
                            fstep_d = F_SEEK;
                        end
                    end
                endcase
            end

            S_ACQ: begin
                if (lock_ok && in_bound) begin
                    if (!man && !calibrated) begin
                        // BWCAL runs once: a return after loss of lock resumes it
                        st_d          = S_BWCAL;
                        cal_go_d      = !cal_started;
                        cal_started_d = 1'b1;
                    end else begin
                        st_d    = S_LOCK;
                        lol_d   = 1'b0;
                        tries_d = '0;
                    end
                end
            end

            // a run of 48 raises the gear here as in ACQ, and vr_bwcal holds its measurement
            S_BWCAL: begin
                if (!cal_go) trim_d = bw_trim;
                if (cal_done && !cal_go) begin
                    calibrated_d = 1'b1;
                    trim_cal_d   = 1'b1;
                    trim_off_d   = $signed({2'b00, bw_trim}) - $signed({1'b0, seed});
                    st_d         = S_ACQ;
                end
            end

            // the gear rises here on the window's sum, and only the count window ends the lock; a
            // standby request stays pending until STANDBY is built
            S_LOCK: begin
                if (s_valid && !man) begin
                    side = past_edge(25'(mirror));
                    if ((side > 0 && band == 3'd7) || (side < 0 && band == 3'd0)) side = 2'sd0;
                    fiter_d = '0;
                end
            end

            S_FAIL: begin
                band_d = '0;
                goal_d = -16'(EDGE);
            end

            default: st_d = S_FAIL;
        endcase

        // hand-over: the adjacent band's seed (plus BWCAL's offset), then FLL from its centre
        if (side != 2'sd0 && st_d != S_FAIL) begin
            st_d    = S_TRIM;
            sub_d   = 3'd2;
            timer_d = '0;
            band_d  = (side > 0) ? band + 3'd1 : band - 3'd1;
            goal_d  = '0;
            hop_d   = 1'b1;
        end

        // loss of lock: FLL, without irst, from where the integrator is
        if ((state == S_ACQ || state == S_BWCAL || state == S_LOCK) && lol_hit) begin
            st_d      = S_FLL;
            fstep_d   = F_HOLD;
            fiter_d   = '0;
            timer_d   = '0;
            goal_d    = mirror;
            band_d    = band;
            hop_d     = 1'b0;
            lol_d     = 1'b1;
            start_acq = 1'b0;
        end

        // divider fault: all off, divider reset, band 0; the third try fails
        if (fault) begin
            tries_d   = tries + 2'd1;
            if (tries == 2'd2) st_d = S_FAIL;
            else               st_d = S_BIAS;
            timer_d   = '0;
            band_d    = '0;
            hop_d     = 1'b0;
            start_acq = 1'b0;
        end

        // targets
        if (tgt_ok) begin
            if (man) begin
                n_d   = tgt_p;
                cft_d = 1'b0;
                if (state == S_ACQ || state == S_LOCK || state == S_FAIL) start_acq = 1'b1;
            end else if (!s_valid) begin
                n_d   = tgt_p;
                cft_d = 1'b0;
                if (state == S_FAIL) begin
                    st_d    = S_BIAS;
                    timer_d = '0;
                    tries_d = '0;
                end
            end else begin
                check_d   = 1'b1;
                check_n_d = tgt_p;
                sel_go_d  = 1'b1;
            end
        end else if (check && sel_done) begin
            // the check's sweep took the one TRIM was waiting for
            check_d = 1'b0;
            if (state == S_TRIM) begin
                sub_d = '0;
                hop_d = 1'b0;
            end
            if (!sel_ok) begin
                cft_d = 1'b1;
            end else begin
                n_d   = check_n;
                cft_d = 1'b0;
                if (state == S_FAIL || state == S_FLL || state == S_TRIM || state == S_ACQ ||
                    state == S_BWCAL || state == S_LOCK) begin
                    st_d  = S_TRIM;
                    sub_d = '0;
                    hop_d = 1'b0;
                end
            end
        end

        // manual bring-up
        if (man && (state == S_ACQ || state == S_LOCK || state == S_FAIL) && man_new) start_acq = 1'b1;
        if (state != S_RESET && ctl_new && man_p != man) begin
            st_d      = S_RESET;
            start_acq = 1'b0;
        end

        if (start_acq) begin
            st_d  = S_ACQ;
            mod_d = n_d;
            if (state == S_RESET || state == S_BIAS || state == S_FAIL || man_new) begin
                band_d     = band_p;
                trim_d     = trim_p;
                trim_cal_d = mcal_p;
            end
        end
        if (st_d == S_ACQ || st_d == S_BWCAL || st_d == S_LOCK) mod_d = n_d;
        if (st_d == S_BIAS || st_d == S_RESET) band_d = '0;

        // calibration is dropped in RESET alone
        if (st_d == S_RESET) begin
            trim_cal_d    = 1'b0;
            calibrated_d  = 1'b0;
            cal_started_d = 1'b0;
            trim_off_d    = '0;
        end
        if (st_d == S_FLL && fstep_d == F_IRST) irst_force = 1'b1;

        // count monitor: a count is due while the ring runs, one fdiv edge a cycle in the loop
        live_d   = st_d == S_SEARCH || st_d == S_FLL || st_d == S_ACQ || st_d == S_BWCAL ||
                   st_d == S_LOCK;
        expect_d = st_d == S_ACQ || st_d == S_BWCAL || st_d == S_LOCK;
    end

    assign gear_start  = start_acq;
    assign gear_by_sum = state == S_LOCK;
    assign gear_active = st_d == S_ACQ || st_d == S_BWCAL || st_d == S_LOCK;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= S_RESET;
            fstep       <= F_IRST;
            sub         <= '0;
            timer       <= '0;
            fiter       <= '0;
            n_active    <= 5'd16;
            man         <= 1'b0;
            cft         <= 1'b0;
            tries       <= '0;
            calibrated  <= 1'b0;
            trim_cal    <= 1'b0;
            seed        <= 6'd16;
            trim_off    <= '0;
            hop         <= 1'b0;
            cal_started <= 1'b0;
            check       <= 1'b0;
            check_n     <= '0;
            goal        <= '0;
            band        <= '0;
            trim        <= 5'd16;
            modulus     <= 5'd16;
            pen         <= 1'b0;
            ien         <= 1'b0;
            irst        <= 1'b1;
            run         <= 1'b0;
            lock        <= 1'b0;
            lol         <= 1'b0;
            cal_fail    <= 1'b0;
            lf_fine     <= 1'b0;
            lf_eon      <= 1'b0;
            lf_sen      <= 1'b0;
            lf_tclr     <= 1'b1;
            lf_seek     <= 1'b0;
            lf_goal     <= '0;
            lol_restart <= 1'b1;
            lol_live    <= 1'b0;
            lol_expect  <= 1'b0;
            s_start     <= 1'b0;
            fll_go      <= 1'b0;
            sel_go      <= 1'b0;
            sel_n       <= 5'd16;
            seed_go     <= 1'b0;
            cal_go      <= 1'b0;
            cal_on      <= 1'b0;
            s_on        <= 1'b0;
        end else begin
            state      <= st_d;
            fstep      <= fstep_d;
            sub        <= sub_d;
            timer      <= (st_d != state) ? '0 : timer_d;
            fiter      <= fiter_d;
            n_active   <= n_d;
            man        <= man_d;
            cft        <= cft_d;
            tries      <= tries_d;
            calibrated <= calibrated_d;
            trim_cal   <= trim_cal_d;
            seed       <= seed_d;
            trim_off   <= trim_off_d;
            hop        <= hop_d;
            cal_started <= cal_started_d;
            check      <= check_d;
            check_n    <= check_n_d;
            goal       <= goal_d;
            band       <= band_d;
            trim       <= trim_d;
            modulus    <= mod_d;

            // analog controls by state
            run  <= !(st_d == S_RESET || st_d == S_BIAS);
            pen  <= st_d == S_ACQ || st_d == S_BWCAL || st_d == S_LOCK;
            irst <= st_d == S_RESET || st_d == S_BIAS || irst_force ||
                    (st_d == S_SEARCH && s_irst);
            ien  <= st_d == S_ACQ || st_d == S_BWCAL || st_d == S_LOCK || st_d == S_FAIL ||
                    (st_d == S_SEARCH && s_ien) || (st_d == S_FLL && fstep_d == F_SEEK);
            lf_fine <= st_d == S_ACQ || st_d == S_BWCAL || st_d == S_LOCK;
            lf_eon  <= st_d == S_ACQ || st_d == S_BWCAL || st_d == S_LOCK;
            // the slope learns at every gear; RAMP, once built, leaves it off and m carries the ramp
            lf_sen  <= st_d == S_ACQ || st_d == S_BWCAL || st_d == S_LOCK;
            lf_tclr <= st_d == S_RESET;
            lf_seek <= st_d == S_FAIL || (st_d == S_SEARCH && s_seek) ||
                       (st_d == S_FLL && fstep_d == F_SEEK);
            lf_goal <= (st_d == S_SEARCH) ? s_goal : goal_d;

            lock     <= st_d == S_LOCK;
            lol      <= lol_d;
            cal_fail <= cft_d || st_d == S_FAIL;

            // the window runs on through state, gear and modulus changes, and restarts only
            // when a count starts to be due or expected
            lol_restart <= live_d != lol_live || expect_d != lol_expect;
            lol_live    <= live_d;
            lol_expect  <= expect_d;

            s_start <= s_start_d;
            fll_go  <= fll_go_d;
            sel_go  <= sel_go_d;
            if (sel_go_d) sel_n <= tgt_ok ? tgt_p : n_active;
            seed_go <= seed_go_d;
            cal_go  <= cal_go_d;
            cal_on  <= st_d == S_BWCAL;
            s_on    <= st_d == S_SEARCH;
        end
    end

endmodule
