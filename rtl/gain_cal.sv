`timescale 1ns/1ps

// Closed-loop gain calibration. With the integrator frozen and the proportional gain at 1, the setpoint is
// stepped by 8 codes and back, 8 steps in all, and the error after each step is summed with the step's sign.
// Whatever the loop latency, the phase must move by the step, so the error area of one step is 8 / K and
// the total area A gives K = 64 / A. The tracking gains scale with 1 / K and so are plain products of A:
// alpha = 1.2 x 0.05 / K and rho = 0.0125 x 0.05 / K.
//
// A noiseless loop at alpha = 1 stops as soon as the phase enters the code of the new setpoint, a code short
// of the full step, which read K 11 % high at K = 0.025. A square wave of +-16 LSB on the integrator, 16
// cycles a period, keeps the phase moving over a few codes, so the settled phase is a smooth function of
// the setpoint. The dither sums to zero over every window.
module gain_cal #(
    parameter int SETTLE_CYCLES = 32,
    parameter int WINDOW        = 256,
    parameter int AREA_MIN      = 534,    // K = 0.12
    parameter int AREA_MAX      = 3200    // K = 0.02
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic signed [8:0] error,
    input  logic              saturated,
    input  logic              step_lower,
    output logic              stepped,
    output logic              done,
    output logic              fail,
    output logic        [7:0] k_estimate,
    output logic        [7:0] alpha,
    output logic        [7:0] rho,
    output logic signed [19:0] area,
    output logic              dither_adjust,
    output logic signed [13:0] dither_lsb
);

    localparam int STEPS = 8;
    localparam int DITHER_HALF = 8;
    localparam logic signed [13:0] DITHER = 14'sd256;   // 16 LSB, 4 fractional bits
    localparam logic signed [19:0] LOW  = 20'(AREA_MIN);
    localparam logic signed [19:0] HIGH = 20'(AREA_MAX);

    // Gain as {shift, mantissa}: the four bits below and at the leading one, rounded, with shift = 27 - its
    // position. A value rounding up to 16 takes mantissa 8 and one shift less.
    function automatic logic [7:0] encode(input logic [39:0] value_q24);
        logic [4:0]  top;
        logic [39:0] shifted;
        logic [5:0]  rounded;
        top = 5'd12;
        for (int k = 13; k <= 27; k++)
            if (value_q24[k])
                top = 5'(k);
        if (|value_q24[39:28])
            encode = 8'h0f;
        else begin
            shifted = value_q24 >> (top - 5'd4);
            rounded = (6'(shifted[4:0]) + 6'd1) >> 1;
            if (rounded == 6'd16)
                encode = {4'(5'd26 - top), 4'd8};
            else
                encode = {4'(5'd27 - top), rounded[3:0]};
        end
    endfunction

    typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, DIVIDE} phase_t;
    phase_t      phase;
    logic [8:0]  cycle;
    logic [2:0]  window_index;
    logic [3:0]  divide_bit;
    logic [27:0] remainder;
    logic        saturated_seen, dither_high;

    // An error that starts at -8 after its step counts positive
    logic signed [8:0] signed_error;
    assign signed_error = (stepped ^ step_lower) ? -error : error;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            cycle          <= '0;
            window_index   <= '0;
            divide_bit     <= '0;
            remainder      <= '0;
            saturated_seen <= 1'b0;
            stepped        <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            area           <= '0;
            k_estimate     <= '0;
            alpha          <= 8'h3a;
            rho            <= 8'had;
            dither_adjust  <= 1'b0;
            dither_lsb     <= '0;
            dither_high    <= 1'b0;
        end else begin
            done          <= 1'b0;
            dither_adjust <= 1'b0;

            // Dither, from the start of the settling time to the end of the last window
            if (phase == IDLE && start) begin
                dither_adjust <= 1'b1;
                dither_lsb    <= -DITHER;
                dither_high   <= 1'b0;
            end else if ((phase == SETTLE || phase == MEASURE) && cycle[2:0] == 3'(DITHER_HALF - 1)) begin
                dither_adjust <= 1'b1;
                if (phase == MEASURE && cycle == 9'(WINDOW - 1) && window_index == 3'(STEPS - 1))
                    dither_lsb <= dither_high ? -DITHER : DITHER;
                else
                    dither_lsb <= dither_high ? -(DITHER <<< 1) : (DITHER <<< 1);
                dither_high <= ~dither_high;
            end

            case (phase)
                IDLE:
                    if (start) begin
                        phase          <= SETTLE;
                        cycle          <= '0;
                        saturated_seen <= 1'b0;
                        fail           <= 1'b0;
                        area           <= '0;
                    end
                SETTLE: begin
                    cycle <= cycle + 9'd1;
                    if (cycle == 9'(SETTLE_CYCLES - 1)) begin
                        phase        <= MEASURE;
                        cycle        <= '0;
                        window_index <= '0;
                        stepped      <= 1'b1;
                    end
                end
                MEASURE: begin
                    area  <= area + 20'(signed_error);
                    cycle <= cycle + 9'd1;
                    if (saturated)
                        saturated_seen <= 1'b1;
                    if (cycle == 9'(WINDOW - 1)) begin
                        cycle        <= '0;
                        window_index <= window_index + 3'd1;
                        stepped      <= ~stepped;
                        if (window_index == 3'(STEPS - 1)) begin
                            phase      <= DIVIDE;
                            stepped    <= 1'b0;
                            divide_bit <= 4'd9;
                            k_estimate <= '0;
                        end
                    end
                end
                DIVIDE: begin
                    // K x 2048 = 131072 / A, rounded, one quotient bit a cycle
                    if (divide_bit == 4'd9) begin
                        remainder  <= 28'(64 * 2048) + 28'(area[19:1]);
                        divide_bit <= (area > 20'sd512) ? 4'd8 : 4'd0;
                        if (area <= 20'sd512)
                            k_estimate <= (area > 0) ? 8'hff : 8'h00;
                    end else if (divide_bit != 4'd0) begin
                        if (area > 0 && remainder >= (28'(area) << (divide_bit - 4'd1))) begin
                            remainder  <= remainder - (28'(area) << (divide_bit - 4'd1));
                            k_estimate <= k_estimate | (8'd1 << (divide_bit - 4'd1));
                        end
                        divide_bit <= divide_bit - 4'd1;
                    end else begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        fail  <= saturated_seen || area < LOW || area > HIGH;
                        if (area > 0) begin
                            alpha <= encode(40'(area[18:0]) * 40'd15729);
                            rho   <= encode((40'(area[18:0]) * 40'd2621) >> 4);
                        end
                    end
                end
                default: phase <= IDLE;
            endcase
        end
    end

endmodule
