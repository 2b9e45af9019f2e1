`timescale 1ns/1ps

// Open-loop drive of loop_filter from a stimulus file, one line a REF cycle
module tb_filter;

    logic               clk = 1'b0;
    logic               rst_n;
    logic signed [7:0]  code = '0;
    logic        [5:0]  setpoint = 6'd25;
    logic        [7:0]  gain_p = '0, gain_i = '0, iir = '0, load_fine = 8'd128;
    logic               integrate = 1'b0, load = 1'b0, run = 1'b0, adjust = 1'b0;
    logic signed [13:0] adjust_lsb = '0;
    logic signed [17:0] ramp = '0;
    logic signed [8:0]  error;
    logic signed [15:0] fine_wanted;
    logic signed [13:0] integrator_lsb;
    logic               railed;

    loop_filter dut (
        .clk(clk), .rst_n(rst_n), .code(code), .setpoint(setpoint),
        .gain_p(gain_p), .gain_i(gain_i), .iir(iir), .integrate(integrate),
        .load(load), .load_fine(load_fine), .run(run), .adjust(adjust), .adjust_lsb(adjust_lsb), .ramp(ramp),
        .error(error), .fine_wanted(fine_wanted), .integrator_lsb(integrator_lsb), .railed(railed)
    );

    string path;
    int    file, fields, cycle;
    int    code_in, setpoint_in, gain_p_in, gain_i_in, iir_in, integrate_in;
    int    load_in, load_fine_in, run_in, adjust_in, adjust_lsb_in, ramp_in;

    // Each line holds the inputs of one cycle. They are applied just after a falling edge and the outputs
    // are printed just before the next one, which registers them.
    initial begin
        if (!$value$plusargs("stimulus=%s", path)) begin
            $display("FAIL no stimulus file");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("FAIL cannot open %s", path);
            $finish;
        end

        // rst_n falls from unknown, as at power-on, so that the asynchronous reset fires
        #0.5 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
        cycle = 0;
        forever begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d\n", code_in, setpoint_in, gain_p_in,
                             gain_i_in, iir_in, integrate_in, load_in, load_fine_in, run_in, adjust_in,
                             adjust_lsb_in, ramp_in);
            if (fields != 12)
                break;
            code       = 8'(code_in);
            setpoint   = 6'(setpoint_in);
            gain_p     = 8'(gain_p_in);
            gain_i     = 8'(gain_i_in);
            iir        = 8'(iir_in);
            integrate  = integrate_in != 0;
            load       = load_in != 0;
            load_fine  = 8'(load_fine_in);
            run        = run_in != 0;
            adjust     = adjust_in != 0;
            adjust_lsb = 14'(adjust_lsb_in);
            ramp       = 18'(ramp_in);
            #6 $display("%0d %0d %0d %0d %0d", cycle, error, fine_wanted, integrator_lsb, railed);
            #1 clk = 1'b1;
            #4 clk = 1'b0;
            #1 cycle++;
        end
        $display("done %0d", cycle);
        $finish;
    end

endmodule
