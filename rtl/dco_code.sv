`timescale 1ns/1ps

// DCO code registers: coarse from the preset, fine from the filter clamped to the bank
module dco_code (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,
    input  logic               run,
    input  logic        [5:0]  preset_coarse,
    input  logic        [7:0]  preset_fine,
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
        end else if (load) begin
            coarse <= preset_coarse;
            fine   <= preset_fine;
        end else if (run) begin
            fine   <= fine_clamped;
        end
    end

endmodule
