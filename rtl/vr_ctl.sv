// vr_ctl: the control of vanramp, the smallest one: RESET, manual bring-up, ACQ, LOCK.
//
// States (the vanramp architecture, section "Control"):
//   RESET     analog off but bias: run 0, ien 0, irst 1 (integrator and RC output
//             shorted), pen 0, band 0; held terms cleared. Leaves on the first edge with
//             rst_n high: manual = 1 -> ACQ; manual = 0 -> BIAS (the calibrated start).
//   ACQ       run, ien, pen on, irst off, fine range, band and trim from the manual
//             register, divider N = the active target. Boost 16 at entry, then 16 -> 4 -> 1
//             at each reversal of e (R1); the integral gain follows the boost. A run of 16
//             equal e at boost 4 or 1 starts again at boost 16 (R1's rule, as in LOCK: in
//             the smoke bench it halves the time to lock from a frequency error). At boost
//             1, a 64-cycle window with no run over 12 and |sum of ed| <= LK_SUM -> LOCK.
//             The slope estimator learns at boost 1 in ACQ already: a leakage that the
//             integral term must otherwise hold leaves e unbalanced and would keep the
//             loop out of LOCK (doc/notes/rtl.md, failure 2).
//   LOCK      as ACQ at boost 1, slope learning on, lock = 1. A run of 16 equal e re-enters
//             ACQ at boost 16: no loss of lock from run length (R1).
// Seams (named, entered, not built yet): BIAS, SEARCH, TRIM, FLL, BWCAL,
// RAMP, STANDBY, RELOCK, FAIL. Entering any of them goes on the next edge to NOTBUILT,
// which keeps the analog as in RESET and raises cal_fail; NOTBUILT leaves for RESET when
// the manual bit is set. Today the calibrated start (manual = 0) reaches BIAS and stops
// there, and a standby request in LOCK reaches STANDBY and stops there.
//
// Registers (R7), taken from vr_regs' pending copies:
//   target  taken on its write, in every state, only if 8 <= N <= 16; else cal_fail is
//           raised and the loop stays where it is. A valid target clears that cal_fail.
//           (SEARCH's "a measured band covers it" joins this check once SEARCH is built.)
//           In manual ACQ or LOCK a valid target re-enters ACQ at once at the new N (a
//           bring-up step; calibrated mode will ramp there instead).
//   manual  read in RESET and NOTBUILT; written 0 in ACQ or LOCK it restarts at RESET.
//   band, trim  taken at entry to ACQ; written in manual ACQ or LOCK they re-enter ACQ.
//   standby taken only in LOCK (R7); rate: RAMP's (not built yet).
// lol and ramping stay 0 until loss of lock and RAMP are built.
//
// Timing (R10): e is the detector's retimed bit, changed just after ref falling; this block
// samples it at ref rising and changes bst (and vr_lf changes d) on that same edge. Since
// e has only half a cycle, the next state is computed for both values of e and e only
// drives the final multiplexer (vr_lf does the same). All analog controls leave from
// flops, so band and irst leave one flop edge together (R2). The lf_* and mash_* outputs
// are this block's registered controls for vr_lf and vr_mash: a mode change (range, gear,
// slope learning) reaches the integral path one edge after this block's own outputs, and
// vr_lf registers the fine pin itself, so fine and the code d always change together.
module vr_ctl #(
    parameter int RUN_ACQ = 16,            // run of equal e that re-enters ACQ (R1)
    parameter int LK_WIN  = 64,            // lock window, reference cycles
    parameter int LK_RUN  = 12,            // longest run allowed in the window
    parameter int LK_SUM  = 16             // largest |sum of ed| in the window
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        e,                 // detector: 1 = ring fast
    // pending registers (vr_regs)
    input  logic [4:0]  tgt_p,
    input  logic        tgt_new,
    input  logic        stby_p,
    input  logic        man_p,
    input  logic        ctl_new,
    input  logic [2:0]  band_p,
    input  logic [4:0]  trim_p,
    input  logic        man_new,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0]  rate_p,            // seam: RAMP
    input  logic        rate_new,          // seam: RAMP
    input  logic [3:0]  fcnt,              // seam: count, LOL, SEARCH (vr_jsync)
    input  logic signed [15:0] mirror,     // seam: hand-over, SEARCH (vr_lf)
    /* verilator lint_on UNUSEDSIGNAL */
    // analog controls, registered
    output logic [2:0]  band,
    output logic [4:0]  trim,
    output logic        pen,
    output logic [1:0]  bst,               // bst1: x16, bst0: x4, 00: x1
    output logic        ien,
    output logic        irst,
    output logic        run,
    // status, registered
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic        ramping,
    // registered controls for vr_mash
    output logic [4:0]  mash_n,
    output logic        mash_en,
    output logic [15:0] mash_frac,
    // registered controls for vr_lf (fine: the range vr_lf quantises for and drives)
    output logic        lf_en,
    output logic        lf_fine,
    output logic        lf_eon,
    output logic        lf_sen,
    output logic        lf_clr,
    output logic        lf_tclr,
    output logic [1:0]  lf_gear,
    output logic signed [1:0] lf_p,
    output logic        lf_mld
);

    typedef enum logic [3:0] {
        S_RESET    = 4'd0,
        S_BIAS     = 4'd1,                 // not built yet: bias settles, 100 cycles
        S_SEARCH   = 4'd2,                 // not built yet: every band's centre and gain (R5)
        S_TRIM     = 4'd3,                 // not built yet: Ip from the band gain
        S_FLL      = 4'd4,                 // not built yet: DAC bursts from the count error
        S_ACQ      = 4'd5,
        S_BWCAL    = 4'd6,                 // not built yet: loop-gain calibration (R9)
        S_LOCK     = 4'd7,
        S_RAMP     = 4'd8,                 // not built yet: MASH ramp, hand-overs (R2, R4)
        S_STANDBY  = 4'd9,                 // not built yet: ring stopped, DAC fed s (R8)
        S_RELOCK   = 4'd10,                // not built yet: release, first modulus N - k (R8)
        S_FAIL     = 4'd11,                // not built yet: calibration failed
        S_NOTBUILT = 4'd15                 // seam: a state not built yet was entered
    } state_t;

    state_t      state, st_d;
    logic [4:0]  n_a, n_d;                 // active target N
    logic        cft, cft_d;               // cal_fail from a refused target
    logic        e_q;                      // e at the last edge
    logic        first, first_d;           // first cycle of ACQ: no reversal yet
    logic [4:0]  rl, rl_d;                 // run length of equal e, saturating at 31
    logic [5:0]  wcnt, wcnt_d;             // lock window count
    logic signed [7:0] wsum, wsum_d;       // sum of ed in the window
    logic        wbad, wbad_d;             // a run over LK_RUN in the window
    logic [1:0]  bst_d;
    logic [2:0]  band_d;
    logic [4:0]  trim_d;
    logic        act_d;
    logic        fine_r, sen_r, tclr_r;    // loop filter controls, registered

    // Next state, computed twice, for e = 0 and for e = 1, and chosen by e at the flops:
    // e changes just after ref falling, so it has half a cycle; only the final
    // multiplexer lies on its path.
    localparam int NW = 4 + 5 + 1 + 1 + 5 + 6 + 8 + 1 + 2 + 3 + 5;
    logic [NW-1:0] nxt [2];
    logic [3:0]    st_v;

    for (genvar g = 0; g < 2; g++) begin : cand
        logic        eg, rev, tgt_ok, acq_go, w_end, w_ok;
        state_t      c_st;
        logic [4:0]  c_n, c_rl, c_trim;
        logic        c_cft, c_first, c_wbad;
        logic [5:0]  c_wcnt;
        logic signed [7:0] c_wsum, wsum_n;
        logic [1:0]  c_bst;
        logic [2:0]  c_band;

        assign eg = (g == 1);

        always_comb begin
            c_st    = state;
            c_n     = n_a;
            c_cft   = cft;
            c_bst   = bst;
            c_band  = band;
            c_trim  = trim;
            c_first = 1'b0;
            acq_go  = 1'b0;
            w_end   = 1'b0;
            w_ok    = 1'b0;

            // e: reversals and run length
            rev  = (eg != e_q) && !first;
            c_rl = (rev || first) ? 5'd1 : ((rl == 5'd31) ? rl : rl + 5'd1);

            // lock window, counted at boost 1 in ACQ
            wsum_n = wsum + (eg ? -8'sd1 : 8'sd1);
            c_wcnt = '0;
            c_wsum = '0;
            c_wbad = 1'b0;

            // target write: range check in every state
            tgt_ok = tgt_new && (tgt_p >= 5'd8) && (tgt_p <= 5'd16);
            if (tgt_new) begin
                if (tgt_ok) begin
                    c_n   = tgt_p;
                    c_cft = 1'b0;
                end else begin
                    c_cft = 1'b1;
                end
            end

            case (state)
                S_RESET: begin
                    if (man_p) acq_go = 1'b1;
                    else       c_st = S_BIAS;
                end
                S_NOTBUILT: begin
                    if (man_p) c_st = S_RESET;
                end
                S_ACQ, S_LOCK: begin
                    if (ctl_new && !man_p) begin
                        c_st = S_RESET;
                    end else if (tgt_ok || man_new) begin
                        acq_go = 1'b1;
                    end else if (state == S_LOCK) begin
                        if (stby_p)                    c_st = S_STANDBY;
                        else if (c_rl >= 5'(RUN_ACQ))  acq_go = 1'b1;
                    end else begin
                        // ACQ: gear shift at each reversal, then the lock window at boost 1
                        if (rev) c_bst = (bst == 2'b10) ? 2'b01 : 2'b00;
                        // a run of RUN_ACQ at boost 4 or 1: the error is beyond that
                        // gear, start again at boost 16 (R1's rule, as in LOCK)
                        if (bst != 2'b10 && c_rl >= 5'(RUN_ACQ)) acq_go = 1'b1;
                        if (bst == 2'b00 && !first) begin
                            c_wcnt = wcnt + 6'd1;
                            c_wsum = wsum_n;
                            c_wbad = wbad || (c_rl > 5'(LK_RUN));
                            w_end  = (wcnt == 6'(LK_WIN - 1));
                            w_ok   = !c_wbad && (wsum_n <= 8'(LK_SUM)) &&
                                     (wsum_n >= -8'(LK_SUM));
                            if (w_end) begin
                                c_wcnt = '0;
                                c_wsum = '0;
                                c_wbad = 1'b0;
                                if (w_ok) c_st = S_LOCK;
                            end
                        end
                    end
                end
                default: c_st = S_NOTBUILT;      // BIAS .. FAIL: not built yet
            endcase

            if (acq_go) begin
                c_st    = S_ACQ;
                c_bst   = 2'b10;
                c_first = 1'b1;
                c_band  = band_p;
                c_trim  = trim_p;
                if ((state == S_LOCK || state == S_ACQ) && !(tgt_ok || man_new)) begin
                    c_band = band;               // re-entry from a run: settings kept
                    c_trim = trim;
                end
                c_wcnt  = '0;
                c_wsum  = '0;
                c_wbad  = 1'b0;
            end

            if (!((c_st == S_ACQ) || (c_st == S_LOCK))) begin
                c_bst  = 2'b00;
                c_band = 3'd0;
            end
            if (c_st == S_LOCK) c_bst = 2'b00;
        end

        assign nxt[g] = {c_st, c_n, c_cft, c_first, c_rl, c_wcnt, c_wsum, c_wbad, c_bst,
                         c_band, c_trim};
    end

    assign {st_v, n_d, cft_d, first_d, rl_d, wcnt_d, wsum_d, wbad_d, bst_d, band_d, trim_d}
        = e ? nxt[1] : nxt[0];
    assign st_d  = state_t'(st_v);
    assign act_d = (st_d == S_ACQ) || (st_d == S_LOCK);

    // loop filter controls: registered here, so vr_lf's path from e is its own multiplexer
    assign lf_en     = ien;
    assign lf_fine   = fine_r;
    assign lf_eon    = ien;                // standby (not built yet) turns e terms off, DAC on
    assign lf_sen    = sen_r;
    assign lf_clr    = irst;
    assign lf_tclr   = tclr_r;
    assign lf_gear   = bst;
    assign lf_p      = 2'sd0;              // RAMP (not built yet)
    assign lf_mld    = 1'b0;               // RAMP (not built yet)
    assign mash_n    = n_a;
    assign mash_en   = 1'b0;               // RAMP (not built yet)
    assign mash_frac = 16'd0;

    assign lol     = 1'b0;                 // loss of lock: not built yet
    assign ramping = 1'b0;                 // RAMP: not built yet

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_RESET;
            n_a      <= 5'd16;
            cft      <= 1'b0;
            e_q      <= 1'b0;
            first    <= 1'b1;
            rl       <= 5'd0;
            wcnt     <= '0;
            wsum     <= '0;
            wbad     <= 1'b0;
            band     <= 3'd0;
            trim     <= 5'd16;
            pen      <= 1'b0;
            bst      <= 2'b00;
            ien      <= 1'b0;
            irst     <= 1'b1;
            run      <= 1'b0;
            lock     <= 1'b0;
            cal_fail <= 1'b0;
            fine_r   <= 1'b0;
            sen_r    <= 1'b0;
            tclr_r   <= 1'b1;
        end else begin
            state    <= st_d;
            n_a      <= n_d;
            cft      <= cft_d;
            e_q      <= e;
            first    <= first_d;
            rl       <= rl_d;
            wcnt     <= wcnt_d;
            wsum     <= wsum_d;
            wbad     <= wbad_d;
            band     <= band_d;
            trim     <= trim_d;
            pen      <= act_d;
            bst      <= bst_d;
            ien      <= act_d;
            irst     <= !act_d;
            run      <= act_d;
            lock     <= (st_d == S_LOCK);
            cal_fail <= cft_d || (st_d == S_NOTBUILT);
            fine_r   <= act_d;             // fine in ACQ and LOCK (R9); full elsewhere
            sen_r    <= (st_d == S_LOCK) || (st_d == S_ACQ && bst_d == 2'b00);
            tclr_r   <= (st_d == S_RESET) || (st_d == S_NOTBUILT);
        end
    end

endmodule
