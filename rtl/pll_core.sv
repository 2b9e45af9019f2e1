`timescale 1ns/1ps

// Loop logic around a decoded TDC code. Everything runs on REF falling: the code of a REF rising edge is
// presented from the next falling edge, filtered during the following cycle, and the new DCO codes are
// registered on the falling edge after that, 1.5 REF cycles after the edge they answer.
module pll_core #(
    parameter logic [4:0] SECL_DEFAULT = 5'd22,
    parameter logic [4:0] SECH_DEFAULT = 5'd24
) (
    input  logic              ref_clk,
    input  logic              rst_n,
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
    output logic              tdc_rstb
);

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

    // Registers
    logic       enable, hold, restart, use_presets;
    logic [5:0] preset_coarse, setpoint;
    logic [7:0] preset_fine, alpha0, alpha, rho, iir;
    logic [3:0] state;
    logic       loss;

    regs #(
        .SECL_DEFAULT(SECL_DEFAULT),
        .SECH_DEFAULT(SECH_DEFAULT)
    ) u_regs (
        .clk(ref_clk), .rst_n(reset_n),
        .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
        .lock(lock), .loss(loss), .cal_fail(1'b0), .state(state), .coarse(coarse), .fine(fine),
        .enable(enable), .div2_sel(div2_sel), .hold(hold), .restart(restart), .use_presets(use_presets),
        .preset_coarse(preset_coarse), .preset_fine(preset_fine),
        .alpha0(alpha0), .alpha(alpha), .rho(rho), .iir(iir), .setpoint(setpoint),
        .secl(secl), .sech(sech)
    );

    // Sequencer
    logic load, run, type2, detect;

    sequencer u_sequencer (
        .clk(ref_clk), .rst_n(reset_n),
        .enable(enable), .use_presets(use_presets), .hold(hold), .restart(restart), .loss(loss),
        .state(state), .load(load), .run(run), .type2(type2), .detect(detect)
    );

    // Filter
    logic signed [8:0]  error;
    logic signed [15:0] fine_wanted;

    loop_filter u_filter (
        .clk(ref_clk), .rst_n(reset_n),
        .code(tdc_code), .setpoint(setpoint),
        .alpha0(alpha0), .alpha(alpha), .rho(rho), .iir(iir),
        .load(load), .load_fine(preset_fine), .run(run), .type2(type2),
        .error(error), .fine_wanted(fine_wanted)
    );

    // Lock detector
    lock_detect u_lock (
        .clk(ref_clk), .rst_n(reset_n),
        .active(detect), .code(tdc_code), .error(error),
        .lock(lock), .loss(loss)
    );

    // DCO codes
    dco_code u_codes (
        .clk(ref_clk), .rst_n(reset_n),
        .load(load), .run(run),
        .preset_coarse(preset_coarse), .preset_fine(preset_fine), .fine_wanted(fine_wanted),
        .coarse(coarse), .fine(fine)
    );

endmodule
