"""Loop filter against a floating-point reference, and its gear shift, rail, adjust and settings lead."""

import math
import random
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FILTER = ROOT / "rtl" / "loop_filter.sv"
BENCH = ROOT / "tests" / "logic" / "tb_filter.sv"

SETPOINT = 25
ALPHA0, ALPHA, RHO = 0x02, 0x3A, 0xAD
FIELDS = ("code", "setpoint", "gain_p", "gain_i", "iir", "integrate", "load", "load_fine", "run", "adjust",
          "adjust_lsb")


def gain(register):
    return (register & 0xF) * 2.0 ** -(register >> 4)


def cycle(code, **inputs):
    row = dict(code=code, setpoint=SETPOINT, gain_p=ALPHA0, gain_i=RHO, iir=0, integrate=0, load=0,
               load_fine=128, run=1, adjust=0, adjust_lsb=0)
    row.update(inputs)
    return row


def start(iir=0, gain_p=ALPHA0, load_fine=128, cycles=3):
    """Settings held from the first cycle, presets loaded for a few cycles, as the sequencer does."""
    return [cycle(SETPOINT, iir=iir, gain_p=gain_p, load=1, load_fine=load_fine, run=0) for _ in range(cycles)]


def simulate(rows, work, source=FILTER):
    stimulus = work / "stimulus.txt"
    stimulus.write_text("".join(" ".join(str(row[name]) for name in FIELDS) + "\n" for row in rows))
    binary = work / "tb_filter.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source), str(BENCH)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}"], capture_output=True, text=True,
                            check=True)
    assert f"done {len(rows)}" in result.stdout, result.stdout[-2000:]
    out = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 5:
            index, error, fine, integrator, railed = map(int, fields)
            out.append(dict(error=error, fine=fine, integrator=integrator / 16, railed=railed))
    assert len(out) == len(rows)
    return out


def reference(rows):
    """Floating-point filter with the settings registered one cycle ahead, one output row a cycle."""
    states = [0.0] * 4
    integral = 0.0
    last_gain = 0.0
    railed_before = False
    settings = dict(gain_p=0, gain_i=0, iir=0, integrate=0)
    out = []
    for row in rows:
        error = row["code"] - row["setpoint"]
        shifts = [(settings["iir"] >> (2 * k)) & 3 for k in range(4)]
        stage_input = error
        new_states = []
        for state, shift in zip(states, shifts):
            stage_input = state + (stage_input - state) * 2.0 ** -shift
            new_states.append(stage_input)
        x = stage_input
        proportional = gain(settings["gain_p"])
        integral_gain = gain(settings["gain_i"]) if settings["integrate"] and not railed_before else 0.0
        adjustment = row["adjust_lsb"] / 16 if row["adjust"] else 0.0
        y = integral + (last_gain + integral_gain) * x + adjustment
        fine = math.floor(128.5 - y)
        railed = fine <= 0 or fine >= 255
        out.append(dict(error=error, fine=fine, integrator=integral, railed=int(railed)))

        if row["load"]:
            integral = 128.0 - row["load_fine"]
            states = [0.0] * 4
            railed_before = False
            last_gain = proportional
        elif row["run"]:
            integral = min(128.0, max(-127.0, integral + (integral_gain + last_gain - proportional) * x
                                      + adjustment))
            states = new_states
            railed_before = railed
            last_gain = proportional
        elif row["adjust"]:
            integral = min(128.0, max(-127.0, integral + adjustment))
        settings = {name: row[name] for name in settings}
    return out


def clamp(fine):
    return min(255, max(0, fine))


def random_codes(count, seed):
    generator = random.Random(seed)
    return [SETPOINT + generator.randint(-19, 19) for _ in range(count)]


def acquire_then_track(codes, iir, shift_at):
    rows = start(iir)
    for n, code in enumerate(codes):
        tracking = n >= shift_at
        rows.append(cycle(code, iir=iir, gain_p=ALPHA if tracking else ALPHA0, integrate=int(tracking)))
    return rows


@pytest.fixture(scope="module", autouse=True)
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not installed")


@pytest.mark.parametrize("iir", [0x00, 0x01, 0x02, 0x09, 0x24, 0x44, 0x55])
@pytest.mark.parametrize("tracking", [0, 1])
def test_filter_matches_reference(tmp_path, iir, tracking):
    codes = random_codes(300, seed=7 + iir)
    rows = acquire_then_track(codes, iir, shift_at=40 if tracking else len(codes))
    got = [clamp(row["fine"]) for row in simulate(rows, tmp_path)]
    expected = [clamp(row["fine"]) for row in reference(rows)]
    assert max(abs(a - b) for a, b in zip(got, expected)) <= 1
    # the IIR must be doing something: the unfiltered answer differs
    if iir:
        assert got != [clamp(row["fine"]) for row in reference(acquire_then_track(codes, 0, 40 if tracking else 300))]


@pytest.mark.parametrize("iir", [0x00, 0x09])
def test_gear_shift_is_hitless(tmp_path, iir):
    # type-I at a standing e = +8 until the IIR has settled, then type-II
    rows = acquire_then_track([SETPOINT + 8] * 80, iir, shift_at=64)
    out = simulate(rows, tmp_path)
    shift = len(start()) + 64
    before = out[shift]["fine"]
    assert before == 112
    for row in out[shift + 1:shift + 9]:
        assert abs(row["fine"] - before) <= 1


def test_rail_holds_the_integrator_and_is_left_at_once(tmp_path):
    # a stuck +64 code rails fine at 0, then the error turns
    rows = start() + [cycle(64, gain_p=ALPHA, integrate=1) for _ in range(400)]
    rows += [cycle(SETPOINT - 10, gain_p=ALPHA, integrate=1) for _ in range(4)]
    out = simulate(rows, tmp_path)
    turn = len(rows) - 4
    railed = [n for n in range(len(start()), turn) if out[n]["railed"]]
    assert railed and railed == list(range(railed[0], turn))
    # held from the update after the first railed one, and inside the fine range
    held = {out[n]["integrator"] for n in range(railed[0] + 2, turn + 1)}
    assert len(held) == 1
    assert -127 <= held.pop() <= 128
    assert out[turn]["fine"] > 0 and not out[turn]["railed"]


def test_integrator_is_clamped_to_the_fine_range(tmp_path):
    # a large integral gain with the rail hold ineffective for one update per step
    rows = start() + [cycle(64, gain_p=0x01, gain_i=0x0F, integrate=1) for _ in range(40)]
    rows += [cycle(-64, gain_p=0x01, gain_i=0x0F, integrate=1) for _ in range(40)]
    out = simulate(rows, tmp_path)
    assert all(-127 <= row["integrator"] <= 128 for row in out)
    assert max(row["integrator"] for row in out) == 128
    assert min(row["integrator"] for row in out) == -127


@pytest.mark.parametrize("run", [0, 1])
@pytest.mark.parametrize("step", [37, -200, 1])
def test_adjust_moves_the_integrator_by_its_step(tmp_path, run, step):
    rows = start(load_fine=100) + [cycle(SETPOINT + 5) for _ in range(6)]
    rows += [cycle(SETPOINT + 5, run=run, adjust=1, adjust_lsb=step)]
    rows += [cycle(SETPOINT + 5, run=run) for _ in range(2)]
    out = simulate(rows, tmp_path)
    at = len(rows) - 3
    assert out[at + 1]["integrator"] - out[at]["integrator"] == step / 16
    # the fine code moves with it at the same edge
    assert abs((out[at - 1]["fine"] - out[at]["fine"]) - step / 16) <= 1
    assert abs((out[at + 1]["fine"] - out[at]["fine"])) <= 1


def test_settings_act_one_cycle_after_they_are_presented(tmp_path):
    # standing e = +8, IIR off and type-I: fine 112 and a constant integrator
    rows = start() + [cycle(SETPOINT + 8) for _ in range(6)]
    gain_at = len(rows)
    rows += [cycle(SETPOINT + 8, gain_p=ALPHA) for _ in range(3)]
    integral_at = len(rows)
    rows += [cycle(SETPOINT + 8, gain_p=ALPHA, gain_i=0x14, integrate=1) for _ in range(3)]
    rows += [cycle(SETPOINT + 8, gain_p=ALPHA, run=0) for _ in range(2)]
    iir_at = len(rows)
    rows += [cycle(SETPOINT + 8, gain_p=ALPHA, iir=0x01, run=0) for _ in range(2)]
    out = simulate(rows, tmp_path)

    # the new gain_p reaches the integrator at the update after the one it is presented for
    integrator = [row["integrator"] for row in out]
    assert integrator[gain_at + 1] == integrator[gain_at]
    assert integrator[gain_at + 2] - integrator[gain_at + 1] == pytest.approx((2 - 1.25) * 8)
    assert all(abs(row["fine"] - 112) <= 1 for row in out[gain_at - 2:integral_at])
    # gain_i = 2 and integrate likewise
    assert integrator[integral_at + 1] == integrator[integral_at]
    assert integrator[integral_at + 2] - integrator[integral_at + 1] == pytest.approx(2 * 8)
    assert out[integral_at]["fine"] == out[integral_at - 1]["fine"]
    assert out[integral_at + 1]["fine"] == out[integral_at]["fine"] - 16
    # the IIR setting changes the direct path of the error one cycle late (run low, state frozen)
    assert out[iir_at]["fine"] == out[iir_at - 1]["fine"]
    assert out[iir_at + 1]["fine"] == out[iir_at]["fine"] + 5


def planted(tmp_path, old, new):
    """Copy of the filter with a deliberate bug."""
    text = FILTER.read_text()
    assert old in text
    copy = tmp_path / "loop_filter.sv"
    copy.write_text("// Deliberate test bug: a planted slip that the test must catch.\n" + text.replace(old, new))
    work = tmp_path / "work"
    work.mkdir()
    return copy, work
