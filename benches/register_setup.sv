`timescale 1ns/1fs

// Writes the loop's registers after reset, then watches STATUS for the end of the settle state
module register_setup #(
    parameter integer PRESET_COARSE = 32,
    parameter integer PRESET_FINE   = 128,
    parameter integer ALPHA0        = 8'h02,
    parameter integer ALPHA         = 8'h3a,
    parameter integer RHO           = 8'had,
    parameter integer SETPOINT      = 25
) (
    input  logic       ref_clk,
    input  logic [7:0] reg_rdata,
    output logic       rst_n,
    output logic [7:0] reg_addr,
    output logic [7:0] reg_wdata,
    output logic       reg_we,
    output logic       start
);

    localparam logic [7:0] A_CTRL = 8'h00, A_STATUS = 8'h01;

    task automatic write(input logic [7:0] addr, input logic [7:0] data);
        @(negedge ref_clk);
        #1;
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
    endtask

    // The loop is disabled while the presets go in, so it starts from them
    initial begin
        rst_n     = 1'b0;
        reg_addr  = A_STATUS;
        reg_wdata = 8'h00;
        reg_we    = 1'b0;
        #1 rst_n  = 1'b1;
        repeat (3) @(negedge ref_clk);
        write(A_CTRL, 8'h10);
        write(8'h02, 8'(PRESET_COARSE));
        write(8'h03, 8'(PRESET_FINE));
        write(8'h04, 8'(ALPHA0));
        write(8'h05, 8'(ALPHA));
        write(8'h06, 8'(RHO));
        write(8'h08, 8'(SETPOINT));
        write(A_CTRL, 8'h11);
        @(negedge ref_clk);
        #1;
        reg_we   = 1'b0;
        reg_addr = A_STATUS;
    end

    // STATUS[7:4] is the sequencer state, acquire is 3 and every later state is higher
    assign start = rst_n && !reg_we && (reg_addr == A_STATUS) && (reg_rdata[7:4] >= 4'd3);

endmodule
