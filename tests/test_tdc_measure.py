import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from tdc_measure import (MeasureError, diagonal_jumps, event_spacing, late_div_errors, linear_run,  # noqa: E402
                         max_reversal, transfer_figures, vernier_figures)


def ideal(step_ps=10.0, offset_ps=20.0, fine=2.5):
    intervals = np.arange(-50.0, 450.0 + 1e-9, fine)
    codes = np.floor((intervals - offset_ps) / step_ps)
    linear = (codes >= 0) & (codes <= 63)
    return intervals, np.clip(codes, 0, 63), linear


def test_ideal_quantiser():
    intervals, codes, linear = ideal()
    figures = transfer_figures(intervals, codes, linear, 2.5)
    assert figures["code_unit_ps"] == pytest.approx(10.0, rel=0.03)
    assert figures["range_ps"] == pytest.approx(430.0, abs=3)
    assert figures["dnl_max_lsb"] < 0.3
    assert figures["offset_ps"] == pytest.approx(25.0, abs=3)


def test_step_scales_with_lsb():
    intervals, codes, linear = ideal(step_ps=20.0)
    assert transfer_figures(intervals, codes, linear, 2.5)["code_unit_ps"] == pytest.approx(20.0, rel=0.03)


def test_missing_code_shows_in_dnl():
    intervals, codes, linear = ideal()
    codes = np.where(codes == 20, 21, codes)
    assert transfer_figures(intervals, codes, linear, 2.5)["dnl_max_lsb"] >= 0.9


def test_reversal_found_in_either_order():
    intervals = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    codes = np.array([1, 2, 5, 3, 6])
    assert max_reversal(intervals, codes) == 2
    assert max_reversal(intervals[::-1], codes[::-1]) == 2
    assert max_reversal(intervals, np.array([1, 2, 3, 4, 5])) == 0


def test_reversal_across_saturation():
    intervals = np.array([-100.0, -10.0, 10.0, 20.0, 900.0, 1000.0])
    codes = np.array([-64, -64, 0, 1, 64, 30])
    assert max_reversal(intervals, codes) == 34
    assert max_reversal(intervals, np.array([-64, -64, 3, 1, 64, 64])) == 2


def test_widest_run_is_taken():
    intervals = np.array([0.0, 10, 20, 30, 40, 50, 60, 70])
    linear = np.array([1, 1, 0, 1, 1, 1, 1, 0])
    assert list(linear_run(intervals, linear)) == [3, 4, 5, 6]
    assert list(linear_run(intervals[::-1], linear[::-1])) == [4, 3, 2, 1]


def test_garbled_inputs_fail():
    intervals, codes, linear = ideal()
    with pytest.raises(MeasureError):
        transfer_figures(intervals, codes[:-1], linear, 2.5)
    with pytest.raises(MeasureError):
        max_reversal([], [])
    bad = codes.astype(float)
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        max_reversal(intervals, bad)
    with pytest.raises(MeasureError):
        transfer_figures(intervals, codes, np.zeros_like(linear), 2.5)
    with pytest.raises(MeasureError):
        transfer_figures(intervals, -codes, linear, 2.5)


def test_late_div_clean_cases():
    assert late_div_errors([(64, 64, 17), (64, 64, 17), (-64, -64, 17)], 17) == 0


def test_late_div_counts_a_wrapped_code_and_a_corrupted_next_conversion():
    assert late_div_errors([(64, 41, 17), (64, 64, 23), (-64, -64, 17)], 17) == 2


def test_late_div_sign_swap_is_an_error():
    assert late_div_errors([(64, -64, 17), (-64, 64, 17)], 17) == 2


def test_late_div_missing_input_fails():
    with pytest.raises(MeasureError):
        late_div_errors([], 17)
    with pytest.raises(MeasureError):
        late_div_errors([(64, None, 17)], 17)
    with pytest.raises(MeasureError):
        late_div_errors([(64, 64)], 17)


def write_part(root, runs):
    for name, lines in runs.items():
        folder = root / "spec" / "tdc" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(lines) + "step_ps = 12.0\n")


def interval(ps, code):
    return f"# interval {ps:8.2f} ps  code {code:4d}  raw 0  early 0 done 1\n"


def test_monotonic_join_finds_reversal_across_parts(tmp_path):
    import tdc_monotonic
    write_part(tmp_path / "a", {"ss": [interval(0, 1), interval(10, 2)],
                                "ss_sample_1": [interval(0, 1), interval(10, 3)]})
    write_part(tmp_path / "b", {"ss": [interval(20, 3), interval(30, 4)],
                                "ss_sample_1": [interval(20, 1), interval(30, 4)]})
    runs = tdc_monotonic.join([tdc_monotonic.read_part(tmp_path / p) for p in ("b", "a")])
    assert max_reversal(*zip(*runs["ss"])) == 0
    assert max_reversal(*zip(*runs["ss_sample_1"])) == 2


def test_monotonic_join_fails_on_garbled_or_missing_input(tmp_path):
    import tdc_monotonic
    write_part(tmp_path / "a", {"ss": [interval(0, 1), "# interval 12.5 ps  code x\n"]})
    with pytest.raises(MeasureError):
        tdc_monotonic.read_part(tmp_path / "a")
    with pytest.raises(MeasureError):
        tdc_monotonic.read_part(tmp_path / "empty")
    write_part(tmp_path / "b", {"ss": [interval(0, 1)]})
    write_part(tmp_path / "c", {"ss_sample_1": [interval(0, 1)]})
    with pytest.raises(MeasureError):
        tdc_monotonic.join([tdc_monotonic.read_part(tmp_path / p) for p in ("b", "c")])


def ring(spacing, count, start=0.0, first=0.0):
    """Event times of a ring whose first spacing is longer by `first`."""
    return [start] + [start + first + spacing * k for k in range(1, count)]


def test_event_spacing_known_answer_skips_the_start():
    conversions = [ring(100e-12, 12, first=30e-12), ring(100e-12, 10, start=8e-9, first=30e-12)]
    assert event_spacing(conversions) == pytest.approx(100e-12)
    assert event_spacing([ring(50e-12, 30)]) == pytest.approx(50e-12)
    # events given out of order are sorted first
    assert event_spacing([ring(100e-12, 12)[::-1], ring(100e-12, 12)]) == pytest.approx(100e-12)


def test_event_spacing_fails_on_too_few_or_garbled_events():
    with pytest.raises(MeasureError):
        event_spacing([ring(100e-12, 8)])
    with pytest.raises(MeasureError):
        event_spacing([])
    with pytest.raises(MeasureError):
        event_spacing([ring(100e-12, 14)[:5] + [float("nan")] + ring(100e-12, 14)[5:]])
    with pytest.raises(MeasureError):
        event_spacing([[0.0, 1e-10, 2e-10, 3e-10, 3e-10] + ring(100e-12, 14, start=4e-10)])


def test_vernier_figures_known_answer_and_order():
    figures = vernier_figures(111.0, 100.0, 12)
    assert figures["d_ps"] == pytest.approx(11.0)
    assert figures["k"] == pytest.approx(111.0 / 11.0)
    assert figures["k_margin"] == pytest.approx(12 - 111.0 / 11.0)
    # the rings swapped, or equal, cannot race
    for tau_l, tau_h in [(100.0, 111.0), (100.0, 100.0), (100.0, 0.0), (float("nan"), 90.0)]:
        with pytest.raises(MeasureError):
            vernier_figures(tau_l, tau_h, 12)


def test_diagonal_jumps_known_answer():
    # 10 ps a code, one extra code at the first change and two at the second, given out of order
    intervals = [0, 10, 20, 30, 40, 50, 60]
    codes = [0, 1, 2, 4, 5, 6, 9]
    diagonals = [0, 0, 0, 1, 1, 1, 2]
    order = [6, 2, 4, 0, 5, 1, 3]
    jumps = diagonal_jumps([intervals[k] for k in order], [codes[k] for k in order],
                           [diagonals[k] for k in order], 10.0)
    assert jumps == [(25.0, 1, pytest.approx(1.0)), (55.0, 2, pytest.approx(2.0))]
    # a step twice as large halves the interval's worth, so the extra codes grow
    jumps = diagonal_jumps(intervals, codes, diagonals, 20.0)
    assert [extra for _, _, extra in jumps] == [pytest.approx(1.5), pytest.approx(2.5)]


def test_diagonal_jumps_skips_unread_words_and_fails_on_garbled_input():
    assert diagonal_jumps([0, 10, 20], [0, 64, 3], [0, None, 1], 10.0) == []
    with pytest.raises(MeasureError):
        diagonal_jumps([0, 10], [0, 1], [0], 10.0)
    with pytest.raises(MeasureError):
        diagonal_jumps([0, 10], [0, 1], [0, 1], 0.0)
    with pytest.raises(MeasureError):
        diagonal_jumps([0, float("nan")], [0, 1], [0, 1], 10.0)
