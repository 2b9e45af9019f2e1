`timescale 1ns/1ps
`include "tdc_raw.svh"

// Reset test of farlock_logic: every output bit must be known during and after reset
module tb_reset;

    logic                  ref_clk = 1'b0;
    logic                  rst_n = 1'bx;
    logic [`TDC_RAW_W-1:0] tdc_raw;
    logic                  tdc_early, tdc_done;
    logic [7:0]            reg_addr = 8'h01;
    logic [7:0]            reg_wdata = 8'h00;
    logic                  reg_we = 1'b0;
    logic [7:0]            reg_rdata;
    logic [5:0]            coarse;
    logic [7:0]            fine;
    logic                  lock, div2_sel, tdc_rstb;
    logic [4:0]            secl, sech;
    logic                  div = 1'b0;

    int unknown_total = 0;
    int wrong_values = 0;

    always #4 ref_clk = ~ref_clk;

    // DIV runs from the start, unrelated to REF
    always #4.03 div = ~div;

    farlock_logic dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .div(div),
        .tdc_raw(tdc_raw), .tdc_early(tdc_early), .tdc_done(tdc_done),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .coarse(coarse), .fine(fine), .lock(lock), .div2_sel(div2_sel),
        .secl(secl), .sech(sech), .tdc_rstb(tdc_rstb)
    );

    function automatic int count_unknown(input logic [34:0] bits);
        int count = 0;
        for (int i = 0; i < 35; i++)
            if (bits[i] === 1'bx || bits[i] === 1'bz)
                count++;
        return count;
    endfunction

    // Outputs, then the read-back of the sections and of the decoder's constants
    localparam logic [31:0] READ_BACK = {8'h09, 8'h0a, 8'h14, 8'h15};

    task automatic sample(input string label);
        int unknown;
        unknown = count_unknown({reg_rdata, coarse, fine, lock, div2_sel, secl, sech, tdc_rstb});
        for (int n = 0; n < 4; n++) begin
            reg_addr = READ_BACK[8 * n +: 8];
            #0.01 unknown += count_unknown({27'd0, reg_rdata});
        end
        reg_addr = 8'h01;
        #0.01;
        if (unknown != 0)
            $display("FAIL  %0d unknown output bits %s", unknown, label);
        unknown_total += unknown;
    endtask

    initial begin
        // The TDC word is unknown while the TDC sits in reset
        tdc_raw   = 'x;
        tdc_early = 1'bx;
        tdc_done  = 1'bx;

        // Power-on: the reset pin leaves x and is asserted before the first clock edge
        #0.5 rst_n = 1'b0;
        #0.5 sample("at reset assertion");
        repeat (3) @(negedge ref_clk);
        #1 sample("in reset");
        if (tdc_rstb !== 1'b0 || fine !== 8'd128 || coarse !== 6'd32 || lock !== 1'b0) begin
            $display("FAIL  reset values");
            wrong_values++;
        end

        @(posedge ref_clk);
        tdc_raw   = '0;
        tdc_early = 1'b0;
        tdc_done  = 1'b1;
        rst_n     = 1'b1;
        for (int n = 0; n < 40; n++) begin
            @(negedge ref_clk);
            #1 sample("after reset release");
        end
        if (tdc_rstb !== 1'b1) begin
            $display("FAIL  TDC still held in reset");
            wrong_values++;
        end

        $display("reset_x = %0d", unknown_total);
        if (wrong_values != 0)
            $display("%0d reset values wrong", wrong_values);
        if (unknown_total != 0 || wrong_values != 0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
