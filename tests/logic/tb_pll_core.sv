`timescale 1ns/1ps

// Self-checking testbench of pll_core closed around the behavioural loop model
module tb_pll_core;

    localparam real STEP_PS = 8.0;
    localparam int  SETPOINT = 25;

    // State codes
    localparam logic [3:0] S_ACQUIRE = 4'd3;
    localparam logic [3:0] S_TRACK   = 4'd5;
    localparam logic [3:0] S_HOLD    = 4'd7;

    // Register addresses
    localparam logic [7:0] A_CTRL     = 8'h00;
    localparam logic [7:0] A_STATUS   = 8'h01;
    localparam logic [7:0] A_COARSE_P = 8'h02;
    localparam logic [7:0] A_FINE_P   = 8'h03;
    localparam logic [7:0] A_ALPHA0   = 8'h04;
    localparam logic [7:0] A_ALPHA    = 8'h05;
    localparam logic [7:0] A_RHO      = 8'h06;
    localparam logic [7:0] A_IIR      = 8'h07;
    localparam logic [7:0] A_SETPOINT = 8'h08;
    localparam logic [7:0] A_FINE     = 8'h0c;

    logic              ref_clk = 1'b0;
    logic              rst_n = 1'b0;
    logic        [7:0] reg_addr = '0;
    logic        [7:0] reg_wdata = '0;
    logic              reg_we = 1'b0;
    logic        [7:0] reg_rdata;
    logic        [5:0] coarse;
    logic        [7:0] fine;
    logic              lock, div2_sel, tdc_rstb;
    logic        [4:0] secl, sech;
    logic signed [7:0] tdc_code;

    int passed = 0;
    int failed = 0;

    always #4 ref_clk = ~ref_clk;

    pll_core dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .tdc_code(tdc_code),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .coarse(coarse), .fine(fine), .lock(lock), .div2_sel(div2_sel),
        .secl(secl), .sech(sech), .tdc_rstb(tdc_rstb)
    );

    loop_model #(.STEP_PS(STEP_PS)) model (
        .ref_clk(ref_clk), .coarse(coarse), .fine(fine), .tdc_code(tdc_code)
    );

    task automatic check(input logic condition, input string name);
        if (condition) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s", name);
        end
    endtask

    // Register bus, sampled on REF falling
    task automatic write_reg(input logic [7:0] address, input logic [7:0] data);
        @(posedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(posedge ref_clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_reg(input logic [7:0] address, output logic [7:0] data);
        @(posedge ref_clk);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // Reset with the loop model set to start from the given interval
    task automatic start_loop(input real gain_k, input real residual_lsb, input real time_error_ps);
        rst_n = 1'b0;
        model.force_enable = 1'b0;
        model.gain_k       = gain_k;
        model.residual_lsb = residual_lsb;
        cycles(2);
        model.set_time_error(time_error_ps);
        @(posedge ref_clk) rst_n = 1'b1;
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit, output int waited);
        waited = 0;
        while (dut.state !== wanted && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
    endtask

    // Gear shift watch: the first type-II update against the type-I value for the same error
    real shift_step_lsb = 1.0e9;
    int shift_error = 0;
    logic shift_seen = 1'b0;

    // Type-I updates since the presets were loaded
    int type1_updates = 0;
    int type1_at_shift = 0;

    always @(negedge ref_clk) begin
        if (dut.u_filter.load)
            type1_updates <= 0;
        else if (dut.u_filter.run && !dut.u_filter.type2_now)
            type1_updates <= type1_updates + 1;
    end

    always @(negedge ref_clk) begin
        if (rst_n && dut.u_filter.run && dut.u_filter.gear_shift) begin
            real y_type1;
            type1_at_shift = type1_updates;
            y_type1 = $itor(dut.u_filter.integrator) / 4096.0
                    + 2.0 * $itor(dut.u_filter.error);
            shift_error = dut.u_filter.error;
            #1;
            shift_step_lsb = (128.0 - fine) - y_type1;
            shift_seen = 1'b1;
        end
    end

    // Settling run from presets with +60 ps of phase error
    task automatic settle_case(input real gain_k, input logic [7:0] iir, input string label);
        int waited, worst, locked_at, error_now;
        logic [7:0] status;
        shift_seen = 1'b0;
        start_loop(gain_k, 3.0, (SETPOINT + 0.5) * STEP_PS);
        if (iir != 8'h00) begin
            cycles(3);
            write_reg(A_IIR, iir);
            write_reg(A_CTRL, 8'h19);
            cycles(2);
        end
        wait_state(S_ACQUIRE, 64, waited);
        check(dut.state == S_ACQUIRE, {label, ": acquire after bias settle"});
        model.set_time_error((SETPOINT + 0.5) * STEP_PS + 60.0);

        worst = 0;
        locked_at = -1;
        for (int n = 0; n < 192; n++) begin
            @(posedge ref_clk);
            #1;
            error_now = tdc_code - SETPOINT;
            if (n >= 160 && (error_now > worst || -error_now > worst))
                worst = error_now < 0 ? -error_now : error_now;
            if (lock && locked_at < 0)
                locked_at = n;
            if (n == 70)
                check(dut.state == S_TRACK, {label, ": type-II after 64 acquire cycles"});
        end
        $display("      %s: lock at cycle %0d, worst error over the last 32 cycles %0d LSB, gear step %.3f LSB",
                 label, locked_at, worst, shift_step_lsb);
        check(lock && locked_at >= 0, {label, ": lock within 192 cycles"});
        check(worst <= 2, {label, ": phase error within +-2 LSB over the last 32 cycles"});
        check(shift_seen && shift_step_lsb <= 1.0 && shift_step_lsb >= -1.0, {label, ": hitless gear shift"});
        check(type1_at_shift == 64, {label, ": 64 type-I updates before the gear shift"});
        read_reg(A_STATUS, status);
        check(status == {S_TRACK, 4'b0001}, {label, ": STATUS reads lock in tracking"});
    endtask

    initial begin
        logic [7:0] value;
        int waited;
        real before_ps, after_ps, moved_codes;
        realtime t0, t_change;
        logic [5:0] coarse_held;
        logic [7:0] fine_held;
        logic signed [23:0] integrator_held;

        // Register defaults, read-back and refused writes
        start_loop(0.05, 0.0, (SETPOINT + 0.5) * STEP_PS);
        cycles(3);
        read_reg(A_ALPHA, value);
        check(value == 8'h3a, "ALPHA default 10/8");
        read_reg(A_RHO, value);
        check(value == 8'had, "RHO default 13/1024");
        read_reg(A_SETPOINT, value);
        check(value == 8'd25, "SETPOINT default 25");
        check(tdc_rstb === 1'b1, "TDC released after reset");

        write_reg(A_ALPHA0, 8'h13);
        read_reg(A_ALPHA0, value);
        check(value == 8'h13, "ALPHA0 read-back");
        write_reg(A_ALPHA0, 8'h02);
        write_reg(A_IIR, 8'h05);
        read_reg(A_IIR, value);
        check(value == 8'h05, "legal IIR setting accepted");
        write_reg(A_IIR, 8'hff);
        read_reg(A_IIR, value);
        check(value == 8'h05, "IIR setting with every stage at 2^-3 refused");
        write_reg(A_IIR, 8'h00);
        write_reg(A_SETPOINT, 8'd0);
        read_reg(A_SETPOINT, value);
        check(value == 8'd25, "setpoint at the edge of the TDC range refused");
        write_reg(A_ALPHA, 8'h30);
        read_reg(A_ALPHA, value);
        check(value == 8'h3a, "zero proportional gain refused");
        write_reg(A_CTRL, 8'h13);
        check(div2_sel === 1'b1, "div2 select follows CTRL");
        write_reg(A_CTRL, 8'h11);

        // Presets reach the codes on restart
        write_reg(A_COARSE_P, 8'd17);
        write_reg(A_FINE_P, 8'd90);
        write_reg(A_CTRL, 8'h19);
        cycles(2);
        read_reg(A_FINE, value);
        check(coarse == 6'd17 && fine == 8'd90 && value == 8'd90, "presets loaded on restart and FINE reads back");

        // Settling at K and K x0.5, x2
        settle_case(0.05, 8'h00, "K 0.050");

        // Hold freezes codes and integrator, release resumes in acquire
        write_reg(A_CTRL, 8'h15);
        @(posedge ref_clk);
        coarse_held = coarse;
        fine_held = fine;
        integrator_held = dut.u_filter.integrator;
        model.advance();
        model.time_error_ps = model.time_error_ps + 40.0;
        cycles(20);
        check(dut.state == S_HOLD && coarse == coarse_held && fine == fine_held
              && dut.u_filter.integrator == integrator_held, "hold freezes coarse, fine and integrator");
        write_reg(A_CTRL, 8'h11);
        @(posedge ref_clk);
        check(dut.state == S_ACQUIRE, "hold release resumes in type-I acquire");
        cycles(190);
        check(lock === 1'b1 && dut.state == S_TRACK, "lock again after hold release");

        // Loss of lock: eight saturated codes
        model.force_code = 8'sd64;
        model.force_enable = 1'b1;
        cycles(9);
        model.force_enable = 1'b0;
        #1;
        check(lock === 1'b0 && dut.state == S_ACQUIRE, "loss after eight saturated cycles returns to acquire");
        read_reg(A_STATUS, value);
        check(value[1] === 1'b1, "sticky loss set");
        write_reg(A_STATUS, 8'h02);
        read_reg(A_STATUS, value);
        check(value[1] === 1'b0, "sticky loss cleared by writing 1");

        settle_case(0.025, 8'h00, "K 0.025");
        settle_case(0.10, 8'h00, "K 0.100");
        settle_case(0.05, 8'h09, "K 0.050 with IIR 0x09");

        // Open loop: e = +8 for 8 cycles in type-I gives y = +16, so the phase moves 6.4 codes earlier at K = 0.05
        start_loop(0.05, 0.0, (SETPOINT + 0.5) * STEP_PS);
        model.force_code = 8'(SETPOINT);
        model.force_enable = 1'b1;
        wait_state(S_ACQUIRE, 64, waited);
        cycles(8);
        #1 model.force_code = 8'(SETPOINT + 8);
        @(posedge ref_clk);
        t0 = $realtime;
        model.advance();
        before_ps = model.time_error_ps;
        fork
            begin
                @(fine);
                t_change = $realtime;
                check(fine == 8'd112, "open loop: e = +8 in type-I gives fine 112");
            end
            begin
                repeat (7) @(posedge ref_clk);
                #1 model.force_code = 8'(SETPOINT);
            end
        join
        $display("      latency from REF rising to code change %.3f ns", t_change - t0);
        check(t_change - t0 > 11.99 && t_change - t0 < 12.01, "codes change 12 ns after the REF rising edge they answer");
        cycles(4);
        model.advance();
        after_ps = model.time_error_ps;
        moved_codes = (after_ps - before_ps) / STEP_PS;
        $display("      open loop phase move %.3f codes", moved_codes);
        check(fine == 8'd128, "open loop: fine back at 128");
        check(moved_codes > -7.4 && moved_codes < -5.4, "open loop: +16 LSB of y for 8 cycles moves the phase 6.4 codes earlier");

        // Gear shift with a standing error of +8 codes
        shift_seen = 1'b0;
        model.force_code = 8'(SETPOINT + 8);
        wait_state(S_TRACK, 80, waited);
        repeat (2) @(posedge ref_clk);
        $display("      gear step with e = +8: %.3f LSB", shift_step_lsb);
        check(shift_seen && shift_error == 8 && shift_step_lsb <= 1.0 && shift_step_lsb >= -1.0,
              "open loop: hitless gear shift with e = +8");
        model.force_enable = 1'b0;

        // IIR step response in type-I: stage 1 at 2^-1, stage 2 at 2^-2, e stepping from 0 to +8
        start_loop(0.05, 0.0, (SETPOINT + 0.5) * STEP_PS);
        model.force_code = 8'(SETPOINT);
        model.force_enable = 1'b1;
        cycles(3);
        write_reg(A_IIR, 8'h09);
        write_reg(A_CTRL, 8'h19);
        cycles(2);
        wait_state(S_ACQUIRE, 64, waited);
        cycles(4);
        #1 model.force_code = 8'(SETPOINT + 8);
        repeat (2) @(negedge ref_clk);
        begin
            real stage1, stage2;
            int worst_step, deviation;
            stage1 = 0.0;
            stage2 = 0.0;
            worst_step = 0;
            for (int n = 0; n < 12; n++) begin
                @(negedge ref_clk);
                stage1 = stage1 + (8.0 - stage1) / 2.0;
                stage2 = stage2 + (stage1 - stage2) / 4.0;
                #1;
                deviation = $rtoi(128.0 - 2.0 * stage2 + 0.5) - int'(fine);
                if (deviation < 0)
                    deviation = -deviation;
                if (deviation > worst_step)
                    worst_step = deviation;
            end
            $display("      IIR step response: worst deviation %0d LSB, final fine %0d", worst_step, fine);
            check(worst_step <= 1 && fine <= 8'd113 && fine >= 8'd112, "IIR step response follows two one-pole stages");
        end
        model.force_enable = 1'b0;

        // Calibration that cannot succeed: cold start with K = 0.40, far above the 0.02-0.12 window
        start_loop(0.40, 0.0, (SETPOINT + 0.5) * STEP_PS);
        cycles(3);
        write_reg(A_CTRL, 8'h01);
        write_reg(A_CTRL, 8'h09);
        begin
            int budget;
            budget = 0;
            do begin
                read_reg(A_STATUS, value);
                budget++;
            end while (value[2] !== 1'b1 && budget < 8192);
            check(value[2] === 1'b1, "cold start with K out of range sets cal_fail");
        end

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        if (failed != 0)
            $fatal(1, "logic testbench failed");
        $finish;
    end

    initial begin
        #400000;
        $display("FAIL  testbench timed out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $display("failures = %0d", failed + 1);
        $fatal(1, "timeout");
    end

endmodule
