// Clocked stand-in of the Seiquad IP
`timescale 1ps / 1fs

module ip_standin (
    input  logic       ref_clk,
    input  logic [3:0] band,
    input  logic [6:0] trim,
    input  logic       hold,
    input  logic       count_i,
    input  logic       pump_en,
    input  logic       acq_up,
    input  logic       acq_dn,
    input  logic       inj_en,
    input  logic       swap,
    input  logic [3:0] sel_code,
    output logic       fb_clk,
    output logic [1:0] div_state,
    output logic       i_phase,
    output logic       q_phase,
    output logic       early,
    output logic       wide,
    output logic       vhi,
    output logic       vlo
);

    // Ring and loop, set by the testbench between cases
    real ref_period_ps     = 2500.0;
    real base_ghz          = 3.4;
    real band_ratio        = 1.062;
    real tuning_per_v      = 0.43;
    real vmid              = 0.35;
    real vref_hi           = 0.5;
    real vref_lo           = 0.2;
    real acq_step_v        = 1.5e-3;
    real runaway_step_v    = 4.0e-3;
    real loop_gain         = 0.1;
    real offset_ps         = 3.0;
    real trim_lsb_ps       = 0.2;
    real arbiter_offset_ps = 1.0;
    real arbiter_noise_ps  = 1.5;
    real capture_ps        = 25.0;
    real lock_window_ps    = 8.0;
    real state_delay_ps    = 20.0;
    integer prescaler_phase = 2;
    real fb_delay_ps       = 12.0;

    // Live state, read by the testbench
    real    vctrl         = 0.35;
    real    error_ps      = 0.0;
    integer ring_index    = 15;
    integer i_rises       = 0;
    integer counter_steps = 0;
    integer misalignments = 0;
    integer closings      = 0;
    bit     injecting     = 1'b0;
    bit     locked        = 1'b0;
    bit     misaligned    = 1'b0;
    integer seed          = 7;

    // SEL of sel_code s replaces the ring edge after which the divider shows s + 2
    localparam integer replaced_shift = 2;

    function automatic real free_period_ps(input real control);
        return 1.0e3 / (base_ghz * (band_ratio ** band) * (1.0 + tuning_per_v * (control - vmid)));
    endfunction

    function automatic logic [1:0] gray(input integer position);
        case (position % 4)
            0:       return 2'b00;
            1:       return 2'b01;
            2:       return 2'b11;
            default: return 2'b10;
        endcase
    endfunction

    function automatic integer circular_distance(input integer a, input integer b);
        integer difference;
        difference = (a - b + 16) % 16;
        return (difference > 8) ? 16 - difference : difference;
    endfunction

    initial begin
        i_phase   = 1'b0;
        q_phase   = 1'b0;
        div_state = gray(3);
        fb_clk    = 1'b1;
        early     = 1'b0;
        wide      = 1'b0;
    end

    always @* vhi = vctrl > vref_hi;
    always @* vlo = vctrl < vref_lo;

    // Step the ring one period at a time, through the four I/Q quadrants
    // The divider's state steps with I when count_i is high, and otherwise
    // prescaler_phase ring periods after I, as the prescaler left it.
    integer counter = 3;

    always begin
        #(locked ? ref_period_ps / 16.0 : free_period_ps(vctrl));
        ring_index = (ring_index + 1) % 16;
        case (ring_index % 4)
            0: begin
                i_phase = 1'b1;
                i_rises = i_rises + 1;
            end
            1: q_phase = 1'b1;
            2: i_phase = 1'b0;
            default: q_phase = 1'b0;
        endcase
        if (ring_index % 4 == (count_i ? 0 : prescaler_phase)) begin
            counter = (counter + 1) % 4;
            counter_steps = counter_steps + 1;
            div_state <= #(state_delay_ps) gray(counter);
            fb_clk    <= #(state_delay_ps + fb_delay_ps) gray(counter) >> 1;
        end
    end

    // Drop out of lock as soon as injection stops
    always @(negedge inj_en) begin
        injecting = 1'b0;
        locked    = 1'b0;
    end

    always @(posedge hold) vctrl = vmid;

    // Loop and arbiter, once a reference period
    always @(posedge ref_clk) begin
        real equilibrium_ps;
        real slope;
        real noise_ps;
        logic decision;

        if (hold)        vctrl = vmid;
        else if (acq_up) vctrl = vctrl + acq_step_v;
        else if (acq_dn) vctrl = vctrl - acq_step_v;

        if (inj_en && !hold) begin
            if (!injecting) begin
                injecting  = 1'b1;
                closings   = closings + 1;
                misaligned = circular_distance((sel_code + replaced_shift) % 16, (4 * counter + ring_index % 4) % 16) > 1;
                $display("    closing: sel_code %0d, ring index at REF %0d", sel_code, ring_index);
                if (misaligned) misalignments = misalignments + 1;
            end
            error_ps = 16.0 * free_period_ps(vctrl) - ref_period_ps;
            if (!pump_en) begin
                // Injection alone, with the pump off
                locked = !misaligned;
            end else if (misaligned || (error_ps > capture_ps) || (error_ps < -capture_ps)) begin
                // Outside capture the PFD sees DN alone and VCTRL runs away
                locked = 1'b0;
                vctrl  = vctrl - runaway_step_v;
                wide  <= #100 1'b1;
            end else begin
                locked         = 1'b1;
                equilibrium_ps = offset_ps - trim_lsb_ps * $signed(trim);
                slope          = 16.0 * free_period_ps(vctrl) * tuning_per_v /
                                 (1.0 + tuning_per_v * (vctrl - vmid));
                vctrl          = vctrl + loop_gain * (error_ps - equilibrium_ps) / slope;
                wide          <= #100 (error_ps > lock_window_ps) || (error_ps < -lock_window_ps);
            end
        end

        if (vctrl < 0.05) vctrl = 0.05;
        if (vctrl > 0.65) vctrl = 0.65;

        // Arbiter with its own offset, first input a unless swapped
        noise_ps = $dist_normal(seed, 0, 1000) / 1000.0 * arbiter_noise_ps;
        if (!injecting) decision = noise_ps > 0.0;
        else if (!swap) decision = (error_ps + arbiter_offset_ps + noise_ps) > 0.0;
        else            decision = (-error_ps + arbiter_offset_ps + noise_ps) > 0.0;
        early <= #100 decision;
    end

endmodule
