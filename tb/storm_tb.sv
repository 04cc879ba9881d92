`timescale 1ns / 1ps

// vanramp_logic in Icarus under a seeded storm of register writes, the loop open: a ring at a
// fixed frequency behind the divider's Johnson count, e random. Every output and the control
// state are checked for x and z at each cycle after reset.
module storm_tb;

    parameter int SEED   = 21;
    parameter int CYCLES = 10000;

    logic       refclk = 1'b0, rst_n = 1'b0, e = 1'b0, wr = 1'b0;
    logic [7:0] j = '0, wdata = '0;
    logic [1:0] addr = '0;

    logic [2:0] band;
    logic [4:0] trim, m;
    logic [1:0] bst;
    logic [5:0] d;
    logic       pen, fine, ien, irst, run, lock, lol, cal_fail, ramping, trim_end;

    vanramp_logic dut (.*);

    always #10 refclk = ~refclk;

    // the ring at 800 MHz divided by m, one Johnson step a divided edge
    real phase = 0.0;
    int  seed_state = SEED;
    int  unknown_cycles = 0, writes = 0, first_bad = -1;

    task automatic johnson_steps(input int n);
        for (int i = 0; i < n; i++) j = {j[6:0], ~j[7]};
    endtask

    initial begin
        int steps, r;
        repeat (4) @(posedge refclk);
        #1 rst_n = 1'b1;

        for (int k = 0; k < CYCLES; k++) begin
            @(negedge refclk);
            r = $random(seed_state);
            e = r[0];
            wr = (r[3:1] == 3'd0);
            addr = r[5:4];
            wdata = r[13:6];
            if (wr) writes++;

            if (run && m >= 5) begin
                phase = phase + 16.0 / m;
                steps = $rtoi(phase);
                phase = phase - steps;
                johnson_steps(steps);
            end else begin
                j = '0;
                phase = 0.0;
            end

            @(posedge refclk);
            #1;
            // a reduction over every bit is x when any bit is x or z
            if ((^{band, trim, pen, bst, d, fine, ien, irst, m, run, lock, lol, cal_fail, ramping, trim_end,
                   dut.u_ctl.state}) === 1'bx) begin
                unknown_cycles++;
                if (first_bad < 0) first_bad = k;
            end
        end

        if (unknown_cycles == 0)
            $display("storm_x_seed%0d/no_x: PASS %0d writes in %0d cycles, no x or z on any output or the state",
                     SEED, writes, CYCLES);
        else
            $display("storm_x_seed%0d/no_x: FAIL %0d cycles with x or z, the first at cycle %0d", SEED,
                     unknown_cycles, first_bad);
        $finish;
    end

endmodule
