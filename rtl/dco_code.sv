`timescale 1ns/1ps

// DCO code registers: presets, the band search's coarse code with fine at mid range, the filter's fine code
// clamped to the bank, and coarse moves of one from drift tracking. Hold keeps both codes.
module dco_code (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,
    input  logic               band,
    input  logic               run,
    input  logic               move_up,
    input  logic               move_down,
    input  logic        [5:0]  preset_coarse,
    input  logic        [7:0]  preset_fine,
    input  logic        [5:0]  band_coarse,
    input  logic signed [15:0] fine_wanted,
    output logic        [5:0]  coarse,
    output logic        [7:0]  fine
);

    logic [7:0] fine_clamped;

    assign fine_clamped = (fine_wanted < 0)   ? 8'd0
                        : (fine_wanted > 255) ? 8'd255
                        : fine_wanted[7:0];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse <= 6'd32;
            fine   <= 8'd128;
        end else if (band) begin
            coarse <= band_coarse;
            fine   <= 8'd128;
        end else if (load) begin
            coarse <= preset_coarse;
            fine   <= preset_fine;
        end else if (run) begin
            fine <= fine_clamped;
            if (move_up && coarse != 6'd63)
                coarse <= coarse + 6'd1;
            else if (move_down && coarse != 6'd0)
                coarse <= coarse - 6'd1;
        end
    end

endmodule
