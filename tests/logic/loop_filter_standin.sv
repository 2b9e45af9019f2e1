`timescale 1ns/1ps

// Behavioural loop filter with the ports of rtl/loop_filter.sv, for the logic testbench only. It is written
// as a plain cascade (IIR stages, then PI) and makes no attempt at timing.
module loop_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [7:0]  code,
    input  logic        [5:0]  setpoint,
    input  logic        [7:0]  gain_p,
    input  logic        [7:0]  gain_i,
    input  logic        [7:0]  iir,
    input  logic               integrate,
    input  logic               load,
    input  logic        [7:0]  load_fine,
    input  logic               run,
    input  logic               adjust,
    input  logic signed [13:0] adjust_lsb,
    output logic signed [8:0]  error,
    output logic signed [15:0] fine_wanted,
    output logic signed [13:0] integrator_lsb,
    output logic               railed
);

    localparam int FRAC = 12;
    localparam int W = 32;
    localparam logic signed [W-1:0] INT_LIMIT = W'(128) <<< FRAC;
    localparam logic signed [W-1:0] FINE_OFFSET = (W'(128) <<< FRAC) + (W'(1) <<< (FRAC - 1));

    assign error = code - $signed({3'b000, setpoint});

    // Settings for the next update
    logic [7:0] gain_p_now, gain_i_now, iir_now, gain_p_last;
    logic       integrate_now;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_p_now    <= 8'h02;
            gain_i_now    <= '0;
            iir_now       <= '0;
            integrate_now <= 1'b0;
        end else begin
            gain_p_now    <= gain_p;
            gain_i_now    <= gain_i;
            iir_now       <= iir;
            integrate_now <= integrate;
        end
    end

    function automatic logic signed [W-1:0] scale(input logic [7:0] gain, input logic signed [W-1:0] value);
        scale = (value * $signed({1'b0, gain[3:0]})) >>> gain[7:4];
    endfunction

    // IIR cascade
    logic signed [W-1:0] stage [1:4];
    logic signed [W-1:0] stage_next [1:4];
    logic signed [W-1:0] x;

    always_comb begin
        logic signed [W-1:0] value;
        value = W'(error) <<< FRAC;
        for (int k = 1; k <= 4; k++) begin
            logic [1:0] a;
            a = iir_now[2*k-2 +: 2];
            if (a == 2'd0)
                stage_next[k] = value;
            else
                stage_next[k] = stage[k] + ((value - stage[k]) >>> a);
            value = stage_next[k];
        end
        x = value;
    end

    // PI section
    logic signed [W-1:0] integrator, integrator_next, proportional, y, transfer, increment;
    logic                rail_low, rail_high;

    always_comb begin
        proportional = scale(gain_p_now, x);
        transfer     = (gain_p_now != gain_p_last) ? scale(gain_p_last, x) - proportional : '0;
        increment    = integrate_now ? scale(gain_i_now, x) : '0;
        // Hold while fine sits on the rail the increment pushes towards
        if ((rail_low && increment > 0) || (rail_high && increment < 0))
            increment = '0;
        integrator_next = integrator + transfer + increment;
        if (integrator_next > INT_LIMIT)
            integrator_next = INT_LIMIT;
        else if (integrator_next < -INT_LIMIT)
            integrator_next = -INT_LIMIT;
        y = proportional + integrator_next;
    end

    assign fine_wanted    = 16'((FINE_OFFSET - y) >>> FRAC);
    assign integrator_lsb = 14'(integrator >>> (FRAC - 4));
    assign railed         = (fine_wanted <= 0) || (fine_wanted >= 255);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator  <= '0;
            gain_p_last <= 8'h02;
            rail_low    <= 1'b0;
            rail_high   <= 1'b0;
            for (int k = 1; k <= 4; k++)
                stage[k] <= '0;
        end else if (load) begin
            integrator  <= (W'(128) - W'(load_fine)) <<< FRAC;
            gain_p_last <= gain_p_now;
            rail_low    <= 1'b0;
            rail_high   <= 1'b0;
            for (int k = 1; k <= 4; k++)
                stage[k] <= '0;
        end else if (run) begin
            integrator  <= integrator_next + (adjust ? (W'(adjust_lsb) <<< (FRAC - 4)) : '0);
            gain_p_last <= gain_p_now;
            rail_low    <= fine_wanted <= 0;
            rail_high   <= fine_wanted >= 255;
            for (int k = 1; k <= 4; k++)
                stage[k] <= stage_next[k];
        end else if (adjust) begin
            integrator  <= integrator + (W'(adjust_lsb) <<< (FRAC - 4));
        end
    end

endmodule
