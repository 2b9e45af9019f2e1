`timescale 1ns/1ps

// Behavioural DCO, divider and TDC for the logic testbench
module loop_model #(
    parameter real STEP_PS   = 8.0,
    parameter real T_REF_NS  = 8.0,
    parameter real BAND_LSB  = 60.0
) (
    input  logic              ref_clk,
    input  logic        [5:0] coarse,
    input  logic        [7:0] fine,
    output logic signed [7:0] tdc_code
);

    // Set by the testbench
    real    gain_k       = 0.05;   // phase change per cycle in TDC steps per fine LSB
    real    residual_lsb = 0.0;    // frequency error of the preset codes, in fine LSB
    real    time_error_ps = 200.0; // DIV edge minus REF edge
    logic   force_enable = 1'b0;
    logic signed [7:0] force_code = '0;

    real      rate_ps_per_ns;
    realtime  last_update;
    logic signed [7:0] sampled;

    // Frequency offset as a rate of change of the DIV-to-REF interval
    function automatic real rate_of(input logic [5:0] c, input logic [7:0] f);
        real y_equivalent;
        y_equivalent = (128.0 - f) - BAND_LSB * ($itor(c) - 32.0) + residual_lsb;
        return -gain_k * STEP_PS * y_equivalent / T_REF_NS;
    endfunction

    task automatic advance();
        time_error_ps = time_error_ps + rate_ps_per_ns * ($realtime - last_update);
        last_update   = $realtime;
    endtask

    // Restart the phase integration from a given interval
    task automatic set_time_error(input real value_ps);
        time_error_ps  = value_ps;
        last_update    = $realtime;
        rate_ps_per_ns = rate_of(coarse, fine);
    endtask

    initial begin
        last_update    = 0.0;
        rate_ps_per_ns = 0.0;
        tdc_code       = '0;
        sampled        = '0;
    end

    always @(coarse or fine) begin
        advance();
        rate_ps_per_ns = rate_of(coarse, fine);
    end

    // TDC converts on REF rising and the word is presented from REF falling
    always @(posedge ref_clk) begin
        advance();
        if (force_enable)
            sampled = force_code;
        else if (time_error_ps < 0.0)
            sampled = -8'sd64;
        else if (time_error_ps >= 64.0 * STEP_PS)
            sampled = 8'sd64;
        else
            sampled = 8'($rtoi(time_error_ps / STEP_PS));
    end

    always @(negedge ref_clk)
        tdc_code <= sampled;

endmodule
