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
    input  logic [1:0]  coarse_shift,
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
    output logic        trim_clear,
    output logic        closed,

    // Results
    output logic [2:0]  state_code,
    output logic [3:0]  band,
    output logic [3:0]  sel_code,
    output logic        hold,
    output logic        count_i,
    output logic        pump_en,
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
    localparam logic [15:0] SWITCH_CYCLES     = 16'd4;
    localparam logic [15:0] PULL_CYCLES       = 16'd12;
    localparam logic [1:0]  WALK_LIMIT        = 2'd3;
    localparam logic [3:0]  ACQ_LIMIT         = 4'd15;
    localparam logic [3:0]  PIN_LIMIT         = 4'd15;
    localparam logic [11:0] FINE_CLOSE        = 12'd2;
    localparam logic signed [2:0] SHIFT_LOWEST  = -3'sd3;
    localparam logic signed [2:0] SHIFT_HIGHEST = 3'sd3;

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
        SWITCH,
        SAMPLE,
        WALK_OUT,
        WALK_PAUSE,
        WALK_BACK,
        WALK_REST,
        ARM,
        PULL,
        BLANK,
        WAIT
    } step_t;

    state_t             state, state_next;
    step_t              step, step_next;
    logic [15:0]        timer, timer_next;
    logic [11:0]        window_start, window_start_next;
    logic [11:0]        count_next;
    logic signed [12:0] error, error_next;
    logic [3:0]         band_next;
    logic [3:0]         search_base, search_base_next;
    logic [1:0]         search_bit, search_bit_next;
    logic               recount, recount_next;
    logic               coarse, coarse_next;
    logic signed [12:0] slow_error, slow_error_next;
    logic signed [12:0] fast_error, fast_error_next;
    logic               slow_valid, slow_valid_next;
    logic               fast_valid, fast_valid_next;
    logic               slow_fine, slow_fine_next;
    logic               fast_fine, fast_fine_next;
    logic [3:0]         acq_windows, acq_windows_next;
    logic               pulse_up, pulse_up_next;
    logic               discard, discard_next;
    logic               fine, fine_next;
    logic               finishing, finishing_next;
    logic signed [2:0]  gain_shift, gain_shift_next;
    logic signed [12:0] pulsed_error, pulsed_error_next;
    logic               pulsed, pulsed_next;
    logic               error_coarse, error_coarse_next;
    logic               acq_up_next, acq_dn_next;
    logic [1:0]         walks, walks_next;
    logic               rechecked, rechecked_next;
    logic [3:0]         pinned, pinned_next;
    logic               retried, retried_next;
    logic [3:0]         sel_code_next;
    logic               lock_next, lol_next, search_fail_next;
    logic               trim_done_next, trim_fail_next, ref_lost_seen_next;

    logic               request_step, request_up, request_acquire, request_discard;

    // Window length and target of the window being counted. A coarse window
    // is count_window >> coarse_shift long, and its error is scaled back to
    // counts of a full window.
    logic [7:0]         coarse_cycles;
    logic [15:0]        window_cycles;
    logic [10:0]        target;
    logic signed [12:0] window_error;
    logic [11:0]        window_count;

    assign coarse_cycles = count_window >> coarse_shift;
    assign window_cycles = fine   ? {7'd0, count_window, 1'b0} :
                           coarse ? {8'd0, coarse_cycles} : {8'd0, count_window};
    assign target        = fine   ? {count_window, 3'b000} :
                           coarse ? {1'b0, coarse_cycles, 2'b00} : {1'b0, count_window, 2'b00};
    assign window_count  = position - window_start;
    assign window_error  = ($signed({1'b0, window_count}) - $signed({2'b00, target})) <<< (coarse ? coarse_shift : 2'd0);

    // Search decision on the judged window
    logic       accept;
    logic [3:0] accepted_base;

    assign accept        = error <= 13'sd0;
    assign accepted_base = accept ? band : search_base;

    // Nearer of the two bracketing bands
    logic [3:0]         chosen_band;
    logic signed [12:0] chosen_error;
    logic               chosen_coarse;
    logic [12:0]        slow_distance;
    logic [12:0]        fast_distance;
    logic [12:0]        coarse_margin;
    logic               slow_surely_nearer;
    logic               fast_surely_nearer;
    logic               recount_needed;
    logic signed [12:0] miss_limit;
    logic               end_miss;

    assign slow_distance = 13'(-slow_error);
    assign fast_distance = 13'(fast_error);

    always_comb begin
        if (!fast_valid || slow_error > 13'sd0 || slow_distance <= fast_distance) begin
            chosen_band   = search_base;
            chosen_error  = slow_error;
            chosen_coarse = !slow_fine;
        end else begin
            chosen_band   = search_base + 1'b1;
            chosen_error  = fast_error;
            chosen_coarse = !fast_fine;
        end
    end

    // A coarse count is within one coarse count of the truth and a full
    // count within one count, so the nearer band is certain when the two
    // distances differ by more than both together. Otherwise the coarse
    // band is counted again over a full window before the choice.
    assign coarse_margin      = (13'd1 << coarse_shift) + 13'd1;
    assign slow_surely_nearer = slow_distance + coarse_margin <= fast_distance;
    assign fast_surely_nearer = fast_distance + coarse_margin <= slow_distance;
    assign recount_needed     = fast_valid && slow_error <= 13'sd0 && !(slow_fine && fast_fine) &&
                                !slow_surely_nearer && !fast_surely_nearer;

    // An end band that VCTRL cannot pull onto the target fails at once
    assign miss_limit = 13'(reach) + 13'sd1;
    assign end_miss   = ((chosen_band == 4'd0)  && (chosen_error > miss_limit)) ||
                        ((chosen_band == 4'd15) && (-chosen_error > miss_limit));

    // Acquisition gain. Errors are compared in counts of a fine window. The
    // gain halves when the last pulse overshot by more than a count, and
    // doubles when it removed less than half of the error.
    logic [11:0]        magnitude;
    logic signed [12:0] fine_error;
    logic [11:0]        fine_magnitude;
    logic [11:0]        pulsed_magnitude;
    logic               overshot;
    logic               undershot;
    logic signed [2:0]  shift_adapted;

    assign magnitude        = error[12] ? 12'(-error) : error[11:0];
    assign fine_error       = fine ? error : error <<< 1;
    assign fine_magnitude   = fine_error[12] ? 12'(-fine_error) : fine_error[11:0];
    assign pulsed_magnitude = pulsed_error[12] ? 12'(-pulsed_error) : pulsed_error[11:0];
    assign overshot         = pulsed && (fine_error[12] != pulsed_error[12]) && magnitude > 12'd1;
    assign undershot        = pulsed && (fine_error[12] == pulsed_error[12]) && magnitude > 12'd1 &&
                              {fine_magnitude, 1'b0} > {1'b0, pulsed_magnitude};

    always_comb begin
        shift_adapted = gain_shift;
        if (overshot && gain_shift != SHIFT_LOWEST)          shift_adapted = gain_shift - 3'sd1;
        else if (undershot && gain_shift != SHIFT_HIGHEST)   shift_adapted = gain_shift + 3'sd1;
    end

    // Pulse of acq_step cycles for each count of a full window, scaled by the
    // gain, rounded, and limited to 255 cycles
    logic [15:0]        pulse_product;
    logic signed [3:0]  pulse_shift;
    logic [23:0]        pulse_scaled;
    logic [15:0]        pulse_length;
    logic [15:0]        timeout_cycles;

    assign pulse_product = 16'(magnitude) * 16'(acq_step);
    assign pulse_shift   = 4'(shift_adapted) - (fine ? 4'sd1 : 4'sd0);

    always_comb begin
        if (pulse_shift >= 0)
            pulse_scaled = 24'(pulse_product) << pulse_shift;
        else
            pulse_scaled = (24'(pulse_product) + (24'd1 << (-pulse_shift - 4'sd1))) >> (-pulse_shift);
    end

    assign pulse_length   = (pulse_scaled > 24'd255) ? 16'd255 : pulse_scaled[15:0];
    assign timeout_cycles = 16'd64 << timeout_exp;

    // Acquisition current
    logic acquiring;
    logic walking;

    assign acquiring   = (state == ACQUIRE) && (step == PULSE);
    assign walking     = (state == CLOSE) && (step == WALK_OUT || step == WALK_BACK);
    assign acq_up_next = (acquiring && pulse_up) || (walking && (walks[0] == (step == WALK_OUT)));
    assign acq_dn_next = (acquiring && !pulse_up) || (walking && (walks[0] != (step == WALK_OUT)));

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
        error_next         = error;
        band_next          = band;
        search_base_next   = search_base;
        search_bit_next    = search_bit;
        recount_next       = recount;
        coarse_next        = coarse;
        slow_error_next    = slow_error;
        fast_error_next    = fast_error;
        slow_valid_next    = slow_valid;
        fast_valid_next    = fast_valid;
        slow_fine_next     = slow_fine;
        fast_fine_next     = fast_fine;
        acq_windows_next   = acq_windows;
        pulse_up_next      = pulse_up;
        discard_next       = discard;
        fine_next          = fine;
        finishing_next     = finishing;
        gain_shift_next    = gain_shift;
        pulsed_error_next  = pulsed_error;
        pulsed_next        = pulsed;
        error_coarse_next  = error_coarse;
        walks_next         = walks;
        rechecked_next     = rechecked;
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
                fine_next       = 1'b0;
                finishing_next  = 1'b0;
                retried_next    = 1'b0;
                gain_shift_next = 3'sd0;
                if (enable) begin
                    search_fail_next = 1'b0;
                    trim_done_next   = 1'b0;
                    trim_fail_next   = 1'b0;
                    if (band_override) begin
                        request_acquire = 1'b1;
                    end else begin
                        state_next       = SEARCH;
                        step_next        = SETTLE;
                        timer_next       = HOLD_SETTLE - 1'b1;
                        band_next        = 4'd8;
                        search_base_next = 4'd0;
                        search_bit_next  = 2'd3;
                        recount_next     = 1'b0;
                        coarse_next      = coarse_shift != 2'd0;
                        slow_valid_next  = 1'b0;
                        fast_valid_next  = 1'b0;
                    end
                end
            end

            SEARCH, ACQUIRE: begin
                case (step)
                    SETTLE, PULSE: begin
                        if (timer == 16'd0 && step == PULSE && finishing) begin
                            state_next = CLOSE;
                            step_next  = SWITCH;
                            timer_next = SWITCH_CYCLES - 1'b1;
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
                            count_next = window_count;
                            error_next = window_error;
                            step_next  = JUDGE;
                        end
                    end

                    JUDGE: begin
                        if (state == SEARCH) begin
                            step_next  = GAP;
                            timer_next = GAP_CYCLES - 1'b1;
                            if (recount) begin
                                // A bracketing band counted again over a full window
                                recount_next = 1'b0;
                                step_next    = CHOOSE;
                                if (band == search_base) begin
                                    slow_error_next = error;
                                    slow_valid_next = 1'b1;
                                    slow_fine_next  = 1'b1;
                                end else begin
                                    fast_error_next = error;
                                    fast_valid_next = 1'b1;
                                    fast_fine_next  = 1'b1;
                                end
                            end else begin
                                // Keep the trial band if it is not faster than the target
                                if (accept) begin
                                    slow_error_next = error;
                                    slow_valid_next = 1'b1;
                                    slow_fine_next  = !coarse;
                                end else begin
                                    fast_error_next = error;
                                    fast_valid_next = 1'b1;
                                    fast_fine_next  = !coarse;
                                end
                                search_base_next = accepted_base;
                                if (search_bit != 2'd0) begin
                                    search_bit_next = search_bit - 1'b1;
                                    band_next       = accepted_base | (4'd1 << (search_bit - 1'b1));
                                    coarse_next     = (search_bit != 2'd1) && (coarse_shift != 2'd0);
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
                            end else begin
                                gain_shift_next   = shift_adapted;
                                pulsed_next       = 1'b0;
                                error_coarse_next = 1'b0;
                                if (fine && (acq_windows == ACQ_LIMIT || magnitude <= FINE_CLOSE ||
                                             ((error < 0) ? vhi : vlo))) begin
                                    // Correct once from the last fine window, then close
                                    finishing_next = 1'b1;
                                    if (error == 13'sd0 || ((error < 0) ? vhi : vlo) || pulse_length == 16'd0) begin
                                        state_next = CLOSE;
                                        step_next  = SWITCH;
                                        timer_next = SWITCH_CYCLES - 1'b1;
                                    end else begin
                                        step_next     = PULSE;
                                        pulse_up_next = error < 0;
                                        timer_next    = pulse_length - 1'b1;
                                    end
                                end else if (acq_windows == ACQ_LIMIT) begin
                                    state_next = CLOSE;
                                    step_next  = SWITCH;
                                    timer_next = SWITCH_CYCLES - 1'b1;
                                end else if ((error < 0) ? vhi : vlo) begin
                                    // VCTRL is pinned on the side the count asks for
                                    request_step = 1'b1;
                                    request_up   = error < 0;
                                end else if (!fine && !error_coarse && error >= -13'sd1 && error <= 13'sd1) begin
                                    // Within one count, measure again over fine windows
                                    fine_next  = 1'b1;
                                    step_next  = GAP;
                                    timer_next = GAP_CYCLES - 1'b1;
                                end else if (pulse_length == 16'd0) begin
                                    step_next  = GAP;
                                    timer_next = GAP_CYCLES - 1'b1;
                                end else begin
                                    // A coarse error is too rough to judge the gain by
                                    step_next         = PULSE;
                                    pulse_up_next     = error < 0;
                                    timer_next        = pulse_length - 1'b1;
                                    pulsed_next       = !error_coarse;
                                    pulsed_error_next = fine_error;
                                end
                            end
                        end
                    end

                    CHOOSE: begin
                        step_next  = GAP;
                        timer_next = GAP_CYCLES - 1'b1;
                        if (!slow_valid) begin
                            // Band 0 counted last, as no trial was slow enough
                            band_next    = search_base;
                            recount_next = 1'b1;
                            coarse_next  = 1'b0;
                        end else if (recount_needed) begin
                            band_next    = slow_fine ? search_base + 1'b1 : search_base;
                            recount_next = 1'b1;
                            coarse_next  = 1'b0;
                        end else begin
                            band_next = chosen_band;
                            if (end_miss) begin
                                search_fail_next = 1'b1;
                                state_next       = FAIL;
                            end else begin
                                error_next        = chosen_error;
                                error_coarse_next = chosen_coarse;
                                state_next        = ACQUIRE;
                                step_next         = JUDGE;
                                acq_windows_next  = 4'd0;
                                walks_next        = 2'd0;
                                rechecked_next    = 1'b0;
                                discard_next      = 1'b0;
                                fine_next         = 1'b0;
                                finishing_next    = 1'b0;
                                pulsed_next       = 1'b0;
                            end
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
                    // Let the divider's clock switch to I and the pins pass
                    // the synchronisers before they are read
                    SWITCH: begin
                        if (timer == 16'd0)
                            step_next = SAMPLE;
                    end

                    SAMPLE: begin
                        // In quadrant 0 div_state may not have stepped yet.
                        // Walk the ring's phase away with a pulse out and back,
                        // alternating in sign, so that the residual frequency
                        // error cannot cancel two walks in a row.
                        //
                        // The edge that the pins counted at REF is replaced.
                        // The pins lag the ring, so REF trails that edge and
                        // never leads its window's opening, and the injection
                        // pulls REF in from the late side while the pump is off.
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
                        // The acquisition currents differ, so a walk leaves
                        // VCTRL a few millivolts off. After the first walk,
                        // count once more over a fine window and correct.
                        if (timer == 16'd0 && rechecked) begin
                            step_next = SAMPLE;
                        end else if (timer == 16'd0) begin
                            rechecked_next    = 1'b1;
                            state_next        = ACQUIRE;
                            step_next         = GAP;
                            timer_next        = GAP_CYCLES - 1'b1;
                            fine_next         = 1'b1;
                            finishing_next    = 1'b0;
                            pulsed_next       = 1'b0;
                            error_coarse_next = 1'b0;
                        end
                    end

                    ARM: begin
                        state_next = LOCK;
                        step_next  = PULL;
                        timer_next = PULL_CYCLES - 1'b1;
                    end

                    default: step_next = SAMPLE;
                endcase
            end

            LOCK: begin
                // Injection with the pump off delays the ring by the window's
                // late reach in every window that REF trails, until REF is in
                if (step == PULL) begin
                    if (timer == 16'd0) begin
                        step_next  = BLANK;
                        timer_next = BLANK_CYCLES - 1'b1;
                    end
                end else if (step == BLANK) begin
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
            state_next        = ACQUIRE;
            step_next         = SETTLE;
            timer_next        = HOLD_SETTLE - 1'b1;
            acq_windows_next  = 4'd0;
            walks_next        = 2'd0;
            rechecked_next    = 1'b0;
            discard_next      = request_discard;
            fine_next         = 1'b0;
            finishing_next    = 1'b0;
            coarse_next       = 1'b0;
            pulsed_next       = 1'b0;
            error_coarse_next = 1'b0;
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
            error         <= '0;
            band          <= 4'd8;
            search_base   <= '0;
            search_bit    <= '0;
            recount       <= 1'b0;
            coarse        <= 1'b0;
            slow_error    <= '0;
            fast_error    <= '0;
            slow_valid    <= 1'b0;
            fast_valid    <= 1'b0;
            slow_fine     <= 1'b0;
            fast_fine     <= 1'b0;
            acq_windows   <= '0;
            pulse_up      <= 1'b0;
            discard       <= 1'b0;
            fine          <= 1'b0;
            finishing     <= 1'b0;
            gain_shift    <= '0;
            pulsed_error  <= '0;
            pulsed        <= 1'b0;
            error_coarse  <= 1'b0;
            walks         <= '0;
            rechecked     <= 1'b0;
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
            error         <= error_next;
            band          <= band_next;
            search_base   <= search_base_next;
            search_bit    <= search_bit_next;
            recount       <= recount_next;
            coarse        <= coarse_next;
            slow_error    <= slow_error_next;
            fast_error    <= fast_error_next;
            slow_valid    <= slow_valid_next;
            fast_valid    <= fast_valid_next;
            slow_fine     <= slow_fine_next;
            fast_fine     <= fast_fine_next;
            acq_windows   <= acq_windows_next;
            pulse_up      <= pulse_up_next;
            discard       <= discard_next;
            fine          <= fine_next;
            finishing     <= finishing_next;
            gain_shift    <= gain_shift_next;
            pulsed_error  <= pulsed_error_next;
            pulsed        <= pulsed_next;
            error_coarse  <= error_coarse_next;
            walks         <= walks_next;
            rechecked     <= rechecked_next;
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
    // The divider counts I from the closing on, and the prescaler before it
    // and in a fine count after a walk.
    logic injecting;

    assign injecting = (state == LOCK) || (state == TRIM) || (state == RUN);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold    <= 1'b1;
            count_i <= 1'b0;
            pump_en <= 1'b0;
            inj_en  <= 1'b0;
            acq_up  <= 1'b0;
            acq_dn  <= 1'b0;
        end else begin
            hold    <= (state == RESET) || (state == SEARCH) || (state == FAIL) ||
                       (state == ACQUIRE && (step == SETTLE || discard));
            count_i <= (state == CLOSE) || injecting || (state == ACQUIRE && walks != 2'd0);
            pump_en <= closed;
            inj_en  <= injecting;
            acq_up  <= acq_up_next;
            acq_dn  <= acq_dn_next;
        end
    end

    // The offset DAC is a steady current into VCTRL, so the trim code may
    // reach it only while the pump closes the loop
    assign closed     = injecting && !(state == LOCK && step == PULL);
    assign state_code = state;
    assign trim_run   = state == TRIM;
    assign trim_clear = state == RESET;
    assign lock_clear = !((state == LOCK && step == WAIT) || state == RUN);
    assign safe       = (state == RESET) && hold && !inj_en && !count_i && !pump_en && !acq_up && !acq_dn &&
                        !lock;

endmodule
