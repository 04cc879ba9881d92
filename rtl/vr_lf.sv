// vr_lf: the digital part of the type-III loop filter: integral and slope terms, the
// noise-shaped truncation to the DAC code, and the mirror of the integrator.
//
// Each reference cycle n (the edge that samples e also registers d):
//   ed[n]  = e ? -1 : +1                   e = 1: fdiv rose first, ring fast: slow it
//   s[n]   = s[n-1] + Ks*ed[n]             slope estimator, learns leakage (sen: ACQ at
//                                          boost 1, and LOCK)
//   mff[n] = mff[n-1] + Ks*p*ed[n]         ramp feed-forward, loaded by the control (mld)
//   u[n]   = Ki*G*ed[n] + s[n] + p*mff[n]  G = 1, 4, 16: the boost (gear shift in ACQ)
//   v[n]   = u[n] + r[n-1]
//   d[n]   = sat31(floor(v[n] / L))        L = 1 fine LSB (fine = 1), 8 (fine = 0)
//   r[n]   = sat8(v[n] - L*d[n])           first-order shaping; the residue saturates (R7)
//   mir[n] = mir[n-1] + L*d[n-1]           mirror: sum of the codes delivered since irst,
//                                          in fine LSB cycles (the code of the cycle just
//                                          ended: the charge it has put on the integrator)
// The analog integrator integrates d (dV_diff/dt = d*I_lsb/C_int), so u is a frequency
// slope and the mean of d equals the mean of u.
//
// Arithmetic as built: u[n] = (Ki*G + Ks*[sen] + Ks*[p != 0])*ed[n] + s[n-1] + p*mff[n-1],
// the same sum (p*p = 1), with every term but the e term taken from flops; only where s or
// mff sits at its saturation rail does u differ from the equations, by Ks. Below the rails
// r[n] is the low bits of v[n] (floor quantiser), so no subtraction follows the quantiser.
//
// Units: every term is held in fine-DAC LSB with F fractional bits (Q.F), in both ranges.
// In the full range (fine = 0) the quantiser divides u by 8; holding s, mff and r in fine
// units is the architecture's "x8 rescale of the held terms at each range change" done once
// at the quantiser: the same charge in either range, with no rescale step to get wrong.
// The residue r saturates at +-8 fine LSB (one full LSB), so a saturated code cannot wind
// the shaper up, and a range change loses no charge.
//
// The proportional path is not here: its sign reaches vr_prop straight from the detector
// (up = eb, R10); the control gives pen, trim and bst.
//
// e changes just after ref falling and has half a cycle: the next state is computed for
// e = 0 and e = 1 and e drives only the final multiplexer. The controls come from vr_ctl's
// flops (a mode change reaches this path one edge after vr_ctl's own outputs); this block
// registers the fine pin (fine_o) with the code, so the DAC never sees a code of one range
// with the other range selected. en = 0 (ien low): d = 0, every term held. clr (irst):
// mirror and residue cleared. tclr: s, mff, residue and mirror cleared (RESET).
// eon = 0: e terms off (standby, not built yet).
//
// Open case from the second review: the mirror also counts the leakage correction that s
// learns, so over long times it drifts from the true V_diff (by the leakage it cancels);
// a hand-over must not rest on the mirror alone.
module vr_lf #(
    parameter int F   = 10,                 // fraction bits of a fine LSB
    parameter int KI  = 1 << (F - 2),       // integral gain Ki = 1/4 fine LSB
    parameter int KS  = 1 << (F - 8),       // slope gain Ks = 1/256 fine LSB
    parameter int SW  = F + 7,              // s: +-64 fine LSB (DAC offset is 0.05..0.3 LSB)
    parameter int MW  = F + 9,              // mff: +-256 fine LSB = 32 full LSB, a full-scale ramp
    parameter int MRW = 16                  // mirror: +-32768 fine LSB cycles = +-2 V at 62.5 uV
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  e,        // detector: 1 = ring fast
    input  logic                  en,       // DAC on (ien)
    input  logic                  fine,     // range asked by the control: 1 = I_lsb/8
    input  logic                  eon,      // e terms on
    input  logic                  sen,      // slope learning on (ACQ at boost 1, LOCK)
    input  logic                  clr,      // irst: mirror and residue to 0
    input  logic                  tclr,     // all held terms to 0
    input  logic [1:0]            gear,     // bst code: 2'b10 x16, 2'b01 x4, else x1
    input  logic signed [1:0]     p,        // slope polarity +1, 0, -1
    input  logic                  mld,      // load mff from mff_in
    input  logic signed [MW-1:0]  mff_in,   // feed-forward slope, Q.F fine LSB
    output logic signed [5:0]     d,        // DAC code, two's complement, -31..+31
    output logic                  fine_o,   // the fine pin: the range d was computed for
    output logic signed [MRW-1:0] mirror,   // estimate of V_diff, fine LSB cycles
    output logic signed [SW-1:0]  s,        // learned slope (leakage), Q.F
    output logic signed [MW-1:0]  mff       // feed-forward slope, Q.F
);

    localparam int UW = MW + 3;                         // u, v: all terms with headroom
    localparam logic signed [UW-1:0]  RMAX  = UW'(8 << F);   // residue bound: 1 full LSB
    localparam logic signed [SW-1:0]  SMAX  = {1'b0, {(SW-1){1'b1}}};
    localparam logic signed [MW-1:0]  MMAX  = {1'b0, {(MW-1){1'b1}}};
    localparam logic signed [MRW-1:0] RMMAX = {1'b0, {(MRW-1){1'b1}}};
    localparam int NW = SW + MW + UW + 6;               // width of the packed next state

    logic signed [UW-1:0]  r;                           // shaper residue, Q.F
    logic signed [UW-1:0]  kig, ke, m_x, base;
    logic                  s_on, m_on;
    logic signed [SW-1:0]  s_d;
    logic signed [MW-1:0]  m_d, m_u;
    logic signed [UW-1:0]  r_d;
    logic signed [5:0]     d_d;
    logic signed [MRW:0]   mr_sum;
    logic signed [MRW-1:0] mr_d;
    logic [NW-1:0]         nxt [2];

    // e-independent part, from flops: the e term's weight and the held sum
    always_comb begin
        case (gear)
            2'b10:   kig = UW'(KI * 16);
            2'b01:   kig = UW'(KI * 4);
            default: kig = UW'(KI);
        endcase
        s_on = en && eon && sen && !tclr;               // s learns this cycle
        m_on = en && eon && (p != 0) && !mld && !tclr;  // mff refined this cycle
        ke   = (eon ? kig : '0) + (s_on ? UW'(KS) : '0) + (m_on ? UW'(KS) : '0);
        m_u  = mld ? mff_in : mff;                      // the feed-forward used this cycle
        m_x  = (p > 0) ? UW'(m_u) : (p < 0) ? -UW'(m_u) : '0;
        base = tclr ? '0 : (UW'(s) + m_x + r);
    end

    // Next state, computed for e = 0 and for e = 1 and chosen by e at the flops: e changes
    // just after ref falling and has half a cycle; only the multiplexer lies on its path.
    for (genvar g = 0; g < 2; g++) begin : cand
        logic                  eg;
        logic signed [UW-1:0]  v, q, rr_hi, rr_lo, c_r;
        logic signed [SW:0]    s_sum;
        logic signed [MW:0]    m_sum;
        logic signed [SW-1:0]  c_s;
        logic signed [MW-1:0]  c_m;
        logic signed [5:0]     c_d;
        logic                  hi, lo;

        assign eg = (g == 1);

        always_comb begin
            // slope estimator (leakage), saturating
            s_sum = {s[SW-1], s} + (eg ? -(SW+1)'(KS) : (SW+1)'(KS));
            if (s_sum > (SW+1)'(SMAX))       c_s = SMAX;
            else if (s_sum < -(SW+1)'(SMAX)) c_s = -SMAX;
            else                              c_s = s_sum[SW-1:0];
            if (tclr)                         c_s = '0;
            else if (!s_on)                   c_s = s;

            // feed-forward slope: load, or refine by Ks*p*ed, saturating
            m_sum = {mff[MW-1], mff} + ((eg ^ (p < 0)) ? -(MW+1)'(KS) : (MW+1)'(KS));
            if (m_sum > (MW+1)'(MMAX))       c_m = MMAX;
            else if (m_sum < -(MW+1)'(MMAX)) c_m = -MMAX;
            else                              c_m = m_sum[MW-1:0];
            if (tclr)                         c_m = '0;
            else if (mld)                     c_m = mff_in;
            else if (!m_on)                   c_m = mff;

            // DAC input and noise-shaped truncation (floor); the residue below the rails is
            // the low bits of v, at the rails v - L*31 or v + L*31, saturated at 8 LSB
            v     = base + (eg ? -ke : ke);
            q     = fine ? (v >>> F) : (v >>> (F + 3));
            hi    = q > 31;
            lo    = q < -31;
            rr_hi = v - (fine ? UW'(31 << F) : UW'(31 << (F + 3)));
            rr_lo = v + (fine ? UW'(31 << F) : UW'(31 << (F + 3)));
            if (hi) begin
                c_d = 6'sd31;
                c_r = (rr_hi > RMAX) ? RMAX : rr_hi;
            end else if (lo) begin
                c_d = -6'sd31;
                c_r = (rr_lo < -RMAX) ? -RMAX : rr_lo;
            end else begin
                c_d = q[5:0];
                c_r = fine ? UW'({1'b0, v[F-1:0]}) : UW'({1'b0, v[F+2:0]});
            end
            if (!en) begin
                c_d = '0;
                c_r = r;
            end
            if (clr || tclr) c_r = '0;
        end

        assign nxt[g] = {c_s, c_m, c_r, c_d};
    end

    assign {s_d, m_d, r_d, d_d} = e ? nxt[1] : nxt[0];

    // mirror of the integrator: the code of the cycle just ended, in its range, saturating
    always_comb begin
        mr_sum = {mirror[MRW-1], mirror} + (fine_o ? (MRW+1)'(d) : ((MRW+1)'(d) <<< 3));
        if (mr_sum > (MRW+1)'(RMMAX))       mr_d = RMMAX;
        else if (mr_sum < -(MRW+1)'(RMMAX)) mr_d = -RMMAX;
        else                                 mr_d = mr_sum[MRW-1:0];
        if (clr || tclr) mr_d = '0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s      <= '0;
            mff    <= '0;
            r      <= '0;
            d      <= '0;
            mirror <= '0;
            fine_o <= 1'b0;
        end else begin
            s      <= s_d;
            mff    <= m_d;
            r      <= r_d;
            d      <= d_d;
            mirror <= mr_d;
            fine_o <= fine;                 // the pin, with the code it was computed for
        end
    end

endmodule
