"""Logic testbench, reset test and synthesis check of the loop logic."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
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
    return {run_logic.failed_check(line) for line in log.splitlines() if line.startswith("FAIL")}


def test_bench_fails_only_its_listed_misses(tmp_path):
    failures, reset_x, log = run_logic.run(RTL, DECODE, tmp_path)
    assert failed_checks(log) == known_misses(), log
    assert failures == len(known_misses()), log
    assert reset_x == 0, log


MUTATIONS = ROOT / "tests" / "cases" / "logic"


def missed_mutations():
    lines = (MUTATIONS / "missed.txt").read_text().splitlines()
    return {line.split(" | ")[0] for line in lines if line and not line.startswith("#")}


def run_patched(tmp_path, patch):
    """Bench and reset test on a copy of the logic with a deliberate-bug patch applied."""
    root = tmp_path / "copy"
    shutil.copytree(RTL, root / "rtl")
    shutil.copytree(ROOT / "tests" / "logic", root / "tests" / "logic")
    text = patch.read_text()
    assert text.lower().startswith("deliberate test bug"), patch
    result = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-d", str(root), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    work = tmp_path / "work"
    work.mkdir()
    # one failed check beyond the listed misses is enough to catch the bug, so the bench stops there
    return run_logic.run(root / "rtl", DECODE, work, stop_unless=known_misses())


@pytest.mark.parametrize("patch", sorted(MUTATIONS.glob("*.patch")), ids=lambda path: path.stem)
def test_mutation_is_caught(tmp_path, patch):
    failures, _, log = run_patched(tmp_path, patch)
    caught = bool(failed_checks(log) - known_misses()) and failures > len(known_misses())
    assert caught == (patch.stem not in missed_mutations()), log


def test_missed_mutations_are_patches():
    assert missed_mutations() <= {path.stem for path in MUTATIONS.glob("*.patch")}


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


def slowest_root(gain_k, alpha, latency):
    """Largest root of the type-I loop with the integrator frozen, for 1.5 or 2.5 cycles of latency."""
    half = int(latency - 0.5)
    # (z - 1) z^half+1 + (K alpha / 2)(z + 1) = 0
    polynomial = np.zeros(half + 3)
    polynomial[0], polynomial[1] = 1.0, -1.0
    polynomial[-2] += gain_k * alpha / 2
    polynomial[-1] += gain_k * alpha / 2
    roots = np.roots(polynomial)
    return roots[np.argmax(np.abs(roots))]


def step_response(gain_k, alpha, latency, cycles=2000, step=8.0):
    """Phase error after a setpoint step; the DCO runs half a cycle on each of two codes."""
    delay = int(latency - 0.5)
    error = np.zeros(cycles + 1)
    error[0] = -step
    for n in range(cycles):
        older = error[n - delay - 1] if n - delay - 1 >= 0 else 0.0
        newer = error[n - delay] if n - delay >= 0 else 0.0
        error[n + 1] = error[n] - gain_k * alpha * (newer + older) / 2
    return error[:cycles]


@pytest.mark.parametrize("gain_k", [0.02, 0.05, 0.12])
def test_gain_formula_from_the_loop(gain_k):
    # The decay of the simulated loop is the slowest root of z^4 - z^3 + (K alpha / 2)(z + 1)
    error = step_response(gain_k, 1.0, 2.5)
    tail = error[200:260]
    decay = np.exp(np.polyfit(np.arange(tail.size), np.log(np.abs(tail)), 1)[0])
    r = slowest_root(gain_k, 1.0, 2.5)
    assert abs(r.imag) < 1e-12 and abs(decay - r.real) < 1e-6
    r = r.real
    assert 2 * r**3 * (1 - r) / (1 + r) == pytest.approx(gain_k, rel=1e-9)
    # The 1.5-cycle formula on the same decay reads K / r, 2 % high at K = 0.02 and 32 % at 0.12
    assert 2 * r**2 * (1 - r) / (1 + r) == pytest.approx(gain_k / r, rel=1e-9)
    assert 2 * r**2 * (1 - r) / (1 + r) > 1.02 * gain_k


@pytest.mark.parametrize("latency", [1.5, 2.5])
@pytest.mark.parametrize("gain_k", [0.02, 0.05, 0.12])
def test_error_area_gives_gain_at_any_latency(gain_k, latency):
    # The calibration's estimate: the phase moves by the step, so the error area of a step of 8 is -8 / K
    area = step_response(gain_k, 1.0, latency).sum()
    assert -8.0 / area == pytest.approx(gain_k, rel=1e-6)
    # and halving or doubling K shows
    assert -8.0 / step_response(2 * gain_k, 1.0, latency).sum() == pytest.approx(2 * gain_k, rel=1e-6)
