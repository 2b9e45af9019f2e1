`timescale 1ns/1ps

// Start-up and mode sequencer. A cold start settles the bias, searches the coarse band, acquires in type-I
// with the integrator running until the mean error is zero, calibrates the loop gain with the integrator
// frozen, measures the coarse steps in lock and then tracks. Presets skip the search and both calibrations
// and give a plain type-I start of 64 cycles. Loss of lock and release from hold re-enter type-I acquire,
// and a loop that has not locked within the acquire timeout starts again from the band search.
module sequencer #(
    parameter int SETTLE_CYCLES   = 8,
    parameter int ACQUIRE_CYCLES  = 64,
    parameter int ACQUIRE_TIMEOUT = 2048,
    parameter int MEAN_WINDOW     = 64,
    parameter int MEAN_LIMIT      = 16
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              use_presets,
    input  logic              hold,
    input  logic              restart,
    input  logic              loss,
    input  logic              lock,
    input  logic              div_seen,
    input  logic signed [8:0] error,
    input  logic              saturated,
    input  logic              band_done,
    input  logic              gain_done,
    input  logic              gain_fail,
    input  logic              steps_done,
    output logic [3:0]        state,
    output logic [3:0]        state_next,
    output logic              cold_next,
    output logic              calibrated_next,
    output logic              load,
    output logic              band,
    output logic              run,
    output logic              detect,
    output logic              safe,
    output logic              band_start,
    output logic              gain_start,
    output logic              steps_start,
    output logic              load_steps
);

    `include "farlock_map.svh"

    localparam logic signed [15:0] LIMIT = 16'(MEAN_LIMIT);

    logic [6:0]  count;
    logic [11:0] timer;
    logic        cold, calibrated, count_clear, timed_out, saturated_in_window;
    logic signed [15:0] error_sum;

    assign timed_out = (timer >= 12'(ACQUIRE_TIMEOUT - 1));

    always_comb begin
        state_next      = state;
        cold_next       = cold;
        calibrated_next = calibrated;
        count_clear     = 1'b0;
        band_start      = 1'b0;
        gain_start      = 1'b0;
        steps_start     = 1'b0;
        load_steps      = 1'b0;

        case (state)
            S_IDLE:
                if (enable) begin
                    state_next  = S_SETTLE;
                    count_clear = 1'b1;
                end
            S_SETTLE:
                if (count >= 7'(SETTLE_CYCLES - 1)) begin
                    if (use_presets) begin
                        state_next      = S_ACQUIRE;
                        cold_next       = 1'b0;
                        calibrated_next = 1'b0;
                        load_steps      = 1'b1;
                        count_clear     = 1'b1;
                    end else if (div_seen) begin
                        // The search waits for DIV edges, since a silent divider would read as the slowest band
                        state_next  = S_BAND;
                        band_start  = 1'b1;
                    end
                end
            S_BAND:
                if (band_done) begin
                    state_next  = S_ACQUIRE;
                    cold_next   = 1'b1;
                    count_clear = 1'b1;
                end
            S_ACQUIRE:
                if (cold) begin
                    // Mean error zero over a whole window with no saturated code
                    if (count == 7'(MEAN_WINDOW - 1) && !saturated_in_window && !saturated
                        && error_sum + 16'(error) <= LIMIT && error_sum + 16'(error) >= -LIMIT) begin
                        state_next = S_GAIN_CAL;
                        gain_start = 1'b1;
                    end
                end else if (count >= 7'(ACQUIRE_CYCLES - 1))
                    state_next = S_TRACK;
            S_GAIN_CAL:
                if (gain_done) begin
                    if (gain_fail)
                        state_next = S_FAIL;
                    else begin
                        state_next      = S_STEP_CAL;
                        cold_next       = 1'b0;
                        calibrated_next = 1'b1;
                        steps_start     = 1'b1;
                    end
                end
            S_STEP_CAL:
                if (steps_done)
                    state_next = S_TRACK;
            S_TRACK: ;
            S_HOLD:
                if (!hold) begin
                    state_next  = S_ACQUIRE;
                    count_clear = 1'b1;
                end
            S_FAIL: ;
            default: begin
                state_next  = S_SETTLE;
                count_clear = 1'b1;
            end
        endcase

        // Ways out of the running states, ahead of their own transitions
        if (state == S_ACQUIRE || state == S_STEP_CAL || state == S_TRACK) begin
            if (hold) begin
                state_next = S_HOLD;
                gain_start = 1'b0;
            end else if (timed_out) begin
                state_next = S_BAND;
                band_start = 1'b1;
                gain_start = 1'b0;
            end else if (loss && state != S_ACQUIRE) begin
                state_next  = S_ACQUIRE;
                count_clear = 1'b1;
            end
        end

        if (restart || !enable) begin
            state_next  = enable ? S_SETTLE : S_IDLE;
            count_clear = 1'b1;
            band_start  = 1'b0;
            gain_start  = 1'b0;
            steps_start = 1'b0;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= S_IDLE;
            count               <= '0;
            timer               <= '0;
            cold                <= 1'b0;
            calibrated          <= 1'b0;
            error_sum           <= '0;
            saturated_in_window <= 1'b0;
        end else begin
            state      <= state_next;
            cold       <= cold_next;
            calibrated <= calibrated_next;

            if (count_clear)
                count <= '0;
            else if (state == S_ACQUIRE && cold && count == 7'(MEAN_WINDOW - 1))
                count <= '0;
            else if (count != 7'h7f)
                count <= count + 7'd1;

            // Mean error over the acquire window
            if (count_clear || count == 7'(MEAN_WINDOW - 1)) begin
                error_sum           <= '0;
                saturated_in_window <= 1'b0;
            end else begin
                error_sum <= error_sum + 16'(error);
                if (saturated)
                    saturated_in_window <= 1'b1;
            end

            // Time without lock in acquire and tracking
            if (lock || (state_next != S_ACQUIRE && state_next != S_TRACK) || timed_out)
                timer <= '0;
            else
                timer <= timer + 12'd1;
        end
    end

    // Datapath controls
    assign load   = (state == S_IDLE) || (state == S_SETTLE) || (state == S_BAND) || (state == S_FAIL);
    assign band   = (state == S_BAND) || (state == S_FAIL);
    assign safe   = (state == S_FAIL);
    assign run    = (state == S_ACQUIRE) || (state == S_GAIN_CAL) || (state == S_TRACK) || (state == S_STEP_CAL);
    assign detect = (state == S_ACQUIRE) || (state == S_TRACK) || (state == S_STEP_CAL);

endmodule
