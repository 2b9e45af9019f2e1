`timescale 1ns/1ps

// DIV frequency counter for the band search. A Gray-coded counter runs on DIV, is synchronised into the REF
// domain by two flops, and the count over a window of REF cycles is the difference of two samples. One count
// over 1024 REF cycles is 3.906 MHz of DCO frequency, and 1024 counts is the target.
module freq_count #(
    parameter int WINDOW = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div,
    input  logic        start,
    output logic        done,
    output logic [11:0] count,
    output logic        div_seen
);

    // DIV domain
    logic [11:0] div_binary, div_gray;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary + 12'd1;
            div_gray   <= (div_binary + 12'd1) ^ ((div_binary + 12'd1) >> 1);
        end
    end

    // Synchroniser
    logic [11:0] gray_meta, gray_sync, gray_last;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            gray_last <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
            gray_last <= gray_sync;
        end
    end

    logic [11:0] sampled;

    always_comb begin
        sampled[11] = gray_sync[11];
        for (int k = 10; k >= 0; k--)
            sampled[k] = sampled[k+1] ^ gray_sync[k];
    end

    // Window
    logic [11:0] base;
    logic [10:0] cycles;
    logic        counting;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            base     <= '0;
            cycles   <= '0;
            counting <= 1'b0;
            done     <= 1'b0;
            count    <= '0;
            div_seen <= 1'b0;
        end else begin
            done <= 1'b0;
            if (gray_sync != gray_last)
                div_seen <= 1'b1;

            if (start) begin
                base     <= sampled;
                cycles   <= '0;
                counting <= 1'b1;
            end else if (counting) begin
                cycles <= cycles + 11'd1;
                if (cycles == 11'(WINDOW - 1)) begin
                    count    <= sampled - base;
                    done     <= 1'b1;
                    counting <= 1'b0;
                end
            end
        end
    end

endmodule
