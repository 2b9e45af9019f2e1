`timescale 1ns/1ps
`include "tdc_raw.svh"

// Decoder path alone: capture register, section registers with tdc_constants, tdc_decode and the code
// register
module decode_path (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic [`TDC_RAW_W-1:0] tdc_raw,
    input  logic                  tdc_early,
    input  logic                  tdc_done,
    input  logic [4:0]            secl_in,
    input  logic [4:0]            sech_in,
    output logic signed [7:0]     code
);

    logic [`TDC_RAW_W-1:0] raw_captured;
    logic                  early_captured, done_captured;
    logic [4:0]            secl, sech, steps_per_event;
    logic [3:0]            odd_correction;
    logic signed [7:0]     decoded;
    logic                  decoded_valid;

    tdc_constants u_constants (
        .secl(secl), .sech(sech),
        .steps_per_event(steps_per_event), .odd_correction(odd_correction), .legal()
    );

    tdc_decode u_decode (
        .raw(raw_captured), .early(early_captured), .done(done_captured),
        .steps_per_event(steps_per_event), .odd_correction(odd_correction),
        .code(decoded), .valid(decoded_valid)
    );

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            raw_captured   <= '0;
            early_captured <= 1'b0;
            done_captured  <= 1'b0;
            secl           <= 5'd22;
            sech           <= 5'd24;
            code           <= 8'sd64;
        end else begin
            raw_captured   <= tdc_raw;
            early_captured <= tdc_early;
            done_captured  <= tdc_done;
            secl           <= secl_in;
            sech           <= sech_in;
            if (decoded_valid)
                code <= decoded;
        end
    end

endmodule
