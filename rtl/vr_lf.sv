module vr_lf #(
    parameter int F     = 10,               // fraction bits of a fine LSB
    parameter int KI    = 1 << (F - 4),     // integral gain at x1: 1/16 fine LSB, Kp/Ki 27 at trim 16
    parameter int KI_CAL = 3 << (F - 4),    // at x1 on BWCAL's trim: 3/16, Kp/Ki 16 at tt's trim 24
    parameter int SF    = 4,                // fraction bits of the slope beyond F
    parameter int KS    = 1 << (F + SF - 12), // slope gain at x1: 1/4096 fine LSB, 2.4 times under the real-zero bound at trim 16
    parameter int KM    = 1 << (F - 8),     // ramp feed-forward gain: 1/256 fine LSB
    parameter int SW    = F + SF + 7,       // s: +-64 fine LSB
    parameter int MW    = F + 9,            // mff: +-256 fine LSB, a full-scale ramp
    parameter int MRW   = 16                // mirror: +-1.8 V at tt's 56 uV a fine LSB-cycle
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  e,
    input  logic                  en,
    input  logic                  fine,
    input  logic                  eon,
    input  logic                  sen,
    input  logic                  slew,
    input  logic                  clr,
    input  logic                  tclr,
    input  logic                  kup,
    input  logic [1:0]            gear,
    input  logic signed [1:0]     p,
    input  logic                  mld,
    input  logic signed [MW-1:0]  mff_in,
    input  logic                  seek,
    input  logic signed [MRW-1:0] goal,
    input  logic signed [7:0]     probe,      // calibration doublet, quarter fine LSB
    input  logic                  zld,
    input  logic signed [MRW-1:0] zval,
    output logic signed [5:0]     d,
    output logic                  fine_o,
    output logic signed [MRW-1:0] mirror,
    output logic signed [SW-1:0]  s,
    output logic signed [MW-1:0]  mff
);

    localparam int UW = MW + 3;
    localparam logic signed [UW-1:0]  RMAX  = UW'(8 << F);
    localparam logic signed [SW-1:0]  SMAX  = {1'b0, {(SW-1){1'b1}}};
    localparam logic signed [MW-1:0]  MMAX  = {1'b0, {(MW-1){1'b1}}};
    localparam logic signed [MRW-1:0] RMMAX = {1'b0, {(MRW-1){1'b1}}};
    localparam int NW = SW + MW + UW + 6;

    logic signed [UW-1:0]  r;
    logic signed [UW-1:0]  ki1, kig, ke, m_w, m_x, base;
    logic signed [SW:0]    ksg;
    logic signed [SW+1:0]  mf_sum;
    logic [F+SF-1:0]       mf_d, mfrac;
    logic                  mf_on;
    logic                  s_on, m_on;
    logic signed [SW-1:0]  s_d;
    logic signed [MW-1:0]  m_d, m_u;
    logic signed [UW-1:0]  r_d;
    logic signed [5:0]     d_d, d_seek;
    logic signed [MRW+1:0] to_go;
    logic signed [MRW:0]   mr_sum;
    logic signed [MRW-1:0] mr_d;
    logic [NW-1:0]         nxt [2];

    // e-independent part, from flops
    always_comb begin
        ki1 = kup ? UW'(KI_CAL) : UW'(KI);
        case (gear)
            2'b10:   kig = ki1 <<< 4;
            2'b01:   kig = ki1 <<< 2;
            default: kig = ki1;
        endcase

        // the slope's gain follows the gear as Ki does, so Ki/Ks and the zeros' damping stay put
        case (gear)
            2'b10:   ksg = (SW+1)'(KS) <<< 4;
            2'b01:   ksg = (SW+1)'(KS) <<< 2;
            default: ksg = (SW+1)'(KS);
        endcase
        // no learning in a slew, where e saturates and s would wind up
        s_on = en && eon && sen && !slew && !tclr;
        m_on = en && eon && (p != 0) && !mld && !tclr;
        ke   = (eon ? kig : '0) + (m_on ? UW'(KM) : '0);
        m_u  = mld ? mff_in : mff;
        m_w  = UW'(m_u);
        m_x  = (p > 0) ? m_w : (p < 0) ? -m_w : '0;
        base = tclr ? '0 : (UW'(s >>> SF) + m_x + r + (UW'(probe) <<< (F - 2)));
    end

    // seek: full-range codes that bring the mirror to goal, rounded to a full LSB
    always_comb begin
        to_go = (MRW + 2)'(goal) - (MRW + 2)'(mirror) - (fine_o ? (MRW + 2)'(d) : (MRW + 2)'(d) <<< 3)
              + (MRW + 2)'(4);
        to_go = to_go >>> 3;
        if (to_go > (MRW + 2)'(31))       d_seek = 6'sd31;
        else if (to_go < -(MRW + 2)'(31)) d_seek = -6'sd31;
        else                               d_seek = to_go[5:0];
    end

    // next state for e = 0 and e = 1; e drives only the final multiplexer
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
            // slope estimator
            s_sum = {s[SW-1], s} + (eg ? -ksg : ksg);
            if (s_sum > (SW+1)'(SMAX))       c_s = SMAX;
            else if (s_sum < -(SW+1)'(SMAX)) c_s = -SMAX;
            else                              c_s = s_sum[SW-1:0];
            if (tclr)                         c_s = '0;
            else if (!s_on)                   c_s = s;

            // ramp feed-forward
            m_sum = {mff[MW-1], mff} + ((eg ^ (p < 0)) ? -(MW+1)'(KM) : (MW+1)'(KM));
            if (m_sum > (MW+1)'(MMAX))       c_m = MMAX;
            else if (m_sum < -(MW+1)'(MMAX)) c_m = -MMAX;
            else                              c_m = m_sum[MW-1:0];
            if (tclr)                         c_m = '0;
            else if (mld)                     c_m = mff_in;
            else if (!m_on)                   c_m = mff;

            // noise-shaped truncation; below the rails the residue is the low bits of v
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
            if (seek) begin
                c_s = s;
                c_m = mff;
                c_d = d_seek;
                c_r = r;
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

    // mirror: the code of the cycle just ended, in its range, less the slope term while the
    // loop runs; s carries the DAC's leakage and offset, so the mirror stays on V_diff in lock
    always_comb begin
        mf_on  = en && eon && !seek && !tclr;
        mf_sum = $signed((SW+2)'({1'b0, mfrac})) - (mf_on ? (SW+2)'(s) : '0);
        mf_d   = mf_sum[F+SF-1:0];
        mr_sum = {mirror[MRW-1], mirror} + (fine_o ? (MRW+1)'(d) : ((MRW+1)'(d) <<< 3))
               + (MRW+1)'(mf_sum >>> (F + SF));
        if (mr_sum > (MRW+1)'(RMMAX))       mr_d = RMMAX;
        else if (mr_sum < -(MRW+1)'(RMMAX)) mr_d = -RMMAX;
        else                                 mr_d = mr_sum[MRW-1:0];
        if (zld)         mr_d = zval;
        if (clr || tclr) mr_d = '0;
        if (zld || clr || tclr) mf_d = '0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s      <= '0;
            mff    <= '0;
            r      <= '0;
            d      <= '0;
            mirror <= '0;
            mfrac  <= '0;
            fine_o <= 1'b0;
        end else begin
            s      <= s_d;
            mff    <= m_d;
            r      <= r_d;
            d      <= d_d;
            mirror <= mr_d;
            mfrac  <= mf_d;
            fine_o <= fine;
        end
    end

endmodule
