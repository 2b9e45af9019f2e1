`timescale 1ns/1ps
// TDC raw word to a signed phase code. The L ring state sampled at H's first event gives the
// diagonal d that was raced, the flags along it read as a run of H wins that starts at the first
// win, and the lap flags place that win in its H lap: code = K d + m - offset, less the odd
// correction on odd diagonals. K and the correction come in from tdc_constants. EARLY reads -64,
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
    parameter int CODE_OFFSET = 0
) (
    input  logic [`TDC_RAW_W-1:0] raw,
    input  logic                  early,
    input  logic                  done,
    input  logic [4:0]            steps_per_event,
    input  logic [3:0]            odd_correction,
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

    // Code of the first win on each diagonal d, K d - offset less the odd correction. K is static and the
    // diagonal late, so the products are formed from K alone by shifts and adds and looked up early for
    // the captured diagonal (0 to 10) and both neighbours.
    localparam int BW = 10;

    function automatic logic signed [BW-1:0] entry(input logic [4:0] k, input logic [3:0] odd, input int d);
        entry = -BW'(CODE_OFFSET) - ((d % 2 == 1) ? BW'(odd) : BW'(0));
        for (int b = 0; b < 4; b++)
            if ((d >> b) & 1)
                entry = entry + (BW'(k) << b);
    endfunction

    logic signed [BW-1:0] base_here, base_next, base_prev;

    always_comb begin
        base_here = '0;
        base_next = '0;
        base_prev = '0;
        for (int d = 0; d <= 10; d++)
            if (captured == 4'(d)) begin
                base_here = entry(steps_per_event, odd_correction, d);
                base_next = entry(steps_per_event, odd_correction, d + 1);
                base_prev = entry(steps_per_event, odd_correction, (d > 0) ? d - 1 : 0);
            end
    end

    // One diagonal read as {found, code}: the start of the run of H wins, the laps of H before it and
    // the code clamped to 0..63. Columns 0-2 take the laps from RAW40 and RAW42, columns 3-5 from RAW41
    // and RAW43, whichever pair lies well clear of the stop (the TDC sets them at H events 8, 11, 14
    // and 17).
    function automatic logic [8:0] read_diagonal(input logic [5:0] flags, input logic signed [BW-1:0] base_code,
                                                 input logic [3:0] lap_flags);
        logic [2:0]           column;
        logic                 found;
        logic [1:0]           laps;
        logic [4:0]           first_win;
        logic [7:0]           clamped;

        found = 1'b0;
        column = 3'd0;
        for (int c = 5; c >= 0; c--)
            if (flags[c] && !flags[(c + 5) % 6]) begin
                found = 1'b1;
                column = 3'(c);
            end

        laps = (column <= 3'd2) ? {1'b0, lap_flags[0]} + {1'b0, lap_flags[2]}
                                : {1'b0, lap_flags[1]} + {1'b0, lap_flags[3]};
        first_win = {2'b0, column} + {1'b0, laps, 2'b0} + {2'b0, laps, 1'b0};

        // the clamp compares the first win with bounds that settle early, beside a 6-bit sum
        if ($signed({5'b0, first_win}) < -base_code) clamped = 8'd0;
        else if ($signed({5'b0, first_win}) > BW'(63) - base_code) clamped = 8'd63;
        else clamped = {2'b00, base_code[5:0] + {1'b0, first_win}};
        read_diagonal = {found, clamped};
    endfunction

    // All three diagonals are read side by side, and the late choice is a select. A diagonal without
    // a run is all clear or all set, so its first flag tells which neighbour the stop acted on.
    logic [8:0] read_here, read_next, read_prev, chosen;
    logic       diagonal_ok;

    assign read_here = read_diagonal(along_here, base_here, raw[43:40]);
    assign read_next = read_diagonal(along_next, base_next, raw[43:40]);
    assign read_prev = read_diagonal(along_prev, base_prev, raw[43:40]);

    always_comb begin
        diagonal_ok = 1'b1;
        if (read_here[8])
            chosen = read_here;
        else if (!along_here[0])
            chosen = read_next;
        else begin
            chosen = read_prev;
            diagonal_ok = captured != 4'd0;
        end
    end

    always_comb begin
        valid = 1'b1;
        if (early) code = -8'sd64;
        else if (!done) code = 8'sd64;
        else if (!phase_ok || !diagonal_ok || !chosen[8]) begin
            code  = 8'sd64;
            valid = 1'b0;
        end
        else code = chosen[7:0];
    end

endmodule
