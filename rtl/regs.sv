`timescale 1ns/1ps

// Control and status registers, written on REF falling
module regs #(
    parameter logic [4:0]   SECL_DEFAULT = 5'd22,
    parameter logic [4:0]   SECH_DEFAULT = 5'd24,
    // One bit per IIR setting, 1 where the loop keeps its peaking within 1.3 dB at K x0.85 to x1.15
    parameter logic [255:0] IIR_LEGAL    = 256'h1001300000001003301370000001301370377
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    input  logic       lock,
    input  logic       loss,
    input  logic       cal_fail,
    input  logic [3:0] state,
    input  logic [5:0] coarse,
    input  logic [7:0] fine,
    input  logic [7:0] step_up,
    input  logic [7:0] step_down,
    input  logic [7:0] cal_alpha,
    input  logic [7:0] cal_rho,
    input  logic [7:0] k_estimate,

    output logic       enable,
    output logic       div2_sel,
    output logic       hold,
    output logic       restart,
    output logic       use_presets,
    output logic [5:0] preset_coarse,
    output logic [7:0] preset_fine,
    output logic [7:0] alpha0,
    output logic [7:0] alpha,
    output logic [7:0] rho,
    output logic [7:0] iir,
    output logic [5:0] setpoint,
    output logic [4:0] secl,
    output logic [4:0] sech,
    output logic [4:0] tdc_k,
    output logic [3:0] tdc_odd,
    output logic [7:0] preset_step_up,
    output logic [7:0] preset_step_down
);

    `include "farlock_map.svh"

    // Coarse steps in fine LSB with one fractional bit: 60 LSB, 12 MHz at 200 kHz a LSB
    localparam logic [7:0] STEP_DEFAULT = 8'd120;

    // Gains are {shift, mantissa}: alpha0 = 2, alpha = 10/8, rho = 13/1024
    localparam logic [7:0] ALPHA0_DEFAULT = 8'h02;
    localparam logic [7:0] ALPHA_DEFAULT  = 8'h3a;
    localparam logic [7:0] RHO_DEFAULT    = 8'had;

    logic loss_sticky;

    // Write acceptance
    logic gain_ok, iir_ok, setpoint_ok;
    assign gain_ok     = (wdata[3:0] != 4'd0);
    assign iir_ok      = IIR_LEGAL[wdata];
    assign setpoint_ok = (wdata >= 8'd4) && (wdata <= 8'd59);

    // The decoder's constants follow the sections at once, so a section write is taken only in idle, and
    // only when the pair it leaves is legal. A large move goes through legal pairs one write at a time.
    logic [4:0] secl_asked, sech_asked;
    logic       asked_legal, sections_ok;

    assign secl_asked = (addr == A_SECL) ? wdata[4:0] : secl;
    assign sech_asked = (addr == A_SECH) ? wdata[4:0] : sech;

    tdc_constants u_asked (
        .secl(secl_asked), .sech(sech_asked),
        .steps_per_event(), .odd_correction(), .legal(asked_legal)
    );

    assign sections_ok = (state == S_IDLE) && !enable && (wdata[7:5] == 3'b000) && asked_legal;

    // Constants in use
    tdc_constants u_used (
        .secl(secl), .sech(sech),
        .steps_per_event(tdc_k), .odd_correction(tdc_odd), .legal()
    );

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            div2_sel      <= 1'b0;
            hold          <= 1'b0;
            restart       <= 1'b0;
            use_presets   <= 1'b1;
            loss_sticky   <= 1'b0;
            preset_coarse <= 6'd32;
            preset_fine   <= 8'd128;
            alpha0        <= ALPHA0_DEFAULT;
            alpha         <= ALPHA_DEFAULT;
            rho           <= RHO_DEFAULT;
            iir           <= 8'h00;
            setpoint      <= 6'd30;
            secl          <= SECL_DEFAULT;
            sech          <= SECH_DEFAULT;
            preset_step_up   <= STEP_DEFAULT;
            preset_step_down <= STEP_DEFAULT;
        end else begin
            restart <= 1'b0;
            if (loss && lock)
                loss_sticky <= 1'b1;

            if (we) begin
                case (addr)
                    A_CTRL: begin
                        enable      <= wdata[0];
                        div2_sel    <= wdata[1];
                        hold        <= wdata[2];
                        restart     <= wdata[3];
                        use_presets <= wdata[4];
                    end
                    A_STATUS:   if (wdata[1]) loss_sticky <= 1'b0;
                    A_COARSE_P: preset_coarse <= wdata[5:0];
                    A_FINE_P:   preset_fine   <= wdata;
                    A_ALPHA0:   if (gain_ok) alpha0 <= wdata;
                    A_ALPHA:    if (gain_ok) alpha  <= wdata;
                    A_RHO:      rho <= wdata;
                    A_IIR:      if (iir_ok) iir <= wdata;
                    A_SETPOINT: if (setpoint_ok) setpoint <= wdata[5:0];
                    A_SECL:     if (sections_ok) secl <= wdata[4:0];
                    A_SECH:     if (sections_ok) sech <= wdata[4:0];
                    A_STEP_UP_P:   preset_step_up   <= wdata;
                    A_STEP_DOWN_P: preset_step_down <= wdata;
                    default: ;
                endcase
            end
        end
    end

    // Read-back
    always_comb begin
        case (addr)
            A_CTRL:     rdata = {3'b000, use_presets, 1'b0, hold, div2_sel, enable};
            A_STATUS:   rdata = {state, 1'b0, cal_fail, loss_sticky, lock};
            A_COARSE_P: rdata = {2'b00, preset_coarse};
            A_FINE_P:   rdata = preset_fine;
            A_ALPHA0:   rdata = alpha0;
            A_ALPHA:    rdata = alpha;
            A_RHO:      rdata = rho;
            A_IIR:      rdata = iir;
            A_SETPOINT: rdata = {2'b00, setpoint};
            A_SECL:     rdata = {3'b000, secl};
            A_SECH:     rdata = {3'b000, sech};
            A_COARSE:   rdata = {2'b00, coarse};
            A_FINE:     rdata = fine;
            A_STEP_UP_P:   rdata = preset_step_up;
            A_STEP_DOWN_P: rdata = preset_step_down;
            A_STEP_UP:     rdata = step_up;
            A_STEP_DOWN:   rdata = step_down;
            A_CAL_ALPHA:   rdata = cal_alpha;
            A_CAL_RHO:     rdata = cal_rho;
            A_K_ESTIMATE:  rdata = k_estimate;
            A_TDC_K:       rdata = {3'b000, tdc_k};
            A_TDC_ODD:     rdata = {4'b0000, tdc_odd};
            default:    rdata = 8'h00;
        endcase
    end

endmodule
