import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import decks  # noqa: E402

# REF-to-DIV intervals (s) and the codes dco.va must give them at 8 ps steps and a 10 ps offset:
# inside the offset clamps to 0, past 63 steps reads +64, DIV 0.5 ns early is EARLY, 3 ns early is +64
INTERVALS = [110e-12, 15e-12, 5e-12, 300e-12, 515e-12, 530e-12, -0.5e-9, -3e-9]
CODES = [12, 0, 0, 36, 63, 64, -64, 64]


def code_deck(step, intervals):
    lines = ["dco.va TDC code check", "vdd vdd 0 1.2", "vtemp temp 0 27", "vstart start 0 0"]
    for n, interval in enumerate(intervals):
        lines.append(f".model m{n} dco_div tdc_step={step} tdc_offset=10e-12 ref_edge=2e-9 "
                     f"div_delay={2e-9 + interval}")
        lines.append(decks.dco_instance(f"d{n}", f"m{n}", ["0"] * 6, ["0"] * 8, "temp", "start", f"div{n}",
                                        f"freq{n}", "vdd", "0"))
    probes = [f"v(d{n}_interval)" for n in range(len(intervals))]
    probes += [f"v(d{n}_q{k})" for n in range(len(intervals)) for k in range(8)]
    lines += [".control", "op", "print " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_codes(tmp_path, step, intervals):
    if shutil.which("ngspice") is None or shutil.which("openvaf") is None:
        pytest.skip("ngspice or OpenVAF is not installed")
    osdi = decks.compile_dco(tmp_path)
    (tmp_path / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    (tmp_path / "codes.sp").write_text(code_deck(step, intervals))
    out = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=tmp_path, check=True, capture_output=True,
                         text=True).stdout
    values = {}
    for match in re.finditer(r"v\(d(\d+)_(\w+)\)\s*=\s*(\S+)", out):
        values[(int(match.group(1)), match.group(2))] = float(match.group(3))
    codes, measured = [], []
    for n in range(len(intervals)):
        bits = sum((values[(n, f"q{k}")] > 0.6) << k for k in range(8))
        codes.append(bits - 256 if bits >= 128 else bits)
        measured.append(values[(n, "interval")] * 1e-9)
    return codes, measured


def test_dco_codes_known_answer(tmp_path):
    codes, measured = run_codes(tmp_path, 8e-12, INTERVALS)
    assert codes == CODES
    assert measured == pytest.approx(INTERVALS, abs=1e-16)


def test_dco_code_step_scales(tmp_path):
    codes, _ = run_codes(tmp_path, 16e-12, INTERVALS[:4])
    assert codes == [6, 0, 0, 18]


SAMPLER = """
`timescale 1ns/1fs
module tdc_model_check;
    logic ref_clk = 0;
    logic [7:0] bits = 8'd5;
    logic signed [7:0] code;
    tdc_model dut (.ref_clk(ref_clk), .code_bits(bits), .tdc_code(code));

    // The bits change while REF is high and again while it is low; each code is the one at REF rising.
    initial begin
        #2 ref_clk = 1;
        #1 bits = 8'd12;
        #1 ref_clk = 0;
        #1 $display("code %0d", code);
        bits = 8'hc0;
        #3 ref_clk = 1;
        #1 bits = 8'd40;
        #3 ref_clk = 0;
        #1 $display("code %0d", code);
        $finish;
    end
endmodule
"""


def test_tdc_model_samples_at_ref_rising(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus is not installed")
    (tmp_path / "bench.sv").write_text(SAMPLER)
    vvp = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tmp_path / "bench.sv"),
                    str(ROOT / "model" / "tdc_model.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    assert [int(line.split()[1]) for line in out.splitlines() if line.startswith("code")] == [5, -64]
