// Reference activity monitor

module seiquad_ref_monitor (
    input  logic ref_clk,
    input  logic rst_ref_n,
    input  logic fb_clk,
    input  logic rst_fb_n,
    input  logic safe,
    output logic lost_fb,
    output logic lost_ref
);

    localparam int IDLE_LIMIT = 8;

    logic [2:0] ref_count;
    logic [2:0] ref_gray;
    logic [2:0] seen_gray;
    logic [2:0] last_gray;
    logic [3:0] idle;
    logic       armed;
    logic       active;
    logic       ack;
    logic       ack_fb;

    // Count reference cycles in Gray code
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count + 1'b1;
            ref_gray  <= (ref_count + 1'b1) ^ ((ref_count + 1'b1) >> 1);
        end
    end

    // Watch the count from the feedback side
    seiquad_sync #(.WIDTH(3)) sync_count (
        .clk(fb_clk), .rst_n(rst_fb_n), .d(ref_gray), .q(seen_gray)
    );

    seiquad_sync sync_ack (
        .clk(fb_clk), .rst_n(rst_fb_n), .d(ack), .q(ack_fb)
    );

    assign active = seen_gray != last_gray;

    // Declare the reference lost after 8 fb_clk cycles without movement.
    // The 3-bit count cannot alias while fb_clk is faster than a seventh of
    // the reference, which holds in every band. The flag is armed by the
    // first movement, so a reference released from reset after fb_clk is
    // not taken for a lost one.
    always_ff @(posedge fb_clk or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            last_gray <= '0;
            idle      <= '0;
            armed     <= 1'b0;
            lost_fb   <= 1'b0;
        end else begin
            last_gray <= seen_gray;
            if (active) begin
                idle  <= '0;
                armed <= 1'b1;
            end else if (idle != '1) begin
                idle <= idle + 1'b1;
            end
            if (armed && !active && idle >= 4'(IDLE_LIMIT - 1)) lost_fb <= 1'b1;
            else if (active && ack_fb)                           lost_fb <= 1'b0;
        end
    end

    // Acknowledge only once the outputs are safe, so that releasing the
    // flag never lets a stale inj_en or lock through
    seiquad_sync sync_lost (
        .clk(ref_clk), .rst_n(rst_ref_n), .d(lost_fb), .q(lost_ref)
    );

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) ack <= 1'b0;
        else            ack <= lost_ref && safe;
    end

endmodule
