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
          "adjust_lsb", "ramp")


def gain(register):
    return (register & 0xF) * 2.0 ** -(register >> 4)


def cycle(code, **inputs):
    row = dict(code=code, setpoint=SETPOINT, gain_p=ALPHA0, gain_i=RHO, iir=0, integrate=0, load=0,
               load_fine=128, run=1, adjust=0, adjust_lsb=0, ramp=0)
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
    held = False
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
        integral_gain = gain(settings["gain_i"]) if settings["integrate"] and not held else 0.0
        adjustment = row["adjust_lsb"] / 16 if row["adjust"] else 0.0
        ramp = row["ramp"] / 65536 if settings["integrate"] and not held else 0.0
        y = integral + (last_gain + integral_gain) * x + adjustment
        fine = math.floor(128.5 - y)
        railed = fine <= 0 or fine >= 255
        out.append(dict(error=error, fine=fine, integrator=integral, railed=int(railed)))

        if row["load"]:
            integral = 128.0 - row["load_fine"]
            states = [0.0] * 4
            held = False
            last_gain = proportional
        elif row["run"]:
            integral = min(128.0, max(-127.0, integral + (integral_gain + last_gain - proportional) * x
                                      + adjustment + ramp))
            states = new_states
            # hold while fine sits on the rail that x pushes it to
            held = (fine <= 0 and x > 0) or (fine >= 255 and x < 0)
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


def check_reference(work, iir, tracking, source=FILTER):
    codes = random_codes(300, seed=7 + iir)
    shift_at = 40 if tracking else len(codes)
    got = [clamp(row["fine"]) for row in simulate(acquire_then_track(codes, iir, shift_at), work, source)]
    expected = [clamp(row["fine"]) for row in reference(acquire_then_track(codes, iir, shift_at))]
    assert max(abs(a - b) for a, b in zip(got, expected)) <= 1
    # the IIR must be doing something: the unfiltered answer differs
    if iir:
        assert got != [clamp(row["fine"]) for row in reference(acquire_then_track(codes, 0, shift_at))]


def check_gear_shift(work, iir, source=FILTER):
    # type-I at a standing e = +8 until the IIR has settled, then type-II
    out = simulate(acquire_then_track([SETPOINT + 8] * 80, iir, shift_at=64), work, source)
    shift = len(start()) + 64
    before = out[shift]["fine"]
    assert before == 112
    for row in out[shift + 1:shift + 9]:
        assert abs(row["fine"] - before) <= 1


def check_rail(work, source=FILTER):
    # a stuck +64 code rails fine at 0, then the error turns
    rows = start() + [cycle(64, gain_p=ALPHA, integrate=1) for _ in range(400)]
    rows += [cycle(SETPOINT - 10, gain_p=ALPHA, integrate=1) for _ in range(4)]
    out = simulate(rows, work, source)
    turn = len(rows) - 4
    railed = [n for n in range(len(start()), turn) if out[n]["railed"]]
    assert railed and railed == list(range(railed[0], turn))
    # fine leaves the rail on the first update after the turn
    assert out[turn]["fine"] > 0 and not out[turn]["railed"], "fine stays on the rail after the turn"
    # held from the update after the first railed one, and inside the fine range
    held = {out[n]["integrator"] for n in range(railed[0] + 1, turn + 1)}
    assert len(held) == 1
    assert -127 <= held.pop() <= 128


def check_rail_direction(work, source=FILTER):
    # fine at 0 with the integrator at its limit and a small negative error: the integrator keeps moving
    # away from the rail
    rows = start(gain_p=0x44, load_fine=0) + [cycle(SETPOINT - 1, gain_p=0x44, gain_i=0x01, integrate=1)
                                              for _ in range(5)]
    out = simulate(rows, work, source)
    first = len(start())
    assert out[first]["railed"] and out[first]["fine"] == 0
    # integrate acts from the second update, the one after the railed update
    assert [row["integrator"] for row in out[first + 1:first + 4]] == [128, 127, 126]


def check_clamp(work, source=FILTER):
    # a large integral gain, so that the update before the rail hold takes the integrator to its limit
    rows = start() + [cycle(64, gain_p=0x01, gain_i=0x0F, integrate=1) for _ in range(40)]
    rows += [cycle(-64, gain_p=0x01, gain_i=0x0F, integrate=1) for _ in range(40)]
    out = simulate(rows, work, source)
    assert all(-127 <= row["integrator"] <= 128 for row in out)
    assert max(row["integrator"] for row in out) == 128
    assert min(row["integrator"] for row in out) == -127


def check_adjust(work, run, step, source=FILTER):
    rows = start(load_fine=100) + [cycle(SETPOINT + 5) for _ in range(6)]
    rows += [cycle(SETPOINT + 5, run=run, adjust=1, adjust_lsb=step)]
    rows += [cycle(SETPOINT + 5, run=run) for _ in range(2)]
    out = simulate(rows, work, source)
    at = len(rows) - 3
    assert out[at + 1]["integrator"] - out[at]["integrator"] == step / 16
    # the fine code moves with it at the same edge
    assert abs((out[at - 1]["fine"] - out[at]["fine"]) - step / 16) <= 1
    assert abs(out[at + 1]["fine"] - out[at]["fine"]) <= 1


def check_ramp(work, ramp, source=FILTER):
    # zero error, so only the second accumulator's rate moves the integrator, and only while integrating
    rows = start(load_fine=100) + [cycle(SETPOINT, gain_p=ALPHA, ramp=ramp) for _ in range(4)]
    begin = len(rows)
    rows += [cycle(SETPOINT, gain_p=ALPHA, integrate=1, ramp=ramp) for _ in range(17)]
    out = simulate(rows, work, source)
    integrator = [row["integrator"] for row in out]
    assert integrator[begin + 1] == integrator[begin - 4] == 28
    # integrate acts one update late, then 16 updates of ramp / 2^16 LSB each
    assert integrator[-1] - integrator[begin + 1] == pytest.approx(15 * ramp / 65536)
    expected = reference(rows)
    assert [row["integrator"] for row in expected] == pytest.approx(integrator, abs=1 / 16)


def check_lead(work, source=FILTER):
    # IIR from cleared states with the filter frozen: its direct path halves one cycle after the write
    rows = start() + [cycle(SETPOINT + 8, run=0) for _ in range(2)]
    iir_at = len(rows)
    rows += [cycle(SETPOINT + 8, iir=0x01, run=0) for _ in range(2)]
    # standing e = +8, IIR off and type-I: fine 112 and a constant integrator
    rows += [cycle(SETPOINT + 8) for _ in range(6)]
    gain_at = len(rows)
    rows += [cycle(SETPOINT + 8, gain_p=ALPHA) for _ in range(3)]
    integral_at = len(rows)
    rows += [cycle(SETPOINT + 8, gain_p=ALPHA, gain_i=0x14, integrate=1) for _ in range(3)]
    out = simulate(rows, work, source)

    assert out[iir_at]["fine"] == 112
    assert out[iir_at + 1]["fine"] == 120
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


@pytest.mark.parametrize("iir", [0x00, 0x01, 0x02, 0x09, 0x24, 0x44, 0x55])
@pytest.mark.parametrize("tracking", [0, 1])
def test_filter_matches_reference(tmp_path, iir, tracking):
    check_reference(tmp_path, iir, tracking)


@pytest.mark.parametrize("iir", [0x00, 0x09])
def test_gear_shift_is_hitless(tmp_path, iir):
    check_gear_shift(tmp_path, iir)


def test_rail_holds_the_integrator_and_is_left_at_once(tmp_path):
    check_rail(tmp_path)


def test_integrator_holds_only_against_the_rail(tmp_path):
    check_rail_direction(tmp_path)


def test_integrator_is_clamped_to_the_fine_range(tmp_path):
    check_clamp(tmp_path)


@pytest.mark.parametrize("run", [0, 1])
@pytest.mark.parametrize("step", [37, -200, 1])
def test_adjust_moves_the_integrator_by_its_step(tmp_path, run, step):
    check_adjust(tmp_path, run, step)


@pytest.mark.parametrize("ramp", [8192, -8192])
def test_ramp_moves_the_integrator_while_integrating(tmp_path, ramp):
    check_ramp(tmp_path, ramp)


def test_settings_act_one_cycle_after_they_are_presented(tmp_path):
    check_lead(tmp_path)


def planted(tmp_path, *changes):
    """Copy of the filter with a deliberate bug: each (old, new) pair replaces one exact line part."""
    text = FILTER.read_text()
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    copy = tmp_path / "loop_filter.sv"
    copy.write_text("// Deliberate test bug: a planted slip that a test of this file must catch.\n" + text)
    work = tmp_path / "work"
    work.mkdir()
    return copy, work


SLIPS = {
    "iir mixing off by one": (
        [("assign shift_far_next[k][j]  = depth[k] - depth[j-1];",
          "assign shift_far_next[k][j]  = depth[k] - depth[j-1] + 4'd1;")],
        lambda work, copy: check_reference(work, 0x09, 1, copy), None),
    # the output takes the incoming gain at once, so the integrator never sees a difference to take
    "output on the new gain": (
        [("assign gain_p_last_next = (load || run) ? gain_p_now : gain_p_last;",
          "assign gain_p_last_next = gain_p;")],
        lambda work, copy: check_gear_shift(work, 0x09, copy), None),
    # the earlier filter: clamp at +-256 LSB and integrating while railed
    "wide clamp without hold": (
        [("assign integrating    = integrate_now && !held_now;", "assign integrating    = integrate_now;"),
         ("WR'(128) <<< FRAC;", "WR'(256) <<< FRAC;"),
         ("-(WR'(127) <<< FRAC);", "-(WR'(256) <<< FRAC);")],
        lambda work, copy: check_rail(work, copy), "stays on the rail"),
    "adjust in the wrong unit": (
        [("WS'(adjust_lsb) <<< (SUM_FRAC - 4)", "WS'(adjust_lsb) <<< (SUM_FRAC - 3)")],
        lambda work, copy: check_adjust(work, 1, 37, copy), None),
    "ramp while the integrator is off": (
        [("integrating ? WS'(ramp) : ZERO", "WS'(ramp)")],
        lambda work, copy: check_ramp(work, 8192, copy), None),
    "ramp in the wrong unit": (
        [("integrating ? WS'(ramp) : ZERO", "integrating ? WS'(ramp) <<< 1 : ZERO")],
        lambda work, copy: check_ramp(work, -8192, copy), None),
    "integrate not registered": (
        [("assign integrating    = integrate_now && !held_now;",
          "assign integrating    = integrate && !held_now;")],
        lambda work, copy: check_lead(work, copy), None),
}


@pytest.mark.parametrize("slip", list(SLIPS))
def test_planted_slip_is_caught(tmp_path, slip):
    changes, check, message = SLIPS[slip]
    copy, work = planted(tmp_path, *changes)
    with pytest.raises(AssertionError, match=message):
        check(work, copy)
