// Lock and loss-of-lock detector

module seiquad_lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       wide,
    input  logic [4:0] lock_cycles,
    output logic       lock_met,
    output logic       loss
);

    localparam int LOSS_FLAGS = 4;

    logic [4:0]  quiet;
    logic [15:0] history;
    logic [4:0]  flags;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet   <= '0;
            history <= '0;
            flags   <= '0;
        end else if (clear) begin
            quiet   <= '0;
            history <= '0;
            flags   <= '0;
        end else begin
            // Count quiet cycles in a row
            if (wide)           quiet <= '0;
            else if (quiet != '1) quiet <= quiet + 1'b1;

            // Count wide flags in the last 16 cycles
            history <= {history[14:0], wide};
            flags   <= flags + 5'(wide) - 5'(history[15]);
        end
    end

    assign lock_met = quiet >= lock_cycles;
    assign loss     = flags >= 5'(LOSS_FLAGS);

endmodule
