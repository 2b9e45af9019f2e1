`timescale 1ns/1fs

// Loop logic with the behavioural TDC, register set-up from compile-time parameters
module loop_model_harness #(
    parameter real    STEP_PS       = 8.0,
    parameter real    OFFSET_PS     = 0.0,
    parameter integer PRESET_COARSE = 32,
    parameter integer PRESET_FINE   = 128,
    parameter integer ALPHA0        = 8'h02,
    parameter integer ALPHA         = 8'h3a,
    parameter integer RHO           = 8'had,
    parameter integer SETPOINT      = 25
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    output logic [5:0] coarse,
    output logic [7:0] fine,
    output logic       lock,
    output logic       start
);

    logic              rst_n;
    logic signed [7:0] tdc_code;
    logic        [7:0] reg_addr, reg_wdata, reg_rdata;
    logic              reg_we;
    logic              div2_sel, tdc_rstb;
    logic        [4:0] secl, sech;

    tdc_model #(
        .STEP_PS(STEP_PS),
        .OFFSET_PS(OFFSET_PS)
    ) u_tdc (
        .ref_clk(ref_clk), .div_clk(div_clk), .tdc_code(tdc_code)
    );

    pll_core u_core (
        .ref_clk(ref_clk), .rst_n(rst_n), .div(div_clk), .tdc_code(tdc_code),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .coarse(coarse), .fine(fine), .lock(lock), .div2_sel(div2_sel),
        .secl(secl), .sech(sech), .tdc_rstb(tdc_rstb)
    );

    register_setup #(
        .PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE),
        .ALPHA0(ALPHA0), .ALPHA(ALPHA), .RHO(RHO), .SETPOINT(SETPOINT)
    ) u_setup (
        .ref_clk(ref_clk), .reg_rdata(reg_rdata),
        .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .start(start)
    );

endmodule
