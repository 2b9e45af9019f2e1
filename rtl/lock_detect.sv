`timescale 1ns/1ps

// Lock after 64 cycles within +-2 LSB, loss after 8 saturated cycles or one slip
module lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              active,
    input  logic signed [7:0] code,
    input  logic signed [8:0] error,
    output logic              lock,
    output logic              loss
);

    localparam logic signed [7:0] SAT_HIGH = 8'sd64;
    localparam logic signed [7:0] SAT_LOW  = -8'sd64;

    logic       [6:0]  window_count;
    logic       [3:0]  saturated_count;
    logic signed [7:0] code_last;
    logic              in_window, saturated, slip, loss_event;

    assign in_window  = (error >= -9'sd2) && (error <= 9'sd2);
    assign saturated  = (code == SAT_HIGH) || (code == SAT_LOW);
    assign slip       = (code == SAT_HIGH && code_last == SAT_LOW) || (code == SAT_LOW && code_last == SAT_HIGH);
    assign loss_event = active && (slip || (saturated && saturated_count == 4'd7));
    assign loss = loss_event;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count    <= '0;
            saturated_count <= '0;
            code_last       <= '0;
            lock            <= 1'b0;
        end else if (!active) begin
            window_count    <= '0;
            saturated_count <= '0;
            code_last       <= code;
            lock            <= 1'b0;
        end else begin
            code_last <= code;

            // In-window run
            if (!in_window)
                window_count <= '0;
            else if (window_count != 7'd64)
                window_count <= window_count + 7'd1;

            // Saturated run
            if (!saturated)
                saturated_count <= '0;
            else if (saturated_count != 4'd8)
                saturated_count <= saturated_count + 4'd1;

            if (loss_event)
                lock <= 1'b0;
            else if (in_window && window_count == 7'd63)
                lock <= 1'b1;
        end
    end

endmodule
