import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import fit  # noqa: E402
from model.waves import MeasureError  # noqa: E402


def quantised(intervals, step, offset):
    return np.clip(np.floor((intervals - offset) / step), 0, 63)


def test_tdc_fit_known_step_and_offset():
    intervals = np.linspace(-20e-12, 580e-12, 50)
    step, t0 = fit.fit_tdc(intervals, quantised(intervals, 8e-12, 10e-12))
    assert step == pytest.approx(8e-12, rel=0.02)
    assert t0 == pytest.approx(14e-12, abs=1.5e-12)


def test_tdc_fit_sees_a_doubled_step():
    intervals = np.linspace(-20e-12, 580e-12, 50)
    step, _ = fit.fit_tdc(intervals, quantised(intervals, 16e-12, 0.0))
    assert step == pytest.approx(16e-12, rel=0.03)


def test_tdc_fit_rejects_reversed_or_flat_codes():
    intervals = np.linspace(0, 400e-12, 50)
    with pytest.raises(MeasureError):
        fit.fit_tdc(intervals, 63 - quantised(intervals, 8e-12, 0.0))
    with pytest.raises(MeasureError):
        fit.fit_tdc(intervals, np.full(50, 64.0))
    with pytest.raises(MeasureError):
        fit.fit_tdc(intervals[:10], quantised(intervals, 8e-12, 0.0))


def test_kf_sign_and_size():
    assert fit.fit_kf(4.0128e9, 3.9872e9, 64, 192) == pytest.approx(200e3)
    with pytest.raises(MeasureError):
        fit.fit_kf(3.9872e9, 4.0128e9, 64, 192)
    with pytest.raises(MeasureError):
        fit.fit_kf(4.0128e9, 3.9872e9, 192, 64)


def test_fine_unit_reproduces_kf():
    l_tank, f0, kf = 1.2e-9, 4e9, 200e3
    c = fit.tank_capacitance(f0, l_tank)
    unit = fit.fine_unit(kf, f0, l_tank)
    slope = fit.tank_frequency(c - unit / 2, l_tank) - fit.tank_frequency(c + unit / 2, l_tank)
    assert slope == pytest.approx(kf, rel=1e-3)


def test_fine_for_target():
    assert fit.fine_for(4.0e9, 4.002e9, 128, 200e3) == 138
    assert fit.fine_for(4.0e9, 3.998e9, 128, 200e3) == 118
    with pytest.raises(MeasureError):
        fit.fine_for(4.0e9, 4.1e9, 128, 200e3)


def bank_ends(l_tank=1.2e-9, base=1.2e-12, unit=8e-15):
    return fit.tank_frequency(base, l_tank), fit.tank_frequency(base + 63 * unit, l_tank)


def test_pick_band_from_the_bank_ends():
    l_tank, base, unit = 1.2e-9, 1.2e-12, 8e-15
    f_top, f_bottom = bank_ends(l_tank, base, unit)
    assert fit.pick_band_linear(f_top, f_bottom, fit.tank_frequency(base + 21 * unit, l_tank)) == 21
    assert fit.pick_band_linear(f_top, f_bottom, fit.tank_frequency(base + 42 * unit, l_tank)) == 42
    with pytest.raises(MeasureError):
        fit.pick_band_linear(f_bottom, f_top, 4.0e9)


def test_linear_table_anchors_the_measured_band():
    l_tank, kf = 1.2e-9, 200e3
    f_top, f_bottom = bank_ends(l_tank)
    table = fit.linear_table(f_top, f_bottom, 4.0e9, 21, 128, kf, l_tank)
    unit = fit.fine_unit(kf, 4.0e9, l_tank)
    assert fit.tank_frequency(table[21] + 128 * unit, l_tank) == pytest.approx(4.0e9, rel=1e-12)
    assert table[22] - table[21] == pytest.approx(8e-15, rel=1e-6)
    assert table[63] - table[0] == pytest.approx(63 * 8e-15, rel=1e-6)


def test_band_table_nominal_steps():
    l_tank, kf = 1.2e-9, 200e3
    table = fit.band_table(4.0e9, 32, 128, kf, l_tank, band_step=12e6)
    unit = fit.fine_unit(kf, 4.0e9, l_tank)
    assert fit.tank_frequency(table[32] + 128 * unit, l_tank) == pytest.approx(4.0e9, rel=1e-12)
    step = fit.tank_frequency(table[32] + 128 * unit, l_tank) - fit.tank_frequency(table[33] + 128 * unit, l_tank)
    assert step == pytest.approx(12e6, rel=0.02)
