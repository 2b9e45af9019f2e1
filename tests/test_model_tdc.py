import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import behavioural, decks, fit  # noqa: E402
from model.waves import MeasureError  # noqa: E402

# REF-to-DIV intervals (s) and the codes dco.va must give them at 8 ps steps and a 10 ps offset:
# inside the offset clamps to 0, past 63 steps reads +64, DIV 0.5 ns early is EARLY, 3 ns early is +64
INTERVALS = [110e-12, 15e-12, 5e-12, 300e-12, 515e-12, 530e-12, -0.5e-9, -3e-9]
CODES = [12, 0, 0, 36, 63, 64, -64, 64]


def code_deck(step, intervals, points=()):
    lines = ["dco.va TDC code check", "vdd vdd 0 1.2", "vtemp temp 0 27", "vstart start 0 0"]
    transfer = f" tdc_knots={len(points)}"
    transfer += "".join(f" tdc_x{k:02d}={x} tdc_c{k:02d}={c}" for k, (x, c) in enumerate(points))
    for n, interval in enumerate(intervals):
        lines.append(f".model m{n} dco_div tdc_step={step} tdc_offset=10e-12 ref_edge=2e-9 "
                     f"div_delay={2e-9 + interval}{transfer}")
        lines.append(decks.dco_instance(f"d{n}", f"m{n}", ["0"] * 6, ["0"] * 8, "temp", "start", f"div{n}",
                                        f"freq{n}", "vdd", "0"))
    probes = [f"v(d{n}_interval)" for n in range(len(intervals))]
    probes += [f"v(d{n}_q{k})" for n in range(len(intervals)) for k in range(8)]
    lines += [".control", "op", "print " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_codes(tmp_path, step, intervals, points=()):
    if shutil.which("ngspice") is None or shutil.which("openvaf") is None:
        pytest.fail("ngspice or OpenVAF is not installed")
    osdi = decks.compile_dco(tmp_path)
    (tmp_path / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    (tmp_path / "codes.sp").write_text(code_deck(step, intervals, points))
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


# A measured transfer at 8 ps steps: each point sits in the middle of its code, straight between points,
# and the line's slope beyond them. The line alone would read 8, 14, 3, 27 and 5 at the first five.
POINTS = [(50e-12, 3), (100e-12, 10), (150e-12, 12)]
TRANSFER_INTERVALS = [80e-12, 125e-12, 34e-12, 230e-12, 50e-12, -0.5e-9, 5e-12, 700e-12]
TRANSFER_CODES = [7, 11, 1, 22, 3, -64, 0, 64]


def test_dco_codes_through_a_measured_transfer(tmp_path):
    codes, _ = run_codes(tmp_path, 8e-12, TRANSFER_INTERVALS, POINTS)
    assert codes == TRANSFER_CODES


def test_dco_codes_follow_falling_and_doubled_points(tmp_path):
    # a code that falls between two points is carried as measured, and doubled codes read double
    falling = [(50e-12, 3), (100e-12, 10), (150e-12, 8)]
    doubled = [(x, 2 * c) for x, c in POINTS]
    codes, _ = run_codes(tmp_path, 8e-12, [125e-12, 100e-12], falling)
    assert codes == [9, 10]
    codes, _ = run_codes(tmp_path, 8e-12, [80e-12, 125e-12], doubled)
    assert codes == [14, 22]


def test_python_transfer_matches_dco_va_answers():
    inside = [(x, c) for x, c in zip(TRANSFER_INTERVALS, TRANSFER_CODES) if 0 < c < 63]
    assert [math.floor(fit.transfer_position(POINTS, 8e-12, x)) for x, _ in inside] == [c for _, c in inside]
    falling = [(50e-12, 3), (100e-12, 10), (150e-12, 8)]
    assert [math.floor(fit.transfer_position(falling, 8e-12, x)) for x in (125e-12, 100e-12)] == [9, 10]
    doubled = [(x, 2 * c) for x, c in POINTS]
    assert [math.floor(fit.transfer_position(doubled, 8e-12, x)) for x in (80e-12, 125e-12)] == [14, 22]
    # the step sets the slope beyond the points, so half the step reads twice as far
    assert fit.transfer_position(POINTS, 4e-12, 182e-12) - 12.5 == pytest.approx(8.0)
    assert fit.transfer_position(POINTS, 8e-12, 182e-12) - 12.5 == pytest.approx(4.0)


@pytest.mark.parametrize("case", ["one point", "falling intervals", "no step", "nan"])
def test_python_transfer_refuses_garbled_input(case):
    points, step, interval = list(POINTS), 8e-12, 80e-12
    if case == "one point":
        points = points[:1]
    elif case == "falling intervals":
        points = points[::-1]
    elif case == "no step":
        step = 0.0
    else:
        interval = float("nan")
    with pytest.raises(MeasureError):
        fit.transfer_position(points, step, interval)


def test_fitted_transfer_gives_back_every_conversion(tmp_path):
    intervals = np.array([-20e-12, 12e-12, 44e-12, 76e-12, 108e-12, 140e-12, 172e-12, 204e-12, 540e-12, 580e-12])
    codes = np.array([-64, 4, 7, 9, 13, 15, 20, 22, 63, 64])
    points = fit.tdc_transfer(intervals[::-1], codes[::-1])
    assert points == [(x, c) for x, c in zip(intervals[1:8], codes[1:8])]
    deck = behavioural.write_deck(behavioural.LoopSetup(tdc_points=points), tmp_path, "loop.vvp", "model")
    cards = deck.read_text().split()
    assert "tdc_knots=7" in cards and "tdc_x06=2.04e-10" in cards and "tdc_c06=22" in cards
    assert not any(card.startswith("tdc_x07") for card in cards)
    measured, _ = run_codes(tmp_path, 8e-12, intervals[1:8], points)
    assert measured == list(codes[1:8])


@pytest.mark.parametrize("case", ["lengths", "nan", "fraction", "same interval", "clamped", "too many"])
def test_tdc_transfer_refuses_garbled_conversions(case):
    intervals = np.linspace(0.0, 300e-12, 8)
    codes = np.array([2, 6, 9, 13, 16, 20, 24, 27])
    if case == "lengths":
        codes = codes[:-1]
    elif case == "nan":
        intervals[3] = np.nan
    elif case == "fraction":
        codes = codes + 0.5
    elif case == "same interval":
        intervals[4] = intervals[3]
    elif case == "clamped":
        codes = np.array([0, 0, 0, 0, 0, 0, 0, 13])
    else:
        intervals = np.linspace(0.0, 300e-12, fit.TDC_KNOTS + 1)
        codes = 1 + np.arange(fit.TDC_KNOTS + 1) * 61 // (fit.TDC_KNOTS + 1)
    with pytest.raises(MeasureError):
        fit.tdc_transfer(intervals, codes)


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


def test_dco_codes_through_a_dense_transfer(tmp_path):
    # 3 ps conversions whose codes change 45 times, missing codes and falls among them, fill dco.va's
    # points up to the last; between two conversions the code changes at their midpoint
    intervals = 100e-12 + 3e-12 * np.arange(60)
    codes = 10 + np.arange(60) * 3 // 4
    codes[[20, 41]] -= 2
    knots = fit.dense_transfer(intervals, codes, 3e-12)
    assert 90 <= len(knots) <= fit.TDC_KNOTS
    probes = list(intervals[::7] + 1.2e-12) + [intervals[20] - 1.2e-12, intervals[41] + 1.2e-12, intervals[-1] + 19e-12]
    expected = [int(math.floor(fit.transfer_position(knots, 8e-12, x))) for x in probes]
    assert expected[:3] == [10, 15, 20] and expected[-1] == 56
    codes_read, _ = run_codes(tmp_path, 8e-12, probes, knots)
    assert codes_read == expected
