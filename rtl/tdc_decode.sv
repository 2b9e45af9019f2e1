`timescale 1ns/1ps
// TDC raw word to a signed phase code. The L ring state sampled at H's first event gives the
// diagonal d that was raced, the flags along it read as a run of H wins that starts at the first
// win, and the lap flags place that win in its H lap: code = K d + m - offset. EARLY reads -64,
// a conversion without a stop reads +64, the rest is clamped to 0..63.
//
// An L event that falls at the sampling instant of the L state can leave the state samplers and the
// stop's diagonal select one event apart. The stop then acted on a neighbour of the captured
// diagonal, and the captured one shows no edge: all flags clear when the stop acted on d + 1 (H has
// not caught up on d yet), all set when it acted on d - 1 (H has won every race on d). Such a word
// is read on that neighbour. A stopped word that still shows no run, or an impossible L state, is
// not valid: it reads +64 and the logic top keeps the previous code for it.
`include "tdc_raw.svh"

module tdc_decode #(
    parameter int STEPS_PER_EVENT = 10,
    parameter int ODD_CORRECTION = 4,
    parameter int CODE_OFFSET = 0
) (
    input  logic [`TDC_RAW_W-1:0] raw,
    input  logic                  early,
    input  logic                  done,
    output logic signed [7:0]     code,
    output logic                  valid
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
    logic [3:0] captured;
    assign captured = (phase == 3'd5 || !raw[3]) ? {1'b0, phase} : {1'b0, phase} + 4'd6;

    // flags along diagonal d: column c holds the race of L event type (c + d) mod 6
    function automatic logic [5:0] along_of(input logic [`TDC_RAW_W-1:0] word, input int shift);
        for (int c = 0; c < 6; c++)
            along_of[c] = word[4 + 6 * ((c + shift) % 6) + c];
    endfunction

    logic [5:0] along_here, along_next, along_prev;
    assign along_here = along_of(raw, int'(phase));
    assign along_next = along_of(raw, (int'(phase) + 1) % 6);
    assign along_prev = along_of(raw, (int'(phase) + 5) % 6);

    // the stop acted on the captured diagonal or, when that one shows no edge, on its neighbour
    logic [3:0] diagonal;
    logic [5:0] along;
    logic       diagonal_ok;

    always_comb begin
        diagonal_ok = 1'b1;
        if (along_here == 6'b000000) begin
            diagonal = captured + 4'd1;
            along    = along_next;
        end else if (along_here == 6'b111111) begin
            diagonal = captured - 4'd1;
            along    = along_prev;
            diagonal_ok = captured != 4'd0;
        end else begin
            diagonal = captured;
            along    = along_here;
        end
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
    assign first_win = {2'b0, column} + {1'b0, laps, 2'b0} + {2'b0, laps, 1'b0};

    // Code of the first win on each diagonal, K d - offset less the odd correction, as a table of the 4-bit
    // diagonal (0 to 12 occur)
    localparam int BW = 10;

    logic signed [BW-1:0] base, value;

    always_comb begin
        base = '0;
        for (int d = 0; d < 16; d++)
            if (diagonal == 4'(d))
                base = BW'(STEPS_PER_EVENT * d - CODE_OFFSET - ((d % 2 == 1) ? ODD_CORRECTION : 0));
    end

    assign value = base + BW'(first_win);

    always_comb begin
        valid = 1'b1;
        if (early) code = -8'sd64;
        else if (!done) code = 8'sd64;
        else if (!phase_ok || !diagonal_ok || !found) begin
            code  = 8'sd64;
            valid = 1'b0;
        end
        else if (value < 0) code = 8'sd0;
        else if (value > 63) code = 8'sd63;
        else code = 8'(value);
    end

endmodule
