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


def test_tone_plan_least_cycles_and_periods():
    plan = measure.tone_plan([50e3, 1e6], PERIOD, 500, 1000, 2)
    assert plan == [(50e3, 500, 5001), (1e6, 500, 1000)]
    with pytest.raises(MeasureError):
        measure.tone_plan([50e3, -1e6], PERIOD, 500, 1000, 2)
    with pytest.raises(MeasureError):
        measure.tone_plan([], PERIOD, 500, 1000, 2)


def tone_output(gain, phase_deg, freq, cycles=2000, start=1e-6):
    at = start + PERIOD * np.arange(cycles)
    angle = 2 * np.pi * freq * (at - start) + np.radians(phase_deg)
    # an offset, a slow drift and a little noise ride on the answer
    noise = np.random.default_rng(3).normal(0.0, 0.3e-12, cycles)
    return at, gain * 25e-12 * np.sin(angle) + 40e-12 + 2e-12 * (at - start) / (at[-1] - start) + noise


def test_tone_gain_known_answer():
    for gain, phase in [(0.7, -40.0), (1.4, 25.0), (0.35, -150.0)]:
        at, output = tone_output(gain, phase, 300e3)
        measured = measure.tone_gain(at, output, 300e3, 25e-12, at[0])
        assert abs(measured) == pytest.approx(gain, rel=0.01)
        assert np.degrees(np.angle(measured)) == pytest.approx(phase, abs=1.0)
    # the same answer read against twice the amplitude is half the gain
    at, output = tone_output(0.7, -40.0, 300e3)
    assert abs(measure.tone_gain(at, output, 300e3, 50e-12, at[0])) == pytest.approx(0.35, rel=0.01)


def test_tone_gain_refuses_short_or_garbled_input():
    at, output = tone_output(0.7, -40.0, 50e3, cycles=3000)
    with pytest.raises(MeasureError):
        measure.tone_gain(at, output, 50e3, 25e-12, at[0])
    at, output = tone_output(0.7, -40.0, 300e3)
    output[10] = np.nan
    with pytest.raises(MeasureError):
        measure.tone_gain(at, output, 300e3, 25e-12, at[0])
    with pytest.raises(MeasureError):
        measure.tone_gain(at[:-1], output[1:], 300e3, 25e-12, at[0])


def second_order(freqs, corner, damping):
    """A loop with H = wn^2 / (s^2 + 2 zeta wn s + wn^2); at zeta = 1/sqrt(2) its -3 dB point is wn."""
    s = 2j * np.pi * np.asarray(freqs)
    wn = 2 * np.pi * corner
    return wn ** 2 / (s ** 2 + 2 * damping * wn * s + wn ** 2)


def test_bandwidth_and_peaking_known_answer():
    freqs = np.geomspace(50e3, 6e6, 16)
    bandwidth, peaking = measure.bandwidth_peaking(freqs, second_order(freqs, 1.0e6, 2 ** -0.5))
    assert bandwidth == pytest.approx(1.0e6, rel=0.03)
    assert peaking == 0.0
    bandwidth, _ = measure.bandwidth_peaking(freqs, second_order(freqs, 2.0e6, 2 ** -0.5))
    assert bandwidth == pytest.approx(2.0e6, rel=0.03)
    # zeta 0.3 peaks by 4.85 dB at wn sqrt(1 - 2 zeta^2); 16 tones catch most of it
    _, peaking = measure.bandwidth_peaking(freqs, second_order(freqs, 1.0e6, 0.3))
    assert 4.0 < peaking <= 4.85


def test_bandwidth_peaking_takes_the_highest_tone_in_either_order():
    freqs = np.array([1e5, 2e5, 4e5, 8e5, 1.6e6, 3.2e6])
    rising = np.array([1.0, 1.05, 1.19, 1.0, 0.5, 0.2])
    falling = np.array([1.0, 1.19, 1.05, 1.0, 0.5, 0.2])
    for gains in (rising, falling):
        _, peaking = measure.bandwidth_peaking(freqs, gains)
        assert peaking == pytest.approx(20 * np.log10(1.19))
    # the corner is taken above the peak, not at a dip below it
    dipped = np.array([1.0, 0.6, 1.1, 1.0, 0.5, 0.2])
    bandwidth, _ = measure.bandwidth_peaking(freqs, dipped)
    assert 8e5 < bandwidth < 1.6e6


def test_bandwidth_peaking_refuses_garbled_input():
    freqs = np.array([1e5, 2e5, 4e5, 8e5])
    with pytest.raises(MeasureError):
        measure.bandwidth_peaking(freqs, [1.0, 1.0, 0.9, 0.8])
    with pytest.raises(MeasureError):
        measure.bandwidth_peaking(freqs[::-1], [1.0, 1.0, 0.5, 0.2])
    with pytest.raises(MeasureError):
        measure.bandwidth_peaking(freqs, [1.0, np.nan, 0.5, 0.2])
    with pytest.raises(MeasureError):
        measure.bandwidth_peaking(freqs, [0.5, 0.4, 0.3, 0.2])
    with pytest.raises(MeasureError):
        measure.bandwidth_peaking(freqs[:3], [1.0, 0.5, 0.2, 0.1])


def test_dense_transfer_known_answer():
    knots = fit.dense_transfer([100e-12, 103e-12, 106e-12, 109e-12, 150e-12], [5, 5, 7, 6, 9], 3e-12)
    expected = [(100e-12, 5), (104.25e-12, 5), (104.75e-12, 7), (107.25e-12, 7), (107.75e-12, 6), (109e-12, 6),
                (150e-12, 9)]
    assert [code for _, code in knots] == [code for _, code in expected]
    assert [x for x, _ in knots] == pytest.approx([x for x, _ in expected], abs=1e-18)
    # the same conversions in any order, and the sparse point past the gap stays a straight line
    shuffled = fit.dense_transfer([150e-12, 106e-12, 100e-12, 109e-12, 103e-12], [9, 7, 5, 6, 5], 3e-12)
    assert shuffled == knots
    assert fit.transfer_position(knots, 10e-12, 129.5e-12) == pytest.approx(8.0)
    with pytest.raises(MeasureError):
        fit.dense_transfer([100e-12, 103e-12], [5, 6], 3e-12, edge=3e-12)
    with pytest.raises(MeasureError):
        fit.dense_transfer(np.arange(200) * 3e-12, 1 + np.arange(200) // 4, 3e-12)


def test_bit_weights_known_answer_and_garbled_input():
    l_tank, kf, f_kf = 1.2e-9, 250e3, 4.0e9
    unit = fit.fine_unit(kf, f_kf, l_tank)
    base = fit.tank_capacitance(f_kf, l_tank)
    true = [1.0, 2.0, 4.0, 8.0, 16.0, 28.8, 58.0, 116.0]
    off = [f_kf] * 8
    on = [fit.tank_frequency(base + weight * unit, l_tank) for weight in true]
    weights = fit.bit_weights(on, off, kf, f_kf, l_tank)
    assert weights == pytest.approx(true, rel=1e-9)
    # a bit read with on and off swapped raises the frequency
    with pytest.raises(MeasureError):
        fit.bit_weights(off, on, kf, f_kf, l_tank)
    with pytest.raises(MeasureError):
        fit.bit_weights(on[:7], off[:7], kf, f_kf, l_tank)
    with pytest.raises(MeasureError):
        fit.bit_weights(on[:7] + [float("nan")], off, kf, f_kf, l_tank)


def test_fine_weight_sums_the_set_bits():
    weights = (1.0, 2.0, 4.0, 8.0, 16.0, 28.8, 58.0, 116.0)
    assert fit.fine_weight(159, weights) == pytest.approx(1 + 2 + 4 + 8 + 16 + 116)
    assert fit.fine_weight(160, weights) == pytest.approx(28.8 + 116)
    assert fit.fine_weight(200) == 200
    with pytest.raises(MeasureError):
        fit.fine_weight(256, weights)


def test_band_tables_anchor_the_weighted_fine_code():
    l_tank, kf, step, anchor = 1.2e-9, 250e3, 8e-15, 3.95e9
    unit = fit.fine_unit(kf, anchor, l_tank)
    weights = (1.0, 2.0, 4.0, 8.0, 16.0, 28.8, 58.0, 116.0)
    base = fit.tank_capacitance(anchor, l_tank) - 21 * step - fit.fine_weight(110, weights) * unit
    f_top = fit.tank_frequency(base + 116.0 * unit, l_tank)
    f_bottom = fit.tank_frequency(base + 63 * step + 116.0 * unit, l_tank)
    anchors = {temp: anchor for temp in (-40.0, 27.0, 125.0)}
    table = fit.band_tables(f_top, f_bottom, 27.0, anchors, 21, 110, kf, l_tank, weights=weights)
    assert fit.tank_frequency(table[21][1] + fit.fine_weight(110, weights) * unit, l_tank) == pytest.approx(
        anchor, rel=1e-12)
    assert table[21][1] == pytest.approx(base + 21 * step, rel=1e-9)
    binary = fit.band_tables(f_top, f_bottom, 27.0, anchors, 21, 110, kf, l_tank)
    assert binary[21][1] - table[21][1] == pytest.approx((110 - fit.fine_weight(110, weights)) * unit, rel=1e-6)


def test_worse_of_either_order_and_both_limits():
    assert measure.worse_of([1.2, 3.4], None, 0.0) == 1
    assert measure.worse_of([3.4, 1.2], None, 0.0) == 0
    # the bandwidth nearer an end of 0.6 to 2.0 is the worse, above or below
    assert measure.worse_of([1.9, 1.0], 0.6, 2.0) == 0
    assert measure.worse_of([1.0, 1.9], 0.6, 2.0) == 1
    assert measure.worse_of([0.7, 1.8], 0.6, 2.0) == 0
    assert measure.worse_of([1.8, 0.7], 0.6, 2.0) == 1
    assert measure.worse_of([2.59, 1.05], 0.6, 2.0) == 0
    assert measure.worse_of([1.05, 2.59], 0.6, 2.0) == 1
    assert measure.worse_of([0.5, 2.05], 0.6, 2.0) == 0
    assert measure.worse_of([2.05, 0.5], 0.6, 2.0) == 1
    with pytest.raises(MeasureError):
        measure.worse_of([], None, 0.0)
    with pytest.raises(MeasureError):
        measure.worse_of([1.0, float("nan")], None, 0.0)
    with pytest.raises(MeasureError):
        measure.worse_of([1.0, 2.0])


def test_dense_parts_rise_and_fall_over_the_same_intervals():
    from benches import model_bench
    requested = np.arange(100e-12, 160e-12, 3e-12)
    rising = model_bench.dense_parts(requested[::-1], "rising")
    falling = model_bench.dense_parts(requested, "falling")
    assert len(rising) == len(falling) == model_bench.DENSE_PARTS
    assert all(np.all(np.diff(part) > 0) for part in rising)
    assert all(np.all(np.diff(part) < 0) for part in falling)
    assert np.array_equal(np.sort(np.concatenate(rising)), np.sort(np.concatenate(falling)))
    assert falling[0][0] == requested[-1] and rising[0][0] == requested[0]
    with pytest.raises(MeasureError):
        model_bench.dense_parts(requested, "sideways")


def test_merge_repeats_counts_a_repeated_conversion_once():
    intervals, codes = fit.merge_repeats([3e-12, 1e-12, 3e-12, 2e-12], [7, 5, 7, 6])
    assert list(intervals) == [1e-12, 2e-12, 3e-12]
    assert list(codes) == [5, 6, 7]
    with pytest.raises(MeasureError):
        fit.merge_repeats([1e-12, 1e-12], [5, 6])
    with pytest.raises(MeasureError):
        fit.merge_repeats([1e-12, 2e-12], [5])


def test_sweep_directions_from_the_environment_text():
    from benches import model_bench
    assert model_bench.sweep_directions("falling") == ("falling",)
    assert model_bench.sweep_directions("rising, falling") == ("rising", "falling")
    for text in ("", "up", "falling,falling", "rising;falling"):
        with pytest.raises(MeasureError):
            model_bench.sweep_directions(text)
