`timescale 1ns/1fs
`include "tdc_raw.svh"

// Decodes the transistor TDC's word on REF falling, as farlock_logic does, and logs each code
module tdc_fit_harness #(
    parameter integer SECL = 22,
    parameter integer SECH = 24
) (
    input  logic                  ref_clk,
    // d_cosim passes at most 32 bits a port, so the raw word comes in two
    input  logic [`TDC_RAW_W-33:0] tdc_raw_high,
    input  logic [31:0]           tdc_raw_low,
    input  logic                  tdc_early,
    input  logic                  tdc_done,
    output logic [4:0]            secl,
    output logic [4:0]            sech,
    output logic                  tdc_rstb
);

    logic [`TDC_RAW_W-1:0] tdc_raw;
    assign tdc_raw = {tdc_raw_high, tdc_raw_low};

    // an invalid word reads +64, which the fit leaves out with the clamped codes
    logic signed [7:0] code;
    logic              valid;
    integer            log_file;

    logic [4:0]        steps_per_event;
    logic [3:0]        odd_correction;
    logic              legal;

    assign secl = 5'(SECL);
    assign sech = 5'(SECH);

    tdc_constants u_constants (
        .secl(secl), .sech(sech),
        .steps_per_event(steps_per_event), .odd_correction(odd_correction), .legal(legal)
    );

    tdc_decode u_decode (
        .raw(tdc_raw), .early(tdc_early), .done(tdc_done),
        .steps_per_event(steps_per_event), .odd_correction(odd_correction),
        .code(code), .valid(valid)
    );

    initial begin
        tdc_rstb = 1'b0;
        log_file = $fopen("tdc_codes.txt", "w");
        @(negedge ref_clk);
        if (legal !== 1'b1)
            $fatal(1, "sections %0d/%0d are not a legal pair, so the decoder has no constants", SECL, SECH);
        tdc_rstb = 1'b1;
    end

    // The word of the REF rising edge 4 ns earlier is read on this falling edge
    always @(negedge ref_clk) begin
        if (tdc_rstb) begin
            $fdisplay(log_file, "%.6f %0d", $realtime, code);
            $fflush(log_file);
        end
    end

endmodule
