import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from tdc_measure import MeasureError, late_div_errors, linear_run, max_reversal, transfer_figures  # noqa: E402


def ideal(step_ps=10.0, offset_ps=20.0, fine=2.5):
    intervals = np.arange(-50.0, 450.0 + 1e-9, fine)
    codes = np.floor((intervals - offset_ps) / step_ps)
    linear = (codes >= 0) & (codes <= 63)
    return intervals, np.clip(codes, 0, 63), linear


def test_ideal_quantiser():
    intervals, codes, linear = ideal()
    figures = transfer_figures(intervals, codes, linear, 2.5)
    assert figures["step_ps"] == pytest.approx(10.0, rel=0.03)
    assert figures["range_ps"] == pytest.approx(430.0, abs=3)
    assert figures["dnl_max_lsb"] < 0.3
    assert figures["offset_ps"] == pytest.approx(25.0, abs=3)


def test_step_scales_with_lsb():
    intervals, codes, linear = ideal(step_ps=20.0)
    assert transfer_figures(intervals, codes, linear, 2.5)["step_ps"] == pytest.approx(20.0, rel=0.03)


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
