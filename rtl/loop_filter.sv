`timescale 1ns/1ps

// Loop filter: four one-pole IIR stages (lambda = 2^-a) on the phase error, then y = gain_p x + I with
// I += gain_i x. The IIR registers hold only the part of each stage output that comes from past errors, so
// the new error enters the fine code through one product with a registered coefficient. The output uses
// the gain of the previous update and the integrator takes (old - new gain) x, which makes a change of
// gain_p hitless with the IIR history included. The integrator saturates at the fine range and holds
// while fine is railed.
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
    localparam int GUARD = 8;
    localparam int SUM_FRAC = FRAC + GUARD;
    localparam int W = 22;
    localparam int WI = W + GUARD;
    localparam int WS = 34;
    localparam int KW = 26;

    localparam logic signed [W-1:0]  INT_MAX = W'(128) <<< FRAC;
    localparam logic signed [W-1:0]  INT_MIN = -(W'(127) <<< FRAC);
    localparam logic signed [WS-1:0] FINE_OFFSET = (WS'(256) <<< (SUM_FRAC - 1)) + (WS'(1) <<< (SUM_FRAC - 1));
    localparam logic signed [WS-1:0] ZERO = '0;
    localparam logic signed [WS-1:0] SUM_MAX = WS'(INT_MAX) <<< GUARD;
    localparam logic signed [WS-1:0] SUM_MIN = WS'(INT_MIN) <<< GUARD;

    assign error = code - $signed({3'b000, setpoint});

    // Settings for the coming update
    logic [4:1][1:0] stage_new;
    logic [4:0][3:0] depth;
    logic [4:0][4:0] eighths;

    always_comb begin
        depth[0]   = '0;
        eighths[0] = '0;
        for (int k = 1; k <= 4; k++) begin
            stage_new[k] = iir[2*k-2 +: 2];
            depth[k]     = depth[k-1] + 4'(stage_new[k]);
            eighths[k]   = eighths[k-1] + (5'd8 - (5'd8 >> stage_new[k]));
        end
    end

    function automatic logic signed [KW-1:0] scaled_gain(input logic [7:0] gain, input logic [3:0] extra);
        logic [KW+SUM_FRAC-1:0] wide;
        wide = (KW+SUM_FRAC)'(gain[3:0]) << SUM_FRAC;
        scaled_gain = KW'(wide >> (6'(gain[7:4]) + 6'(extra)));
    endfunction

    // The gain of the last update follows the current one at every update and at load
    logic [7:0] gain_p_now, gain_p_last, gain_i_now;
    logic [7:0] gain_p_last_next;
    logic       integrate_now, railed_now;

    assign gain_p_last_next = (load || run) ? gain_p_now : gain_p_last;

    // IIR mixing shifts and error weights
    logic [4:1][4:1][3:0] shift_near, shift_far, shift_near_next, shift_far_next;
    logic [4:1][22:0]     k_stage, k_stage_next;

    genvar k, j, i;
    generate
        for (k = 1; k <= 4; k++) begin : g_setting
            assign k_stage_next[k] = 23'(eighths[k]) << (SUM_FRAC - 3 - 32'(depth[k]));
            for (j = 1; j <= 4; j++) begin : g_shift
                assign shift_near_next[k][j] = depth[k] - depth[j];
                assign shift_far_next[k][j]  = depth[k] - depth[j-1];
            end
        end
    endgenerate

    // Registered coefficients: direct path of the error, IIR mixing shifts and error weights, gain shifts
    logic signed [KW-1:0] k_output_held, k_output_free, k_integral_held, k_integral_free;
    logic [3:0]           mantissa_last, mantissa_now, mantissa_integral;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_p_now      <= '0;
            gain_p_last     <= '0;
            gain_i_now      <= '0;
            integrate_now   <= 1'b0;
            k_output_held   <= '0;
            k_output_free   <= '0;
            k_integral_held <= '0;
            k_integral_free <= '0;
            shift_near      <= '0;
            shift_far       <= '0;
            k_stage         <= '0;
        end else begin
            gain_p_now    <= gain_p;
            gain_p_last   <= gain_p_last_next;
            gain_i_now    <= gain_i;
            integrate_now <= integrate;

            k_output_held   <= scaled_gain(gain_p_last_next, depth[4]);
            k_output_free   <= scaled_gain(gain_p_last_next, depth[4]) + scaled_gain(gain_i, depth[4]);
            k_integral_held <= scaled_gain(gain_p_last_next, depth[4]) - scaled_gain(gain_p, depth[4]);
            k_integral_free <= scaled_gain(gain_p_last_next, depth[4]) - scaled_gain(gain_p, depth[4])
                             + scaled_gain(gain_i, depth[4]);

            k_stage    <= k_stage_next;
            shift_near <= shift_near_next;
            shift_far  <= shift_far_next;
        end
    end

    // Partial products of the last stage: rows 0..3 of the gain mantissa, each a shift of P4
    logic [3:0][4:0] shift_last, shift_now, shift_integral;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift_last     <= '0;
            shift_now      <= '0;
            shift_integral <= '0;
        end else begin
            for (int i = 0; i < 4; i++) begin
                shift_last[i]     <= 5'(gain_p_last_next[7:4]) + 5'(3 - i);
                shift_now[i]      <= 5'(gain_p[7:4]) + 5'(3 - i);
                shift_integral[i] <= 5'(gain_i[7:4]) + 5'(3 - i);
            end
        end
    end

    assign mantissa_last     = gain_p_last[3:0];
    assign mantissa_now      = gain_p_now[3:0];
    assign mantissa_integral = gain_i_now[3:0];

    // IIR look-ahead parts, 12 fractional bits
    logic [4:1][W-1:0] past;
    logic [4:1][W-1:0] past_next;

    generate
        for (k = 1; k <= 4; k++) begin : g_stage
            logic signed [WI-1:0] term [0:k];
            logic signed [WI-1:0] direct;

            logic signed [WI-1:0] error_wide, weight;
            assign error_wide = WI'(error);
            assign weight     = WI'({1'b0, k_stage[k]});
            assign direct     = error_wide * weight;
            assign term[0] = direct;
            for (j = 1; j <= k; j++) begin : g_term
                logic signed [W-1:0]  state;
                logic signed [WI-1:0] source;
                assign state   = past[j];
                assign source  = WI'(state) <<< GUARD;
                assign term[j] = term[j-1] + (source >>> shift_near[k][j]) - (source >>> shift_far[k][j]);
            end
            assign past_next[k] = W'(term[k] >>> GUARD);
        end
    endgenerate

    // Gain products of P4
    logic signed [WS-1:0] last_stage;
    logic signed [WS-1:0] row_last [0:3];
    logic signed [WS-1:0] row_now [0:3];
    logic signed [WS-1:0] row_integral [0:3];
    logic                 integrating;

    logic signed [W-1:0]  past_last;
    assign past_last   = past[4];
    assign last_stage  = WS'(past_last) <<< (GUARD + 3);
    assign integrating = integrate_now && !railed_now;

    generate
        for (i = 0; i < 4; i++) begin : g_row
            assign row_last[i]     = mantissa_last[i] ? last_stage >>> shift_last[i] : ZERO;
            assign row_now[i]      = mantissa_now[i] ? last_stage >>> shift_now[i] : ZERO;
            assign row_integral[i] = (mantissa_integral[i] && integrating) ? last_stage >>> shift_integral[i] : ZERO;
        end
    endgenerate

    // Output and integrator sums, 20 fractional bits
    logic signed [KW-1:0] k_output, k_integral;
    logic signed [WS-1:0] integral, adjustment, output_sum, integral_sum, adjusted_sum, update_sum;
    logic signed [W-1:0]  integrator, integrator_next;

    logic signed [WS-1:0] error_sum;
    assign error_sum  = WS'(error);
    assign k_output   = integrating ? k_output_free : k_output_held;
    assign k_integral = integrating ? k_integral_free : k_integral_held;
    assign integral   = WS'(integrator) <<< GUARD;
    assign adjustment = adjust ? WS'(adjust_lsb) <<< (SUM_FRAC - 4) : ZERO;

    assign output_sum = FINE_OFFSET - integral - adjustment
                      - row_last[0] - row_last[1] - row_last[2] - row_last[3]
                      - row_integral[0] - row_integral[1] - row_integral[2] - row_integral[3]
                      - error_sum * WS'(k_output);

    assign integral_sum = integral + adjustment
                        + row_last[0] + row_last[1] + row_last[2] + row_last[3]
                        - row_now[0] - row_now[1] - row_now[2] - row_now[3]
                        + row_integral[0] + row_integral[1] + row_integral[2] + row_integral[3]
                        + error_sum * WS'(k_integral);

    assign fine_wanted    = 16'(output_sum >>> SUM_FRAC);
    assign railed         = (fine_wanted <= 0) || (fine_wanted >= 255);
    assign integrator_lsb = 14'(integrator >>> (FRAC - 4));

    // An adjust while the filter is frozen moves the integrator alone
    assign adjusted_sum = integral + adjustment;
    assign update_sum   = run ? integral_sum : adjusted_sum;

    // Saturate at the fine range
    always_comb begin
        if (update_sum > SUM_MAX)
            integrator_next = INT_MAX;
        else if (update_sum < SUM_MIN)
            integrator_next = INT_MIN;
        else
            integrator_next = W'(update_sum >>> GUARD);
    end

    // State
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= '0;
            past       <= '0;
            railed_now <= 1'b0;
        end else if (load) begin
            integrator <= (W'(128) - W'(load_fine)) <<< FRAC;
            past       <= '0;
            railed_now <= 1'b0;
        end else begin
            if (run || adjust)
                integrator <= integrator_next;
            if (run) begin
                past       <= past_next;
                railed_now <= railed;
            end
        end
    end

endmodule
