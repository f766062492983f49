// Shiquad code register bench
`timescale 1ns / 1ps

module shiquad_ctrl_tb;

    localparam int PERIOD = 10;
    localparam int RANDOM_STEPS = 2000;
    localparam logic [6:0] F0_RESET = 7'd31;
    localparam logic [4:0] Q_RESET = 5'd7;
    localparam logic [2:0] MODE_RESET = 3'd1;
    localparam logic [1:0] G_RESET = 2'd2;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic ld = 1'b0;
    logic [6:0] f0_in = '0;
    logic [4:0] q_in = '0;
    logic [2:0] mode_in = '0;
    logic [1:0] g_in = '0;
    logic [6:0] f0;
    logic [4:0] q;
    logic [2:0] mode;
    logic [1:0] g;

    // reference model
    logic [6:0] model_f0;
    logic [4:0] model_q;
    logic [2:0] model_mode;
    logic [1:0] model_g;

    integer checks = 0;
    integer failures = 0;
    integer seed = 1;

    shiquad_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // compare every output with the model
    task automatic compare(input string where);
        checks += 4;
        if (f0 !== model_f0) begin
            failures++;
            $display("FAIL %s at %0t: f0 %b, expected %b", where, $time, f0, model_f0);
        end
        if (q !== model_q) begin
            failures++;
            $display("FAIL %s at %0t: q %b, expected %b", where, $time, q, model_q);
        end
        if (mode !== model_mode) begin
            failures++;
            $display("FAIL %s at %0t: mode %b, expected %b", where, $time, mode, model_mode);
        end
        if (g !== model_g) begin
            failures++;
            $display("FAIL %s at %0t: g %b, expected %b", where, $time, g, model_g);
        end
    endtask

    // check each cycle just after the rising edge and just before the next one
    always @(posedge clk) begin
        #1 compare("after edge");
        #(PERIOD - 3) compare("before edge");
    end

    task automatic model_reset;
        model_f0 = F0_RESET;
        model_q = Q_RESET;
        model_mode = MODE_RESET;
        model_g = G_RESET;
    endtask

    // drive one cycle after the falling edge, update the model on the rising edge
    // Inputs change 1 ns after the falling edge, so registers on the wrong edge miss them.
    task automatic cycle(input logic load, input logic [6:0] f0_code,
                         input logic [4:0] q_code, input logic [2:0] mode_code,
                         input logic [1:0] g_code);
        @(negedge clk);
        #1;
        ld = load;
        f0_in = f0_code;
        q_in = q_code;
        mode_in = mode_code;
        g_in = g_code;
        @(posedge clk);
        if (rst_n && load) begin
            model_f0 = f0_code;
            model_q = q_code;
            model_mode = mode_code;
            model_g = g_code;
        end
    endtask

    task automatic load(input logic [6:0] f0_code, input logic [4:0] q_code,
                        input logic [2:0] mode_code, input logic [1:0] g_code);
        cycle(1'b1, f0_code, q_code, mode_code, g_code);
    endtask

    // hold with ld low while the inputs wander
    task automatic hold(input int cycles);
        repeat (cycles) cycle(1'b0, $random(seed), $random(seed), $random(seed), $random(seed));
    endtask

    // assert reset part way through a cycle and keep loading under it
    // The quarter nanosecond keeps the reset edge off the checker's sample times.
    task automatic reset_pulse(input int delay, input int cycles);
        @(posedge clk);
        #(delay + 0.25);
        rst_n = 1'b0;
        model_reset();
        #0.5 compare("reset asserted");
        repeat (cycles) cycle(1'b1, $random(seed), $random(seed), $random(seed), $random(seed));
        @(negedge clk);
        #1 ld = 1'b0;
        #0.5 rst_n = 1'b1;
        #0.5 compare("reset released");
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // start in reset
        #2 rst_n = 1'b0;
        model_reset();
        #1 compare("power-up reset");
        #(PERIOD) rst_n = 1'b1;
        $display("shiquad_ctrl_tb: reset values checked");

        // hold the reset values with ld low
        hold(5);
        $display("shiquad_ctrl_tb: reset values held with ld low");

        // load and hold
        load(7'd29, 5'd7, 3'd1, 2'd3);
        hold(4);
        load(7'd54, 5'd2, 3'd3, 2'd0);
        hold(1);
        $display("shiquad_ctrl_tb: single loads held");

        // load back to back
        load(7'd8, 5'd20, 3'd0, 2'd1);
        load(7'd100, 5'd1, 3'd2, 2'd2);
        load(7'd64, 5'd16, 3'd4, 2'd0);
        load(7'd63, 5'd15, 3'd1, 2'd3);
        hold(2);
        $display("shiquad_ctrl_tb: back-to-back loads");

        // every mode code, back to back, then each one held
        for (int m = 0; m < 8; m++) load(7'd31, 5'd7, m[2:0], 2'd2);
        for (int m = 7; m >= 0; m--) begin
            load(7'd31 + m, 5'd7 - m, m[2:0], m[1:0]);
            hold(2);
        end
        $display("shiquad_ctrl_tb: mode codes 0 to 7");

        // every gain code, back to back, then each one held while the others stay put
        for (int k = 0; k < 4; k++) load(7'd31, 5'd7, 3'd1, k[1:0]);
        for (int k = 3; k >= 0; k--) begin
            load(7'd31, 5'd7, 3'd1, k[1:0]);
            hold(2);
        end
        $display("shiquad_ctrl_tb: gain codes 0 to 3");

        // extreme codes and alternating bit patterns
        load(7'd0, 5'd0, 3'd0, 2'd0);
        hold(2);
        load(7'd127, 5'd31, 3'd7, 2'd3);
        hold(2);
        load(7'b1010101, 5'b01010, 3'b101, 2'b10);
        load(7'b0101010, 5'b10101, 3'b010, 2'b01);
        load(7'd127, 5'd0, 3'd7, 2'd0);
        load(7'd0, 5'd31, 3'd0, 2'd3);
        hold(2);
        $display("shiquad_ctrl_tb: extreme codes");

        // reset at several points of the cycle, across a high clock and a low one
        // The loads before each reset move the gain code off its reset value.
        load(7'd90, 5'd25, 3'd6, 2'd1);
        reset_pulse(1, 2);
        hold(2);
        load(7'd12, 5'd3, 3'd2, 2'd3);
        reset_pulse(PERIOD / 2 + 2, 1);
        load(7'd77, 5'd30, 3'd4, 2'd0);
        reset_pulse(PERIOD / 2 - 1, 3);
        hold(3);
        $display("shiquad_ctrl_tb: asynchronous resets");

        // random loads, holds and resets from a fixed seed
        for (int i = 0; i < RANDOM_STEPS; i++) begin
            case ($unsigned($random(seed)) % 16)
                0: reset_pulse(1 + $unsigned($random(seed)) % (PERIOD - 2), 1 + $unsigned($random(seed)) % 3);
                1, 2, 3, 4: hold(1 + $unsigned($random(seed)) % 3);
                default: load($random(seed), $random(seed), $random(seed), $random(seed));
            endcase
            if ((i + 1) % 500 == 0)
                $display("shiquad_ctrl_tb: %0d random steps, %0d failed checks so far", i + 1, failures);
        end

        hold(2);
        $display("shiquad_ctrl_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a bench that hangs
    initial begin
        #(PERIOD * 100000);
        $display("shiquad_ctrl_tb: timed out");
        $fatal(1);
    end

endmodule
