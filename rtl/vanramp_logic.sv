// vanramp_logic: the digital part of vanramp, clocked at ref (50 MHz), one clock domain,
// asynchronous active-low reset rst_n.
//
// Inputs:  refclk (the reference, "ref" in doc/blocks.md), rst_n; e (the detector's
//          retimed bit, 1 = ring fast, synchronous to ref: it changes just after ref
//          falling, so it has half a reference cycle to reach the flops); j[7:0] (vr_div's
//          Johnson count of fdiv, asynchronous: two-flop synchronisers in vr_jsync);
//          wr, addr[1:0], wdata[7:0] (host write port at ref, vr_regs).
// Outputs to the analog, each from a flop: band[2:0], trim[4:0], pen, bst[1:0] (bst0 x4,
//          bst1 x16), d[5:0] (DAC code, two's complement), fine, ien, irst, m[4:0]
//          (divider modulus), run.
// Status:  lock, lol, cal_fail, ramping.
//
// Blocks: vr_regs (pending registers), vr_ctl (state machine), vr_lf (loop filter: integral,
// slope, noise shaper, mirror; it drives d and fine), vr_mash (MASH 1-1-1, drives m),
// vr_jsync (Johnson count synchroniser). The proportional sign does not pass through here
// (up = eb at vr_prop, R10).
//
// Latencies (R10): the edge that samples e also changes d and bst. A change of state
// (range, gear, slope learning, divider N) reaches d one edge after vr_ctl's own outputs
// and m one edge after them: the integral path and the MASH take the control's flops, so
// that e drives only a final multiplexer in vr_ctl and vr_lf.
//
// Departures from doc/blocks.md: the port ref is named refclk, since ref is a reserved
// word of SystemVerilog; no other port differs. Only the manual bring-up
// path (RESET -> ACQ -> LOCK) is built; the calibrated sequencer's states are seams that
// raise cal_fail (vr_ctl), lol and ramping are 0, and the Johnson count is synchronised
// but not yet read (synthesis removes vr_jsync, and the MASH, disabled, until they are
// used).
module vanramp_logic #(
    parameter int F  = 10,                 // loop filter: fraction bits of a fine LSB
    parameter int KI = 1 << (F - 2),       // integral gain: 1/4 fine LSB
    parameter int KS = 1 << (F - 8)        // slope gain: 1/256 fine LSB
) (
    input  logic       refclk,      // "ref" of doc/blocks.md (a reserved word in SV)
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
    output logic       ramping
);

    logic [4:0]  tgt_p, trim_p;
    logic [7:0]  rate_p;
    logic [2:0]  band_p;
    logic        stby_p, man_p, tgt_new, rate_new, ctl_new, man_new;
    logic [3:0]  jpos, fcnt;
    logic [4:0]  mash_n;
    logic        mash_en;
    logic [15:0] mash_frac;
    logic        lf_en, lf_fine, lf_eon, lf_sen, lf_clr, lf_tclr, lf_mld;
    logic [1:0]  lf_gear;
    logic signed [1:0]     lf_p;
    logic signed [15:0]    mirror;
    logic signed [F+6:0]   lf_s;
    logic signed [F+8:0]   lf_mff;
    logic signed [5:0]     d_s;

    vr_regs u_regs (
        .clk(refclk), .rst_n,
        .wr, .addr, .wdata,
        .tgt_p, .rate_p, .stby_p, .man_p, .band_p, .trim_p,
        .tgt_new, .rate_new, .ctl_new, .man_new
    );

    vr_jsync u_jsync (
        .clk(refclk), .rst_n, .j, .pos(jpos), .cnt(fcnt)
    );

    vr_ctl u_ctl (
        .clk(refclk), .rst_n, .e,
        .tgt_p, .tgt_new, .stby_p, .man_p, .ctl_new, .band_p, .trim_p, .man_new,
        .rate_p, .rate_new, .fcnt, .mirror,
        .band, .trim, .pen, .bst, .ien, .irst, .run,
        .lock, .lol, .cal_fail, .ramping,
        .mash_n, .mash_en, .mash_frac,
        .lf_en, .lf_fine, .lf_eon, .lf_sen, .lf_clr, .lf_tclr, .lf_gear, .lf_p, .lf_mld
    );

    vr_lf #(.F(F), .KI(KI), .KS(KS)) u_lf (
        .clk(refclk), .rst_n, .e,
        .en(lf_en), .fine(lf_fine), .eon(lf_eon), .sen(lf_sen), .clr(lf_clr),
        .tclr(lf_tclr), .gear(lf_gear), .p(lf_p), .mld(lf_mld), .mff_in('0),
        .d(d_s), .fine_o(fine), .mirror, .s(lf_s), .mff(lf_mff)
    );

    vr_mash #(.WF(16)) u_mash (
        .clk(refclk), .rst_n, .en(mash_en), .frac(mash_frac), .n(mash_n), .m
    );

    assign d = d_s;

    // Read by the count, LOL and hand-over once built; kept visible for benches.
    /* verilator lint_off UNUSEDSIGNAL */
    logic unused;
    assign unused = ^{jpos, lf_s, lf_mff};
    /* verilator lint_on UNUSEDSIGNAL */

endmodule
