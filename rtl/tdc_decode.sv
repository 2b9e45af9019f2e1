`timescale 1ns/1ps
// TDC raw word to a signed phase code. The L ring state sampled at H's first event gives the
// diagonal d that was raced, the flags along it read as a run of H wins that starts at the first
// win, and the lap flags place that win in its H lap: code = K d + m - offset. EARLY reads -64,
// a conversion without a stop or with an impossible word reads +64, the rest is clamped to 0..63.
`include "tdc_raw.svh"

module tdc_decode #(
    parameter int STEPS_PER_EVENT = 10,
    parameter int ODD_CORRECTION = 4,
    parameter int CODE_OFFSET = 0
) (
    input  logic [`TDC_RAW_W-1:0] raw,
    input  logic                  early,
    input  logic                  done,
    output logic signed [7:0]     code
);

    // last L event (mod 6) from the node levels P1 P2 P3
    logic [2:0] phase;
    logic       phase_ok;

    always_comb begin
        phase_ok = 1'b1;
        case ({raw[0], raw[1], raw[2]})
            3'b001:  phase = 3'd0;
            3'b011:  phase = 3'd1;
            3'b010:  phase = 3'd2;
            3'b110:  phase = 3'd3;
            3'b100:  phase = 3'd4;
            3'b101:  phase = 3'd5;
            default: begin phase = 3'd0; phase_ok = 1'b0; end
        endcase
    end

    // At phase 5 the lap flag may have just been set, and the event can only be L's sixth.
    logic [3:0] diagonal;
    assign diagonal = (phase == 3'd5 || !raw[3]) ? {1'b0, phase} : {1'b0, phase} + 4'd6;

    // flags along the diagonal: column c holds the race of L event type (c + d) mod 6
    logic [5:0] along;
    always_comb begin
        for (int c = 0; c < 6; c++)
            along[c] = raw[4 + 6 * ((c + int'(phase)) % 6) + c];
    end

    // start of the run of H wins
    logic [2:0] column;
    logic       found;
    always_comb begin
        found = 1'b0;
        column = 3'd0;
        for (int c = 5; c >= 0; c--)
            if (along[c] && !along[(c + 5) % 6]) begin
                found = 1'b1;
                column = 3'(c);
            end
    end

    // laps of H before the first win: columns 0-2 use RAW40 and RAW42, columns 3-5 RAW41 and RAW43,
    // whichever pair lies well clear of the stop (the TDC sets them at H events 8, 11, 14 and 17)
    logic [1:0] laps;
    assign laps = (column <= 3'd2) ? {1'b0, raw[40]} + {1'b0, raw[42]} : {1'b0, raw[41]} + {1'b0, raw[43]};

    logic [4:0] first_win;
    assign first_win = {2'b0, column} + 5'd6 * {3'b0, laps};

    int value;
    always_comb begin
        value = STEPS_PER_EVENT * int'(diagonal) + int'(first_win) - CODE_OFFSET;
        if (diagonal[0]) value = value - ODD_CORRECTION;

        if (early) code = -8'sd64;
        else if (!done || !phase_ok || !found) code = 8'sd64;
        else if (value < 0) code = 8'sd0;
        else if (value > 63) code = 8'sd63;
        else code = 8'(value);
    end

endmodule
