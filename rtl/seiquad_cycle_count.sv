// I-cycle position

module seiquad_cycle_count #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] rise_gray,
    input  logic [WIDTH-1:0] held_gray,
    input  logic [1:0]       div_state,
    output logic [WIDTH+1:0] position
);

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] binary;
        binary[WIDTH-1] = gray[WIDTH-1];
        for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index+1] ^ gray[bit_index];
        return binary;
    endfunction

    logic [1:0]       step;
    logic [1:0]       phase;
    logic [WIDTH-1:0] rises;

    // Gray position of the state (00, 01, 11, 10 -> 0..3)
    assign step = {div_state[1], div_state[1] ^ div_state[0]};

    // I cycles since the last fb_clk rising edge, which falls on the step 1 -> 2
    assign phase = {~step[1], step[0]};

    // In step 2 the edge has just passed, so take the held count plus one
    assign rises = (step == 2'd2) ? gray_to_binary(held_gray) + 1'b1 : gray_to_binary(rise_gray);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) position <= '0;
        else        position <= {rises, phase};
    end

endmodule
