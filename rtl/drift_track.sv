`timescale 1ns/1ps

// Coarse steps and drift tracking. The step of each boundary next to the coarse code is measured in lock by
// moving coarse by one, letting the loop settle and comparing the integrator's averages. In tracking, fine
// beyond a quarter or three quarters of its span moves coarse by one and shifts the integrator by that
// boundary's step on the same edge, so fine moves back by the step as coarse moves. After every move the
// residue of the integrator refines the step of the boundary just crossed. In tracking a slow second
// accumulator learns the drift rate and adds it to the integrator every cycle, so a temperature ramp
// leaves no standing phase lag.
module drift_track #(
    parameter int RAMP_SHIFT    = 15,
    parameter int SETTLE_CYCLES = 256,
    parameter int AVERAGE_LOG2  = 8,
    parameter int REFINE_WAIT   = 64,
    parameter int REFINE_LOG2   = 7
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               calibrate,
    input  logic               calibrating,
    input  logic               tracking,
    input  logic               load_steps,
    input  logic        [7:0]  preset_step_up,
    input  logic        [7:0]  preset_step_down,
    input  logic        [7:0]  fine,
    input  logic               railed,
    input  logic signed [13:0] integrator_lsb,
    input  logic signed [8:0]  error,
    output logic signed [17:0] ramp,
    output logic               adjust,
    output logic signed [13:0] adjust_lsb,
    output logic               move_up,
    output logic               move_down,
    output logic               cal_done,
    output logic        [7:0]  step_up,
    output logic        [7:0]  step_down
);

    // Integrator reach of a calibration move, 96 LSB from mid fine
    localparam logic signed [13:0] REACH = 14'sd1536;

    // Steps in fine LSB with 4 fractional bits
    logic signed [13:0] up, down;
    assign step_up   = 8'(up >>> 3);
    assign step_down = 8'(down >>> 3);

    // Integrator average
    logic signed [23:0] sum;
    logic        [8:0]  cycle;
    logic               rail_seen;
    logic signed [13:0] average, base;

    // Sequence steps of the calibration
    typedef enum logic [3:0] {
        IDLE, CAL_BASE, CAL_UP, CAL_BACK_FROM_UP, CAL_DOWN, CAL_BACK_FROM_DOWN, REFINE
    } phase_t;
    phase_t phase;
    logic   settling, refine_up;
    logic signed [13:0] expected, used;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up             <= 14'sd960;
            down           <= 14'sd960;
            phase          <= IDLE;
            sum            <= '0;
            cycle          <= '0;
            settling       <= 1'b0;
            rail_seen      <= 1'b0;
            base           <= '0;
            expected       <= '0;
            used           <= '0;
            refine_up      <= 1'b0;
            adjust         <= 1'b0;
            adjust_lsb     <= '0;
            move_up        <= 1'b0;
            move_down      <= 1'b0;
            cal_done       <= 1'b0;
        end else begin
            adjust         <= 1'b0;
            cal_done       <= 1'b0;
            move_up        <= 1'b0;
            move_down      <= 1'b0;

            if (load_steps) begin
                up    <= 14'(preset_step_up) <<< 3;
                down  <= 14'(preset_step_down) <<< 3;
                phase <= IDLE;
            end else if ((phase == REFINE && !tracking) || (phase != IDLE && phase != REFINE && !calibrating)) begin
                // The loop left tracking or the calibration was cut short
                phase    <= IDLE;
                settling <= 1'b0;
            end else if (calibrate && phase == IDLE) begin
                phase     <= CAL_BASE;
                cycle     <= '0;
                sum       <= '0;
                settling  <= 1'b1;
                rail_seen <= 1'b0;
            end else if (phase != IDLE) begin
                // Settle, then average the integrator
                if (railed)
                    rail_seen <= 1'b1;
                cycle <= cycle + 9'd1;
                if (settling) begin
                    if (cycle == 9'(((phase == REFINE) ? REFINE_WAIT : SETTLE_CYCLES) - 1)) begin
                        settling <= 1'b0;
                        cycle    <= '0;
                        sum      <= '0;
                    end
                end else begin
                    sum <= sum + 24'(integrator_lsb);
                    if (cycle == 9'((1 << ((phase == REFINE) ? REFINE_LOG2 : AVERAGE_LOG2)) - 1)) begin
                        cycle    <= '0;
                        settling <= 1'b1;
                        rail_seen <= 1'b0;
                        case (phase)
                            // A boundary whose move would take fine near its rail is left at its estimate
                            CAL_BASE: begin
                                base <= average;
                                if (average + up <= REACH) begin
                                    adjust       <= 1'b1;
                                    adjust_lsb   <= up;
                                    move_up <= 1'b1;
                                    phase        <= CAL_UP;
                                end else
                                    phase <= CAL_BACK_FROM_UP;
                            end
                            CAL_UP: begin
                                if (!rail_seen && !railed)
                                    up <= average - base;
                                adjust         <= 1'b1;
                                adjust_lsb     <= -((!rail_seen && !railed) ? average - base : up);
                                move_down <= 1'b1;
                                phase          <= CAL_BACK_FROM_UP;
                            end
                            CAL_BACK_FROM_UP: begin
                                base <= average;
                                if (average - down >= -REACH) begin
                                    adjust         <= 1'b1;
                                    adjust_lsb     <= -down;
                                    move_down <= 1'b1;
                                    phase          <= CAL_DOWN;
                                end else begin
                                    phase    <= IDLE;
                                    cal_done <= 1'b1;
                                    settling <= 1'b0;
                                end
                            end
                            CAL_DOWN: begin
                                if (!rail_seen && !railed)
                                    down <= base - average;
                                adjust         <= 1'b1;
                                adjust_lsb     <= (!rail_seen && !railed) ? base - average : down;
                                move_up   <= 1'b1;
                                phase          <= CAL_BACK_FROM_DOWN;
                            end
                            CAL_BACK_FROM_DOWN: begin
                                phase    <= IDLE;
                                cal_done <= 1'b1;
                                settling <= 1'b0;
                            end
                            REFINE: begin
                                // The step used plus the residue, for the boundary just crossed
                                if (!rail_seen && !railed) begin
                                    if (refine_up)
                                        down <= used + (average - expected);
                                    else
                                        up   <= used - (average - expected);
                                end
                                phase    <= IDLE;
                                settling <= 1'b0;
                            end
                            default: phase <= IDLE;
                        endcase
                    end
                end
            end else if (tracking && !move_up && !move_down) begin
                // Drift handover: fine below a quarter needs more frequency, coarse down
                if (fine < 8'd64) begin
                    adjust         <= 1'b1;
                    adjust_lsb     <= -down;
                    move_down <= 1'b1;
                    expected       <= integrator_lsb - down;
                    used           <= down;
                    up             <= down;
                    refine_up      <= 1'b0;
                    phase          <= REFINE;
                    cycle          <= '0;
                    settling       <= 1'b1;
                    rail_seen      <= 1'b0;
                end else if (fine > 8'd192) begin
                    adjust         <= 1'b1;
                    adjust_lsb     <= up;
                    move_up   <= 1'b1;
                    expected       <= integrator_lsb + up;
                    used           <= up;
                    down           <= up;
                    refine_up      <= 1'b1;
                    phase          <= REFINE;
                    cycle          <= '0;
                    settling       <= 1'b1;
                    rail_seen      <= 1'b0;
                end
            end
        end
    end

    // Second accumulator in fine LSB a cycle, 16 fractional bits: ramp += 2^-RAMP_SHIFT e, RAMP_SHIFT 16 at most
    logic signed [18:0] ramp_next;
    logic               railed_last;

    localparam logic signed [18:0] RAMP_MAX = 19'sd131071;
    localparam logic signed [18:0] RAMP_MIN = -19'sd131071;

    assign ramp_next = 19'(ramp) + (19'(error) <<< (16 - RAMP_SHIFT));

    // The rate is cleared whenever the loop leaves tracking (hold, loss of lock, restart), because a rate
    // learnt before would push the loop off at once. It freezes while fine sits on a rail, taking railed
    // through a flip-flop since railed settles late in the cycle.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ramp        <= '0;
            railed_last <= 1'b0;
        end else begin
            railed_last <= railed;
            if (!tracking)
                ramp <= '0;
            else if (!railed_last)
                ramp <= (ramp_next > RAMP_MAX) ? 18'(RAMP_MAX) : (ramp_next < RAMP_MIN) ? 18'(RAMP_MIN) : 18'(ramp_next);
        end
    end

    logic signed [23:0] sum_last;
    assign sum_last = sum + 24'(integrator_lsb);
    assign average  = 14'(sum_last >>> ((phase == REFINE) ? REFINE_LOG2 : AVERAGE_LOG2));

endmodule
