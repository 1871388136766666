// Feedback clock counter

module seiquad_fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] rise_gray,
    output logic [WIDTH-1:0] held_gray
);

    logic [WIDTH-1:0] rise_count;
    logic [WIDTH-1:0] next_count;

    assign next_count = rise_count + 1'b1;

    // Count rising edges, with a registered Gray copy for the crossing
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_count <= '0;
            rise_gray  <= '0;
        end else begin
            rise_count <= next_count;
            rise_gray  <= next_count ^ (next_count >> 1);
        end
    end

    // Hold the count through the high half of fb_clk. The ref_clk side reads
    // this copy while div_state is 11, just after a rising edge, when
    // rise_gray may not have settled at its sampling flops yet.
    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) held_gray <= '0;
        else        held_gray <= rise_gray;
    end

endmodule
