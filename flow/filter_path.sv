`timescale 1ns/1ps

// Filter path alone: code register, loop_filter and a fine register with the clamp of dco_code
module filter_path (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic signed [7:0] tdc_code,
    input  logic        [5:0] setpoint_in,
    input  logic        [7:0] gain_p_in,
    input  logic        [7:0] gain_i_in,
    input  logic        [7:0] iir_in,
    input  logic        [7:0] preset_fine_in,
    input  logic        [3:0] control_in,
    input  logic signed [13:0] adjust_lsb_in,
    input  logic signed [17:0] ramp_in,
    output logic        [7:0] fine,
    output logic signed [13:0] integrator_lsb,
    output logic              railed
);

    // Register outputs, as the register file and the sequencer give them
    logic signed [7:0]  code;
    logic        [5:0]  setpoint;
    logic        [7:0]  gain_p, gain_i, iir, preset_fine;
    logic               integrate, load, run, adjust;
    logic signed [13:0] adjust_lsb;
    logic signed [17:0] ramp;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            code          <= '0;
            setpoint      <= '0;
            gain_p        <= '0;
            gain_i        <= '0;
            iir           <= '0;
            preset_fine   <= '0;
            {integrate, load, run, adjust} <= '0;
            adjust_lsb    <= '0;
            ramp          <= '0;
        end else begin
            code          <= tdc_code;
            setpoint      <= setpoint_in;
            gain_p        <= gain_p_in;
            gain_i        <= gain_i_in;
            iir           <= iir_in;
            preset_fine   <= preset_fine_in;
            {integrate, load, run, adjust} <= control_in;
            adjust_lsb    <= adjust_lsb_in;
            ramp          <= ramp_in;
        end
    end

    logic signed [8:0]  error;
    logic signed [15:0] fine_wanted;

    loop_filter u_filter (
        .clk(ref_clk), .rst_n(rst_n), .code(code), .setpoint(setpoint),
        .gain_p(gain_p), .gain_i(gain_i), .iir(iir), .integrate(integrate),
        .load(load), .load_fine(preset_fine), .run(run), .adjust(adjust), .adjust_lsb(adjust_lsb), .ramp(ramp),
        .error(error), .fine_wanted(fine_wanted), .integrator_lsb(integrator_lsb), .railed(railed)
    );

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            fine <= 8'd128;
        else if (load)
            fine <= preset_fine;
        else if (run)
            fine <= (fine_wanted < 0) ? 8'd0 : (fine_wanted > 255) ? 8'd255 : fine_wanted[7:0];
    end

endmodule
