import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

BENCH = """
`timescale 1ns/1fs
module tdc_model_check;
    logic ref_clk = 0, div_clk = 0;
    logic signed [7:0] code;
    tdc_model #(.STEP_PS(@STEP@), .OFFSET_PS(10.0)) dut (.ref_clk(ref_clk), .div_clk(div_clk), .tdc_code(code));

    // One 8 ns cycle with DIV at the given offset from REF (ns), code printed after REF falls
    task automatic cycle(input real div_at);
        fork
            begin ref_clk = 1; #4 ref_clk = 0; #4; end
            if (div_at >= 0) begin #(div_at) div_clk = 1; #4 div_clk = 0; end
        join
        $display("code %0d", code);
    endtask

    task automatic early(input real lead);
        #(8 - lead) div_clk = 1;
        #(lead) ref_clk = 1;
        #4 ref_clk = 0;
        div_clk = 0;
        #4 $display("code %0d", code);
    endtask

    initial begin
        #8;
        cycle(0.110);
        cycle(0.015);
        cycle(0.005);
        cycle(0.600);
        early(0.5);
        early(3.0);
        $finish;
    end
endmodule
"""


def run_model(tmp_path, step):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus is not installed")
    bench = tmp_path / "bench.sv"
    bench.write_text(BENCH.replace("@STEP@", f"{step:.1f}"))
    vvp = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(bench), str(ROOT / "model" / "tdc_model.sv")],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    return [int(line.split()[1]) for line in out.splitlines() if line.startswith("code")]


def test_tdc_model_codes(tmp_path):
    # 110 ps at 8 ps steps and 10 ps offset is code 12; inside the offset clamps to 0; past 63 steps,
    # DIV 0.5 ns early and DIV 3 ns early (outside the EARLY window) saturate
    assert run_model(tmp_path, 8.0) == [12, 0, 0, 64, -64, 64]


def test_tdc_model_step_scales_codes(tmp_path):
    assert run_model(tmp_path, 16.0)[:2] == [6, 0]
