// Shiquad code register reset test
`timescale 1ns / 1ps

module shiquad_ctrl_reset_tb;

    localparam int PERIOD = 10;

    // one copy with unknown inputs, one with random inputs
    logic clk;
    logic rst_n;
    logic unknown_ld;
    logic [6:0] unknown_f0_in;
    logic [4:0] unknown_q_in;
    logic [2:0] unknown_mode_in;
    logic [1:0] unknown_g_in;
    logic random_ld;
    logic [6:0] random_f0_in;
    logic [4:0] random_q_in;
    logic [2:0] random_mode_in;
    logic [1:0] random_g_in;
    logic [6:0] f0 [2];
    logic [4:0] q [2];
    logic [2:0] mode [2];
    logic [1:0] g [2];

    integer seed = 7;
    integer unknown_bits = 0;

    shiquad_ctrl unknown_inputs (
        .clk(clk), .rst_n(rst_n), .ld(unknown_ld),
        .f0_in(unknown_f0_in), .q_in(unknown_q_in), .mode_in(unknown_mode_in), .g_in(unknown_g_in),
        .f0(f0[0]), .q(q[0]), .mode(mode[0]), .g(g[0])
    );

    shiquad_ctrl random_inputs (
        .clk(clk), .rst_n(rst_n), .ld(random_ld),
        .f0_in(random_f0_in), .q_in(random_q_in), .mode_in(random_mode_in), .g_in(random_g_in),
        .f0(f0[1]), .q(q[1]), .mode(mode[1]), .g(g[1])
    );

    // count output bits that are x or z
    function automatic int count_unknown(input string when);
        int found = 0;
        for (int copy = 0; copy < 2; copy++) begin
            for (int i = 0; i < 7; i++) if (f0[copy][i] !== 1'b0 && f0[copy][i] !== 1'b1) found++;
            for (int i = 0; i < 5; i++) if (q[copy][i] !== 1'b0 && q[copy][i] !== 1'b1) found++;
            for (int i = 0; i < 3; i++) if (mode[copy][i] !== 1'b0 && mode[copy][i] !== 1'b1) found++;
            for (int i = 0; i < 2; i++) if (g[copy][i] !== 1'b0 && g[copy][i] !== 1'b1) found++;
        end
        $display("shiquad_ctrl_reset_tb: %0d unknown output bits %s (f0 %b %b, q %b %b, mode %b %b, g %b %b)",
                 found, when, f0[0], f0[1], q[0], q[1], mode[0], mode[1], g[0], g[1]);
        return found;
    endfunction

    task automatic randomize_inputs;
        random_ld = $random(seed);
        random_f0_in = $random(seed);
        random_q_in = $random(seed);
        random_mode_in = $random(seed);
        random_g_in = $random(seed);
    endtask

    initial begin
        // power up with the clock, reset and first copy's inputs unknown
        randomize_inputs();
        #3;
        void'(count_unknown("before reset"));

        // assert reset with the clock stopped
        rst_n = 1'b0;
        #1 unknown_bits += count_unknown("in reset, clock stopped");

        // run the clock under reset, inputs still unknown or random
        clk = 1'b0;
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            randomize_inputs();
            #(PERIOD / 2) clk = 1'b0;
        end
        unknown_bits += count_unknown("in reset, clock running");

        // release reset between edges with ld low
        unknown_ld = 1'b0;
        random_ld = 1'b0;
        #2 rst_n = 1'b1;
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            random_f0_in = $random(seed);
            random_q_in = $random(seed);
            random_mode_in = $random(seed);
            random_g_in = $random(seed);
            #(PERIOD / 2) clk = 1'b0;
        end
        unknown_bits += count_unknown("after release, ld low");

        $display("x_after_reset = %0d", unknown_bits);
        $finish;
    end

endmodule
