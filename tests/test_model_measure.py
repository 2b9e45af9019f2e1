import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import fit, measure  # noqa: E402
from model.waves import MeasureError  # noqa: E402

PERIOD = 8e-9


def edges(count, start=0.0):
    return start + PERIOD * np.arange(count)


def test_sample_known_answer():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 10.0, -10.0])
    assert measure.sample(time, value, [0.5, 1.5]) == pytest.approx([5.0, 0.0])
    with pytest.raises(MeasureError):
        measure.sample(time, value, [2.5])
    with pytest.raises(MeasureError):
        measure.sample(time, value[:2], [0.5])
    with pytest.raises(MeasureError):
        measure.sample(time, np.array([0.0, np.nan, 1.0]), [0.5])


def test_lock_time_from_the_last_excursion():
    errors = np.zeros(200)
    errors[:30] = 5.0
    errors[40] = -2.5
    at = edges(200, 1e-6)
    assert measure.lock_time(at, errors, 1e-6) == pytest.approx(41 * PERIOD)
    # a start halfway counts from there
    assert measure.lock_time(at, errors, 1e-6 + 10 * PERIOD) == pytest.approx(31 * PERIOD)


def test_lock_time_sees_a_doubled_bound_and_the_sign():
    errors = np.zeros(200)
    errors[:50] = 3.0
    at = edges(200)
    assert measure.lock_time(at, errors, 0.0, bound=2.0) == pytest.approx(50 * PERIOD)
    assert measure.lock_time(at, errors, 0.0, bound=4.0) == 0.0
    assert measure.lock_time(at, -errors, 0.0, bound=2.0) == pytest.approx(50 * PERIOD)


def test_lock_time_fails_without_a_settled_end():
    errors = np.zeros(200)
    errors[-10] = 3.0
    with pytest.raises(MeasureError):
        measure.lock_time(edges(200), errors, 0.0)
    with pytest.raises(MeasureError):
        measure.lock_time(edges(20), np.zeros(20), 0.0)
    with pytest.raises(MeasureError):
        measure.lock_time(edges(200), np.full(200, np.nan), 0.0)


def test_slips_counted_both_ways():
    intervals = np.full(100, 200e-12)
    assert measure.count_slips(intervals, PERIOD) == 0
    drift = np.linspace(0, 6e-9, 100)
    wrapped = (200e-12 + drift + PERIOD / 2) % PERIOD - PERIOD / 2
    assert measure.count_slips(wrapped, PERIOD) == 1
    wrapped = (200e-12 - 2 * drift + PERIOD / 2) % PERIOD - PERIOD / 2
    assert measure.count_slips(wrapped, PERIOD) == 1
    # a large but smooth excursion is no slip
    assert measure.count_slips(200e-12 + np.sin(np.linspace(0, 6, 100)) * 3e-9, PERIOD) == 0


def test_slips_reject_garbled_input():
    with pytest.raises(MeasureError):
        measure.count_slips([200e-12], PERIOD)
    with pytest.raises(MeasureError):
        measure.count_slips([200e-12, 5e-9], PERIOD)
    with pytest.raises(MeasureError):
        measure.count_slips([200e-12, np.nan], PERIOD)


def test_worst_error_either_order_and_sign():
    assert measure.worst_error([300e-12, 330e-12, 290e-12], 310e-12) == pytest.approx(20e-12)
    assert measure.worst_error([290e-12, 330e-12, 300e-12], 310e-12) == pytest.approx(20e-12)
    assert measure.worst_error([335e-12, 290e-12], 310e-12) == pytest.approx(25e-12)
    with pytest.raises(MeasureError):
        measure.worst_error([], 310e-12)


def test_cycle_log(tmp_path):
    log = tmp_path / "cycles.txt"
    log.write_text("6.000 1 24 117 64 0 2 173 0\n14.000 3 24 117 27 0 58 173 93\n")
    cycles = measure.read_cycle_log(log)
    assert list(cycles["state"]) == [1, 3]
    assert cycles["alpha"][1] == 58
    assert cycles["k_estimate"][1] == 93
    assert measure.first_in_state(cycles, 3) == pytest.approx(14e-9)
    with pytest.raises(MeasureError):
        measure.first_in_state(cycles, 5)
    log.write_text("6.000 1 24 117 64 0 2 173\n")
    with pytest.raises(MeasureError):
        measure.read_cycle_log(log)
    log.write_text("")
    with pytest.raises(MeasureError):
        measure.read_cycle_log(log)
    with pytest.raises(MeasureError):
        measure.read_cycle_log(tmp_path / "none.txt")


def test_loop_gain_known_answer():
    assert fit.loop_gain(200e3, 8e-12) == pytest.approx(0.05)
    assert fit.loop_gain(281.6e3, 12.15e-12) == pytest.approx(0.04635, rel=1e-3)
    with pytest.raises(MeasureError):
        fit.loop_gain(-200e3, 8e-12)
    with pytest.raises(MeasureError):
        fit.loop_gain(200e3, 0.0)


def quantised(intervals, step, offset):
    return np.clip(np.floor((intervals - offset) / step), 0, 63)


def test_tdc_line_passes_a_quantised_line():
    intervals = np.linspace(-20e-12, 460e-12, 12)
    codes = quantised(intervals, 12e-12, -1e-12)
    step, t0 = fit.fit_tdc(intervals, codes)
    assert step == pytest.approx(12e-12, rel=0.05)
    assert fit.check_tdc_line(intervals, codes, step, t0) < 1.0


def test_tdc_line_fails_a_staircase():
    intervals = np.linspace(-20e-12, 460e-12, 12)
    for group in (6, 14):
        codes = np.clip(group * np.floor(quantised(intervals, 12e-12, 0.0) / group), 0, 63)
        codes[codes == 0] = 1
        step, t0 = fit.fit_tdc(intervals, codes)
        with pytest.raises(MeasureError):
            fit.check_tdc_line(intervals, codes, step, t0)


def test_band_tables_hold_the_anchors_and_the_ends():
    l_tank, kf, step, anchor = 1.2e-9, 250e3, 8e-15, 3.95e9
    unit = fit.fine_unit(kf, anchor, l_tank)
    base = fit.tank_capacitance(anchor, l_tank) - 21 * step - 110 * unit - 1e-15
    f_top = fit.tank_frequency(base + 128 * unit, l_tank)
    f_bottom = fit.tank_frequency(base + 63 * step + 128 * unit, l_tank)
    anchors = {27.0: anchor, -40.0: fit.tank_frequency(fit.tank_capacitance(anchor, l_tank) - 0.01e-12, l_tank),
               125.0: fit.tank_frequency(fit.tank_capacitance(anchor, l_tank) + 0.02e-12, l_tank)}
    table = fit.band_tables(f_top, f_bottom, 27.0, anchors, 21, 110, kf, l_tank)
    cold, mid, hot = table[21]
    assert fit.tank_frequency(mid + 110 * unit, l_tank) == pytest.approx(anchor, rel=1e-12)
    assert mid - base - 21 * step == pytest.approx(1e-15, rel=1e-6)
    assert hot - mid == pytest.approx(0.02e-12, rel=1e-6)
    assert cold - mid == pytest.approx(-0.01e-12, rel=1e-6)
    assert table[22][1] - table[21][1] == pytest.approx(step, rel=1e-6)
    assert table[40][2] - table[40][1] == pytest.approx(0.02e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.band_tables(f_top, f_bottom, 27.0, {27.0: anchor}, 21, 110, kf, l_tank)


def test_gain_encoding():
    from benches import model_bench
    assert model_bench.encode_gain(1.2) == 0x3A
    assert model_bench.encode_gain(0.0125) == 0xAD
    assert model_bench.encode_gain(2.0) == 0x28
    with pytest.raises(MeasureError):
        model_bench.encode_gain(0.0)
