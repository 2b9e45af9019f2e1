`timescale 1ns/1ps

// Digital loop filter: four optional one-pole IIR stages (lambda = 2^-a) feeding a PI section, with a gear
// shift from type-I (gain alpha0, integrator held) to type-II (alpha, rho). The new phase error has to reach
// the DCO code within one REF cycle, so the filter is written in look-ahead form: each register holds only the
// part of its next value that comes from past errors, and the new error enters every sum once, times a
// coefficient registered from the settings. The proportional and integral paths keep their own IIR copies,
// already scaled by their gains, so no gain multiplier sits behind the IIR on the critical path.
module loop_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [7:0]  code,
    input  logic        [5:0]  setpoint,
    input  logic        [7:0]  alpha0,
    input  logic        [7:0]  alpha,
    input  logic        [7:0]  rho,
    input  logic        [7:0]  iir,
    input  logic               load,
    input  logic        [7:0]  load_fine,
    input  logic               run,
    input  logic               type2,
    output logic signed [8:0]  error,
    output logic signed [15:0] fine_wanted
);

    localparam int FRAC = 12;
    localparam int W = 26;
    localparam int KW = 20;
    localparam logic signed [W-1:0] INT_LIMIT = W'(256) <<< FRAC;
    localparam logic signed [W-1:0] FINE_OFFSET = (W'(128) <<< FRAC) + (W'(1) <<< (FRAC - 1)) - W'(1);

    // Phase error
    assign error = code - $signed({3'b000, setpoint});

    // Stage settings, cumulative shifts and the sum of (1 - lambda) over active stages in eighths
    logic [4:1][1:0] a;
    logic [4:0][3:0] a_sum;
    logic [4:0][4:0] weight;

    always_comb begin
        a_sum[0]  = '0;
        weight[0] = '0;
        for (int k = 1; k <= 4; k++) begin
            a[k]      = iir[2*k-2 +: 2];
            a_sum[k]  = a_sum[k-1] + 4'(a[k]);
            weight[k] = weight[k-1] + ((a[k] == 2'd0) ? 5'd0 : 5'd8 - (5'd8 >> a[k]));
        end
    end

    // Coefficient of the new error: mantissa x 2^-(shift + stage shifts) x eighths / 8
    function automatic logic [KW-1:0] coefficient(input logic [7:0] gain, input logic [4:0] eighths,
                                                  input logic [3:0] stage_shift);
        logic [8:0]       product;
        logic [KW+FRAC:0] wide;
        product = 9'(gain[3:0]) * 9'(eighths);
        wide = (KW+FRAC+1)'(product) << FRAC;
        coefficient = KW'(wide >> (6'(stage_shift) + 6'(gain[7:4]) + 6'd3));
    endfunction

    // Mode as seen by the datapath, one cycle behind the sequencer
    logic type2_coming, type2_now, type2_last, gear_shift;
    assign type2_coming = run && type2;
    assign gear_shift   = type2_now && !type2_last;

    // Coefficients for the coming cycle, registered so that neither the settings nor the mode decode sit on
    // a timing path. The datapath therefore changes mode one cycle after the sequencer does.
    logic [1:0][4:1][KW-1:0] k_stage;
    logic [KW-1:0]           k_out_raw, k_int_raw;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k_stage   <= '0;
            k_out_raw <= '0;
            k_int_raw <= '0;
        end else begin
            for (int k = 1; k <= 4; k++) begin
                k_stage[0][k] <= coefficient(type2_coming ? alpha : alpha0, weight[k], a_sum[k]);
                k_stage[1][k] <= coefficient(rho, weight[k], a_sum[k]);
            end
            if (!type2_coming) begin
                k_out_raw <= coefficient(alpha0, 5'd8, a_sum[4]);
                k_int_raw <= '0;
            end else if (!type2_now) begin
                k_out_raw <= coefficient(alpha0, 5'd8, a_sum[4]) + coefficient(rho, 5'd8, a_sum[4]);
                k_int_raw <= coefficient(rho, 5'd8, a_sum[4]) + coefficient(alpha0, 5'd8, a_sum[4])
                           - coefficient(alpha, 5'd8, a_sum[4]);
            end else begin
                k_out_raw <= coefficient(alpha, 5'd8, a_sum[4]) + coefficient(rho, 5'd8, a_sum[4]);
                k_int_raw <= coefficient(rho, 5'd8, a_sum[4]);
            end
        end
    end

    logic signed [KW-1:0] k_out, k_int;
    assign k_out = k_out_raw;
    assign k_int = k_int_raw;

    // Stage-to-stage shifts, registered like the coefficients
    logic [4:1][4:1][3:0] shift_near, shift_far;

    genvar path, k, j;
    generate
        for (k = 1; k <= 4; k++) begin : g_shift_row
            for (j = 1; j <= 4; j++) begin : g_shift
                always_ff @(negedge clk or negedge rst_n) begin
                    if (!rst_n) begin
                        shift_near[k][j] <= '0;
                        shift_far[k][j]  <= '0;
                    end else begin
                        shift_near[k][j] <= a_sum[k] - a_sum[j];
                        shift_far[k][j]  <= a_sum[k] - a_sum[j-1];
                    end
                end
            end
        end
    endgenerate

    // IIR copies for the proportional (0) and integral (1) paths, each stage holding its past-error part
    logic [1:0][4:1][W-1:0] past, past_next;

    generate
        for (path = 0; path < 2; path++) begin : g_path
            for (k = 1; k <= 4; k++) begin : g_stage
                logic signed [KW-1:0] k_new;
                logic signed [W-1:0]  partial [0:k];

                assign k_new = k_stage[path][k];

                assign partial[0] = W'(error) * W'(k_new);
                for (j = 1; j <= k; j++) begin : g_term
                    logic signed [W-1:0] source;
                    assign source = past[path][j];
                    assign partial[j] = partial[j-1]
                                      + (source >>> shift_near[k][j])
                                      - (source >>> shift_far[k][j]);
                end
                assign past_next[path][k] = partial[k];
            end
        end
    endgenerate

    // Integrator and output
    logic signed [W-1:0] integrator, integrator_sum, integral_past, output_sum;

    assign integral_past  = type2_now ? $signed(past[1][4]) : '0;
    assign integrator_sum = integrator + integral_past + W'(error) * W'(k_int);
    assign output_sum     = FINE_OFFSET - integrator - integral_past - $signed(past[0][4]) - W'(error) * W'(k_out);
    assign fine_wanted    = 16'(output_sum >>> FRAC);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= '0;
            past       <= '0;
        end else if (load) begin
            integrator <= (W'(128) - W'(load_fine)) <<< FRAC;
            past       <= '0;
        end else if (run) begin
            // Anti-windup
            if (integrator_sum > INT_LIMIT)
                integrator <= INT_LIMIT;
            else if (integrator_sum < -INT_LIMIT)
                integrator <= -INT_LIMIT;
            else
                integrator <= integrator_sum;
            past       <= past_next;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            type2_now  <= 1'b0;
            type2_last <= 1'b0;
        end else begin
            type2_now  <= type2_coming;
            type2_last <= type2_now;
        end
    end

endmodule
