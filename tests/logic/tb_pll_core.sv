`timescale 1ns/1ps

// Self-checking testbench of pll_core closed around the behavioural loop model
module tb_pll_core;

    localparam int SETPOINT = 30;

    `include "farlock_map.svh"

    logic              ref_clk = 1'b0;
    logic              ref_running = 1'b1;
    logic              rst_n = 1'b0;
    logic        [7:0] reg_addr = '0;
    logic        [7:0] reg_wdata = '0;
    logic              reg_we = 1'b0;
    logic        [7:0] reg_rdata;
    logic        [5:0] coarse;
    logic        [7:0] fine;
    logic              lock, div2_sel, tdc_rstb, div;
    logic        [4:0] secl, sech, tdc_k;
    logic        [3:0] tdc_odd;
    logic signed [7:0] tdc_code;

    int passed = 0;
    int failed = 0;

    always #4 if (ref_running) ref_clk = ~ref_clk;

    pll_core dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .div(div), .tdc_code(tdc_code),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .coarse(coarse), .fine(fine), .lock(lock), .div2_sel(div2_sel),
        .secl(secl), .sech(sech), .tdc_k(tdc_k), .tdc_odd(tdc_odd), .tdc_rstb(tdc_rstb)
    );

    loop_model model (
        .ref_clk(ref_clk), .coarse(coarse), .fine(fine), .div(div), .tdc_code(tdc_code)
    );

    task automatic check(input logic condition, input string name);
        if (condition === 1'b1) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s", name);
            $fflush();  // a run that stops at its first failure reads it at once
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

    function automatic real gain_value(input logic [7:0] gain);
        return $itor(gain[3:0]) / $itor(1 << gain[7:4]);
    endfunction

    // DCO set for the loop gain at D = 8 ps, with band c at target + offset and a 12 MHz band step
    task automatic set_dco(input real gain_k, input int c, input real offset_mhz);
        model.step_ps  = 8.0;
        model.fine_khz = gain_k * model.target_mhz() * 1.0e3 * 8.0e-12 / 8.0e-9;
        model.temp_c   = 27.0;
        model.set_bands(c, offset_mhz, 12.0);
    endtask

    // Reset with the loop model set to start from the given interval
    task automatic start_loop(input real time_error_ps);
        rst_n = 1'b0;
        model.force_enable = 1'b0;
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

    // Worst |e| over a number of cycles, warming by the given step a cycle
    real warming = 0.0;

    task automatic worst_error(input int count, output int worst);
        int error_now;
        worst = 0;
        repeat (count) begin
            @(posedge ref_clk);
            if (warming != 0.0)
                model.set_temperature(model.temp_c + warming);
            #1;
            error_now = tdc_code - SETPOINT;
            if (error_now < 0)
                error_now = -error_now;
            if (error_now > worst)
                worst = error_now;
        end
    endtask

    // Code forced to SETPOINT + 2 in tracking: the rate's gain over 8 cycles once the code has passed the
    // TDC word and the code register
    task automatic push_ramp(output int gained);
        int start_rate;
        @(negedge ref_clk);
        model.force_code   = 8'(SETPOINT + 2);
        model.force_enable = 1'b1;
        cycles(4);
        #1 start_rate = dut.ramp;
        cycles(8);
        #1 gained = dut.ramp - start_rate;
        @(posedge ref_clk);
        model.force_enable = 1'b0;
    endtask

    // Wait for lock in tracking held over 256 cycles
    task automatic wait_stable_lock(input int limit, output int waited);
        int stable;
        waited = 0;
        stable = 0;
        while (stable < 256 && waited < limit) begin
            @(posedge ref_clk);
            waited++;
            stable = (dut.state == S_TRACK && lock === 1'b1) ? stable + 1 : 0;
        end
    endtask

    // Filter updates: an update at a REF falling edge uses the settings presented one edge earlier
    logic       integrate_presented = 1'b0;
    logic [7:0] gain_p_presented = '0;
    int         type1_updates = 0;
    int         type1_at_shift = -1;
    real        shift_step_lsb = 1.0e9;
    int         shift_error = 0;
    logic       shift_seen = 1'b0;
    real        stage1 = 0.0, stage2 = 0.0;

    // Reference IIR of the settle runs (stage 1 and 2 only), for the type-I value at the gear shift
    always @(negedge ref_clk) begin
        real x, y_type1;
        logic [1:0] a1, a2;
        a1 = dut.iir_used[1:0];
        a2 = dut.iir_used[3:2];
        if (dut.load) begin
            stage1 = 0.0;
            stage2 = 0.0;
            type1_updates <= 0;
        end else if (dut.run) begin
            x = $itor(dut.error);
            stage1 = (a1 == 0) ? x : stage1 + (x - stage1) / $itor(1 << a1);
            stage2 = (a2 == 0) ? stage1 : stage2 + (stage1 - stage2) / $itor(1 << a2);
            if (!integrate_presented)
                type1_updates <= type1_updates + 1;
            else if (!shift_seen && gain_p_presented != dut.alpha0) begin
                // First type-II update: compare with the type-I output for the same input
                type1_at_shift = type1_updates;
                y_type1 = $itor(dut.integrator_lsb) / 16.0 + gain_value(dut.alpha0) * stage2;
                shift_error = dut.error;
                shift_seen = 1'b1;
                #1 shift_step_lsb = (128.0 - fine) - y_type1;
            end
        end
    end

    always @(negedge ref_clk) begin
        integrate_presented <= dut.integrate;
        gain_p_presented    <= dut.gain_p;
    end

    // Section write: the pair afterwards must read back, and TDC_K and TDC_ODD must read the table's
    // constants of that pair, as the decoder gets them
    logic [4:0] table_secl, table_sech, table_k;
    logic [3:0] table_odd;
    logic       table_legal;

    tdc_constants table_constants (
        .secl(table_secl), .sech(table_sech),
        .steps_per_event(table_k), .odd_correction(table_odd), .legal(table_legal)
    );

    task automatic section_write(input logic [7:0] address, input logic [7:0] data, input logic [4:0] want_secl,
                                 input logic [4:0] want_sech, input string name);
        logic [7:0] read_secl, read_sech, read_k, read_odd;
        write_reg(address, data);
        read_reg(A_SECL, read_secl);
        read_reg(A_SECH, read_sech);
        read_reg(A_TDC_K, read_k);
        read_reg(A_TDC_ODD, read_odd);
        table_secl = want_secl;
        table_sech = want_sech;
        #0.1;
        $display("      %s: SECL %0d, SECH %0d, TDC_K %0d, TDC_ODD %0d", name, read_secl, read_sech, read_k, read_odd);
        check(read_secl == 8'(want_secl) && read_sech == 8'(want_sech) && secl == want_secl && sech == want_sech
              && table_legal && read_k == 8'(table_k) && read_odd == 8'(table_odd) && table_k != 5'd0
              && tdc_k == table_k && tdc_odd == table_odd, name);
    endtask

    // Settling run from presets with +60 ps of phase error and the DCO 3 LSB fast
    task automatic settle_case(input real gain_k, input logic [7:0] iir, input string label);
        int waited, worst, locked_at, error_now;
        logic [7:0] status;
        shift_seen = 1'b0;
        type1_at_shift = -1;
        set_dco(gain_k, 32, 0.0);
        model.set_bands(32, 3.0 * model.fine_khz * 1.0e-3, 12.0);
        start_loop((SETPOINT + 0.5) * 8.0);
        if (iir != 8'h00) begin
            cycles(3);
            write_reg(A_IIR, iir);
            write_reg(A_CTRL, 8'h19);
            cycles(2);
        end
        wait_state(S_ACQUIRE, 64, waited);
        check(dut.state == S_ACQUIRE, {label, ": acquire after bias settle"});
        model.set_time_error((SETPOINT + 0.5) * 8.0 + 60.0);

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

    // States visited, for the start-up paths
    logic [15:0] visited = '0;
    always @(negedge ref_clk)
        #0.1 visited[dut.state] = 1'b1;

    // Cold start: band search, acquire, gain and step calibration, tracking
    task automatic cold_start(input real fine_khz, input real step_ps, input real band_offset_mhz,
                              input real phase_ps, input real residue_mhz, input real widen_lower_mhz,
                              input int limit, output int reached, output real search_residue_mhz);
        int waited;
        model.fine_khz = fine_khz;
        model.step_ps  = step_ps;
        model.set_bands(32, band_offset_mhz, 12.0);
        start_loop(phase_ps);
        write_reg(A_CTRL, 8'h01);
        write_reg(A_CTRL, 8'h09);
        visited = '0;
        wait_state(S_BAND, 64, waited);
        wait_state(S_ACQUIRE, 8000, waited);
        // Band residue, then the DCO moved to the wanted residue and DIV to the wanted phase
        search_residue_mhz = model.frequency_mhz(coarse, 8'd128) - model.target_mhz();
        for (int c = 0; c < 64; c++)
            model.band_mhz[c] = model.band_mhz[c] - search_residue_mhz + residue_mhz
                              + ((c < coarse) ? widen_lower_mhz : 0.0);
        model.set_time_error(phase_ps);
        reached = 0;
        while (dut.state != S_TRACK && dut.state != S_FAIL && reached < limit) begin
            @(posedge ref_clk);
            reached++;
        end
    endtask

    // Open-loop drive: the forced code sits at the setpoint until the test steps it
    task automatic open_loop_start(input logic [7:0] iir);
        int waited;
        set_dco(0.05, 32, 0.0);
        start_loop((SETPOINT + 0.5) * 8.0);
        model.force_code = 8'(SETPOINT);
        model.force_enable = 1'b1;
        cycles(3);
        write_reg(A_IIR, iir);
        write_reg(A_CTRL, 8'h19);
        cycles(2);
        wait_state(S_ACQUIRE, 64, waited);
    endtask

    initial begin
        logic [7:0] value, status;
        int waited, worst, reached, gained;
        real before_ps, after_ps, moved_codes, residue, k_model, k_read;
        realtime t0, t_change;
        logic [5:0] coarse_held;
        logic [7:0] fine_held;
        logic signed [13:0] integrator_held;
        int cold_fail, cold_k_bad, cold_not_track, cold_search_bad, cold_gain_bad;

        // Register defaults, read-back and refused writes
        set_dco(0.05, 32, 0.0);
        start_loop((SETPOINT + 0.5) * 8.0);
        cycles(3);
        read_reg(A_ALPHA, value);
        check(value == 8'h3a, "ALPHA default 10/8");
        read_reg(A_RHO, value);
        check(value == 8'had, "RHO default 13/1024");
        read_reg(A_SETPOINT, value);
        check(value == 8'd30, "SETPOINT default 30");
        check(tdc_rstb === 1'b1, "TDC released after reset");
        read_reg(A_STEP_UP_P, value);
        check(value == 8'd120, "coarse step presets default to 60 LSB");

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
        check(value == 8'd30, "setpoint at the edge of the TDC range refused");
        write_reg(A_ALPHA, 8'h30);
        read_reg(A_ALPHA, value);
        check(value == 8'h3a, "zero proportional gain refused");
        write_reg(A_STEP_DOWN_P, 8'd97);
        read_reg(A_STEP_DOWN_P, value);
        check(value == 8'd97, "coarse step preset read-back");
        write_reg(A_STEP_DOWN_P, 8'd120);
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

        // Settling from presets
        settle_case(0.05, 8'h00, "K 0.050");

        // Second accumulator: e = +2 held in tracking adds 2 x 2^-15 LSB a cycle to the rate
        push_ramp(gained);
        $display("      second accumulator: %0d in 2^-16 LSB over 8 cycles at e = +2, rate %0d", gained, dut.ramp);
        check(gained == 32 && dut.ramp != 0, "second accumulator gains 2^-15 of the error a cycle in tracking");

        // Hold freezes codes and integrator, release resumes in acquire
        write_reg(A_CTRL, 8'h15);
        @(posedge ref_clk);
        coarse_held = coarse;
        fine_held = fine;
        integrator_held = dut.integrator_lsb;
        model.advance();
        model.time_error_ps = model.time_error_ps + 40.0;
        cycles(20);
        check(dut.state == S_HOLD && coarse == coarse_held && fine == fine_held
              && dut.integrator_lsb == integrator_held, "hold freezes coarse, fine and integrator");
        check(dut.ramp == 0, "hold clears the second accumulator");
        write_reg(A_CTRL, 8'h11);
        @(posedge ref_clk);
        check(dut.state == S_ACQUIRE, "hold release resumes in type-I acquire");
        cycles(190);
        check(lock === 1'b1 && dut.state == S_TRACK, "lock again after hold release");

        // Loss of lock: eight saturated codes
        push_ramp(gained);
        check(dut.ramp != 0 && dut.state == S_TRACK, "second accumulator set before the loss");
        model.force_code = 8'sd64;
        model.force_enable = 1'b1;
        cycles(11);
        model.force_enable = 1'b0;
        #1;
        check(lock === 1'b0 && dut.state == S_ACQUIRE, "loss after eight saturated cycles returns to acquire");
        read_reg(A_STATUS, value);
        check(dut.ramp == 0, "loss of lock clears the second accumulator");
        check(value[1] === 1'b1, "sticky loss set");
        write_reg(A_STATUS, 8'h02);
        read_reg(A_STATUS, value);
        check(value[1] === 1'b0, "sticky loss cleared by writing 1");

        cycles(400);
        check(lock === 1'b1 && dut.state == S_TRACK, "lock again after the loss");

        // Restart from the presets
        push_ramp(gained);
        check(dut.ramp != 0 && dut.state == S_TRACK, "second accumulator set before the restart");
        write_reg(A_CTRL, 8'h19);
        cycles(2);
        #1;
        check(dut.ramp == 0 && dut.state != S_TRACK, "restart clears the second accumulator");
        wait_stable_lock(4000, waited);
        check(lock === 1'b1 && dut.state == S_TRACK, "lock again after the restart");

        // Slip: one jump from -64 to +64 while locked
        @(posedge ref_clk);
        model.force_enable = 1'b1;
        model.force_code = -8'sd64;
        @(posedge ref_clk);
        model.force_code = 8'sd64;
        @(posedge ref_clk);
        model.force_enable = 1'b0;
        cycles(3);
        check(lock === 1'b0 && dut.state == S_ACQUIRE, "one slip from -64 to +64 drops lock");

        settle_case(0.025, 8'h00, "K 0.025");
        settle_case(0.10, 8'h00, "K 0.100");
        settle_case(0.05, 8'h09, "K 0.050 with IIR 0x09");

        // TDC sections: writes refused while the loop runs and for pairs outside the legal set, taken in
        // idle with TDC_K and TDC_ODD following
        begin
            int cycles_to_lock;
            set_dco(0.05, 32, 0.0);
            start_loop((SETPOINT + 0.5) * 8.0);
            cycles(3);
            section_write(A_CTRL, 8'h11, 5'd22, 5'd24, "sections: defaults 22/24 with their constants");
            wait_stable_lock(4000, cycles_to_lock);
            section_write(A_SECH, 8'd25, 5'd22, 5'd24, "sections: SECH write while locked refused");
            section_write(A_SECL, 8'd21, 5'd22, 5'd24, "sections: SECL write while locked refused");
            check(lock === 1'b1 && dut.state == S_TRACK, "sections: refused writes leave the loop locked");
            write_reg(A_CTRL, 8'h15);
            cycles(2);
            check(dut.state == S_HOLD, "sections: hold entered");
            section_write(A_SECH, 8'd23, 5'd22, 5'd24, "sections: SECH write in hold refused");

            // Idle: SECL at or above SECH, a pair more than 4 apart, SECL below 16 and bits above the field
            write_reg(A_CTRL, 8'h10);
            wait_state(S_IDLE, 8, waited);
            check(dut.state == S_IDLE, "sections: idle with enable low");
            section_write(A_SECH, 8'd22, 5'd22, 5'd24, "sections: SECH equal to SECL refused in idle");
            section_write(A_SECH, 8'd19, 5'd22, 5'd24, "sections: SECH below SECL refused in idle");
            section_write(A_SECL, 8'd24, 5'd22, 5'd24, "sections: SECL equal to SECH refused in idle");
            section_write(A_SECL, 8'd28, 5'd22, 5'd24, "sections: SECL above SECH refused in idle");
            section_write(A_SECH, 8'd27, 5'd22, 5'd24, "sections: SECH five above SECL refused in idle");
            section_write(A_SECH, 8'h38, 5'd22, 5'd24, "sections: SECH with bits above the field refused");

            // Legal writes, one register at a time, down to 16/17 and through every difference
            section_write(A_SECL, 8'd20, 5'd20, 5'd24, "sections: 20/24 accepted in idle");
            section_write(A_SECH, 8'd21, 5'd20, 5'd21, "sections: 20/21 accepted in idle");
            section_write(A_SECL, 8'd17, 5'd17, 5'd21, "sections: 17/21 accepted in idle");
            section_write(A_SECH, 8'd18, 5'd17, 5'd18, "sections: 17/18 accepted in idle");
            section_write(A_SECL, 8'd16, 5'd16, 5'd18, "sections: 16/18 accepted in idle");
            section_write(A_SECH, 8'd17, 5'd16, 5'd17, "sections: 16/17 accepted in idle");
            section_write(A_SECL, 8'd15, 5'd16, 5'd17, "sections: SECL below 16 refused in idle");
            section_write(A_SECH, 8'd18, 5'd16, 5'd18, "sections: 16/18 accepted in idle");
            section_write(A_SECH, 8'd19, 5'd16, 5'd19, "sections: 16/19 accepted in idle");

            // The loop starts from the presets on the new pair and locks
            write_reg(A_CTRL, 8'h11);
            wait_stable_lock(4000, cycles_to_lock);
            worst_error(64, worst);
            $display("      sections: lock %0d cycles after the start on 16/19, worst error %0d", cycles_to_lock, worst);
            check(lock === 1'b1 && dut.state == S_TRACK && worst <= 2 && secl == 5'd16 && sech == 5'd19,
                  "sections: the loop starts and locks after a legal change in idle");
        end

        // DIV 1 ns early reads EARLY and the loop pulls it to the setpoint, not to a false lock before REF
        set_dco(0.05, 32, 0.0);
        start_loop(-1000.0);
        wait_state(S_ACQUIRE, 64, waited);
        model.set_time_error(-1000.0);
        cycles(3);
        check(tdc_code == -8'sd64, "DIV 1 ns early reads -64");
        cycles(300);
        model.advance();
        $display("      DIV 1 ns early: interval after 300 cycles %.1f ps", model.time_error_ps);
        check(lock === 1'b1 && model.time_error_ps > (SETPOINT - 2) * 8.0 && model.time_error_ps < (SETPOINT + 3) * 8.0,
              "DIV 1 ns early: lock at the setpoint");

        // Open loop: e = +8 for 8 cycles in type-I gives y = +16, so the phase moves 6.4 codes earlier at K = 0.05
        open_loop_start(8'h00);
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
        check(t_change - t0 > 19.99 && t_change - t0 < 20.01,
              "codes change at the third REF falling edge, 20 ns after the REF rising edge they answer");
        cycles(6);
        model.advance();
        after_ps = model.time_error_ps;
        moved_codes = (after_ps - before_ps) / 8.0;
        $display("      open loop phase move %.3f codes", moved_codes);
        check(fine == 8'd128, "open loop: fine back at 128");
        check(moved_codes > -7.4 && moved_codes < -5.4, "open loop: +16 LSB of y for 8 cycles moves the phase 6.4 codes earlier");

        // Gear shift with a standing error of +8 codes, IIR off and on: fine stays at 112 for eight cycles
        for (int setting = 0; setting < 2; setting++) begin
            logic [7:0] iir;
            int drift;
            iir = setting ? 8'h09 : 8'h00;
            open_loop_start(iir);
            shift_seen = 1'b0;
            #1 model.force_code = 8'(SETPOINT + 8);
            wait_state(S_TRACK, 80, waited);
            drift = 0;
            repeat (9) begin
                @(posedge ref_clk);
                #1;
                if (int'(fine) - 112 > drift || 112 - int'(fine) > drift)
                    drift = (int'(fine) > 112) ? int'(fine) - 112 : 112 - int'(fine);
            end
            $display("      gear shift with e = +8, IIR 0x%02h: gear step %.3f LSB, fine within %0d LSB of 112 for eight cycles",
                     iir, shift_step_lsb, drift);
            check(shift_seen && shift_error == 8 && drift <= 1,
                  $sformatf("open loop: gear shift with e = +8 and IIR 0x%02h keeps fine at 112 for eight cycles", iir));
            model.force_enable = 1'b0;
        end

        // IIR step response in type-I: stage 1 at 2^-1, stage 2 at 2^-2, e stepping from 0 to +8
        open_loop_start(8'h09);
        cycles(4);
        #1 model.force_code = 8'(SETPOINT + 8);
        repeat (3) @(negedge ref_clk);
        begin
            real s1, s2;
            int worst_step, deviation;
            s1 = 0.0;
            s2 = 0.0;
            worst_step = 0;
            for (int n = 0; n < 12; n++) begin
                @(negedge ref_clk);
                s1 = s1 + (8.0 - s1) / 2.0;
                s2 = s2 + (s1 - s2) / 4.0;
                #1;
                deviation = $rtoi(128.0 - 2.0 * s2 + 0.5) - int'(fine);
                if (deviation < 0)
                    deviation = -deviation;
                if (deviation > worst_step)
                    worst_step = deviation;
            end
            $display("      IIR step response: worst deviation %0d LSB, final fine %0d", worst_step, fine);
            check(worst_step <= 1 && fine <= 8'd113 && fine >= 8'd112, "IIR step response follows two one-pole stages");
        end
        model.force_enable = 1'b0;

        // Stuck code: TDC at +64 for 400 cycles in tracking, then an error of -10
        set_dco(0.05, 32, 0.0);
        start_loop((SETPOINT + 0.5) * 8.0);
        wait_state(S_TRACK, 100, waited);
        cycles(100);
        model.force_code = 8'sd64;
        model.force_enable = 1'b1;
        cycles(1000);
        waited = 0;
        while (fine != 8'd0 && waited < 400) begin
            @(posedge ref_clk);
            waited++;
        end
        check(fine == 8'd0, "stuck code at +64 rails fine at 0");
        model.force_code = 8'(SETPOINT - 10);
        waited = 0;
        while (fine == 8'd0 && waited < 64) begin
            @(posedge ref_clk);
            waited++;
        end
        $display("      stuck code: fine left its rail %0d cycles after the error turned", waited);
        check(waited <= 4, "stuck code: fine leaves its rail within 4 cycles after the error turns");
        model.force_enable = 1'b0;

        // Presets with gains and steps skip band search and both calibrations
        set_dco(0.05, 30, 2.0 * 0.2);
        start_loop((SETPOINT + 0.5) * 8.0);
        cycles(3);
        write_reg(A_CTRL, 8'h10);
        write_reg(A_COARSE_P, 8'd30);
        write_reg(A_FINE_P, 8'd128);
        write_reg(A_ALPHA, 8'h39);
        write_reg(A_RHO, 8'hac);
        write_reg(A_STEP_UP_P, 8'd110);
        write_reg(A_STEP_DOWN_P, 8'd130);
        write_reg(A_CTRL, 8'h11);
        visited = '0;
        wait_state(S_TRACK, 100, waited);
        cycles(2);
        check(dut.gain_p == 8'h39 && dut.gain_i == 8'hac, "presets: tracking runs on the preset gains");
        cycles(1000);
        read_reg(A_STEP_UP, value);
        read_reg(A_STEP_DOWN, status);
        check(value == 8'd110 && status == 8'd130, "presets: coarse steps read back from the presets");
        check(!visited[S_BAND] && !visited[S_GAIN_CAL] && !visited[S_STEP_CAL] && lock === 1'b1 && dut.state == S_TRACK,
              "presets skip band search and both calibrations and lock");

        // Presets ten bands off: acquire cannot lock, and the timeout starts the band search
        begin
            int cycles_to_lock;
            set_dco(0.05, 22, 0.0);
            start_loop((SETPOINT + 0.5) * 8.0);
            cycles(3);
            visited = '0;
            write_reg(A_CTRL, 8'h19);
            wait_stable_lock(40000, cycles_to_lock);
            worst_error(64, worst);
            $display("      presets ten bands off: lock %0d cycles after the start, coarse %0d, worst error %0d",
                     cycles_to_lock, coarse, worst);
            check(visited[S_BAND] && visited[S_GAIN_CAL] && (coarse == 6'd21 || coarse == 6'd22) && lock === 1'b1 && worst <= 2,
                  "presets ten bands off: the acquire timeout starts the band search and the loop locks");
        end

        // Cold starts from 16 DIV phases over 8 ns, K x0.5 and x2, band residue -12 to +12 MHz
        cold_fail = 0;
        cold_k_bad = 0;
        cold_not_track = 0;
        cold_search_bad = 0;
        cold_gain_bad = 0;
        for (int run = 0; run < 16; run++) begin
            real fine_khz, step_ps, offset, phase, residue_wanted, search_residue, alpha_k;
            int final_worst;
            logic [7:0] alpha_read;
            fine_khz = (run % 2) ? 250.0 : 160.0;
            step_ps  = (run % 2) ? 5.0 : 12.8;
            offset = -12.0 + 24.0 * ((run * 7) % 16) / 15.0;
            phase = -4000.0 + 500.0 * run;
            residue_wanted = -12.0 + 24.0 * ((run * 5 + 3) % 16) / 15.0;
            cold_start(fine_khz, step_ps, offset, phase, residue_wanted, 0.0, 12000, reached, search_residue);
            k_model = model.gain_k();
            read_reg(A_K_ESTIMATE, value);
            read_reg(A_CAL_ALPHA, alpha_read);
            k_read = $itor(value) / 2048.0;
            alpha_k = gain_value(alpha_read) * k_model;
            if (dut.state == S_TRACK)
                worst_error(256, final_worst);
            else
                final_worst = 99;
            $display("      cold start %0d: K %.4f, phase %.0f ps, search residue %.2f MHz (coarse %0d), residue %.1f MHz, K read %.4f (%+.1f %%), alpha x K %.4f, %0d cycles to tracking, worst error %0d, steps %.1f/%.1f LSB",
                     run, k_model, phase, search_residue, coarse, residue_wanted, k_read, 100.0 * (k_read / k_model - 1.0),
                     alpha_k, reached, final_worst, dut.step_up / 2.0, dut.step_down / 2.0);
            if (dut.safe)
                cold_fail++;
            if (k_read < 0.9 * k_model || k_read > 1.1 * k_model)
                cold_k_bad++;
            if (dut.state != S_TRACK || final_worst > 2 || lock !== 1'b1)
                cold_not_track++;
            if (search_residue < -4.0 || search_residue > 16.0)
                cold_search_bad++;
            if (alpha_k < 0.06 * 0.8 || alpha_k > 0.06 * 1.2)
                cold_gain_bad++;
        end
        check(cold_search_bad == 0, "cold starts: band search leaves at most one band step and one count of residue");
        check(cold_fail == 0, "cold starts: no cal_fail from 16 DIV phases, K x0.5 and x2, residue +-12 MHz");
        check(cold_k_bad == 0, "cold starts: K estimate within 10 % of the model's K");
        check(cold_gain_bad == 0, "cold starts: calibrated alpha x K within 20 % of 0.06");
        check(cold_not_track == 0, "cold starts: lock in tracking within +-2 LSB");

        // Coarse step 40 LSB off nominal: measured in lock, then crossed by drift tracking in a warm-up
        begin
            real true_step_lsb, measured_lsb;
            int coarse_before, worst_after;
            // The boundary below the band found is 8 MHz (40 LSB) larger than nominal
            cold_start(200.0, 8.0, 0.0, 1000.0, 0.0, 8.0, 12000, reached, residue);
            wait_state(S_TRACK, 4000, waited);
            cycles(300);
            read_reg(A_CAL_ALPHA, value);
            read_reg(A_CAL_RHO, status);
            $display("      K 0.050: CAL_ALPHA 0x%02h, CAL_RHO 0x%02h", value, status);
            check(value == 8'h3a && status == 8'had, "calibration at K = 0.05 gives alpha 10/8 and rho 13/1024");
            coarse_before = coarse;
            true_step_lsb = (model.band_mhz[coarse_before - 1] - model.band_mhz[coarse_before]) / 0.2;
            measured_lsb = dut.step_down / 2.0;
            $display("      coarse step: band %0d, lower boundary %.2f LSB, measured %.2f LSB", coarse_before,
                     true_step_lsb, measured_lsb);
            check(measured_lsb >= true_step_lsb - 1.0 && measured_lsb <= true_step_lsb + 1.0,
                  "coarse step 40 LSB off nominal measured in lock within 1 LSB");
            // Warm until drift tracking moves coarse down
            waited = 0;
            while (coarse == coarse_before && waited < 20000) begin
                @(posedge ref_clk);
                model.set_temperature(model.temp_c + 1.65e-3 * 8.0);
                waited++;
            end
            warming = 1.65e-3 * 8.0;
            worst_error(64, worst_after);
            warming = 0.0;
            $display("      handover after %0d cycles of warming (%.1f C): coarse %0d -> %0d, worst error %0d LSB over 64 cycles",
                     waited, model.temp_c, coarse_before, coarse, worst_after);
            check(coarse == coarse_before - 1 && worst_after <= 2,
                  "coarse handover across a step 40 LSB off nominal keeps the phase error within 2 LSB");
        end

        // Step refined after a move: preset 104 LSB for a boundary of 100 LSB, crossed in a warm-up
        begin
            real refined_lsb;
            set_dco(0.05, 31, -11.0);
            for (int c = 0; c < 31; c++)
                model.band_mhz[c] = model.band_mhz[c] + 8.0;
            start_loop((SETPOINT + 0.5) * 8.0);
            cycles(3);
            write_reg(A_CTRL, 8'h10);
            write_reg(A_COARSE_P, 8'd31);
            write_reg(A_STEP_DOWN_P, 8'd208);
            write_reg(A_CTRL, 8'h11);
            wait_stable_lock(4000, waited);
            waited = 0;
            while (coarse == 6'd31 && waited < 20000) begin
                @(posedge ref_clk);
                model.set_temperature(model.temp_c + 1.65e-3 * 8.0);
                waited++;
            end
            cycles(400);
            refined_lsb = dut.step_up / 2.0;
            $display("      refinement: moved after %0d cycles of warming, step 104.0 LSB used, refined to %.1f LSB (boundary 100.0 LSB)",
                     waited, refined_lsb);
            check(coarse == 6'd30 && refined_lsb >= 99.0 && refined_lsb <= 101.0,
                  "a step 4 LSB off is refined from the integrator's residue after the move to within 1 LSB");
        end

        // Hold, warm from -40 to 125 C, release: relock through the acquire timeout and band search
        begin
            int cycles_to_lock;
            model.set_bands(32, 0.0, 12.0);
            model.temp_c = -40.0;
            cold_start(200.0, 8.0, 0.0, 0.0, 0.0, 0.0, 12000, reached, residue);
            model.set_temperature(-40.0);
            wait_state(S_TRACK, 4000, waited);
            cycles(300);
            check(lock === 1'b1, "hold and warm: locked at -40 C");
            write_reg(A_CTRL, 8'h05);
            cycles(10);
            model.set_temperature(125.0);
            cycles(100);
            visited = '0;
            write_reg(A_CTRL, 8'h01);
            wait_stable_lock(40000, cycles_to_lock);
            worst_error(64, worst);
            $display("      hold and warm: relocked %0d cycles after release, worst error %0d", cycles_to_lock, worst);
            check(visited[S_ACQUIRE] && visited[S_BAND] && lock === 1'b1 && worst <= 2 && !dut.safe,
                  "hold, warm to 125 C and release: relock through the acquire timeout and band search");
        end

        // REF stopped for 20 us while the temperature rises 30 K
        begin
            int cycles_to_lock;
            model.set_temperature(27.0);
            cycles(20000);
            check(lock === 1'b1 && dut.state == S_TRACK, "REF stop: locked before the stop");
            @(negedge ref_clk);
            #2 ref_running = 1'b0;
            for (int n = 0; n < 100; n++) begin
                #200;
                model.set_temperature(model.temp_c + 0.3);
            end
            ref_running = 1'b1;
            cycles(64);
            wait_stable_lock(40000, cycles_to_lock);
            worst_error(64, worst);
            $display("      REF stop: %0d cycles to lock after REF returned, worst error %0d", cycles_to_lock, worst);
            check(lock === 1'b1 && worst <= 2 && !dut.safe, "REF stopped during a temperature change: lock again");
        end

        // Calibration that cannot succeed: K = 0.015, below the 0.02-0.12 window
        begin
            model.set_bands(32, 0.0, 12.0);
            model.temp_c = 27.0;
            cold_start(200.0, 26.7, 0.0, 1000.0, 3.0, 0.0, 12000, reached, residue);
            cycles(100);
            read_reg(A_STATUS, value);
            read_reg(A_K_ESTIMATE, status);
            $display("      K %.3f: state %0d, K read %.4f, coarse %0d (search %0d), fine %0d", model.gain_k(), value[7:4],
                     status / 2048.0, coarse, dut.band_coarse, fine);
            check(value[2] === 1'b1 && value[7:4] == S_FAIL, "calibration with K out of range sets cal_fail");
            check(coarse == dut.band_coarse && fine == 8'd128, "cal_fail leaves the DCO at the band found and mid fine");
        end

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        if (failed != 0)
            $fatal(1, "logic testbench failed");
        $finish;
    end

    initial begin
        #5000000;
        $display("FAIL  testbench timed out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $display("failures = %0d", failed + 1);
        $fatal(1, "timeout");
    end

endmodule
