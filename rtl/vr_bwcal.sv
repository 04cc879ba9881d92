module vr_bwcal #(
    parameter int TRIM_GOAL  = 5927,       // Ip code * 2^20 / (N * k): a step of 3.2 ps, the tt bench set
    parameter int PROBE_GAIN = 400,        // doublet = Ip code * PROBE_GAIN / 2^12 quarter LSB: 9.3 fine LSB at trim 24
    parameter int ACC_GOAL   = 1565,       // correlation at 2.1 MHz
    parameter int MEASURE    = 4096,
    parameter int SETTLE     = 64,         // quiet cycles at x1 before measuring
    parameter int LAG        = 5,          // edges from the doublet's flop to its first e
    parameter int SPAN       = 2,          // e samples summed after each doublet
    parameter int COARSE     = 2,          // trim step until the first reversal
    parameter int BURN       = 4,          // unit steps after it, not averaged
    parameter int AVERAGE    = 8           // unit steps after those, averaged
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              e,
    input  logic              seed_go,
    input  logic [15:0]       k,
    input  logic [4:0]        n,
    output logic              seed_done,
    output logic [5:0]        seed,
    input  logic              cal_go,
    input  logic              cal_on,
    input  logic              hold,
    input  logic [4:0]        trim_in,
    output logic [4:0]        trim,
    output logic signed [7:0] probe,
    output logic              cal_done,
    output logic              trim_end
);

    // Ip(trim) in units of Ip(0): 10^(trim/31), trim 0 in the low bits
    localparam logic [319:0] IP_TABLE = {
        10'd640, 10'd594, 10'd552, 10'd512, 10'd475, 10'd441, 10'd410, 10'd381,
        10'd353, 10'd328, 10'd305, 10'd283, 10'd262, 10'd244, 10'd226, 10'd210,
        10'd195, 10'd181, 10'd168, 10'd156, 10'd145, 10'd135, 10'd125, 10'd116,
        10'd108, 10'd100, 10'd93, 10'd86, 10'd80, 10'd74, 10'd69, 10'd64};

    function automatic logic [9:0] ip_code(input logic [4:0] t);
        ip_code = IP_TABLE[10 * t +: 10];
    endfunction

    // the table's next decade, where the seed may run past trim 31
    function automatic logic [12:0] ip_reach(input logic [5:0] t);
        ip_reach = t[5] ? 13'd10 * 13'(ip_code(5'(t - 6'd31))) : 13'(ip_code(t[4:0]));
    endfunction

    // trim seed: the smallest trim within half a step of Ip = goal * N * k. It counts on past 31
    // as if the table went on, and the trim stays at 31, so that BWCAL's offset from a seed is
    // kept where Ip's range ends (the slow corner's seeds lie there).
    logic        seeding;
    logic [12:0] ip_goal;
    logic [41:0] seed_prod;
    logic [21:0] seed_high, seed_q;

    assign seed_prod = 42'(TRIM_GOAL) * 42'(n) * 42'(k);
    assign seed_high = 22'(seed_prod >> 20);

    // calibration
    typedef enum logic [1:0] {IDLE, SETTLING, MEASURING, DECIDE} step_t;

    localparam int HW = LAG + SPAN - 1;
    localparam int AW = $clog2(AVERAGE);
    localparam int SW = $clog2(BURN + AVERAGE);

    step_t              step;
    logic [12:0]        timer;
    logic [6:0]         quiet;
    logic               live;
    logic [14:0]        prbs;
    logic               phase;
    logic [HW-1:0]      sign_hist, start_hist;
    logic signed [14:0] acc;
    logic               first, went_up, fine_steps;
    logic [SW-1:0]      steps_left;
    logic [AW+4:0]      trim_sum;
    logic [19:0]        size;
    logic [5:0]         amplitude;
    logic               below;
    logic [5:0]         trim_up, trim_down;

    // The doublet follows the proportional step: both act on the ring's starving current, so
    // their phase steps keep one ratio in every band and at every N, and the correlation alone
    // reads the loop gain. The size follows a trim change a cycle later, long before SETTLE ends;
    // at most 63 quarter LSB (Ip code 640).
    assign size = 20'(ip_code(trim)) * 20'(PROBE_GAIN) + 20'(1 << 11);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) amplitude <= '0;
        else        amplitude <= 6'(size >> 12);
    end

    always_comb begin
        below     = acc < 15'(ACC_GOAL);
        trim_up   = {1'b0, trim} + 6'(fine_steps ? 1 : COARSE);
        trim_down = {1'b0, trim} - 6'(fine_steps ? 1 : COARSE);
        if (trim_up > 6'd31)  trim_up = 6'd31;
        if (trim_down[5])     trim_down = '0;
    end

    // a gear above x1 pauses the measurement, which resumes after SETTLE quiet cycles, so that a
    // run of 48 costs it nothing; the sequencer out of BWCAL (loss of lock) restarts it
    assign live = cal_on && !hold && quiet == 7'(SETTLE);

    // correlation of e with the doublets sent LAG .. LAG + SPAN - 1 edges earlier; e drives
    // only the final multiplexer
    logic signed [3:0]  agree, differ;
    logic signed [14:0] acc_cand [2];

    always_comb begin
        agree  = '0;
        differ = '0;
        for (int i = LAG - 1; i < HW; i++) begin
            if (start_hist[i] && sign_hist[i])  agree  = agree + 4'sd1;
            if (start_hist[i] && !sign_hist[i]) differ = differ + 4'sd1;
        end
    end

    for (genvar g = 0; g < 2; g++) begin : cand
        assign acc_cand[g] = (step != MEASURING || !live) ? acc :
                             (g == 1) ? acc + 15'(agree) - 15'(differ) : acc - 15'(agree) + 15'(differ);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seeding    <= 1'b0;
            seed_done  <= 1'b0;
            seed_q     <= '0;
            seed       <= '0;
            ip_goal    <= '0;
            trim       <= 5'd16;
            step       <= IDLE;
            timer      <= '0;
            quiet      <= '0;
            prbs       <= 15'h7fff;
            phase      <= 1'b0;
            sign_hist  <= '0;
            start_hist <= '0;
            probe      <= '0;
            acc        <= '0;
            first      <= 1'b1;
            went_up    <= 1'b0;
            fine_steps <= 1'b0;
            steps_left <= '0;
            trim_sum   <= '0;
            cal_done   <= 1'b0;
            trim_end   <= 1'b0;
        end else begin
            seed_done <= 1'b0;
            seed_q    <= seed_high;

            // a new seed drops a calibration in progress: its band and trim are gone
            if (seed_go) begin
                seeding <= 1'b1;
                seed    <= '0;
                trim    <= '0;
                ip_goal <= (seed_q > 22'd8191) ? 13'd8191 : seed_q[12:0];
            end else if (seeding) begin
                if (27 * 32'(ip_reach(seed)) >= 26 * 32'(ip_goal) || seed == 6'd62) begin
                    seeding   <= 1'b0;
                    seed_done <= 1'b1;
                end else begin
                    seed <= seed + 6'd1;
                    if (trim != 5'd31) trim <= trim + 5'd1;
                end
            end

            // doublets: the amplitude, then its opposite, the sign from the PRBS
            if (step != IDLE && cal_on) begin
                phase <= !phase;
                if (!phase) begin
                    prbs  <= {prbs[13:0], prbs[14] ^ prbs[13]};
                    probe <= prbs[0] ? 8'(amplitude) : -(8'(amplitude));
                end else begin
                    probe <= -probe;
                end
                sign_hist  <= {sign_hist[HW-2:0], prbs[0]};
                start_hist <= {start_hist[HW-2:0], !phase};
            end else begin
                phase      <= 1'b0;
                probe      <= '0;
                sign_hist  <= '0;
                start_hist <= '0;
            end
            acc <= e ? acc_cand[1] : acc_cand[0];

            if (!cal_on || hold)          quiet <= '0;
            else if (quiet != 7'(SETTLE)) quiet <= quiet + 7'd1;

            // done is a level, held until the next start, so a loss of lock at the last step
            // loses no result; a measurement that a loss of lock cut into is taken again
            if (!cal_on && (step == MEASURING || step == DECIDE))
                step <= SETTLING;
            else case (step)
                IDLE: ;
                SETTLING: if (live) begin
                    step  <= MEASURING;
                    timer <= '0;
                    acc   <= '0;
                end
                MEASURING: if (live) begin
                    timer <= timer + 13'd1;
                    if (timer == 13'(MEASURE - 1)) step <= DECIDE;
                end
                default: begin
                    first <= 1'b0;
                    step  <= SETTLING;
                    quiet <= '0;
                    if (first) went_up <= below;
                    if (fine_steps) begin
                        // unit steps about the goal; the trim is the mean of the last ones
                        if (steps_left < SW'(AVERAGE)) trim_sum <= trim_sum + (AW+5)'(trim);
                        steps_left <= steps_left - 1'b1;
                        trim       <= below ? trim_up[4:0] : trim_down[4:0];
                        if (steps_left == '0) begin
                            trim     <= 5'((trim_sum + (AW+5)'(trim) + (AW+5)'(AVERAGE / 2)) >> AW);
                            trim_end <= (trim == 5'd31 && below) || (trim == 5'd0 && !below);
                            cal_done <= 1'b1;
                            step     <= IDLE;
                        end
                    end else if (first || below == went_up) begin
                        if ((below && trim == 5'd31) || (!below && trim == 5'd0)) begin
                            trim_end <= 1'b1;
                            cal_done <= 1'b1;
                            step     <= IDLE;
                        end else begin
                            trim <= below ? trim_up[4:0] : trim_down[4:0];
                        end
                    end else begin
                        fine_steps <= 1'b1;
                        steps_left <= SW'(BURN + AVERAGE - 1);
                        trim_sum   <= '0;
                        trim       <= below ? trim + 5'd1 : trim - 5'd1;
                    end
                end
            endcase

            if (seed_go) begin
                step     <= IDLE;
                cal_done <= 1'b0;
            end
            if (cal_go) begin
                cal_done   <= 1'b0;
                step       <= SETTLING;
                quiet      <= '0;
                trim       <= trim_in;
                first      <= 1'b1;
                fine_steps <= 1'b0;
                trim_end   <= 1'b0;
            end
        end
    end

endmodule
