// Seiquad control logic

module seiquad_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb_clk,
    input  logic [1:0]  div_state,
    input  logic        i_phase,
    input  logic        q_phase,
    input  logic        early,
    input  logic        wide,
    input  logic        vhi,
    input  logic        vlo,
    input  logic [2:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [3:0]  band,
    output logic [6:0]  trim,
    output logic        hold,
    output logic        count_i,
    output logic        pump_en,
    output logic        acq_up,
    output logic        acq_dn,
    output logic        inj_en,
    output logic        swap,
    output logic [3:0]  sel_code,
    output logic        lock,
    output logic        lol,
    output logic        search_fail,
    output logic        trim_done,
    output logic        trim_fail
);

    logic        rst_ref_n;
    logic        rst_fb_n;

    logic [1:0]  state_sync;
    logic        i_sync;
    logic        q_sync;
    logic        wide_sync;
    logic        vhi_sync;
    logic        vlo_sync;
    logic [9:0]  rise_gray;
    logic [9:0]  held_gray;
    logic [9:0]  rise_sync;
    logic [9:0]  held_sync;
    logic [11:0] position;

    logic        lost_fb;
    logic        lost_ref;
    logic        safe;

    logic        enable;
    logic        restart;
    logic        band_override;
    logic [3:0]  band_value;
    logic        trim_override;
    logic [6:0]  trim_value;
    logic        clear_lol;
    logic        clear_ref_lost;
    logic [7:0]  count_window;
    logic [1:0]  coarse_shift;
    logic [5:0]  reach;
    logic [7:0]  decisions;
    logic [7:0]  settle_wait;
    logic [3:0]  sel_offset;
    logic [3:0]  acq_step;
    logic [4:0]  lock_cycles;
    logic [2:0]  timeout_exp;

    logic        lock_clear;
    logic        lock_met;
    logic        loss;
    logic        trim_run;
    logic        trim_finished;
    logic        trim_end_code;
    logic        trim_clear;
    logic [6:0]  trim_code;
    logic [6:0]  trim_held;
    logic [6:0]  trim_applied;
    logic        closed;

    logic [2:0]  state_code;
    logic [3:0]  band_search;
    logic        hold_state;
    logic        count_i_state;
    logic        pump_en_state;
    logic        inj_en_state;
    logic        acq_up_state;
    logic        acq_dn_state;
    logic        lock_state;
    logic        lol_state;
    logic        ref_lost_seen;
    logic [11:0] count;
    logic [15:0] status;

    // Resets
    seiquad_reset_sync reset_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    seiquad_reset_sync reset_fb (.clk(fb_clk), .rst_n(rst_n), .rst_sync_n(rst_fb_n));

    // Input synchronisers, all two flops deep on the same edge so that the
    // divider state and the fb_clk count are sampled at one instant
    seiquad_sync #(.WIDTH(4)) sync_phase (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .d({div_state, i_phase, q_phase}), .q({state_sync, i_sync, q_sync})
    );

    seiquad_sync #(.WIDTH(3)) sync_levels (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .d({wide, vhi, vlo}), .q({wide_sync, vhi_sync, vlo_sync})
    );

    seiquad_sync #(.WIDTH(20)) sync_count (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .d({rise_gray, held_gray}), .q({rise_sync, held_sync})
    );

    // I-cycle count
    seiquad_fb_counter #(.WIDTH(10)) fb_counter (
        .fb_clk(fb_clk), .rst_n(rst_fb_n),
        .rise_gray(rise_gray), .held_gray(held_gray)
    );

    seiquad_cycle_count #(.WIDTH(10)) cycle_count (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .rise_gray(rise_sync), .held_gray(held_sync), .div_state(state_sync),
        .position(position)
    );

    // Reference monitor
    seiquad_ref_monitor ref_monitor (
        .ref_clk(ref_clk), .rst_ref_n(rst_ref_n),
        .fb_clk(fb_clk), .rst_fb_n(rst_fb_n),
        .safe(safe), .lost_fb(lost_fb), .lost_ref(lost_ref)
    );

    // Registers
    seiquad_regs regs (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .enable(enable), .restart(restart),
        .band_override(band_override), .band_value(band_value),
        .trim_override(trim_override), .trim_value(trim_value),
        .clear_lol(clear_lol), .clear_ref_lost(clear_ref_lost),
        .count_window(count_window), .coarse_shift(coarse_shift), .reach(reach),
        .decisions(decisions), .settle_wait(settle_wait),
        .sel_offset(sel_offset), .acq_step(acq_step), .lock_cycles(lock_cycles), .timeout_exp(timeout_exp),
        .band(band), .trim(trim_held), .status(status), .count(count)
    );

    // Lock detector
    seiquad_lock_detect lock_detect (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .clear(lock_clear), .wide(wide_sync), .lock_cycles(lock_cycles),
        .lock_met(lock_met), .loss(loss)
    );

    // Offset trim
    seiquad_trim trim_engine (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .run(trim_run), .clear(trim_clear), .early(early),
        .settle_wait(settle_wait), .decisions(decisions),
        .code(trim_code), .swap(swap),
        .finished(trim_finished), .end_code(trim_end_code)
    );

    // Sequencer
    seiquad_sequencer sequencer (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .enable(enable), .restart(restart),
        .band_override(band_override), .trim_override(trim_override),
        .clear_lol(clear_lol), .clear_ref_lost(clear_ref_lost),
        .count_window(count_window), .coarse_shift(coarse_shift), .reach(reach), .sel_offset(sel_offset),
        .acq_step(acq_step), .timeout_exp(timeout_exp),
        .position(position), .div_state(state_sync), .i_phase(i_sync), .q_phase(q_sync),
        .vhi(vhi_sync), .vlo(vlo_sync), .ref_lost(lost_ref),
        .lock_met(lock_met), .loss(loss),
        .trim_finished(trim_finished), .trim_end_code(trim_end_code),
        .lock_clear(lock_clear), .trim_run(trim_run), .trim_clear(trim_clear), .closed(closed),
        .state_code(state_code), .band(band_search), .sel_code(sel_code),
        .hold(hold_state), .count_i(count_i_state), .pump_en(pump_en_state), .inj_en(inj_en_state),
        .acq_up(acq_up_state), .acq_dn(acq_dn_state),
        .lock(lock_state), .lol(lol_state), .search_fail(search_fail),
        .trim_done(trim_done), .trim_fail(trim_fail), .ref_lost_seen(ref_lost_seen),
        .count(count), .safe(safe)
    );

    // Register the codes after the overrides. The trim code reaches the DAC
    // on the same edge as pump_en, and returns to zero with it.
    assign trim_held = trim_override ? trim_value : trim_code;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            band         <= 4'd8;
            trim_applied <= '0;
        end else begin
            band         <= band_override ? band_value : band_search;
            trim_applied <= closed ? trim_held : '0;
        end
    end

    // A stopped reference freezes the ref_clk side, so the monitor's own
    // flag forces the safe state on the outputs until the sequencer has it
    assign hold    = hold_state || lost_fb;
    assign trim    = lost_fb ? '0 : trim_applied;
    assign count_i = count_i_state && !lost_fb;
    assign pump_en = pump_en_state && !lost_fb;
    assign inj_en  = inj_en_state && !lost_fb;
    assign acq_up  = acq_up_state && !lost_fb;
    assign acq_dn  = acq_dn_state && !lost_fb;
    assign lock    = lock_state && !lost_fb;
    assign lol     = lol_state || lost_fb;

    assign status = {5'd0, state_code, 2'd0, ref_lost_seen || lost_fb,
                     trim_fail, trim_done, search_fail, lol, lock};

endmodule
