`timescale 1ns/1fs
`include "tdc_raw.svh"

// farlock_logic as the loop runs it on the transistor TDC. The registers are written on an internal
// fast clock, so that set-up costs only a few nanoseconds of transistor time, and the logic is then
// handed to REF while the sequencer still waits in its settle state with the presets loaded. The DCO
// codes read the presets from time zero, as if they had been loaded long before, because a coarse bit
// switched on takes tens of nanoseconds to settle in the bank.
module loop_harness #(
    parameter integer PRESET_COARSE = 32,
    parameter integer PRESET_FINE   = 128,
    parameter integer ALPHA0        = 8'h02,
    parameter integer ALPHA         = 8'h3a,
    parameter integer RHO           = 8'had,
    parameter integer SETPOINT      = 30,
    parameter integer SECL          = 22,
    parameter integer SECH          = 24,
    parameter integer WAIT_REF      = 2,
    parameter real    FAST_NS       = 1.0
) (
    input  logic                  ref_clk,
    // d_cosim passes at most 32 bits a port, so the raw word comes in two
    input  logic [`TDC_RAW_W-33:0] tdc_raw_high,
    input  logic [31:0]           tdc_raw_low,
    input  logic                  tdc_early,
    input  logic                  tdc_done,
    output logic [5:0]            coarse,
    output logic [7:0]            fine,
    output logic [4:0]            secl,
    output logic [4:0]            sech,
    output logic                  tdc_rstb,
    output logic                  div2_sel,
    output logic                  lock,
    output logic                  start,
    output logic                  setup_fault
);

    logic [`TDC_RAW_W-1:0] tdc_raw;
    assign tdc_raw = {tdc_raw_high, tdc_raw_low};

    localparam logic [7:0] A_CTRL = 8'h00, A_STATUS = 8'h01;

    logic       rst_n, fast_clk, use_ref, logic_clk;
    logic [7:0] reg_addr, reg_wdata, reg_rdata;
    logic       reg_we;
    logic [5:0] logic_coarse;
    logic [7:0] logic_fine;
    logic       following;

    // codes held at the presets until the logic drives the same values
    initial following = 1'b0;
    always @(logic_coarse or logic_fine)
        if (logic_coarse == 6'(PRESET_COARSE) && logic_fine == 8'(PRESET_FINE))
            following = 1'b1;

    assign coarse = following ? logic_coarse : 6'(PRESET_COARSE);
    assign fine   = following ? logic_fine : 8'(PRESET_FINE);

    // DIV is not brought into this deck. Without DIV edges the sequencer waits in its settle state until
    // use_presets is set, as this set-up needs.

    // The hand-over is made while REF is low, so the logic sees no extra falling edge
    assign logic_clk = use_ref ? ref_clk : fast_clk;

    farlock_logic #(
        .SECL_DEFAULT(5'(SECL)),
        .SECH_DEFAULT(5'(SECH))
    ) u_logic (
        .ref_clk(logic_clk), .rst_n(rst_n), .div(1'b0),
        .tdc_raw(tdc_raw), .tdc_early(tdc_early), .tdc_done(tdc_done),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .coarse(logic_coarse), .fine(logic_fine), .lock(lock), .div2_sel(div2_sel),
        .secl(secl), .sech(sech), .tdc_rstb(tdc_rstb)
    );

    // an illegal pair of defaults leaves the decoder without constants
    logic sections_legal;

    tdc_constants u_sections (
        .secl(5'(SECL)), .sech(5'(SECH)), .steps_per_event(), .odd_correction(), .legal(sections_legal)
    );

    task automatic write(input logic [7:0] addr, input logic [7:0] data);
        @(negedge logic_clk);
        #(FAST_NS / 4);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
    endtask

    task automatic idle();
        @(negedge logic_clk);
        #(FAST_NS / 4);
        reg_we   = 1'b0;
        reg_addr = A_STATUS;
    endtask

    initial begin
        fast_clk = 1'b1;
        forever begin
            #(FAST_NS / 2) fast_clk = ~fast_clk;
            if (use_ref) begin
                fast_clk = 1'b0;
                break;
            end
        end
    end

    // Set-up: presets in with the loop disabled, then enable with use_presets low, so the sequencer settles
    // and waits with them loaded. regs takes the section writes only in idle.
    initial begin
        use_ref     = 1'b0;
        setup_fault = 1'b0;
        rst_n       = 1'b0;
        reg_addr    = A_STATUS;
        reg_wdata   = 8'h00;
        reg_we      = 1'b0;
        #(FAST_NS / 4) rst_n = 1'b1;
        repeat (3) @(negedge logic_clk);
        write(A_CTRL, 8'h00);
        write(8'h02, 8'(PRESET_COARSE));
        write(8'h03, 8'(PRESET_FINE));
        write(8'h04, 8'(ALPHA0));
        write(8'h05, 8'(ALPHA));
        write(8'h06, 8'(RHO));
        write(8'h08, 8'(SETPOINT));
        write(8'h09, 8'(SECL));
        write(8'h0a, 8'(SECH));
        write(A_CTRL, 8'h01);
        idle();
        repeat (10) @(negedge logic_clk);

        // hand over to REF
        @(negedge ref_clk);
        #(FAST_NS / 4);
        if (fast_clk == 1'b1)
            @(negedge fast_clk);
        use_ref = 1'b1;
        if (reg_rdata[7:4] != 4'd1 || !following || !sections_legal || secl != 5'(SECL) || sech != 5'(SECH))
            setup_fault = 1'b1;

        // release into acquire
        repeat (WAIT_REF - 1) @(negedge ref_clk);
        write(A_CTRL, 8'h11);
        idle();
    end

    // Each captured TDC word with the code the decoder made of it and its valid flag
    integer word_log;
    initial word_log = $fopen("tdc_words.txt", "w");

    always @(negedge ref_clk) begin
        if (use_ref) begin
            #(FAST_NS / 8);
            $fdisplay(word_log, "%.6f %0d %0d %h %0d %0d", $realtime, u_logic.decoded, u_logic.decoded_valid,
                      u_logic.raw_captured, u_logic.early_captured, u_logic.done_captured);
            $fflush(word_log);
        end
    end

    // STATUS[7:4] is the sequencer state, acquire is 3 and every later state is higher
    assign start = use_ref && !reg_we && reg_addr == A_STATUS && reg_rdata[7:4] >= 4'd3;

endmodule
