`timescale 1ns/1ps
`include "tdc_raw.svh"

// Decoder path alone: capture register, tdc_decode and the code register
module decode_path (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic [`TDC_RAW_W-1:0] tdc_raw,
    input  logic                  tdc_early,
    input  logic                  tdc_done,
    output logic signed [7:0]     code
);

    logic [`TDC_RAW_W-1:0] raw_captured;
    logic                  early_captured, done_captured;
    logic signed [7:0]     decoded;
    logic                  decoded_valid;

    tdc_decode u_decode (
        .raw(raw_captured), .early(early_captured), .done(done_captured),
        .code(decoded), .valid(decoded_valid)
    );

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            raw_captured   <= '0;
            early_captured <= 1'b0;
            done_captured  <= 1'b0;
            code           <= 8'sd64;
        end else begin
            raw_captured   <= tdc_raw;
            early_captured <= tdc_early;
            done_captured  <= tdc_done;
            if (decoded_valid)
                code <= decoded;
        end
    end

endmodule
