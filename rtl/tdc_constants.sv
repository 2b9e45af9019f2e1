`timescale 1ns/1ps

// Decoder constants of a pair of TDC section codes, and whether the pair may be used
module tdc_constants (
    input  logic [4:0] secl,
    input  logic [4:0] sech,
    output logic [4:0] steps_per_event,
    output logic [3:0] odd_correction,
    output logic       legal
);

    // six bits, so that SECH below SECL cannot wrap into the table
    logic [5:0] delta;
    assign delta = {1'b0, sech} - {1'b0, secl};

    // K and odd correction by SECH - SECL. The ring ratio k follows mainly this difference and grows a
    // little with SECL, and K must stay at or above the largest k of the pair over corners and mismatch,
    // or codes fall at a change of diagonal. Mismatch spreads k by about 7 % (one sigma), so two apart K
    // is 13, and 14 from SECL 27, where k reaches 11.1 at ff. The odd correction is the H complement's
    // delay in steps, which grows as the rings speed up. benches/tdc_decode.py holds the same table, and
    // tests/test_tdc_decode.py compares the two.
    always_comb begin
        case (delta)
            6'd1:    begin steps_per_event = 5'd17; odd_correction = 4'd5; end
            6'd2:    begin
                steps_per_event = (secl >= 5'd27) ? 5'd14 : 5'd13;
                odd_correction  = (secl >= 5'd24) ? 4'd4 : 4'd3;
            end
            6'd3:    begin steps_per_event = 5'd12; odd_correction = 4'd3; end
            6'd4:    begin steps_per_event = 5'd11; odd_correction = 4'd3; end
            default: begin steps_per_event = 5'd0;  odd_correction = 4'd0; end
        endcase
    end

    // SECL at 16 or more, SECH above SECL by 1 to 4
    assign legal = (secl >= 5'd16) && (delta >= 6'd1) && (delta <= 6'd4);

endmodule
