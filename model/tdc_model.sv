`timescale 1ns/1fs

// Behavioural TDC: REF-to-DIV interval quantised to the fitted step, code presented on REF falling
module tdc_model #(
    parameter real    STEP_PS   = 8.0,
    parameter real    OFFSET_PS = 0.0,
    parameter integer TOP_CODE  = 63,
    parameter real    EARLY_NS  = 1.0
) (
    input  logic              ref_clk,
    input  logic              div_clk,
    output logic signed [7:0] tdc_code
);

    realtime ref_time, div_time;
    bit      div_seen;
    real     interval_ps, steps;

    initial begin
        tdc_code = 8'sd0;
        ref_time = 0;
        div_time = 0;
        div_seen = 0;
    end

    always @(posedge div_clk) begin
        div_time = $realtime;
        div_seen = 1;
    end

    always @(posedge ref_clk)
        ref_time = $realtime;

    // Only the last DIV edge counts: at 125 MHz there is never a second one before REF falls
    always @(negedge ref_clk) begin
        if (!div_seen || div_time < ref_time) begin
            if (div_seen && ref_time - div_time <= EARLY_NS)
                tdc_code <= -8'sd64;
            else
                tdc_code <= 8'sd64;
        end else begin
            interval_ps = (div_time - ref_time) * 1000.0;
            steps = $floor((interval_ps - OFFSET_PS) / STEP_PS);
            if (steps < 0)
                tdc_code <= 8'sd0;
            else if (steps > TOP_CODE)
                tdc_code <= 8'sd64;
            else
                tdc_code <= 8'(int'(steps));
        end
    end

endmodule
