import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import waves  # noqa: E402
from model.waves import MeasureError  # noqa: E402

PERIOD = 8e-9


def square(edges, stop, step=1e-12, high=1.2, width=4e-9, ramp=20e-12):
    """Trapezoid pulses rising at the given times, sampled every step."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for at in edges:
        value = np.maximum(value, np.clip((time - at) / ramp, 0, 1) * np.clip((at + width - time) / ramp, 0, 1))
    return time, high * value


def test_crossings_known_answer():
    time, value = square([1e-9, 9e-9], 16e-9)
    rising = waves.crossings(time, value, 0.6)
    falling = waves.crossings(time, value, 0.6, rising=False)
    assert rising == pytest.approx([1.01e-9, 9.01e-9], abs=1e-15)
    assert falling == pytest.approx([4.99e-9, 12.99e-9], abs=1e-15)


def test_crossings_interpolate_between_samples():
    rising = waves.crossings([0.0, 1e-9], [0.0, 1.2], 0.3)
    assert rising == pytest.approx([0.25e-9])


def test_crossings_reject_garbled_input():
    with pytest.raises(MeasureError):
        waves.crossings([0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        waves.crossings([0.0, 1e-9], [0.0, np.nan], 0.5)
    with pytest.raises(MeasureError):
        waves.crossings([0.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        waves.crossings([0.0, 1e-9, 2e-9], [0.0, 1.0], 0.5)


def test_pair_intervals_sign_and_size():
    ref = np.array([2e-9, 10e-9, 18e-9])
    late = waves.pair_intervals(ref, ref + 260e-12, PERIOD)
    early = waves.pair_intervals(ref, ref - 100e-12, PERIOD)
    assert late == pytest.approx([260e-12] * 3)
    assert early == pytest.approx([-100e-12] * 3)


def test_pair_intervals_missing_div_fails():
    ref = np.array([2e-9, 10e-9, 18e-9])
    div = np.array([2.2e-9, 18.2e-9])
    with pytest.raises(MeasureError):
        waves.pair_intervals(ref, div, PERIOD)


def test_pair_intervals_extra_div_fails():
    ref = np.array([2e-9, 10e-9])
    div = np.array([2.2e-9, 10.2e-9, 11e-9])
    with pytest.raises(MeasureError):
        waves.pair_intervals(ref, div, PERIOD)


def test_phase_error_known_answer_and_step():
    intervals = np.array([260e-12, 200e-12, 184e-12])
    errors = waves.phase_error_steps(intervals, 200e-12, 8e-12)
    assert errors == pytest.approx([7.5, 0.0, -2.0])
    doubled = waves.phase_error_steps(intervals, 200e-12, 16e-12)
    assert doubled == pytest.approx([3.75, 0.0, -1.0])
    with pytest.raises(MeasureError):
        waves.phase_error_steps(intervals, 200e-12, 0.0)


def test_worst_abs_picks_largest_magnitude_in_both_orders():
    assert waves.worst_abs([0.5, -1.5, 1.0], 3) == 1.5
    assert waves.worst_abs([1.0, -1.5, 0.5], 3) == 1.5
    assert waves.worst_abs([1.0, 1.8, -0.2], 3) == 1.8
    assert waves.worst_abs([-0.2, 1.8, 1.0], 3) == 1.8


def test_worst_abs_looks_only_at_the_tail():
    assert waves.worst_abs([9.0, 0.5, -0.25], 2) == 0.5
    with pytest.raises(MeasureError):
        waves.worst_abs([0.5], 2)
    with pytest.raises(MeasureError):
        waves.worst_abs([0.5, np.nan], 2)


def test_frequency_known_answer():
    edges = np.arange(0, 101) * 250e-12
    assert waves.frequency(edges) == pytest.approx(4e9)
    assert waves.frequency(edges[::2]) == pytest.approx(2e9)
    with pytest.raises(MeasureError):
        waves.frequency(edges[:1])
    with pytest.raises(MeasureError):
        waves.frequency(edges[::-1])


def test_cycles_per_cycle_counts_divide_ratio():
    fast = np.arange(0, 400) * 250e-12 + 10e-12
    slow = np.arange(0, 4) * 8e-9
    assert waves.cycles_per_cycle(fast, slow) == 32
    assert waves.cycles_per_cycle(fast[::2], slow) == 16
    assert waves.cycles_per_cycle(fast, slow[::2]) == 64


def test_cycles_per_cycle_garbled_fails():
    with pytest.raises(MeasureError):
        waves.cycles_per_cycle([1e-9], [0.0])
    with pytest.raises(MeasureError):
        waves.cycles_per_cycle([1e-9], [8e-9, 0.0])
    with pytest.raises(MeasureError):
        waves.cycles_per_cycle([], [0.0, 8e-9])


def test_correction_ratio_sign():
    assert waves.correction_ratio(4.0e9, 4.0016e9, 200e3, 8) == pytest.approx(1.0)
    assert waves.correction_ratio(4.0e9, 3.9984e9, 200e3, 8) == pytest.approx(-1.0)
    assert waves.correction_ratio(4.0e9, 4.0016e9, 400e3, 8) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        waves.correction_ratio(4.0e9, 4.0016e9, 200e3, 0)


def test_raw_file_round_trip(tmp_path):
    names = ["time", "v(ref)", "v(div)"]
    data = np.array([[0.0, 0.0, 1.2], [1e-9, 1.2, 0.0], [2e-9, 0.0, 1.2]])
    header = ["Title: t", "Date: x", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path = tmp_path / "t.raw"
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
    trace = waves.load_raw(path, ["ref", "div"])
    assert trace["ref"] == pytest.approx([0.0, 1.2, 0.0])
    assert trace["div"] == pytest.approx([1.2, 0.0, 1.2])
    with pytest.raises(MeasureError):
        waves.load_raw(path, ["missing"])
    path.write_bytes(b"garbage")
    with pytest.raises(MeasureError):
        waves.load_raw(path, ["ref"])


def test_window_frequency_sees_only_its_window():
    slow = np.arange(0, 40) * 250e-12
    fast = slow[-1] + np.arange(1, 41) * 125e-12
    edges = np.concatenate([slow, fast])
    assert waves.window_frequency(edges, 0.0, slow[-1]) == pytest.approx(4e9)
    assert waves.window_frequency(edges, slow[-1] + 1e-12, fast[-1]) == pytest.approx(8e9)
    with pytest.raises(MeasureError):
        waves.window_frequency(edges, 20e-9, 30e-9)


def test_first_change():
    assert waves.first_change([135, 135, 127, 120]) == 2
    assert waves.first_change([135, 140]) == 1
    with pytest.raises(MeasureError):
        waves.first_change([135, 135, 135])


def test_codes_by_edge_pairs_each_code_with_its_rising_edge():
    ref = np.array([2e-9, 10e-9, 18e-9])
    rows = [[6.01, 12], [14.01, -64], [22.01, 64]]
    assert waves.codes_by_edge(rows, ref, PERIOD) == {0: 12, 1: -64, 2: 64}
    assert waves.codes_by_edge(rows[1:], ref, PERIOD) == {1: -64, 2: 64}


def test_codes_by_edge_garbled_fails():
    with pytest.raises(MeasureError):
        waves.codes_by_edge([], [2e-9], PERIOD)
    with pytest.raises(MeasureError):
        waves.codes_by_edge([[6.0, 1.0, 2.0]], [2e-9], PERIOD)


def test_invalid_words_counts_only_after_the_start():
    lines = ["6.0 64 0 00000000000 0 1", "14.0 25 1 01870c10062 0 1", "22.0 25 0 01870c10066 0 1",
             "", "30.0 -64 1 00061870c15 1 1", "38.0 24 0 0 0 1"]
    assert waves.invalid_words(lines, 10.0) == 2
    assert waves.invalid_words(lines, 30.0) == 1
    assert waves.invalid_words(lines, 0.0) == 3


@pytest.mark.parametrize("lines", [[], ["6.0 64 0 0 0"], ["6.0 64 2 0 0 1"], ["6.0 x 1 0 0 1"], ["t 1 1 0 0 1"]])
def test_invalid_words_refuses_a_missing_or_garbled_log(lines):
    with pytest.raises(MeasureError):
        waves.invalid_words(lines, 0.0)


def stepped_runs(step=150e-12, back=(0, 0, 10e-12, 30e-12, 45e-12, 55e-12)):
    plain = np.array([200e-12, 198e-12, 195e-12, 193e-12, 192e-12, 191e-12, 190e-12, 190e-12])
    stepped = plain.copy()
    stepped[2:] += step - np.array(back)
    return plain, stepped


def test_step_landing_finds_the_cycle_and_its_size():
    plain, stepped = stepped_runs()
    assert waves.step_landing(plain, stepped, 150e-12, 20e-12) == 2
    with pytest.raises(MeasureError):
        waves.step_landing(plain, stepped, 300e-12, 20e-12)
    with pytest.raises(MeasureError):
        waves.step_landing(plain, stepped, -150e-12, 20e-12)
    with pytest.raises(MeasureError):
        waves.step_landing(plain, plain.copy(), 150e-12, 20e-12)


def test_edges_between_keeps_the_window():
    edges = np.array([1e-9, 9e-9, 17e-9, 25e-9])
    assert waves.edges_between(edges, 5e-9, 20e-9, 2) == pytest.approx([9e-9, 17e-9])
    assert waves.edges_between(edges, 0.0, 30e-9, 4).size == 4
    with pytest.raises(MeasureError):
        waves.edges_between(edges, 5e-9, 12e-9, 2)
    with pytest.raises(MeasureError):
        waves.edges_between([], 0.0, 1.0, 1)


def test_supply_power_known_answer_and_double():
    time = np.linspace(0.0, 16e-9, 1601)
    current = np.full_like(time, -10e-3)
    assert waves.supply_power(time, current, 1.2, 0.0, 16e-9) == pytest.approx(12e-3)
    assert waves.supply_power(time, 2 * current, 1.2, 0.0, 16e-9) == pytest.approx(24e-3)


def test_supply_power_takes_only_its_window():
    time = np.linspace(0.0, 16e-9, 1601)
    current = np.where(time < 8e-9, -10e-3, -30e-3)
    assert waves.supply_power(time, current, 1.2, 0.0, 7.99e-9) == pytest.approx(12e-3)
    assert waves.supply_power(time, current, 1.2, 8.01e-9, 16e-9) == pytest.approx(36e-3)


@pytest.mark.parametrize("case", ["sinks", "empty", "nan", "lengths"])
def test_supply_power_refuses_a_wrong_sign_or_garbled_input(case):
    time = np.linspace(0.0, 16e-9, 1601)
    current = np.full_like(time, -10e-3)
    start, stop = 0.0, 16e-9
    if case == "sinks":
        current = -current
    elif case == "empty":
        start, stop = 20e-9, 30e-9
    elif case == "nan":
        current[100] = np.nan
    else:
        current = current[:-1]
    with pytest.raises(MeasureError):
        waves.supply_power(time, current, 1.2, start, stop)


def shared_runs(model_back=(0, 0, 0, 12e-12, 33e-12, 57e-12, 60e-12, 62e-12),
                transistor_back=(0, 0, 0, 15e-12, 40e-12, 60e-12), step=150e-12):
    """The model without and with the step over eight cycles, and six transistor cycles with it, all
    from the same start (48 ps decaying), the step landing on cycle 2."""
    plain = 48e-12 * 0.7 ** np.arange(8)
    model = plain + np.where(np.arange(8) >= 2, step, 0.0) - np.array(model_back)
    transistors = plain[:6] + np.where(np.arange(6) >= 2, step, 0.0) - np.array(transistor_back)
    return plain, model, transistors


def test_step_answers_known_answer():
    plain, model, transistors = shared_runs()
    answer_t, answer_m = waves.step_answers(plain, model, transistors, 150e-12, 20e-12)
    assert answer_t == pytest.approx([15e-12, 40e-12, 60e-12])
    assert answer_m == pytest.approx([12e-12, 33e-12, 57e-12])
    assert waves.trajectory_agreement(answer_m, answer_t, 150e-12) == pytest.approx((7 / 1.5, 1))


def test_step_answers_see_a_double_and_a_swapped_sign():
    plain, model, transistors = shared_runs(transistor_back=(0, 0, 0, 30e-12, 80e-12, 120e-12))
    answer_t, answer_m = waves.step_answers(plain, model, transistors, 150e-12, 20e-12)
    assert answer_t == pytest.approx([30e-12, 80e-12, 120e-12])
    assert waves.trajectory_agreement(answer_m, answer_t, 150e-12) == pytest.approx((42.0, 2))
    plain, model, transistors = shared_runs(transistor_back=(0, 0, 0, -15e-12, -40e-12, -60e-12))
    answer_t, answer_m = waves.step_answers(plain, model, transistors, 150e-12, 20e-12)
    assert answer_t == pytest.approx([-15e-12, -40e-12, -60e-12])
    assert waves.trajectory_agreement(answer_m, answer_t, 150e-12) == pytest.approx((78.0, 2))


def test_step_answers_take_the_start_out():
    plain, model, transistors = shared_runs()
    drift = np.linspace(0, 80e-12, plain.size)
    answer_t, answer_m = waves.step_answers(plain + drift, model + drift, transistors + drift[:6],
                                            150e-12, 20e-12)
    assert answer_t == pytest.approx([15e-12, 40e-12, 60e-12])
    assert answer_m == pytest.approx([12e-12, 33e-12, 57e-12])


def test_step_answers_count_a_start_the_model_misses():
    # the transistors' start decays faster than the model's: it shows in every cycle's difference
    plain, model, transistors = shared_runs()
    transistors = transistors - np.array([0, 0, 0, 5e-12, 10e-12, 15e-12])
    answer_t, answer_m = waves.step_answers(plain, model, transistors, 150e-12, 20e-12)
    assert answer_t == pytest.approx([20e-12, 50e-12, 75e-12])
    assert waves.trajectory_agreement(answer_m, answer_t, 150e-12) == pytest.approx((12.0, 2))


@pytest.mark.parametrize("case", ["short", "model short", "no step", "other cycle", "nan", "wrong size",
                                  "late"])
def test_step_answers_refuse_missing_or_garbled_runs(case):
    plain, model, transistors = shared_runs()
    step = 150e-12
    if case == "short":
        transistors = transistors[:3]
    elif case == "model short":
        model = model[:5]
    elif case == "no step":
        transistors = plain[:6].copy()
    elif case == "other cycle":
        transistors[2] -= step
    elif case == "nan":
        transistors[4] = np.nan
    elif case == "wrong size":
        step = 300e-12
    else:
        transistors = transistors[:4]
    with pytest.raises(MeasureError):
        waves.step_answers(plain, model, transistors, step, 20e-12)


def test_trajectory_agreement_picks_the_worst_cycle_in_either_order():
    model = np.array([10e-12, 30e-12, 50e-12])
    transistors = np.array([13e-12, 39e-12, 51e-12])
    assert waves.trajectory_agreement(model, transistors, 150e-12) == pytest.approx((6.0, 1))
    assert waves.trajectory_agreement(transistors, model, 150e-12) == pytest.approx((6.0, 1))
    assert waves.trajectory_agreement(model[::-1], transistors[::-1], 150e-12) == pytest.approx((6.0, 1))
    assert waves.trajectory_agreement(model[:1], transistors[:1], 150e-12) == pytest.approx((2.0, 0))
    assert waves.trajectory_agreement(model, transistors, 300e-12) == pytest.approx((3.0, 1))
    assert waves.trajectory_agreement(model, transistors, -150e-12) == pytest.approx((6.0, 1))


@pytest.mark.parametrize("case", ["lengths", "empty", "nan", "zero step"])
def test_trajectory_agreement_refuses_garbled_answers(case):
    model = np.array([10e-12, 30e-12, 50e-12])
    transistors = np.array([13e-12, 39e-12, 51e-12])
    step = 150e-12
    if case == "lengths":
        transistors = transistors[:2]
    elif case == "empty":
        model, transistors = model[:0], transistors[:0]
    elif case == "nan":
        model[1] = np.nan
    else:
        step = 0.0
    with pytest.raises(MeasureError):
        waves.trajectory_agreement(model, transistors, step)
