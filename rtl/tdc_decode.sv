`timescale 1ns/1ps
// TDC raw word to a signed phase code. The frozen lap counts and taps of both rings give their
// event counts, and the L phase sampled at H's first event picks the diagonal that was raced.
// The first H win is the earliest of the last six H events whose flag on that diagonal is set.
// EARLY reads -64, a conversion without a stop reads +64, and the rest is clamped to 0..63.
`include "tdc_raw.svh"

module tdc_decode #(
    parameter int STEPS_PER_EVENT = 14,
    parameter int ODD_CORRECTION = 2,
    parameter int CODE_OFFSET = 4
) (
    input  logic [`TDC_RAW_W-1:0] raw,
    input  logic                  early,
    input  logic                  done,
    output logic signed [7:0]     code
);

  // last ring event (mod 6) from the three taps, which hold the complemented nodes
  function automatic int phase(input logic [2:0] taps);
    case (~taps)
      3'b100:  return 0;  // P3 P2 P1 = 1 0 0
      3'b110:  return 1;
      3'b010:  return 2;
      3'b011:  return 3;
      3'b001:  return 4;
      default: return 5;
    endcase
  endfunction

  function automatic int events(input logic [2:0] count, input logic [2:0] taps);
    return 6 * int'(count) - 3 + (phase(taps) + 4) % 6;
  endfunction

  int events_h, events_l, base, diagonal, first_win, value;

  always_comb begin
    events_h = events(raw[2:0], raw[5:3]);
    events_l = events(raw[8:6], raw[11:9]);

    // diagonal within a few events of E_L - E_H, picked by the sampled L phase
    base = events_l - events_h - 2;
    diagonal = base + (phase(raw[14:12]) - base + 60) % 6;

    // earliest of the last six H events that won on this diagonal
    first_win = events_h;
    for (int step = 5; step >= 0; step--) begin
      int h;
      h = events_h - 1 - step;
      if (first_win == events_h && h >= 0 && raw[15 + 6 * ((diagonal + h + 60) % 6) + (h % 6)])
        first_win = h;
    end

    value = STEPS_PER_EVENT * diagonal + first_win - CODE_OFFSET;
    if (diagonal % 2 != 0) value = value + ODD_CORRECTION;

    if (early) code = -8'sd64;
    else if (!done) code = 8'sd64;
    else if (value < 0) code = 8'sd0;
    else if (value > 63) code = 8'sd63;
    else code = 8'(value);
  end

endmodule
