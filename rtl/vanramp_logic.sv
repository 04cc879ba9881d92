module vanramp_logic #(
    parameter int F  = 10,                 // loop filter: fraction bits of a fine LSB
    parameter int KI = 1 << (F - 4),       // integral gain at x1: 1/16 fine LSB
    parameter int KS = 4                   // slope gain at x1 in 2^-(F+4) fine LSB: 1/4096
) (
    input  logic       refclk,             // ref (a reserved word of SystemVerilog)
    input  logic       rst_n,
    input  logic       e,
    input  logic [7:0] j,
    input  logic       wr,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [2:0] band,
    output logic [4:0] trim,
    output logic       pen,
    output logic [1:0] bst,
    output logic [5:0] d,
    output logic       fine,
    output logic       ien,
    output logic       irst,
    output logic [4:0] m,
    output logic       run,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       ramping,
    output logic       trim_end
);

    // registers
    logic [4:0]  tgt_p, trim_p;
    logic [7:0]  rate_p;
    logic [2:0]  band_p;
    logic        stby_p, man_p, mcal_p, tgt_new, rate_new, ctl_new, man_new;

    vr_regs u_regs (
        .clk(refclk), .rst_n,
        .wr, .addr, .wdata,
        .tgt_p, .rate_p, .stby_p, .man_p, .mcal_p, .band_p, .trim_p,
        .tgt_new, .rate_new, .ctl_new, .man_new
    );

    // fdiv count
    logic [3:0] jpos, fcnt;
    logic       lol_restart, lol_live, lol_expect, lol_hit, dead_hit, in_bound;

    vr_jsync u_jsync (
        .clk(refclk), .rst_n, .j, .pos(jpos), .cnt(fcnt)
    );

    vr_lol u_lol (
        .clk(refclk), .rst_n, .cnt(fcnt), .restart(lol_restart), .live(lol_live),
        .expect_one(lol_expect), .lol_hit, .dead_hit, .in_bound
    );

    // gear and lock detector
    logic gear_active, gear_start, gear_by_sum, lock_ok, run_up, slewing;

    vr_gear u_gear (
        .clk(refclk), .rst_n, .e, .active(gear_active), .start(gear_start), .by_sum(gear_by_sum),
        .start_gear(2'b10), .gear(bst), .lock_ok, .run_up, .slewing
    );

    // band table, counts, search
    logic [16:0]        count;
    logic               count_done, fll_go, s_start, s_on, sel_go, sel_done, sel_ok;
    logic [4:0]         sel_n, n_active;
    logic [2:0]         sel_band, s_band;
    logic signed [15:0] sel_est, est, s_goal, mirror;
    logic               est_in, s_busy, s_valid, s_fault, s_irst, s_ien, s_seek;
    logic [15:0]        k_cur;
    logic signed [5:0]  d_s;

    vr_search u_search (
        .clk(refclk), .rst_n, .start(s_start), .on(s_on), .cnt(fcnt), .mirror, .d(d_s),
        .fll_go, .count, .count_done,
        .sel_go, .sel_n, .sel_done, .sel_ok, .sel_band, .sel_est,
        .est_n(n_active), .est_band(band), .est, .est_in, .k_cur,
        .busy(s_busy), .valid(s_valid), .fault(s_fault),
        .s_band, .s_irst, .s_ien, .s_seek, .s_goal
    );

    // trim seed and loop-gain calibration
    logic              seed_go, seed_done, cal_go, cal_on, cal_done;
    logic [5:0]        seed;
    logic [4:0]        bw_trim;
    logic signed [7:0] probe;

    vr_bwcal u_bwcal (
        .clk(refclk), .rst_n, .e, .seed_go, .k(k_cur), .n(n_active), .seed_done, .seed,
        .cal_go, .cal_on, .hold(bst != 2'b00), .trim_in(trim), .trim(bw_trim), .probe, .cal_done,
        .trim_end
    );

    // sequencer
    logic               lf_fine, lf_eon, lf_sen, lf_tclr, lf_seek, trim_cal;
    logic signed [15:0] lf_goal;
    logic [4:0]         modulus;

    vr_ctl u_ctl (
        .clk(refclk), .rst_n,
        .tgt_p, .tgt_new, .stby_p, .man_p, .mcal_p, .ctl_new, .band_p, .trim_p, .man_new,
        .rate_p, .rate_new,
        .lock_ok, .gear_active, .gear_start, .gear_by_sum,
        .lol_hit, .dead_hit, .in_bound, .lol_restart, .lol_live, .lol_expect,
        .count, .count_done, .sel_done, .sel_ok, .sel_band, .sel_est, .k_cur,
        .s_busy, .s_valid, .s_fault, .s_band, .s_irst, .s_ien, .s_seek, .s_goal,
        .s_start, .s_on, .fll_go, .sel_go, .sel_n,
        .seed_done, .seed_in(seed), .cal_done, .bw_trim, .seed_go, .cal_go, .cal_on,
        .d(d_s), .mirror,
        .lf_fine, .lf_eon, .lf_sen, .lf_tclr, .lf_seek, .lf_goal,
        .band, .trim, .pen, .ien, .irst, .run, .modulus, .n_active,
        .trim_cal, .lock, .lol, .cal_fail
    );

    // loop filter
    logic signed [F+10:0] lf_s;
    logic signed [F+8:0] lf_mff;

    vr_lf #(.F(F), .KI(KI), .KS(KS)) u_lf (
        .clk(refclk), .rst_n, .e,
        .en(ien), .fine(lf_fine), .eon(lf_eon), .sen(lf_sen), .slew(slewing), .clr(irst), .tclr(lf_tclr), .kup(trim_cal),
        .gear(bst), .p(2'sd0), .mld(1'b0), .mff_in('0),
        .seek(lf_seek), .goal(lf_goal), .probe, .zld(1'b0), .zval('0),
        .d(d_s), .fine_o(fine), .mirror, .s(lf_s), .mff(lf_mff)
    );

    // divider modulus; the MASH stays off until RAMP is built
    vr_mash #(.WF(16)) u_mash (
        .clk(refclk), .rst_n, .en(1'b0), .frac(16'd0), .n(modulus), .m
    );

    assign d       = d_s;
    assign ramping = 1'b0;

    /* verilator lint_off UNUSEDSIGNAL */
    logic unused;
    assign unused = ^{jpos, lf_s, lf_mff, run_up, est, est_in};
    /* verilator lint_on UNUSEDSIGNAL */

endmodule
