`timescale 1ns/1ps

// Start-up and mode sequencer. After reset the bias is given a few cycles to settle, the preset codes are
// loaded, and the loop acquires in type-I for 64 cycles before it shifts to type-II tracking. Loss of lock
// sends tracking back to acquire, and hold freezes the loop until it is released into acquire again.
// Band search, gain calibration and coarse-step calibration keep their state codes but are not built, so
// without use_presets the sequencer waits in SETTLE.
module sequencer #(
    parameter int SETTLE_CYCLES  = 8,
    parameter int ACQUIRE_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       use_presets,
    input  logic       hold,
    input  logic       restart,
    input  logic       loss,
    output logic [3:0] state,
    output logic       load,
    output logic       run,
    output logic       type2,
    output logic       detect
);

    // State codes, as read in STATUS. BAND, GAIN_CAL and STEP_CAL are reserved and never entered yet.
    localparam logic [3:0] S_IDLE      = 4'd0;
    localparam logic [3:0] S_SETTLE    = 4'd1;
    localparam logic [3:0] S_BAND      = 4'd2;
    localparam logic [3:0] S_ACQUIRE   = 4'd3;
    localparam logic [3:0] S_GAIN_CAL  = 4'd4;
    localparam logic [3:0] S_TRACK     = 4'd5;
    localparam logic [3:0] S_STEP_CAL  = 4'd6;
    localparam logic [3:0] S_HOLD      = 4'd7;

    logic [6:0] count;
    logic [3:0] state_next;
    logic       count_clear;

    always_comb begin
        state_next  = state;
        count_clear = 1'b0;

        case (state)
            S_IDLE:
                if (enable) begin
                    state_next  = S_SETTLE;
                    count_clear = 1'b1;
                end
            S_SETTLE:
                if (use_presets && count >= 7'(SETTLE_CYCLES - 1)) begin
                    state_next  = S_ACQUIRE;
                    count_clear = 1'b1;
                end
            S_ACQUIRE:
                if (hold)
                    state_next = S_HOLD;
                else if (count >= 7'(ACQUIRE_CYCLES - 1))
                    state_next = S_TRACK;
            S_TRACK:
                if (hold)
                    state_next = S_HOLD;
                else if (loss) begin
                    state_next  = S_ACQUIRE;
                    count_clear = 1'b1;
                end
            S_HOLD:
                if (!hold) begin
                    state_next  = S_ACQUIRE;
                    count_clear = 1'b1;
                end
            default: begin
                state_next  = S_SETTLE;
                count_clear = 1'b1;
            end
        endcase

        if (restart) begin
            state_next  = S_SETTLE;
            count_clear = 1'b1;
        end
        if (!enable) begin
            state_next  = S_IDLE;
            count_clear = 1'b1;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_IDLE;
            count <= '0;
        end else begin
            state <= state_next;
            if (count_clear)
                count <= '0;
            else if (count != 7'h7f)
                count <= count + 7'd1;
        end
    end

    // Datapath controls
    assign load   = (state == S_IDLE) || (state == S_SETTLE);
    assign run    = (state == S_ACQUIRE) || (state == S_TRACK);
    // The filter registers its mode for the next update, so type2 is raised in the last acquire cycle
    assign type2  = (state == S_TRACK)
                 || (state == S_ACQUIRE && count >= 7'(ACQUIRE_CYCLES - 1) && !hold);
    assign detect = run;

endmodule
