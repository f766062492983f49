// Shiquad code registers

module shiquad_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ld,
    input  logic [6:0] f0_in,
    input  logic [4:0] q_in,
    input  logic [2:0] mode_in,
    input  logic [1:0] g_in,
    output logic [6:0] f0,
    output logic [4:0] q,
    output logic [2:0] mode,
    output logic [1:0] g
);

    localparam logic [6:0] F0_RESET   = 7'd31;
    localparam logic [4:0] Q_RESET    = 5'd7;
    localparam logic [2:0] MODE_RESET = 3'd1;
    localparam logic [1:0] G_RESET    = 2'd2;   // gain code 2: 0 dB

    // load all four codes together, so the filter never sees a mix of old and new
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            f0   <= F0_RESET;
            q    <= Q_RESET;
            mode <= MODE_RESET;
            g    <= G_RESET;
        end else if (ld) begin
            f0   <= f0_in;
            q    <= q_in;
            mode <= mode_in;
            g    <= g_in;
        end
    end

endmodule
