`timescale 1ns/1ps

// Behavioural DCO, divider and TDC for the logic testbench
module loop_model #(
    parameter real T_REF_NS  = 8.0,
    parameter real F_REF_MHZ = 125.0,
    parameter int  N_DIV     = 32
) (
    input  logic              ref_clk,
    input  logic        [5:0] coarse,
    input  logic        [7:0] fine,
    output logic              div,
    output logic signed [7:0] tdc_code
);

    // Set by the testbench
    real    step_ps       = 8.0;      // TDC step D
    real    fine_khz      = 200.0;    // DCO frequency per fine LSB
    real    drift_ppm_k   = -40.0;    // DCO drift
    real    temp_c        = 27.0;
    real    band_mhz [0:63];          // DCO frequency at fine 128 and 27 C, per coarse code
    real    time_error_ps = 200.0;    // DIV edge minus REF edge, nearest DIV edge
    logic   force_enable  = 1'b0;
    logic signed [7:0] force_code = '0;

    real      rate_ps_per_ns;
    realtime  last_update;
    logic signed [7:0] sampled;

    function automatic real target_mhz();
        return F_REF_MHZ * N_DIV;
    endfunction

    function automatic real frequency_mhz(input logic [5:0] c, input logic [7:0] f);
        if ($isunknown(c) || $isunknown(f))
            return target_mhz();
        return band_mhz[c] * (1.0 + drift_ppm_k * 1.0e-6 * (temp_c - 27.0)) - fine_khz * 1.0e-3 * ($itor(f) - 128.0);
    endfunction

    // Loop gain in TDC steps per fine LSB per cycle
    function automatic real gain_k();
        return T_REF_NS * 1.0e-9 * fine_khz * 1.0e3 / (target_mhz() * 1.0e6 * step_ps * 1.0e-12);
    endfunction

    // Bands with a uniform step and band c0 at target + offset; the testbench can change single bands
    task automatic set_bands(input int c0, input real offset_mhz, input real step_mhz);
        for (int c = 0; c < 64; c++)
            band_mhz[c] = target_mhz() + offset_mhz - step_mhz * (c - c0);
    endtask

    task automatic advance();
        time_error_ps = time_error_ps + rate_ps_per_ns * ($realtime - last_update);
        last_update   = $realtime;
        // Nearest DIV edge
        while (time_error_ps >= 4000.0)
            time_error_ps = time_error_ps - 8000.0;
        while (time_error_ps < -4000.0)
            time_error_ps = time_error_ps + 8000.0;
    endtask

    task automatic update_rate();
        advance();
        rate_ps_per_ns = (target_mhz() / frequency_mhz(coarse, fine) - 1.0) * 1000.0;
    endtask

    task automatic set_time_error(input real value_ps);
        advance();
        time_error_ps = value_ps;
        update_rate();
    endtask

    task automatic set_temperature(input real value_c);
        advance();
        temp_c = value_c;
        update_rate();
    endtask

    initial begin
        last_update    = 0.0;
        rate_ps_per_ns = 0.0;
        tdc_code       = '0;
        sampled        = '0;
        div            = 1'b0;
        set_bands(32, 0.0, 12.0);
    end

    always @(coarse or fine)
        update_rate();

    // Divider output for the frequency counter; its phase is not tied to time_error_ps
    always begin
        #(N_DIV * 1.0e3 / frequency_mhz(coarse, fine) / 2.0) div = ~div;
    end

    // TDC converts on REF rising and the word is presented from REF falling
    always @(posedge ref_clk) begin
        advance();
        if (force_enable)
            sampled = force_code;
        else if (time_error_ps < 0.0)
            sampled = -8'sd64;
        else if (time_error_ps >= 64.0 * step_ps)
            sampled = 8'sd64;
        else
            sampled = 8'($rtoi(time_error_ps / step_ps));
    end

    always @(negedge ref_clk)
        tdc_code <= sampled;

endmodule
