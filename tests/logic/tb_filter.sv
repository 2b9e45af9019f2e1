`timescale 1ns/1ps

// Open-loop drive of loop_filter with a pseudo-random code, printing the fine code it asks for each cycle
module tb_filter;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              load = 1'b1;
    logic              run = 1'b0;
    logic              type2;
    logic signed [7:0] code;
    logic        [7:0] iir;
    logic signed [8:0] error;
    logic signed [15:0] fine_wanted;
    int                seed, setting, mode;

    always #4 clk = ~clk;

    loop_filter dut (
        .clk(clk), .rst_n(rst_n), .code(code), .setpoint(6'd25),
        .alpha0(8'h02), .alpha(8'h3a), .rho(8'had), .iir(iir),
        .load(load), .load_fine(8'd128), .run(run), .type2(type2),
        .error(error), .fine_wanted(fine_wanted)
    );

    initial begin
        if (!$value$plusargs("iir=%d", setting))
            setting = 0;
        if (!$value$plusargs("type2=%d", mode))
            mode = 0;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        iir   = 8'(setting);
        type2 = (mode != 0);
        code  = 8'sd25;

        #1 rst_n = 1'b1;
        repeat (3) @(negedge clk);
        #1;
        load = 1'b0;
        run  = 1'b1;

        // Sample just before the edge that registers the code
        repeat (300) begin
            code = 8'(25 + ($random(seed) % 20));
            #1 $display("%0d %0d", code, fine_wanted);
            @(negedge clk);
            #0.5;
        end
        $finish;
    end

endmodule
