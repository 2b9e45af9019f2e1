`timescale 1ns/1ps

// Loop filter: four one-pole IIR stages (lambda = 2^-a) on the phase error, then y = gain_p x + I with
// I += gain_i x. The IIR registers hold only the part of each stage output that comes from past errors, and
// every sum is a carry-save tree with one carry-propagate adder, so the fine code is a registered part plus
// the code and setpoint rows of one registered coefficient. The output uses the gain of the previous update
// and the integrator takes (old - new gain) x, which makes a change of gain_p hitless with the IIR history
// included. The integrator is kept within the fine range and holds while fine sits on the rail it is pushed to.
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
    input  logic signed [17:0] ramp,
    output logic signed [8:0]  error,
    output logic signed [15:0] fine_wanted,
    output logic signed [13:0] integrator_lsb,
    output logic               railed
);

    // State in fine LSB with 12 fractional bits. The IIR and integrator sums carry 16, the output sum 8,
    // and the coefficients 20 so that their rows can be truncated.
    localparam int FRAC = 12;
    localparam int SUM_FRAC = 16;
    localparam int OUT_FRAC = 8;
    localparam int COEF_FRAC = 20;
    localparam int W = 22;
    localparam int WR = 26;
    localparam int WS = 32;
    localparam int N = 30;

    localparam logic signed [WR-1:0] INT_MAX = WR'(128) <<< FRAC;
    localparam logic signed [WR-1:0] INT_MIN = -(WR'(127) <<< FRAC);
    localparam logic signed [WS-1:0] ZERO = '0;

    assign error = code - $signed({3'b000, setpoint});

    // Booth digits of the code and the setpoint, three bits each
    logic [3:0][2:0] code_digit, setpoint_digit;

    assign code_digit[0]     = {code[1:0], 1'b0};
    assign code_digit[1]     = code[3:1];
    assign code_digit[2]     = code[5:3];
    assign code_digit[3]     = code[7:5];
    assign setpoint_digit[0] = {setpoint[1:0], 1'b0};
    assign setpoint_digit[1] = setpoint[3:1];
    assign setpoint_digit[2] = setpoint[5:3];
    assign setpoint_digit[3] = {2'b00, setpoint[5]};

    // Sum of up to N operands: 3:2 compressor levels, then one adder
    function automatic logic [WS-1:0] tree_sum(input logic [N*WS-1:0] operands, input int count);
        logic [N*WS-1:0] level, next;
        logic [WS-1:0]   a, b, c;
        int              have, made;
        level = operands;
        have  = count;
        for (int step = 0; step < 9; step++) begin
            if (have > 2) begin
                next = '0;
                made = 0;
                for (int group = 0; group < N / 3; group++) begin
                    if (3 * group + 2 < have) begin
                        a = level[(3 * group) * WS +: WS];
                        b = level[(3 * group + 1) * WS +: WS];
                        c = level[(3 * group + 2) * WS +: WS];
                        next[made * WS +: WS]       = a ^ b ^ c;
                        next[(made + 1) * WS +: WS] = ((a & b) | (a & c) | (b & c)) << 1;
                        made = made + 2;
                    end
                end
                for (int rest = 0; rest < N; rest++) begin
                    if (rest >= 3 * (have / 3) && rest < have) begin
                        next[made * WS +: WS] = level[rest * WS +: WS];
                        made = made + 1;
                    end
                end
                level = next;
                have  = made;
            end
        end
        tree_sum = level[0 +: WS] + level[WS +: WS];
    endfunction

    // Radix-4 Booth row for the digit -2 bits[2] + bits[1] + bits[0], taking the registered negative of the
    // coefficient for a negative digit
    function automatic logic signed [WS-1:0] booth_row(input logic [2:0] bits,
                                                      input logic signed [WS-1:0] positive, negative,
                                                      input int weight, input int drop);
        logic                 one, two;
        logic signed [WS-1:0] coefficient;
        one         = bits[1] ^ bits[0];
        two         = (bits[2] & ~bits[1] & ~bits[0]) | (~bits[2] & bits[1] & bits[0]);
        coefficient = bits[2] ? negative : positive;
        booth_row   = (one ? coefficient <<< weight : two ? coefficient <<< (weight + 1) : ZERO) >>> drop;
    endfunction

    // The error as four code rows and four setpoint rows of one coefficient, code - setpoint
    function automatic logic [8*WS-1:0] error_rows(input logic [11:0] code_digits, setpoint_digits,
                                                   input logic signed [WS-1:0] positive, negative,
                                                   input int drop);
        for (int d = 0; d < 4; d++) begin
            error_rows[d*WS +: WS]     = booth_row(code_digits[3*d +: 3], positive, negative, 2*d, drop);
            error_rows[(4+d)*WS +: WS] = booth_row(setpoint_digits[3*d +: 3], negative, positive, 2*d, drop);
        end
    endfunction

    function automatic logic signed [WS-1:0] scaled_gain(input logic [7:0] gain);
        scaled_gain = WS'((WS'(gain[3:0]) << COEF_FRAC) >> gain[7:4]);
    endfunction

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

    // The gain of the last update follows the current one at every update and at load
    logic [7:0] gain_p_now, gain_p_last, gain_i_now, gain_p_last_next;
    logic       integrate_now, held_now;

    assign gain_p_last_next = (load || run) ? gain_p_now : gain_p_last;

    // IIR mixing shifts and error weights
    logic [4:1][4:1][3:0]  shift_near, shift_far, shift_near_next, shift_far_next;
    logic [4:1][WS-1:0]    weight, weight_negative, weight_next;

    genvar k, j, i;
    generate
        for (k = 1; k <= 4; k++) begin : g_setting
            assign weight_next[k] = WS'(eighths[k]) << (COEF_FRAC - 3 - 32'(depth[k]));
            for (j = 1; j <= 4; j++) begin : g_shift
                assign shift_near_next[k][j] = depth[k] - depth[j];
                assign shift_far_next[k][j]  = depth[k] - depth[j-1];
            end
        end
    endgenerate

    // Registered coefficients of the error in 2^-20 for the output and the integrator, with the integral term
    // and without it, and their negatives
    logic signed [WS-1:0] gain_last_scaled, gain_now_scaled, gain_integral_scaled;
    logic signed [WS-1:0] out_held, out_free, int_held, int_free;
    logic signed [WS-1:0] out_held_negative, out_free_negative, int_held_negative, int_free_negative;
    logic [3:0][4:0]      shift_last, shift_now, shift_integral;

    logic signed [WS-1:0] out_held_next, out_free_next, int_held_next, int_free_next;
    logic signed [WS-1:0] out_held_negative_next, out_free_negative_next;
    logic signed [WS-1:0] int_held_negative_next, int_free_negative_next;

    // The stage depth is applied after the sums to keep the IIR setting off the long part of this path
    logic [3:0] depth_total;

    assign depth_total          = (4'(stage_new[1]) + 4'(stage_new[2])) + (4'(stage_new[3]) + 4'(stage_new[4]));
    assign gain_last_scaled     = scaled_gain(gain_p_last_next);
    assign gain_now_scaled      = scaled_gain(gain_p);
    assign gain_integral_scaled = scaled_gain(gain_i);

    // Each coefficient is one small tree, with -a written as ~a + 1
    function automatic logic signed [WS-1:0] sum_of(input logic signed [WS-1:0] first, second, third,
                                                   input int constant, input logic [3:0] depth);
        sum_of = $signed(tree_sum({WS'(constant), third, second, first}, 4)) >>> depth;
    endfunction

    assign out_held_next          = sum_of(gain_last_scaled, ZERO, ZERO, 0, depth_total);
    assign out_free_next          = sum_of(gain_last_scaled, gain_integral_scaled, ZERO, 0, depth_total);
    assign out_held_negative_next = sum_of(~gain_last_scaled, ZERO, ZERO, 1, depth_total);
    assign out_free_negative_next = sum_of(~gain_last_scaled, ~gain_integral_scaled, ZERO, 2, depth_total);
    assign int_held_next          = sum_of(gain_last_scaled, ~gain_now_scaled, ZERO, 1, depth_total);
    assign int_free_next          = sum_of(gain_last_scaled, ~gain_now_scaled, gain_integral_scaled, 1, depth_total);
    assign int_held_negative_next = sum_of(gain_now_scaled, ~gain_last_scaled, ZERO, 1, depth_total);
    assign int_free_negative_next = sum_of(gain_now_scaled, ~gain_last_scaled, ~gain_integral_scaled, 2, depth_total);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_p_now        <= '0;
            gain_p_last       <= '0;
            gain_i_now        <= '0;
            integrate_now     <= 1'b0;
            out_held          <= '0;
            out_free          <= '0;
            int_held          <= '0;
            int_free          <= '0;
            out_held_negative <= '0;
            out_free_negative <= '0;
            int_held_negative <= '0;
            int_free_negative <= '0;
            shift_near        <= '0;
            shift_far         <= '0;
            weight            <= '0;
            weight_negative   <= '0;
            shift_last        <= '0;
            shift_now         <= '0;
            shift_integral    <= '0;
        end else begin
            gain_p_now    <= gain_p;
            gain_p_last   <= gain_p_last_next;
            gain_i_now    <= gain_i;
            integrate_now <= integrate;

            out_held          <= out_held_next;
            out_free          <= out_free_next;
            out_held_negative <= out_held_negative_next;
            out_free_negative <= out_free_negative_next;
            int_held          <= int_held_next;
            int_free          <= int_free_next;
            int_held_negative <= int_held_negative_next;
            int_free_negative <= int_free_negative_next;

            shift_near <= shift_near_next;
            shift_far  <= shift_far_next;
            weight     <= weight_next;
            for (int k = 1; k <= 4; k++)
                weight_negative[k] <= -weight_next[k];

            for (int i = 0; i < 4; i++) begin
                shift_last[i]     <= 5'(gain_p_last_next[7:4]) + 5'(3 - i);
                shift_now[i]      <= 5'(gain_p[7:4]) + 5'(3 - i);
                shift_integral[i] <= 5'(gain_i[7:4]) + 5'(3 - i);
            end
        end
    end

    // Integrator, kept one increment beyond the range at most and saturated where it is read
    logic signed [WR-1:0] integrator;
    logic signed [W-1:0]  integral;
    logic                 integrating;

    assign integral = (integrator > INT_MAX) ? W'(INT_MAX)
                    : (integrator < INT_MIN) ? W'(INT_MIN)
                    : W'(integrator);
    assign integrating    = integrate_now && !held_now;
    assign integrator_lsb = 14'(integral >>> (FRAC - 4));

    // IIR look-ahead parts, 12 fractional bits
    logic [4:1][W-1:0] past, past_next;

    generate
        for (k = 1; k <= 4; k++) begin : g_stage
            logic [N*WS-1:0]      operands;
            logic signed [WS-1:0] sum;

            for (j = 1; j <= k; j++) begin : g_term
                logic signed [W-1:0]  state;
                logic signed [WS-1:0] source;
                assign state  = past[j];
                assign source = WS'(state) <<< (SUM_FRAC - FRAC);
                assign operands[(2*j-2)*WS +: WS] = source >>> shift_near[k][j];
                assign operands[(2*j-1)*WS +: WS] = ~(source >>> shift_far[k][j]);
            end
            assign operands[2*k*WS +: 8*WS] = error_rows(code_digit, setpoint_digit, weight[k], weight_negative[k],
                                                         COEF_FRAC - SUM_FRAC);
            assign operands[(2*k+8)*WS +: WS] = WS'(k);
            assign operands[N*WS-1:(2*k+9)*WS] = '0;

            assign sum          = tree_sum(operands, 2*k + 9);
            assign past_next[k] = W'(sum >>> (SUM_FRAC - FRAC));
        end
    endgenerate

    // Rows of the gains times P4, 16 fractional bits
    logic signed [W-1:0]  last_stage;
    logic signed [WS-1:0] last_wide;
    logic [3:0][WS-1:0]   row_last, row_now, row_integral;

    assign last_stage = past[4];
    assign last_wide  = WS'(last_stage) <<< (SUM_FRAC - FRAC + 3);

    generate
        for (i = 0; i < 4; i++) begin : g_row
            assign row_last[i]     = gain_p_last[i] ? last_wide >>> shift_last[i] : ZERO;
            assign row_now[i]      = gain_p_now[i] ? last_wide >>> shift_now[i] : ZERO;
            assign row_integral[i] = (gain_i_now[i] && integrating) ? last_wide >>> shift_integral[i] : ZERO;
        end
    endgenerate

    // Output: fine = floor(128 + 1/2 - I - adjust - (gain_last + gain_i) x), 8 fractional bits
    logic signed [WS-1:0] out_coefficient, out_coefficient_negative, adjustment;
    logic [N*WS-1:0]      out_operands;
    logic signed [WS-1:0] out_sum;

    assign out_coefficient          = integrating ? out_free : out_held;
    assign out_coefficient_negative = integrating ? out_free_negative : out_held_negative;
    assign adjustment               = adjust ? WS'(adjust_lsb) <<< (SUM_FRAC - 4) : ZERO;

    assign out_operands[0*WS +: WS] = ~(WS'(integral) >>> (FRAC - OUT_FRAC));
    assign out_operands[1*WS +: WS] = ~(adjustment >>> (SUM_FRAC - OUT_FRAC));
    generate
        for (i = 0; i < 4; i++) begin : g_out_rows
            assign out_operands[(2+i)*WS +: WS] = ~($signed(row_last[i]) >>> (SUM_FRAC - OUT_FRAC));
            assign out_operands[(6+i)*WS +: WS] = ~($signed(row_integral[i]) >>> (SUM_FRAC - OUT_FRAC));
        end
    endgenerate
    assign out_operands[10*WS +: 8*WS] = error_rows(code_digit, setpoint_digit, out_coefficient_negative,
                                                    out_coefficient, COEF_FRAC - OUT_FRAC);
    // 128 + 1/2, and one LSB for each of the ten inverted operands
    assign out_operands[18*WS +: WS] = (WS'(257) <<< (OUT_FRAC - 1)) + WS'(10);
    assign out_operands[N*WS-1:19*WS] = '0;

    assign out_sum     = tree_sum(out_operands, 19);
    assign fine_wanted = 16'(out_sum >>> OUT_FRAC);
    assign railed      = (fine_wanted <= 0) || (fine_wanted >= 255);

    // Integrator update: I + adjust + ramp + (gain_i + gain_last - gain_now) x, 16 fractional bits
    logic signed [WS-1:0] int_coefficient, int_coefficient_negative;
    logic [N*WS-1:0]      int_operands;
    logic signed [WS-1:0] int_sum;

    assign int_coefficient          = integrating ? int_free : int_held;
    assign int_coefficient_negative = integrating ? int_free_negative : int_held_negative;

    assign int_operands[0*WS +: WS] = WS'(integral) <<< (SUM_FRAC - FRAC);
    assign int_operands[1*WS +: WS] = adjustment;
    generate
        for (i = 0; i < 4; i++) begin : g_int_rows
            assign int_operands[(2+i)*WS +: WS]  = row_last[i];
            assign int_operands[(6+i)*WS +: WS]  = row_integral[i];
            assign int_operands[(10+i)*WS +: WS] = ~row_now[i];
        end
    endgenerate
    assign int_operands[14*WS +: 8*WS] = error_rows(code_digit, setpoint_digit, int_coefficient,
                                                    int_coefficient_negative, COEF_FRAC - SUM_FRAC);
    assign int_operands[22*WS +: WS] = WS'(4);
    assign int_operands[23*WS +: WS] = integrating ? WS'(ramp) : ZERO;
    assign int_operands[N*WS-1:24*WS] = '0;

    assign int_sum = tree_sum(int_operands, 24);

    // The integrator holds at the next update while fine sits on the rail that this update's x pushes it
    // to: a positive x raises y, which drives fine to 0.
    logic [3:0]           depth_now;
    logic signed [W:0]    stage_out;
    logic                 pushed;

    assign stage_out = (W+1)'(last_stage) + (((W+1)'(error) <<< FRAC) >>> depth_now);
    assign pushed    = (fine_wanted <= 0 && stage_out > 0) || (fine_wanted >= 255 && stage_out < 0);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            depth_now <= '0;
        else
            depth_now <= depth_total;
    end

    // State
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= '0;
            past       <= '0;
            held_now   <= 1'b0;
        end else if (load) begin
            integrator <= (WR'(128) - WR'(load_fine)) <<< FRAC;
            past       <= '0;
            held_now   <= 1'b0;
        end else if (run) begin
            integrator <= WR'(int_sum >>> (SUM_FRAC - FRAC));
            past       <= past_next;
            held_now   <= pushed;
        end else if (adjust) begin
            // an adjust while the filter is frozen moves the integrator alone
            integrator <= WR'(integral) + (WR'(adjust_lsb) <<< (FRAC - 4));
        end
    end

endmodule
