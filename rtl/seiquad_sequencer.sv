// Start-up sequencer

module seiquad_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // Control
    input  logic        enable,
    input  logic        restart,
    input  logic        band_override,
    input  logic        trim_override,
    input  logic        clear_lol,
    input  logic        clear_ref_lost,
    input  logic [7:0]  count_window,
    input  logic [5:0]  reach,
    input  logic [3:0]  sel_offset,
    input  logic [3:0]  acq_step,
    input  logic [2:0]  timeout_exp,

    // Synchronised IP state
    input  logic [11:0] position,
    input  logic [1:0]  div_state,
    input  logic        i_phase,
    input  logic        q_phase,
    input  logic        vhi,
    input  logic        vlo,
    input  logic        ref_lost,

    // Lock detector and trim
    input  logic        lock_met,
    input  logic        loss,
    input  logic        trim_finished,
    input  logic        trim_end_code,
    output logic        lock_clear,
    output logic        trim_run,

    // Results
    output logic [2:0]  state_code,
    output logic [3:0]  band,
    output logic [3:0]  sel_code,
    output logic        hold,
    output logic        inj_en,
    output logic        acq_up,
    output logic        acq_dn,
    output logic        lock,
    output logic        lol,
    output logic        search_fail,
    output logic        trim_done,
    output logic        trim_fail,
    output logic        ref_lost_seen,
    output logic [11:0] count,
    output logic        safe
);

    localparam logic [15:0] HOLD_SETTLE       = 16'd16;
    localparam logic [15:0] GAP_CYCLES        = 16'd8;
    localparam logic [15:0] BLANK_CYCLES      = 16'd4;
    localparam logic [15:0] WALK_CYCLES       = 16'd8;
    localparam logic [15:0] WALK_PAUSE_CYCLES = 16'd8;
    localparam logic [15:0] WALK_REST_CYCLES  = 16'd4;
    localparam logic [1:0]  WALK_LIMIT        = 2'd3;
    localparam logic [3:0]  ACQ_LIMIT         = 4'd15;
    localparam logic [3:0]  PIN_LIMIT         = 4'd15;

    typedef enum logic [2:0] {
        RESET   = 3'd0,
        SEARCH  = 3'd1,
        ACQUIRE = 3'd2,
        CLOSE   = 3'd3,
        LOCK    = 3'd4,
        TRIM    = 3'd5,
        RUN     = 3'd6,
        FAIL    = 3'd7
    } state_t;

    typedef enum logic [3:0] {
        SETTLE,
        GAP,
        COUNT,
        JUDGE,
        CHOOSE,
        PULSE,
        SAMPLE,
        WALK_OUT,
        WALK_PAUSE,
        WALK_BACK,
        WALK_REST,
        ARM,
        BLANK,
        WAIT
    } step_t;

    state_t      state, state_next;
    step_t       step, step_next;
    logic [15:0] timer, timer_next;
    logic [11:0] window_start, window_start_next;
    logic [11:0] count_next;
    logic [3:0]  band_next;
    logic [3:0]  search_base, search_base_next;
    logic [1:0]  search_bit, search_bit_next;
    logic        search_fifth, search_fifth_next;
    logic [11:0] slow_count, slow_count_next;
    logic [11:0] fast_count, fast_count_next;
    logic        slow_valid, slow_valid_next;
    logic        fast_valid, fast_valid_next;
    logic [3:0]  acq_windows, acq_windows_next;
    logic        pulse_up, pulse_up_next;
    logic        discard, discard_next;
    logic        fine, fine_next;
    logic        finishing, finishing_next;
    logic [1:0]  walks, walks_next;
    logic [3:0]  pinned, pinned_next;
    logic        retried, retried_next;
    logic [3:0]  sel_code_next;
    logic        lock_next, lol_next, search_fail_next;
    logic        trim_done_next, trim_fail_next, ref_lost_seen_next;

    logic        request_step, request_up, request_acquire, request_discard;

    // Count arithmetic
    logic [10:0]        target;
    logic [15:0]        window_cycles;
    logic signed [12:0] error;
    logic [11:0]        magnitude;
    logic [15:0]        pulse_product;
    logic [15:0]        pulse_length;
    logic [15:0]        timeout_cycles;
    logic               accept;
    logic [3:0]         accepted_base;

    // A fine window is twice as long, and each of its counts asks for half the pulse
    assign window_cycles  = fine ? {7'd0, count_window, 1'b0} : {8'd0, count_window};
    assign target         = fine ? {count_window, 3'b000} : {1'b0, count_window, 2'b00};
    assign error          = $signed({1'b0, count}) - $signed({2'b00, target});
    assign magnitude      = error[12] ? 12'(-error) : error[11:0];
    assign pulse_product  = fine ? (16'(magnitude) * 16'(acq_step) + 16'd1) >> 1 : 16'(magnitude) * 16'(acq_step);
    assign pulse_length   = (pulse_product > 16'd255) ? 16'd255 : pulse_product;
    assign timeout_cycles = 16'd64 << timeout_exp;
    assign accept         = count <= 12'(target);
    assign accepted_base  = accept ? band : search_base;

    // Nearer of the two bracketing bands
    logic [3:0]         chosen_band;
    logic [11:0]        chosen_count;
    logic signed [12:0] chosen_error;
    logic signed [12:0] miss_limit;
    logic               end_miss;

    always_comb begin
        if (!fast_valid) begin
            chosen_band  = search_base;
            chosen_count = slow_count;
        end else if (slow_count > 12'(target)) begin
            chosen_band  = search_base;
            chosen_count = slow_count;
        end else if ((12'(target) - slow_count) <= (fast_count - 12'(target))) begin
            chosen_band  = search_base;
            chosen_count = slow_count;
        end else begin
            chosen_band  = search_base + 1'b1;
            chosen_count = fast_count;
        end
    end

    // An end band that VCTRL cannot pull onto the target fails at once
    assign chosen_error = $signed({1'b0, chosen_count}) - $signed({2'b00, target});
    assign miss_limit   = 13'(reach) + 13'sd1;
    assign end_miss     = ((chosen_band == 4'd0)  && (chosen_error > miss_limit)) ||
                          ((chosen_band == 4'd15) && (-chosen_error > miss_limit));

    // Sample position within the reference period
    logic [1:0] sample_step;
    logic [1:0] quadrant;
    logic [3:0] sample_index;

    assign sample_step  = {div_state[1], div_state[1] ^ div_state[0]};
    assign quadrant     = {~i_phase, ~(i_phase ^ q_phase)};
    assign sample_index = {sample_step, quadrant};

    // Next state
    always_comb begin
        state_next         = state;
        step_next          = step;
        timer_next         = (timer != 16'd0) ? timer - 1'b1 : timer;
        window_start_next  = window_start;
        count_next         = count;
        band_next          = band;
        search_base_next   = search_base;
        search_bit_next    = search_bit;
        search_fifth_next  = search_fifth;
        slow_count_next    = slow_count;
        fast_count_next    = fast_count;
        slow_valid_next    = slow_valid;
        fast_valid_next    = fast_valid;
        acq_windows_next   = acq_windows;
        pulse_up_next      = pulse_up;
        discard_next       = discard;
        fine_next          = fine;
        finishing_next     = finishing;
        walks_next         = walks;
        pinned_next        = (vhi || vlo) ? ((pinned != PIN_LIMIT) ? pinned + 1'b1 : pinned) : 4'd0;
        retried_next       = retried;
        sel_code_next      = sel_code;
        lock_next          = lock;
        lol_next           = lol;
        search_fail_next   = search_fail;
        trim_done_next     = trim_done;
        trim_fail_next     = trim_fail;
        ref_lost_seen_next = ref_lost_seen;
        request_step       = 1'b0;
        request_up         = 1'b0;
        request_acquire    = 1'b0;
        request_discard    = 1'b0;

        case (state)
            RESET: begin
                fine_next      = 1'b0;
                finishing_next = 1'b0;
                retried_next   = 1'b0;
                if (enable) begin
                    search_fail_next = 1'b0;
                    trim_done_next   = 1'b0;
                    trim_fail_next   = 1'b0;
                    if (band_override) begin
                        request_acquire = 1'b1;
                    end else begin
                        state_next        = SEARCH;
                        step_next         = SETTLE;
                        timer_next        = HOLD_SETTLE - 1'b1;
                        band_next         = 4'd8;
                        search_base_next  = 4'd0;
                        search_bit_next   = 2'd3;
                        search_fifth_next = 1'b0;
                        slow_valid_next   = 1'b0;
                        fast_valid_next   = 1'b0;
                    end
                end
            end

            SEARCH, ACQUIRE: begin
                case (step)
                    SETTLE, PULSE: begin
                        if (timer == 16'd0 && step == PULSE && finishing) begin
                            state_next = CLOSE;
                            step_next  = SAMPLE;
                            walks_next = 2'd0;
                        end else if (timer == 16'd0) begin
                            step_next  = GAP;
                            timer_next = GAP_CYCLES - 1'b1;
                        end
                    end

                    GAP: begin
                        if (timer == 16'd0) begin
                            window_start_next = position;
                            step_next         = COUNT;
                            timer_next        = window_cycles - 1'b1;
                        end
                    end

                    COUNT: begin
                        if (timer == 16'd0) begin
                            count_next = position - window_start;
                            step_next  = JUDGE;
                        end
                    end

                    JUDGE: begin
                        if (state == SEARCH) begin
                            step_next  = GAP;
                            timer_next = GAP_CYCLES - 1'b1;
                            if (search_fifth) begin
                                // Band 0 measured last, as no trial was slow enough
                                slow_count_next = count;
                                slow_valid_next = 1'b1;
                                step_next       = CHOOSE;
                            end else begin
                                // Keep the trial band if it is not faster than the target
                                if (accept) begin
                                    slow_count_next = count;
                                    slow_valid_next = 1'b1;
                                end else begin
                                    fast_count_next = count;
                                    fast_valid_next = 1'b1;
                                end
                                search_base_next = accepted_base;
                                if (search_bit != 2'd0) begin
                                    search_bit_next = search_bit - 1'b1;
                                    band_next       = accepted_base | (4'd1 << (search_bit - 1'b1));
                                end else if (!accept && !slow_valid) begin
                                    band_next         = 4'd0;
                                    search_fifth_next = 1'b1;
                                end else begin
                                    step_next = CHOOSE;
                                end
                            end
                        end else begin
                            acq_windows_next = acq_windows + 1'b1;
                            if (discard) begin
                                discard_next     = 1'b0;
                                acq_windows_next = acq_windows;
                                step_next        = GAP;
                                timer_next       = GAP_CYCLES - 1'b1;
                            end else if (fine) begin
                                // Correct once from the fine window, then close
                                finishing_next = 1'b1;
                                if (error == 13'sd0 || ((error < 0) ? vhi : vlo) || pulse_length == 16'd0) begin
                                    state_next = CLOSE;
                                    step_next  = SAMPLE;
                                    walks_next = 2'd0;
                                end else begin
                                    step_next     = PULSE;
                                    pulse_up_next = error < 0;
                                    timer_next    = pulse_length - 1'b1;
                                end
                            end else if (acq_windows == ACQ_LIMIT) begin
                                state_next = CLOSE;
                                step_next  = SAMPLE;
                                walks_next = 2'd0;
                            end else if ((error < 0) ? vhi : vlo) begin
                                // VCTRL is pinned on the side the count asks for
                                request_step = 1'b1;
                                request_up   = error < 0;
                            end else begin
                                // Within one count, measure once more over a fine window
                                fine_next = (error >= -13'sd1) && (error <= 13'sd1);
                                if (pulse_length == 16'd0) begin
                                    step_next  = GAP;
                                    timer_next = GAP_CYCLES - 1'b1;
                                end else begin
                                    step_next     = PULSE;
                                    pulse_up_next = error < 0;
                                    timer_next    = pulse_length - 1'b1;
                                end
                            end
                        end
                    end

                    CHOOSE: begin
                        band_next = chosen_band;
                        if (end_miss) begin
                            search_fail_next = 1'b1;
                            state_next       = FAIL;
                        end else begin
                            count_next       = chosen_count;
                            state_next       = ACQUIRE;
                            step_next        = JUDGE;
                            acq_windows_next = 4'd0;
                            discard_next     = 1'b0;
                            fine_next        = 1'b0;
                            finishing_next   = 1'b0;
                        end
                    end

                    default: begin
                        step_next  = SETTLE;
                        timer_next = HOLD_SETTLE - 1'b1;
                    end
                endcase
            end

            CLOSE: begin
                case (step)
                    SAMPLE: begin
                        // In quadrant 0 div_state may not have stepped yet.
                        // Walk the ring's phase away with a pulse out and back,
                        // alternating in sign, so that the residual frequency
                        // error cannot cancel two walks in a row.
                        if (quadrant != 2'd0 || walks == WALK_LIMIT) begin
                            sel_code_next = sample_index + sel_offset;
                            step_next     = ARM;
                        end else begin
                            walks_next = walks + 1'b1;
                            step_next  = WALK_OUT;
                            timer_next = WALK_CYCLES - 1'b1;
                        end
                    end

                    WALK_OUT: begin
                        if (timer == 16'd0) begin
                            step_next  = WALK_PAUSE;
                            timer_next = WALK_PAUSE_CYCLES - 1'b1;
                        end
                    end

                    WALK_PAUSE: begin
                        if (timer == 16'd0) begin
                            step_next  = WALK_BACK;
                            timer_next = WALK_CYCLES - 1'b1;
                        end
                    end

                    WALK_BACK: begin
                        if (timer == 16'd0) begin
                            step_next  = WALK_REST;
                            timer_next = WALK_REST_CYCLES - 1'b1;
                        end
                    end

                    WALK_REST: begin
                        if (timer == 16'd0) step_next = SAMPLE;
                    end

                    ARM: begin
                        state_next = LOCK;
                        step_next  = BLANK;
                        timer_next = BLANK_CYCLES - 1'b1;
                    end

                    default: step_next = SAMPLE;
                endcase
            end

            LOCK: begin
                if (step == BLANK) begin
                    if (timer == 16'd0) begin
                        step_next  = WAIT;
                        timer_next = timeout_cycles - 1'b1;
                    end
                end else if (lock_met) begin
                    lock_next      = 1'b1;
                    retried_next   = 1'b0;
                    trim_done_next = 1'b0;
                    trim_fail_next = 1'b0;
                    if (trim_override) state_next = RUN;
                    else               state_next = TRIM;
                end else if (timer == 16'd0 || pinned == PIN_LIMIT) begin
                    // A closing that missed the PFD's capture runs VCTRL to a
                    // rail, so a pinned VCTRL ends the wait early. The first
                    // timeout acquires again in the same band, and a second in
                    // a row steps the band toward the side VCTRL sits on. At an
                    // end band the acquisition has already shown that the band
                    // reaches, so it acquires again rather than failing.
                    request_discard = 1'b1;
                    if (retried && !band_override &&
                        ((vhi && band != 4'd15) || (vlo && band != 4'd0))) begin
                        request_step = 1'b1;
                        request_up   = vhi;
                    end else begin
                        request_acquire = 1'b1;
                        retried_next    = 1'b1;
                    end
                end
            end

            // Trial codes far from the balance can move the static error
            // beyond the lock window, so wide flags are not taken for a loss
            // of lock until the trim has ended
            TRIM: begin
                if (trim_finished) begin
                    trim_done_next = 1'b1;
                    trim_fail_next = trim_end_code;
                    state_next     = RUN;
                end
            end

            RUN: begin
                if (loss) begin
                    lock_next  = 1'b0;
                    lol_next   = 1'b1;
                    state_next = LOCK;
                    step_next  = BLANK;
                    timer_next = BLANK_CYCLES - 1'b1;
                end
            end

            FAIL: ;
        endcase

        // Step the band, or fail at an end band
        if (request_step) begin
            if (band_override || (request_up && band == 4'd15) || (!request_up && band == 4'd0)) begin
                search_fail_next = 1'b1;
                state_next       = FAIL;
            end else begin
                band_next       = request_up ? band + 1'b1 : band - 1'b1;
                retried_next    = 1'b0;
                request_acquire = 1'b1;
            end
        end

        // Start the acquisition again from vmid
        if (request_acquire) begin
            state_next       = ACQUIRE;
            step_next        = SETTLE;
            timer_next       = HOLD_SETTLE - 1'b1;
            acq_windows_next = 4'd0;
            discard_next     = request_discard;
            fine_next        = 1'b0;
            finishing_next   = 1'b0;
        end

        // Clear sticky flags on request
        if (clear_lol)      lol_next           = 1'b0;
        if (clear_ref_lost) ref_lost_seen_next = 1'b0;

        // Reference loss, restart and disable take precedence
        if (ref_lost) begin
            state_next         = RESET;
            lock_next          = 1'b0;
            lol_next           = 1'b1;
            ref_lost_seen_next = 1'b1;
        end else if (restart) begin
            state_next         = RESET;
            lock_next          = 1'b0;
            lol_next           = 1'b0;
            ref_lost_seen_next = 1'b0;
            search_fail_next   = 1'b0;
            trim_done_next     = 1'b0;
            trim_fail_next     = 1'b0;
        end else if (!enable) begin
            state_next = RESET;
            lock_next  = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= RESET;
            step          <= SETTLE;
            timer         <= '0;
            window_start  <= '0;
            count         <= '0;
            band          <= 4'd8;
            search_base   <= '0;
            search_bit    <= '0;
            search_fifth  <= 1'b0;
            slow_count    <= '0;
            fast_count    <= '0;
            slow_valid    <= 1'b0;
            fast_valid    <= 1'b0;
            acq_windows   <= '0;
            pulse_up      <= 1'b0;
            discard       <= 1'b0;
            fine          <= 1'b0;
            finishing     <= 1'b0;
            walks         <= '0;
            pinned        <= '0;
            retried       <= 1'b0;
            sel_code      <= '0;
            lock          <= 1'b0;
            lol           <= 1'b0;
            search_fail   <= 1'b0;
            trim_done     <= 1'b0;
            trim_fail     <= 1'b0;
            ref_lost_seen <= 1'b0;
        end else begin
            state         <= state_next;
            step          <= step_next;
            timer         <= timer_next;
            window_start  <= window_start_next;
            count         <= count_next;
            band          <= band_next;
            search_base   <= search_base_next;
            search_bit    <= search_bit_next;
            search_fifth  <= search_fifth_next;
            slow_count    <= slow_count_next;
            fast_count    <= fast_count_next;
            slow_valid    <= slow_valid_next;
            fast_valid    <= fast_valid_next;
            acq_windows   <= acq_windows_next;
            pulse_up      <= pulse_up_next;
            discard       <= discard_next;
            fine          <= fine_next;
            finishing     <= finishing_next;
            walks         <= walks_next;
            pinned        <= pinned_next;
            retried       <= retried_next;
            sel_code      <= sel_code_next;
            lock          <= lock_next;
            lol           <= lol_next;
            search_fail   <= search_fail_next;
            trim_done     <= trim_done_next;
            trim_fail     <= trim_fail_next;
            ref_lost_seen <= ref_lost_seen_next;
        end
    end

    // Register the IP controls from the state, so they never glitch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold   <= 1'b1;
            inj_en <= 1'b0;
            acq_up <= 1'b0;
            acq_dn <= 1'b0;
        end else begin
            hold   <= (state == RESET) || (state == SEARCH) || (state == FAIL) ||
                      (state == ACQUIRE && (step == SETTLE || discard));
            inj_en <= (state == LOCK) || (state == TRIM) || (state == RUN);
            acq_up <= (state == ACQUIRE && step == PULSE && pulse_up) ||
                      (state == CLOSE && step == WALK_OUT && walks[0]) ||
                      (state == CLOSE && step == WALK_BACK && !walks[0]);
            acq_dn <= (state == ACQUIRE && step == PULSE && !pulse_up) ||
                      (state == CLOSE && step == WALK_OUT && !walks[0]) ||
                      (state == CLOSE && step == WALK_BACK && walks[0]);
        end
    end

    assign state_code = state;
    assign trim_run   = state == TRIM;
    assign lock_clear = !((state == LOCK && step == WAIT) || state == RUN);
    assign safe       = (state == RESET) && hold && !inj_en && !acq_up && !acq_dn && !lock;

endmodule
