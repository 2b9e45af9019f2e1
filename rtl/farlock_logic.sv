`timescale 1ns/1ps
`include "tdc_raw.svh"

// Logic top: captures the TDC word on REF falling, decodes it and runs the loop on the decoded code
module farlock_logic #(
    parameter logic [4:0] SECL_DEFAULT = 5'd22,
    parameter logic [4:0] SECH_DEFAULT = 5'd24
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,
    input  logic                   div,
    input  logic [`TDC_RAW_W-1:0]  tdc_raw,
    input  logic                   tdc_early,
    input  logic                   tdc_done,
    input  logic [7:0]             reg_addr,
    input  logic [7:0]             reg_wdata,
    input  logic                   reg_we,
    output logic [7:0]             reg_rdata,
    output logic [5:0]             coarse,
    output logic [7:0]             fine,
    output logic                   lock,
    output logic                   div2_sel,
    output logic [4:0]             secl,
    output logic [4:0]             sech,
    output logic                   tdc_rstb
);

    // TDC capture
    logic [`TDC_RAW_W-1:0] raw_captured;
    logic                  early_captured, done_captured;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            raw_captured   <= '0;
            early_captured <= 1'b0;
            done_captured  <= 1'b0;
        end else begin
            raw_captured   <= tdc_raw;
            early_captured <= tdc_early;
            done_captured  <= tdc_done;
        end
    end

    // Decode and loop. A stopped word that decodes to nothing (in the loop bench, a stop that came more
    // than five H events after the first win) carries no phase: the loop is given the previous code
    // again, +64 before the first conversion. K and the odd correction are those of the section
    // registers, from tdc_constants in regs.
    logic signed [7:0] decoded, tdc_code, last_code;
    logic              decoded_valid;
    logic [4:0]        tdc_k;
    logic [3:0]        tdc_odd;

    tdc_decode u_decode (
        .raw(raw_captured), .early(early_captured), .done(done_captured),
        .steps_per_event(tdc_k), .odd_correction(tdc_odd),
        .code(decoded), .valid(decoded_valid)
    );

    assign tdc_code = decoded_valid ? decoded : last_code;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            last_code <= 8'sd64;
        else
            last_code <= tdc_code;
    end

    pll_core #(
        .SECL_DEFAULT(SECL_DEFAULT),
        .SECH_DEFAULT(SECH_DEFAULT)
    ) u_core (
        .ref_clk(ref_clk), .rst_n(rst_n), .div(div), .tdc_code(tdc_code),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .coarse(coarse), .fine(fine), .lock(lock), .div2_sel(div2_sel),
        .secl(secl), .sech(sech), .tdc_k(tdc_k), .tdc_odd(tdc_odd), .tdc_rstb(tdc_rstb)
    );

endmodule
