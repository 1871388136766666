// Static-phase-offset trim

module seiquad_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       clear,
    input  logic       early,
    input  logic [7:0] settle_wait,
    input  logic [7:0] decisions,
    output logic [6:0] code,
    output logic       swap,
    output logic       finished,
    output logic       end_code
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        DECIDE,
        DONE
    } phase_t;

    phase_t     phase;
    logic       running;
    logic       early_meta;
    logic       early_paired;
    logic       swap_decided;
    logic       swap_paired;
    logic       injected_first;
    logic [6:0] base;
    logic [6:0] applied;
    logic [6:0] trial;
    logic [6:0] kept;
    logic [2:0] bit_index;
    logic [7:0] timer;
    logic [7:0] votes;
    logic [7:0] total;
    logic [7:0] remaining;

    // Launch swap and capture early on the falling edge, half a period from
    // the window. early goes through two flops, and the swap of its window
    // through two more beside them, so each decision meets its own swap
    // value whatever the clock tree does.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_meta   <= 1'b0;
            early_paired <= 1'b0;
            swap_decided <= 1'b0;
            swap_paired  <= 1'b0;
            swap         <= 1'b0;
        end else begin
            early_meta   <= early;
            early_paired <= early_meta;
            swap_decided <= swap;
            swap_paired  <= swap_decided;
            swap         <= running && !swap;
        end
    end

    // Map the arbiter's answer back to the injected edge
    assign injected_first = early_paired ^ swap_paired;

    // Binary search in offset binary, starting from code 0
    assign running  = (phase == SETTLE) || (phase == DECIDE);
    assign trial    = base | (7'd1 << bit_index);
    assign total    = votes + 8'(injected_first);
    assign kept     = (total > (decisions >> 1)) ? trial : base;
    assign code     = applied ^ 7'h40;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            base      <= '0;
            applied   <= 7'h40;
            bit_index <= '0;
            timer     <= '0;
            votes     <= '0;
            remaining <= '0;
            finished  <= 1'b0;
            end_code  <= 1'b0;
        end else begin
            finished <= 1'b0;
            // Return to code 0 in RESET, so a restart closes the loop untrimmed
            if (clear) begin
                phase    <= IDLE;
                applied  <= 7'h40;
                end_code <= 1'b0;
            end else begin
                case (phase)
                    IDLE: begin
                        if (run) begin
                            base      <= '0;
                            bit_index <= 3'd6;
                            applied   <= 7'h40;
                            end_code  <= 1'b0;
                            timer     <= settle_wait;
                            phase     <= SETTLE;
                        end
                    end

                    SETTLE: begin
                        if (!run) begin
                            phase <= IDLE;
                        end else if (timer == 0) begin
                            votes     <= '0;
                            remaining <= decisions;
                            phase     <= DECIDE;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    DECIDE: begin
                        if (!run) begin
                            phase <= IDLE;
                        end else if (remaining > 1) begin
                            votes     <= total;
                            remaining <= remaining - 1'b1;
                        end else if (bit_index == 0) begin
                            // Keep the result, an end code is a failure
                            applied  <= kept;
                            end_code <= (kept == 7'h00) || (kept == 7'h7f);
                            finished <= 1'b1;
                            phase    <= DONE;
                        end else begin
                            // Try the next bit
                            base      <= kept;
                            applied   <= kept | (7'd1 << (bit_index - 1'b1));
                            bit_index <= bit_index - 1'b1;
                            timer     <= settle_wait;
                            phase     <= SETTLE;
                        end
                    end

                    // Wait for the sequencer to leave, so the result is not retried
                    DONE: begin
                        if (!run) phase <= IDLE;
                    end
                endcase
            end
        end
    end

endmodule
