// Register block

module seiquad_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // CTRL
    output logic        enable,
    output logic        restart,
    output logic        band_override,
    output logic [3:0]  band_value,
    output logic        trim_override,
    output logic [6:0]  trim_value,

    // STATUS write-one-to-clear strobes
    output logic        clear_lol,
    output logic        clear_ref_lost,

    // CONFIG fields
    output logic [7:0]  count_window,
    output logic [1:0]  coarse_shift,
    output logic [5:0]  reach,
    output logic [7:0]  decisions,
    output logic [7:0]  settle_wait,
    output logic [3:0]  sel_offset,
    output logic [3:0]  acq_step,
    output logic [4:0]  lock_cycles,
    output logic [2:0]  timeout_exp,

    // Read-only sources
    input  logic [3:0]  band,
    input  logic [6:0]  trim,
    input  logic [15:0] status,
    input  logic [11:0] count
);

    localparam logic [2:0] ADDR_CTRL    = 3'd0;
    localparam logic [2:0] ADDR_BAND    = 3'd1;
    localparam logic [2:0] ADDR_TRIM    = 3'd2;
    localparam logic [2:0] ADDR_STATUS  = 3'd3;
    localparam logic [2:0] ADDR_CONFIG0 = 3'd4;
    localparam logic [2:0] ADDR_CONFIG1 = 3'd5;
    localparam logic [2:0] ADDR_CONFIG2 = 3'd6;
    localparam logic [2:0] ADDR_COUNT   = 3'd7;

    logic        write_ctrl;
    logic        write_status;
    logic [15:0] trim_extended;

    assign write_ctrl   = reg_write && (reg_addr == ADDR_CTRL);
    assign write_status = reg_write && (reg_addr == ADDR_STATUS);

    // Writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            band_override <= 1'b0;
            band_value    <= 4'd8;
            trim_override <= 1'b0;
            trim_value    <= '0;
            count_window  <= 8'd64;
            coarse_shift  <= 2'd2;
            reach         <= 6'd16;
            decisions     <= 8'd64;
            settle_wait   <= 8'd64;
            sel_offset    <= 4'd14;
            acq_step      <= 4'd6;
            lock_cycles   <= 5'd16;
            timeout_exp   <= 3'd2;
        end else if (reg_write) begin
            case (reg_addr)
                ADDR_CTRL: begin
                    enable        <= reg_wdata[0];
                    band_override <= reg_wdata[2];
                    band_value    <= reg_wdata[7:4];
                    trim_override <= reg_wdata[8];
                    trim_value    <= reg_wdata[15:9];
                end
                ADDR_CONFIG0: begin
                    count_window <= reg_wdata[7:0];
                    reach        <= reg_wdata[13:8];
                    coarse_shift <= reg_wdata[15:14];
                end
                // Keep the decision count even so both swap values count alike
                ADDR_CONFIG1: begin
                    decisions   <= {reg_wdata[7:1], 1'b0};
                    settle_wait <= reg_wdata[15:8];
                end
                ADDR_CONFIG2: begin
                    sel_offset  <= reg_wdata[3:0];
                    acq_step    <= reg_wdata[7:4];
                    lock_cycles <= reg_wdata[12:8];
                    timeout_exp <= reg_wdata[15:13];
                end
                default: ;
            endcase
        end
    end

    // Strobes, one cycle wide
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart        <= 1'b0;
            clear_lol      <= 1'b0;
            clear_ref_lost <= 1'b0;
        end else begin
            restart        <= write_ctrl && reg_wdata[1];
            clear_lol      <= write_status && reg_wdata[1];
            clear_ref_lost <= write_status && reg_wdata[5];
        end
    end

    // Read back
    assign trim_extended = {{9{trim[6]}}, trim};

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:    reg_rdata = {trim_value, trim_override, band_value, 1'b0, band_override, 1'b0, enable};
            ADDR_BAND:    reg_rdata = {12'd0, band};
            ADDR_TRIM:    reg_rdata = trim_extended;
            ADDR_STATUS:  reg_rdata = status;
            ADDR_CONFIG0: reg_rdata = {coarse_shift, reach, count_window};
            ADDR_CONFIG1: reg_rdata = {settle_wait, decisions};
            ADDR_CONFIG2: reg_rdata = {timeout_exp, lock_cycles, acq_step, sel_offset};
            ADDR_COUNT:   reg_rdata = {4'd0, count};
        endcase
    end

endmodule
