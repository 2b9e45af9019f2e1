`timescale 1ns/1fs

// Behavioural TDC: the code dco.va quantised from its own phase state, taken at REF rising and
// presented on REF falling, as farlock_logic captures the transistor TDC's word
module tdc_model (
    input  logic              ref_clk,
    input  logic        [7:0] code_bits,
    output logic signed [7:0] tdc_code
);

    logic [7:0] sampled;

    initial begin
        sampled  = 8'd64;
        tdc_code = 8'sd64;
    end

    always @(posedge ref_clk)
        sampled <= code_bits;

    always @(negedge ref_clk)
        tdc_code <= $signed(sampled);

endmodule
