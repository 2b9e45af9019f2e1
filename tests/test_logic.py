"""Logic testbench, reset test and synthesis check of the loop logic."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import run_logic  # noqa: E402

RTL = ROOT / "rtl"
DECODE = RTL / "tdc_decode.sv"


def known_misses():
    lines = (ROOT / "tests" / "logic" / "known_misses.txt").read_text().splitlines()
    return {line.split(" | ")[0] for line in lines if line and not line.startswith("#")}


def failed_checks(log):
    return {line[len("FAIL"):].strip() for line in log.splitlines() if line.startswith("FAIL")}


def test_bench_fails_only_its_listed_misses(tmp_path):
    failures, reset_x, log = run_logic.run(RTL, DECODE, tmp_path)
    assert failed_checks(log) == known_misses(), log
    assert failures == len(known_misses()), log
    assert reset_x == 0, log


def test_filter_sign_fault_is_caught(tmp_path):
    # Deliberate test bug on a copy: the phase error with its sign reversed
    faulty = tmp_path / "rtl"
    shutil.copytree(RTL, faulty)
    filter_source = faulty / "loop_filter.sv"
    text = filter_source.read_text()
    good = "assign error = code - $signed({3'b000, setpoint});"
    assert good in text
    filter_source.write_text(text.replace(good, "assign error = $signed({3'b000, setpoint}) - code;"))
    work = tmp_path / "work"
    work.mkdir()
    failures, _, log = run_logic.run(faulty, DECODE, work)
    assert failed_checks(log) - known_misses()
    assert failures > len(known_misses())


def test_missing_decoder_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "tests" / "logic" / "run_logic.py"), "--decode", str(tmp_path / "none.sv")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_synthesis_has_no_latch(tmp_path):
    sources = " ".join(str(RTL / name) for name in run_logic.CORE_SOURCES + ["farlock_logic.sv"])
    script = (f"read_slang -I {RTL} {sources} {DECODE} --top farlock_logic; synth -top farlock_logic; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def reference_fine(codes, iir, type2, setpoint=25, alpha0=2.0, alpha=10 / 8, rho=13 / 1024):
    """Floating-point filter, one fine code per cycle.

    The proportional and integral paths each filter their own scaled error through the one-pole stages,
    as the RTL does, and the datapath takes type-II one cycle after its control input.
    """
    shifts = [(iir >> (2 * k)) & 3 for k in range(4)]
    direct = 2.0 ** -sum(shifts)
    proportional = [0.0] * 4
    integral_states = [0.0] * 4
    integral = 0.0
    fine = []

    def cascade(states, x):
        for k, shift in enumerate(shifts):
            if shift:
                states[k] += (x - states[k]) * 2.0 ** -shift
                x = states[k]
        return x

    for n, code in enumerate(codes):
        e = code - setpoint
        mode = "I" if not type2 or n == 0 else ("shift" if n == 1 else "II")
        x_prop = cascade(proportional, (alpha0 if mode == "I" else alpha) * e)
        x_int = cascade(integral_states, rho * e)
        if mode != "I":
            integral += x_int + ((alpha0 - alpha) * direct * e if mode == "shift" else 0.0)
        y = integral + x_prop
        fine.append(min(255, max(0, 128 - math.floor(y + 0.5))))
    return fine


@pytest.mark.parametrize("iir", [0x00, 0x01, 0x02, 0x09, 0x24, 0x44, 0x55])
@pytest.mark.parametrize("type2", [0, 1])
def test_filter_matches_reference(tmp_path, iir, type2):
    binary = tmp_path / "tb_filter.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RTL / "loop_filter.sv"),
                    str(ROOT / "tests" / "logic" / "tb_filter.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+iir={iir}", f"+type2={type2}", "+seed=7"],
                            capture_output=True, text=True, check=True)
    rows = [tuple(map(int, line.split())) for line in result.stdout.splitlines()
            if re.fullmatch(r"-?\d+ -?\d+", line)]
    assert len(rows) == 300
    codes = [code for code, _ in rows]
    got = [min(255, max(0, fine)) for _, fine in rows]
    expected = reference_fine(codes, iir, type2)
    assert max(abs(a - b) for a, b in zip(got, expected)) <= 1
    # The IIR must be doing something: the unfiltered answer differs
    if iir:
        assert got != reference_fine(codes, 0, type2)
