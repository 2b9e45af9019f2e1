`timescale 1ns/1fs

// pll_core with the behavioural TDC, set up through its registers: from presets, or a cold start.
// Every REF falling edge logs the sequencer state, codes, tracking gains and K estimate.
module model_harness #(
    parameter integer COLD          = 0,
    parameter integer PRESET_COARSE = 32,
    parameter integer PRESET_FINE   = 128,
    parameter integer ALPHA0        = 8'h02,
    parameter integer ALPHA         = 8'h3a,
    parameter integer RHO           = 8'had,
    parameter integer SETPOINT      = 30,
    parameter integer STEP_UP       = 120,
    parameter integer STEP_DOWN     = 120,
    parameter integer FORCE_ALPHA   = 0,
    parameter integer FORCE_RHO     = 0
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic [7:0] code_bits,
    output logic [5:0] coarse,
    output logic [7:0] fine,
    output logic       lock,
    output logic       start
);

    `include "farlock_map.svh"

    logic              rst_n;
    logic signed [7:0] tdc_code;
    logic        [7:0] reg_addr, reg_wdata, reg_rdata;
    logic              reg_we;
    logic              div2_sel, tdc_rstb;
    logic        [4:0] secl, sech;

    tdc_model u_tdc (.ref_clk(ref_clk), .code_bits(code_bits), .tdc_code(tdc_code));

    pll_core u_core (
        .ref_clk(ref_clk), .rst_n(rst_n), .tdc_code(tdc_code),
        .div(div_clk),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .coarse(coarse), .fine(fine), .lock(lock), .div2_sel(div2_sel),
        .secl(secl), .sech(sech), .tdc_rstb(tdc_rstb)
    );

    task automatic write(input logic [7:0] addr, input logic [7:0] data);
        @(negedge ref_clk);
        #1;
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
    endtask

    // Presets go in with the loop disabled, so that it starts from them. A cold start only enables.
    initial begin
        rst_n     = 1'b0;
        reg_addr  = A_STATUS;
        reg_wdata = 8'h00;
        reg_we    = 1'b0;
        #1 rst_n  = 1'b1;
        repeat (3) @(negedge ref_clk);
        if (COLD) begin
            write(A_CTRL, 8'h01);
        end else begin
            write(A_CTRL, 8'h10);
            write(A_COARSE_P, 8'(PRESET_COARSE));
            write(A_FINE_P, 8'(PRESET_FINE));
            write(A_ALPHA0, 8'(ALPHA0));
            write(A_ALPHA, 8'(ALPHA));
            write(A_RHO, 8'(RHO));
            write(A_SETPOINT, 8'(SETPOINT));
            write(A_STEP_UP_P, 8'(STEP_UP));
            write(A_STEP_DOWN_P, 8'(STEP_DOWN));
            write(A_CTRL, 8'h11);
        end
        @(negedge ref_clk);
        #1;
        reg_we   = 1'b0;
        reg_addr = A_STATUS;
    end

    // A cold start runs the DCO from time zero; from presets the DIV phase is held until acquire
    assign start = COLD ? 1'b1 : (rst_n && !reg_we && reg_addr == A_STATUS && reg_rdata[7:4] >= S_ACQUIRE);

    // Gains forced from the first tracking cycle on, for a run at a set bandwidth
    initial begin
        if (FORCE_ALPHA != 0) begin
            wait (u_core.state == S_TRACK);
            force u_core.track_alpha = 8'(FORCE_ALPHA);
            force u_core.track_rho = 8'(FORCE_RHO);
        end
    end

    // Cycle log: time (ns), state, coarse, fine, code, lock, tracking alpha and rho, K estimate
    integer cycle_log;
    initial cycle_log = $fopen("cycles.txt", "w");

    always @(negedge ref_clk) begin
        #2;
        $fdisplay(cycle_log, "%.3f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, u_core.state, coarse, fine,
                  tdc_code, lock, u_core.track_alpha, u_core.track_rho, u_core.k_estimate);
    end

endmodule
