`timescale 1ns/1ps

// Successive approximation of the coarse code, MSB first, with the fine code held at mid range. Each trial
// sets the next bit, lets the bank settle, and counts DIV over one window. A bit at 1 lowers the frequency,
// so the bit is kept when DIV counts above the target.
module band_search #(
    parameter int TARGET        = 1024,
    parameter int SETTLE_CYCLES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        count_start,
    output logic [5:0]  coarse,
    output logic        done
);

    logic [5:0] trial_bit;
    logic [3:0] wait_count;
    logic       busy, counting;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse      <= 6'd32;
            trial_bit   <= '0;
            wait_count  <= '0;
            busy        <= 1'b0;
            counting    <= 1'b0;
            count_start <= 1'b0;
            done        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;

            if (start) begin
                coarse     <= 6'b100000;
                trial_bit  <= 6'b100000;
                wait_count <= '0;
                busy       <= 1'b1;
                counting   <= 1'b0;
            end else if (busy && !counting) begin
                // Bank settling
                wait_count <= wait_count + 4'd1;
                if (wait_count == 4'(SETTLE_CYCLES - 1)) begin
                    count_start <= 1'b1;
                    counting    <= 1'b1;
                end
            end else if (busy && count_done) begin
                // Decide this bit, try the next
                counting   <= 1'b0;
                wait_count <= '0;
                if (count <= 12'(TARGET))
                    coarse <= (coarse & ~trial_bit) | (trial_bit >> 1);
                else
                    coarse <= coarse | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                if (trial_bit == 6'b000001) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
