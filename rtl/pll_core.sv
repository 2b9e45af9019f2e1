`timescale 1ns/1ps

// Loop logic around a decoded TDC code. Everything runs on REF falling. The code of a REF rising edge arrives
// on the next falling edge and is registered here on the one after, the filter works on it during the
// following cycle, and the new DCO codes are registered on the falling edge after that, 2.5 REF cycles after
// the edge they answer. DIV is counted in its own domain for the band search.
module pll_core #(
    parameter logic [4:0] SECL_DEFAULT = 5'd22,
    parameter logic [4:0] SECH_DEFAULT = 5'd24
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              div,
    input  logic signed [7:0] tdc_code,
    input  logic        [7:0] reg_addr,
    input  logic        [7:0] reg_wdata,
    input  logic              reg_we,
    output logic        [7:0] reg_rdata,
    output logic        [5:0] coarse,
    output logic        [7:0] fine,
    output logic              lock,
    output logic              div2_sel,
    output logic        [4:0] secl,
    output logic        [4:0] sech,
    output logic        [4:0] tdc_k,
    output logic        [3:0] tdc_odd,
    output logic              tdc_rstb
);

    // Gains as {shift, mantissa}
    localparam logic [7:0] GAIN_UNITY   = 8'h01;
    localparam logic [7:0] RHO_ACQUIRE  = 8'h51;   // 1/32
    localparam logic [5:0] CAL_STEP     = 6'd8;

    `include "farlock_map.svh"

    // Reset synchroniser, asserted at once and released on the second REF falling edge
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n  = reset_pipe[1];
    assign tdc_rstb = reset_n;

    // Code pipeline register, for the slow corner
    logic signed [7:0] code;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            code <= 8'sd64;
        else
            code <= tdc_code;
    end

    logic saturated;
    assign saturated = (code == 8'sd64) || (code == -8'sd64);

    // Registers
    logic       enable, hold, restart, use_presets;
    logic [5:0] preset_coarse, setpoint;
    logic [7:0] preset_fine, alpha0, alpha, rho, iir, preset_step_up, preset_step_down;
    logic [7:0] step_up, step_down, cal_alpha, cal_rho, k_estimate;
    logic [3:0] state, state_next;
    logic       loss, safe;

    regs #(
        .SECL_DEFAULT(SECL_DEFAULT),
        .SECH_DEFAULT(SECH_DEFAULT)
    ) u_regs (
        .clk(ref_clk), .rst_n(reset_n),
        .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
        .lock(lock), .loss(loss), .cal_fail(safe), .state(state), .coarse(coarse), .fine(fine),
        .step_up(step_up), .step_down(step_down), .cal_alpha(cal_alpha), .cal_rho(cal_rho),
        .k_estimate(k_estimate),
        .enable(enable), .div2_sel(div2_sel), .hold(hold), .restart(restart), .use_presets(use_presets),
        .preset_coarse(preset_coarse), .preset_fine(preset_fine),
        .alpha0(alpha0), .alpha(alpha), .rho(rho), .iir(iir), .setpoint(setpoint),
        .secl(secl), .sech(sech), .tdc_k(tdc_k), .tdc_odd(tdc_odd),
        .preset_step_up(preset_step_up), .preset_step_down(preset_step_down)
    );

    // DIV counter and band search
    logic        count_start, count_done, div_seen, band_start, band_done;
    logic [11:0] count;
    logic [5:0]  band_coarse;

    freq_count u_count (
        .clk(ref_clk), .rst_n(reset_n), .div(div), .start(count_start),
        .done(count_done), .count(count), .div_seen(div_seen)
    );

    band_search u_band (
        .clk(ref_clk), .rst_n(reset_n), .start(band_start), .count_done(count_done), .count(count),
        .count_start(count_start), .coarse(band_coarse), .done(band_done)
    );

    // Sequencer
    logic load, band, run, detect, cold_next, calibrated_next;
    logic gain_start, gain_done, gain_fail, steps_start, steps_done, load_steps;
    logic signed [8:0] error;

    sequencer u_sequencer (
        .clk(ref_clk), .rst_n(reset_n),
        .enable(enable), .use_presets(use_presets), .hold(hold), .restart(restart),
        .loss(loss), .lock(lock), .div_seen(div_seen), .error(error), .saturated(saturated),
        .band_done(band_done), .gain_done(gain_done), .gain_fail(gain_fail), .steps_done(steps_done),
        .state(state), .state_next(state_next), .cold_next(cold_next), .calibrated_next(calibrated_next),
        .load(load), .band(band), .run(run), .detect(detect), .safe(safe),
        .band_start(band_start), .gain_start(gain_start), .steps_start(steps_start), .load_steps(load_steps)
    );

    // Gain calibration
    logic        cal_step, step_lower, dither_adjust;
    logic signed [19:0] area;
    logic signed [13:0] dither_lsb;

    assign step_lower = (setpoint >= 6'd32);

    gain_cal u_gain (
        .clk(ref_clk), .rst_n(reset_n), .start(gain_start), .error(error), .saturated(saturated),
        .step_lower(step_lower), .stepped(cal_step),
        .done(gain_done), .fail(gain_fail), .k_estimate(k_estimate), .alpha(cal_alpha), .rho(cal_rho),
        .area(area), .dither_adjust(dither_adjust), .dither_lsb(dither_lsb)
    );

    // Filter settings, presented one cycle ahead of the update they act on
    logic [7:0] gain_p, gain_i, iir_used, track_alpha, track_rho;
    logic       integrate;

    assign track_alpha = calibrated_next ? cal_alpha : alpha;
    assign track_rho   = calibrated_next ? cal_rho : rho;

    always_comb begin
        gain_p    = alpha0;
        gain_i    = 8'h00;
        integrate = 1'b0;
        iir_used  = iir;
        case (state_next)
            S_ACQUIRE: begin
                gain_i    = cold_next ? RHO_ACQUIRE : 8'h00;
                integrate = cold_next;
            end
            S_GAIN_CAL: begin
                gain_p   = GAIN_UNITY;
                iir_used = 8'h00;
            end
            S_STEP_CAL: begin
                gain_i    = RHO_ACQUIRE;
                integrate = 1'b1;
            end
            S_TRACK: begin
                gain_p    = track_alpha;
                gain_i    = track_rho;
                integrate = 1'b1;
            end
            default: ;
        endcase
    end

    // Filter
    logic [5:0]         setpoint_used;
    logic signed [15:0] fine_wanted;
    logic signed [13:0] integrator_lsb, adjust_lsb, track_adjust_lsb;
    logic signed [17:0] ramp;
    logic               railed, adjust, track_adjust, move_up, move_down;

    assign adjust     = track_adjust || dither_adjust;
    assign adjust_lsb = dither_adjust ? dither_lsb : track_adjust_lsb;

    assign setpoint_used = !cal_step ? setpoint : step_lower ? setpoint - CAL_STEP : setpoint + CAL_STEP;

    loop_filter u_filter (
        .clk(ref_clk), .rst_n(reset_n),
        .code(code), .setpoint(setpoint_used),
        .gain_p(gain_p), .gain_i(gain_i), .iir(iir_used), .integrate(integrate),
        .load(load), .load_fine(band ? 8'd128 : preset_fine), .run(run),
        .adjust(adjust), .adjust_lsb(adjust_lsb), .ramp(ramp),
        .error(error), .fine_wanted(fine_wanted), .integrator_lsb(integrator_lsb), .railed(railed)
    );

    // Coarse steps and drift tracking
    drift_track u_drift (
        .clk(ref_clk), .rst_n(reset_n),
        .calibrate(steps_start), .calibrating(state == S_STEP_CAL), .tracking(state == S_TRACK && lock),
        .load_steps(load_steps), .preset_step_up(preset_step_up), .preset_step_down(preset_step_down),
        .fine(fine), .railed(railed), .integrator_lsb(integrator_lsb), .error(error), .ramp(ramp),
        .adjust(track_adjust), .adjust_lsb(track_adjust_lsb), .move_up(move_up), .move_down(move_down),
        .cal_done(steps_done), .step_up(step_up), .step_down(step_down)
    );

    // Lock detector
    lock_detect u_lock (
        .clk(ref_clk), .rst_n(reset_n),
        .active(detect), .code(code), .error(error),
        .lock(lock), .loss(loss)
    );

    // DCO codes
    dco_code u_codes (
        .clk(ref_clk), .rst_n(reset_n),
        .load(load), .band(band), .run(run), .move_up(move_up), .move_down(move_down),
        .preset_coarse(preset_coarse), .preset_fine(preset_fine), .band_coarse(band_coarse),
        .fine_wanted(fine_wanted),
        .coarse(coarse), .fine(fine)
    );

endmodule
