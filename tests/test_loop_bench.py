import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop_bench as loop  # noqa: E402
from model import blocks, fit  # noqa: E402
from model.waves import MeasureError  # noqa: E402


def clock_pairs(first, count, period=8e-9):
    """Two clock edges a conversion, 4 ns apart, one conversion a period."""
    rises = first + np.arange(count) * period
    return np.sort(np.concatenate([rises, rises + period / 2]))


def test_stage_delays_known_answer():
    clock = clock_pairs(10e-9, 3)
    div = clock[::2] + np.array([210e-12, 225e-12, 225e-12])
    assert blocks.stage_delays(clock, div) == pytest.approx([210e-12, 225e-12, 225e-12])


def test_stage_delays_fail_on_the_wrong_half_of_the_cycle():
    clock = clock_pairs(10e-9, 3)
    with pytest.raises(MeasureError):
        blocks.stage_delays(clock, clock[1::2] + 225e-12)


@pytest.mark.parametrize("case", ["missing div", "missing clock", "none"])
def test_stage_delays_fail_on_a_missing_edge(case):
    clock = clock_pairs(10e-9, 3)
    div = clock[::2] + 225e-12
    if case == "missing div":
        div = div[:-1]
    elif case == "missing clock":
        clock = clock[1:]
    else:
        clock, div = clock[:0], div[:0]
    with pytest.raises(MeasureError):
        blocks.stage_delays(clock, div)


def test_wire_load_is_read_from_the_divider():
    assert blocks.wire_load("DIV") == "40f"
    with pytest.raises(RuntimeError):
        blocks.wire_load("NOWIRE")


def test_acquire_time_matches_the_harness():
    # REF source delay of a short transistor run at tt, whose START rose at 50.78 ns (bridge and
    # logic delays after the falling edge at 50.67 ns)
    ref_delay = 6.6663e-9
    assert loop.handover_time(ref_delay) == pytest.approx(26.6663e-9)
    assert loop.acquire_time(ref_delay) == pytest.approx(50.6663e-9)
    assert loop.stop_time(ref_delay, 5) == pytest.approx(84.6663e-9)
    assert loop.handover_time(1e-9) == pytest.approx(29e-9)


def test_type_one_answer_known_answer():
    # K = 0.1 and alpha0 = 2 take back 0.1 of the error a half cycle once the code holds it: from 2.5
    # cycles after the landing, then one more cycle's code each cycle, the fourth already 0.1 smaller
    answers = [fit.type_one_answer(0.1, 2.0, 2.5, cycles) for cycles in (2, 3, 4, 5, 6)]
    assert answers == pytest.approx([0.0, 0.1, 0.3, 0.5, 0.69])
    assert fit.type_one_answer(0.2, 2.0, 2.5, 4) == pytest.approx(0.6)
    assert fit.type_one_answer(0.1, 2.0, 1.5, 4) == pytest.approx(0.49)


@pytest.mark.parametrize("args", [(0.0, 2.0, 2.5, 7), (-0.05, 2.0, 2.5, 7), (0.05, 2.0, 2.5, 0),
                                  (0.05, 2.0, 2.2, 7), (0.05, 0.0, 2.5, 7), (np.nan, 2.0, 2.5, 7)])
def test_type_one_answer_refuses_bad_loops(args):
    with pytest.raises(MeasureError):
        fit.type_one_answer(*args)


def test_size_step_keeps_the_plain_step_where_it_resolves():
    # tt after the retune: K = 0.0627 at 9 ps takes back 0.545 of a 16.7-code step
    step, predicted = loop.size_step(0.0627, 9e-12)
    assert step == pytest.approx(150e-12)
    assert predicted == pytest.approx(150 / 9 * fit.type_one_answer(0.0627, 2.0, 2.5, 7))


def test_size_step_grows_where_the_loop_is_slow():
    # ss after the retune: K = 0.0354 takes back 0.312, so the step grows to 7 codes of answer
    step, predicted = loop.size_step(0.0354, 12.5e-12)
    share = fit.type_one_answer(0.0354, 2.0, 2.5, 7)
    assert share == pytest.approx(0.312, abs=0.001)
    assert step == pytest.approx(7 / share * 12.5e-12)
    assert predicted == pytest.approx(7.0)
    assert 270e-12 < step < 290e-12


def test_size_step_stays_below_the_top_code():
    # K = 0.0258 at 17.18 ps would need 30.6 codes, and from the setpoint of 30 and four steps of start
    # error 25 codes reach code 59
    step, predicted = loop.size_step(0.0258, 17.18e-12)
    assert step == pytest.approx(25 * 17.18e-12)
    assert predicted == pytest.approx(25 * fit.type_one_answer(0.0258, 2.0, 2.5, 7))
    step, _ = loop.size_step(0.0627, 4e-12)
    assert step == pytest.approx(100e-12)


def step_runs(transistor_back, model_back=(0, 0, 0, 20e-12, 55e-12, 90e-12, 120e-12, 140e-12, 155e-12, 165e-12),
              step=200e-12, tdc_step=10e-12, start_steps=4.0):
    """Ten transistor cycles in TDC steps and the model's two runs in seconds, from the same start, the
    step landing on cycle 2."""
    cycles = np.arange(10)
    plain = start_steps * tdc_step * 0.9 ** cycles
    landed = np.where(cycles >= 2, step, 0.0)
    model = {"plain": np.append(plain, plain[-1] * 0.9 ** np.arange(1, 7)),
             "stepped": np.append(plain + landed - np.array(model_back), np.zeros(6))}
    run = {"errors": (plain + landed - np.array(transistor_back)) / tdc_step}
    return run, model


def test_agreement_known_answer_in_codes():
    back = (0, 0, 0, 18e-12, 50e-12, 80e-12, 110e-12, 130e-12, 145e-12, 150e-12)
    run, model = step_runs(back)
    result = loop.agreement(run, model, 10e-12, 200e-12)
    assert result["transistors"] == pytest.approx(np.array(back[3:]))
    assert result["agree_pct"] == pytest.approx(7.5)
    assert result["worst"] == 6
    assert result["span_codes"] == pytest.approx(15.0)
    assert result["high_code"] == pytest.approx(30 + 4 * 0.9 ** 2 + 20)
    assert result["low_code"] == pytest.approx(30 + 4 * 0.9)
    loop.check_resolved(result)


def test_agreement_fails_an_unresolved_answer_or_a_clamped_code():
    back = (0, 0, 0, 10e-12, 20e-12, 30e-12, 35e-12, 40e-12, 44e-12, 48e-12)
    run, model = step_runs(back)
    result = loop.agreement(run, model, 10e-12, 200e-12)
    assert result["span_codes"] == pytest.approx(4.8)
    with pytest.raises(MeasureError):
        loop.check_resolved(result)
    run, model = step_runs((0, 0, 0, 18e-12, 50e-12, 80e-12, 110e-12, 130e-12, 145e-12, 150e-12), step=350e-12,
                           model_back=(0, 0, 0, 18e-12, 50e-12, 80e-12, 110e-12, 130e-12, 145e-12, 150e-12))
    result = loop.agreement(run, model, 10e-12, 350e-12)
    assert result["agree_pct"] == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        loop.check_resolved(result)
