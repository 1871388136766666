// Reset testbench of the control logic
`timescale 1ps / 1ps

module reset_tb;

    logic        ref_clk   = 1'b0;
    logic        fb_clk    = 1'b0;
    logic        rst_n     = 1'b1;
    logic [1:0]  div_state = 2'b00;
    logic        i_phase   = 1'b0;
    logic        q_phase   = 1'b0;
    logic        early     = 1'b0;
    logic        wide      = 1'b0;
    logic        vhi       = 1'b0;
    logic        vlo       = 1'b0;
    logic [2:0]  reg_addr  = 3'd0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_wdata = 16'd0;

    logic [15:0] reg_rdata;
    logic [3:0]  band;
    logic [6:0]  trim;
    logic        hold, count_i, pump_en, acq_up, acq_dn, inj_en, swap;
    logic [3:0]  sel_code;
    logic        lock, lol, search_fail, trim_done, trim_fail;

    integer unknown = 0;
    integer checked = 0;

    seiquad_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb_clk), .div_state(div_state),
        .i_phase(i_phase), .q_phase(q_phase), .early(early), .wide(wide), .vhi(vhi), .vlo(vlo),
        .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .band(band), .trim(trim), .hold(hold), .count_i(count_i), .pump_en(pump_en),
        .acq_up(acq_up), .acq_dn(acq_dn), .inj_en(inj_en),
        .swap(swap), .sel_code(sel_code), .lock(lock), .lol(lol), .search_fail(search_fail),
        .trim_done(trim_done), .trim_fail(trim_fail)
    );

    // Reference at 400 MHz and feedback at 380 MHz, never in step
    always #1250 ref_clk = ~ref_clk;
    always #1316 fb_clk = ~fb_clk;

    task automatic expect_known(input string name, input logic [15:0] value);
        checked = checked + 1;
        if ((^value) === 1'bx) begin
            unknown = unknown + 1;
            $display("  unknown: %s = %b", name, value);
        end
    endtask

    task automatic check_outputs(input string when);
        logic [15:0] data;
        $display("checking every output %s", when);
        expect_known("band", 16'(band));
        expect_known("trim", 16'(trim));
        expect_known("hold", 16'(hold));
        expect_known("count_i", 16'(count_i));
        expect_known("pump_en", 16'(pump_en));
        expect_known("acq_up", 16'(acq_up));
        expect_known("acq_dn", 16'(acq_dn));
        expect_known("inj_en", 16'(inj_en));
        expect_known("swap", 16'(swap));
        expect_known("sel_code", 16'(sel_code));
        expect_known("lock", 16'(lock));
        expect_known("lol", 16'(lol));
        expect_known("search_fail", 16'(search_fail));
        expect_known("trim_done", 16'(trim_done));
        expect_known("trim_fail", 16'(trim_fail));
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #1;
            data = reg_rdata;
            expect_known($sformatf("reg_rdata at address %0d", address), data);
        end
        reg_addr = 3'd0;
    endtask

    initial begin
        // Run the clocks with every flop unknown, then reset
        $display("clocks running with reset released and no reset yet applied");
        repeat (4) @(posedge ref_clk);
        $display("asserting reset");
        #300 rst_n = 1'b0;
        repeat (8) @(posedge ref_clk);
        #200;
        check_outputs("with reset held");

        $display("releasing reset");
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (16) @(posedge ref_clk);
        #200;
        check_outputs("16 reference cycles after release");

        $display("reset_checks = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
