import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from dco_measure import (MeasureError, band_figures, capacitance, code_dnl, cycle_mean,  # noqa: E402
                         figures_from_bands, fit_tank, frequency, largest_local_slope, local_slope,
                         rising_crossings, settle_time, start_margin, stress_max, swing,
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


# device stress

def stress_case():
    t = np.linspace(0, 4e-9, 401)
    wave = {"tp": 0.6 + 0.7 * np.sin(2 * math.pi * 1e9 * t), "tn": 0.6 - 0.7 * np.sin(2 * math.pi * 1e9 * t),
            "vdd": np.full_like(t, 1.26), "plate": 1.26 + 0.55 * np.sin(2 * math.pi * 1e9 * t)}
    return t, (lambda node: np.zeros_like(t) if node == "0" else wave[node])


def test_stress_finds_the_largest_pair():
    t, voltage = stress_case()
    # gate to drain of the cross-coupled NMOS: 1.4 V; plate against a grounded gate: 1.81 V
    core = ("core", "tp", "tn", "0", "0")
    switch = ("switch", "plate", "0", "plate", "0")
    assert stress_max(t, voltage, [core])[0] == pytest.approx(1.4, abs=2e-3)
    assert stress_max(t, voltage, [core, switch]) == (pytest.approx(1.81, abs=2e-3), "switch")
    assert stress_max(t, voltage, [switch, core]) == (pytest.approx(1.81, abs=2e-3), "switch")


def test_stress_ignores_the_start():
    t, voltage = stress_case()
    spike = lambda node: voltage(node) + (t < 1e-9) * (node == "tp") * 1.0  # noqa: E731
    assert stress_max(t, spike, [("core", "tp", "tn", "0", "0")], 1e-9)[0] == pytest.approx(1.4, abs=2e-3)


def test_stress_fails_on_missing_or_garbled_nodes():
    t, voltage = stress_case()
    with pytest.raises(MeasureError):
        stress_max(t, voltage, [])
    with pytest.raises(MeasureError):
        stress_max(t, lambda node: voltage(node)[:-1], [("core", "tp", "tn", "0", "0")])
    with pytest.raises(MeasureError):
        stress_max(t, voltage, [("core", "tp", "tn", "0")])
    broken = lambda node: np.full_like(t, np.nan) if node == "tn" else voltage(node)  # noqa: E731
    with pytest.raises(MeasureError):
        stress_max(t, broken, [("core", "tp", "tn", "0", "0")])


# start-up margin

def tank_admittance(f, g_loss, g_core, c=1e-12, inductance=1.5e-9):
    w = 2 * math.pi * np.asarray(f)
    rest = g_loss + 1j * w * c + 1 / (1j * w * inductance)
    core = -g_core + 1j * w * 0.1e-12
    return rest + core, core


def test_margin_of_a_known_tank():
    f = np.linspace(3e9, 5e9, 201)
    total, core = tank_admittance(f, 2e-3, 5e-3)
    margin, f0 = start_margin(f, total, core)
    assert margin == pytest.approx(2.5, rel=1e-6)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(1.5e-9 * 1.1e-12)), rel=1e-3)


def test_margin_below_one_and_a_positive_core():
    f = np.linspace(3e9, 5e9, 201)
    total, core = tank_admittance(f, 4e-3, 2e-3)
    assert start_margin(f, total, core)[0] == pytest.approx(0.5, rel=1e-6)
    total, core = tank_admittance(f, 4e-3, -1e-3)
    assert start_margin(f, total, core)[0] == pytest.approx(-0.25, rel=1e-6)


def test_margin_fails_without_a_resonance_or_a_loss():
    f = np.linspace(4.5e9, 5e9, 51)
    total, core = tank_admittance(f, 2e-3, 5e-3)
    with pytest.raises(MeasureError):
        start_margin(f, total, core)
    f = np.linspace(3e9, 5e9, 201)
    total, core = tank_admittance(f, -1e-3, 5e-3)
    with pytest.raises(MeasureError):
        start_margin(f, total, core)
    with pytest.raises(MeasureError):
        start_margin(f, total[:-1], core)


# fine gain and DNL

def test_local_slope_keeps_to_its_window():
    codes = np.arange(100, 157)
    freqs = 4.0e9 - 200e3 * (codes - 128) - 1e3 * (codes - 128) ** 2
    # the curvature cancels in a symmetric window, the slope at 128 is -200 kHz a code
    assert local_slope(codes, freqs, 128, 8) == pytest.approx(-200e3, rel=1e-6)
    assert local_slope(codes, freqs, 140, 8) == pytest.approx(-224e3, rel=1e-6)


def test_local_slope_fails_off_the_sweep():
    codes = np.arange(120, 137)
    freqs = 4.0e9 - 200e3 * codes
    with pytest.raises(MeasureError):
        local_slope(codes, freqs, 200, 8)
    with pytest.raises(MeasureError):
        local_slope(codes, freqs[:-1], 128, 8)


def test_dnl_of_a_known_bank():
    codes = np.arange(126, 131)
    steps = np.array([200e3, 200e3, 100e3, 300e3])  # a short step into 128, a long one after
    freqs = 4.0e9 - np.concatenate(([0.0], np.cumsum(steps)))
    assert code_dnl(codes, freqs) == pytest.approx([0.0, 0.0, -0.5, 0.5])
    # the mirror image reads the same DNL in reverse
    mirror = 4.0e9 - np.concatenate(([0.0], np.cumsum(steps[::-1])))
    assert code_dnl(codes, mirror) == pytest.approx([0.5, -0.5, 0.0, 0.0])


def test_dnl_of_a_non_monotonic_step_is_below_minus_one():
    codes = np.arange(127, 130)
    freqs = np.array([4.0e9, 4.0e9 - 200e3, 4.0e9 - 150e3])
    assert code_dnl(codes, freqs) == pytest.approx([200 / 75 - 1, -50 / 75 - 1])


def test_dnl_fails_on_a_rising_bank_or_gaps():
    with pytest.raises(MeasureError):
        code_dnl(np.arange(3), np.array([1.0, 2.0, 3.0]))
    with pytest.raises(MeasureError):
        code_dnl(np.array([1, 2, 4]), np.array([3.0, 2.0, 1.0]))
    with pytest.raises(MeasureError):
        code_dnl(np.arange(3), np.array([3.0, np.nan, 1.0]))


# drift

def test_largest_local_slope_keeps_its_sign():
    # +20 ppm/K from -40 to 27 C, -50 ppm/K from 27 to 125 C
    f27 = 4.0e9
    f_cold = f27 * (1 - 20e-6 * 67)
    f_hot = f27 * (1 - 50e-6 * 98)
    slope = largest_local_slope([-40, 27, 125], [f_cold, f27, f_hot])
    assert slope == pytest.approx(-50, rel=0.01)
    assert largest_local_slope([125, -40, 27], [f_hot, f_cold, f27]) == pytest.approx(slope)
    steep_cold = f27 * (1 - 60e-6 * 67)
    assert largest_local_slope([-40, 27, 125], [steep_cold, f27, f_hot]) == pytest.approx(60, rel=0.01)


def test_local_slope_hides_no_curvature():
    # equal end points, so the end-point average reads zero
    f = [4.0e9, 4.0e9 * (1 + 30e-6 * 67), 4.0e9]
    assert largest_local_slope([-40, 27, 125], f) == pytest.approx(30, rel=0.02)


def test_drift_fails_on_one_temperature_or_a_repeat():
    with pytest.raises(MeasureError):
        largest_local_slope([27], [4e9])
    with pytest.raises(MeasureError):
        largest_local_slope([27, 27], [4e9, 4.1e9])
    with pytest.raises(MeasureError):
        largest_local_slope([27, 125], [4e9, np.nan])


# settling

def test_settle_time_of_a_known_step():
    f_final, step = 4.0e9, 2.5e-12
    t = np.arange(0, 30e-9, step)
    # 5 MHz high, decaying with a 3 ns time constant after the change at 2 ns
    f = f_final + 5e6 * np.exp(-np.clip(t - 2e-9, 0, None) / 3e-9)
    phase = np.cumsum(f) * step
    edges = rising_crossings(t, np.sin(2 * math.pi * phase), 0.0, 0.0)
    # 1 MHz is reached after 3 ns x ln(5) = 4.8 ns, plus up to 8 cycles of averaging
    assert 4.8e-9 < settle_time(edges, f_final, 2e-9, 1e6) < 4.8e-9 + 2.1e-9
    assert settle_time(edges, f_final, 2e-9, 0.2e6) > settle_time(edges, f_final, 2e-9, 1e6)


def test_settle_time_fails_when_it_never_settles():
    t = np.arange(0, 10e-9, 2.5e-12)
    edges = rising_crossings(t, np.sin(2 * math.pi * 4.01e9 * t), 0.0, 0.0)
    with pytest.raises(MeasureError):
        settle_time(edges, 4.0e9, 2e-9, 1e6)
    with pytest.raises(MeasureError):
        settle_time(edges[:5], 4.0e9, 0.0, 1e6)
