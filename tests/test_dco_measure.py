import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from dco_measure import (MeasureError, band_figures, capacitance, cycle_mean,  # noqa: E402
                         figures_from_bands, fit_tank, frequency, rising_crossings, swing,
                         tank_frequency)


def sine(f, amplitude=0.5, stop=10e-9, step=4e-12, phase=0.3):
    t = np.arange(0, stop, step)
    return t, amplitude * np.sin(2 * math.pi * f * t + phase)


# frequency

def test_frequency_of_a_known_sine():
    t, v = sine(4.0e9)
    assert frequency(t, v, 2e-9) == pytest.approx(4.0e9, rel=1e-5)


def test_frequency_tells_close_tones_apart():
    t, a = sine(4.0e9)
    _, b = sine(4.0002e9)
    assert frequency(t, b, 2e-9) - frequency(t, a, 2e-9) == pytest.approx(2e5, rel=0.05)


def test_rising_crossings_ignore_falling_edges():
    t, v = sine(1e9, phase=0.0)
    edges = rising_crossings(t, v, 0.0, 0.5e-9)
    assert np.allclose(edges, np.arange(1, 10) * 1e-9, atol=1e-14)
    falling = rising_crossings(t, -v, 0.0, 0.6e-9)
    assert np.allclose(falling, np.arange(1, 10) * 1e-9 + 0.5e-9, atol=1e-14)


def test_frequency_fails_without_enough_cycles():
    t, v = sine(4e9, stop=1.5e-9)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.0)


def test_frequency_fails_on_a_dead_oscillator():
    t = np.linspace(0, 10e-9, 2000)
    with pytest.raises(MeasureError):
        frequency(t, np.full_like(t, 1e-4), 2e-9)


def test_garbled_waveforms_fail():
    t, v = sine(4e9)
    with pytest.raises(MeasureError):
        frequency(t, v[:-1])
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        frequency(t, broken)
    with pytest.raises(MeasureError):
        frequency(t[::-1], v)


# swing and averages

def test_swing_is_the_peak_not_peak_to_peak():
    t, v = sine(4e9, amplitude=0.9)
    assert swing(t, v, 2e-9) == pytest.approx(0.9, rel=2e-3)


def test_swing_fails_while_the_amplitude_grows():
    t, v = sine(4e9)
    with pytest.raises(MeasureError):
        swing(t, v * (1 + t / 10e-9), 2e-9)


def test_cycle_mean_of_an_offset_sine():
    t, v = sine(4e9)
    edges = rising_crossings(t, v, 0.0, 1e-9)
    assert cycle_mean(t, v + 0.6, edges) == pytest.approx(0.6, abs=1e-4)


# capacitance from a driven run

def test_capacitance_of_an_ideal_capacitor():
    f, c = 4e9, 250e-15
    t = np.arange(0, 2e-9, 1e-12)
    v = 0.6 * np.sin(2 * math.pi * f * t)
    i = c * np.gradient(v, t)
    assert capacitance(t, v, i, f, 0.5e-9) == pytest.approx(c, rel=1e-3)
    assert capacitance(t, v, -i, f, 0.5e-9) == pytest.approx(-c, rel=1e-3)


def test_capacitance_ignores_a_loss_in_parallel():
    f, c, r = 4e9, 100e-15, 300.0
    t = np.arange(0, 2e-9, 1e-12)
    v = 0.6 * np.cos(2 * math.pi * f * t)
    i = c * np.gradient(v, t) + v / r
    assert capacitance(t, v, i, f, 0.5e-9) == pytest.approx(c, rel=1e-3)


# tank fit and bands

def test_fit_tank_recovers_l_and_c():
    inductance, c_fixed = 1.2e-9, 1.0e-12
    f_a = tank_frequency(inductance, c_fixed)
    f_b = tank_frequency(inductance, c_fixed + 0.4e-12)
    assert fit_tank(f_a, 0.0, f_b, 0.4e-12) == pytest.approx((inductance, c_fixed), rel=1e-9)


def test_fit_tank_fails_on_equal_anchors():
    with pytest.raises(MeasureError):
        fit_tank(4e9, 1e-13, 3.9e9, 1e-13)


def test_overlap_of_a_known_table():
    top = [4.30, 4.28, 4.27]
    bottom = [4.25, 4.24, 4.22]
    # band 0: (4.28 - 4.25) / 0.05 = 60 %, band 1: (4.27 - 4.24) / 0.04 = 75 %
    figures = figures_from_bands(top, bottom)
    assert figures["overlap_min"] == pytest.approx(0.60)
    assert figures["overlap_worst_band"] == 0
    assert figures["step_min_hz"] == pytest.approx(0.01)
    assert figures["step_max_hz"] == pytest.approx(0.02)


def test_overlap_worst_in_either_order():
    figures = figures_from_bands([4.30, 4.29, 4.27], [4.26, 4.24, 4.22])
    # band 0: 0.03 / 0.04 = 75 %, band 1: 0.03 / 0.05 = 60 %
    assert figures["overlap_min"] == pytest.approx(0.60)
    assert figures["overlap_worst_band"] == 1
    assert figures["step_min_hz"] == pytest.approx(0.01)
    assert figures["step_max_hz"] == pytest.approx(0.02)


def test_a_gap_between_bands_is_negative_overlap():
    figures = figures_from_bands([4.30, 4.20], [4.25, 4.15])
    assert figures["overlap_min"] == pytest.approx(-1.0)


def test_fine_code_with_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        figures_from_bands([4.25, 4.24], [4.30, 4.28])


def test_band_figures_of_a_linear_bank():
    inductance, c_fixed = 1.2e-9, 1.1e-12
    coarse = [6e-15 * 2 ** k for k in range(6)]
    fine = [0.19e-15 * 2 ** k for k in range(8)]
    figures = band_figures(inductance, c_fixed, coarse, fine, 28)
    f_mid = tank_frequency(inductance, c_fixed + 28 * 6e-15 + 128 * 0.19e-15)
    expected_kf = f_mid * 0.19e-15 / (2 * (c_fixed + 28 * 6e-15 + 128 * 0.19e-15))
    assert figures["kf_hz"] == pytest.approx(expected_kf, rel=0.01)
    assert figures["f_high_hz"] == pytest.approx(tank_frequency(inductance, c_fixed))
    # span 255 x 0.19 fF against a 6 fF step: overlap near 1 - 6 / 48.45
    assert figures["overlap_min"] == pytest.approx(1 - 6 / 48.45, abs=0.01)
