"""Fits of the behavioural DCO and TDC to transistor bench results."""

import math

import numpy as np

from model.waves import MeasureError

BANDS = 64


def tank_capacitance(freq, l_tank):
    return 1.0 / ((2 * math.pi * freq) ** 2 * l_tank)


def tank_frequency(capacitance, l_tank):
    return 1.0 / (2 * math.pi * math.sqrt(l_tank * capacitance))


def fine_unit(kf, f_kf, l_tank):
    """Capacitance of one fine LSB that gives kf Hz/LSB at f_kf."""
    return 2.0 * tank_capacitance(f_kf, l_tank) * kf / f_kf


def fit_kf(freq_low_code, freq_high_code, code_low, code_high):
    """Fine gain in Hz/LSB from two fine codes; positive when a larger code lowers the frequency."""
    if code_high <= code_low:
        raise MeasureError("fine codes must be given low first")
    kf = (freq_low_code - freq_high_code) / (code_high - code_low)
    if not kf > 0:
        raise MeasureError(f"fine gain has the wrong sign or is zero: {kf:.4g} Hz/LSB")
    return kf


def band_table(freq, coarse, fine, kf, l_tank, band_step=12e6):
    """Band capacitances (fine bits off) anchored on one band, nominal steps elsewhere."""
    if not (0 <= coarse < BANDS and 0 <= fine <= 255):
        raise MeasureError(f"codes out of range: coarse {coarse}, fine {fine}")
    unit = fine_unit(kf, freq, l_tank)
    anchor = tank_capacitance(freq, l_tank) - unit * fine
    step = 2.0 * tank_capacitance(freq, l_tank) * band_step / freq
    return [anchor + (band - coarse) * step for band in range(BANDS)]


def band_inverse_squares(f_top, f_bottom):
    """1/f^2 of every band at one fine code, linear in the coarse code as the bank capacitance is."""
    if not f_top > f_bottom > 0:
        raise MeasureError(f"coarse bank does not lower the frequency: {f_top:.6g} Hz to {f_bottom:.6g} Hz")
    top, bottom = f_top ** -2, f_bottom ** -2
    return [top + (bottom - top) * band / (BANDS - 1) for band in range(BANDS)]


def pick_band_linear(f_top, f_bottom, target):
    """Coarse code whose band is nearest the target, from the bank's two ends."""
    bands = band_inverse_squares(f_top, f_bottom)
    return min(range(BANDS), key=lambda band: abs(bands[band] ** -0.5 - target))


def linear_table(f_top, f_bottom, anchor, coarse, fine, kf, l_tank):
    """Band capacitances (fine bits off), anchored on one band measured at a known fine code."""
    bands = band_inverse_squares(f_top, f_bottom)
    unit = fine_unit(kf, anchor, l_tank)
    scale = 1.0 / ((2 * math.pi) ** 2 * l_tank)
    anchored = tank_capacitance(anchor, l_tank) - unit * fine
    return [anchored + (bands[band] - bands[coarse]) * scale for band in range(BANDS)]


def fine_for(target, freq, fine, kf):
    """Fine code nearest the target frequency, from a measured frequency at a known fine code."""
    code = fine + round((freq - target) / kf)
    if not 0 <= code <= 255:
        raise MeasureError(f"target {target:.6g} Hz needs fine code {code}, outside the bank")
    return code


def fit_tdc(intervals, codes, top=63):
    """Least-squares TDC line code = (t - t0) / step over the codes off both clamps."""
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if intervals.shape != codes.shape or intervals.ndim != 1:
        raise MeasureError("intervals and codes must be equal 1-D arrays")
    linear = (codes > 0) & (codes < top)
    if np.count_nonzero(linear) < 5 or np.unique(codes[linear]).size < 3:
        raise MeasureError("too few linear codes for a TDC fit")
    slope, intercept = np.polyfit(intervals[linear], codes[linear], 1)
    if not slope > 0:
        raise MeasureError(f"TDC codes do not grow with the interval (slope {slope:.4g})")
    step = 1.0 / slope
    return step, -intercept * step


def tdc_residuals(intervals, codes, step, t0, top=63):
    """Codes off both clamps less the fitted line, in steps."""
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=float)
    linear = (codes > 0) & (codes < top)
    return codes[linear] - (intervals[linear] - t0) / step


def check_tdc_line(intervals, codes, step, t0, bound=3.0):
    """Largest distance of a code from the fitted line; a staircase fails it."""
    residual = tdc_residuals(intervals, codes, step, t0)
    worst = float(np.max(np.abs(residual - np.mean(residual))))
    if worst > bound:
        raise MeasureError(f"TDC codes stray {worst:.2f} steps from the fitted line, more than {bound}")
    return worst


def loop_gain(kf, step, ref_period=8e-9, f0=4.0e9):
    """K = T_ref K_f / (f0 D): TDC steps of phase per REF cycle for one fine LSB."""
    if not (kf > 0 and step > 0):
        raise MeasureError(f"K needs a positive K_f and step, got {kf} Hz and {step} s")
    return ref_period * kf / (f0 * step)


def band_tables(f_top, f_bottom, home, anchors, coarse, fine, kf, l_tank, end_fine=128):
    """Band capacitances (fine bits off) at -40, 27 and 125 C. f_top and f_bottom are the bank's ends at
    the home temperature with fine at end_fine; bands in between are linear in 1/f^2, as the bank's
    capacitance is in its code. anchors maps each temperature to the frequency measured at (coarse,
    fine): at home it corrects the interpolation, and at the other temperatures it shifts every band by
    the same capacitance."""
    temps = (-40.0, 27.0, 125.0)
    missing = [temp for temp in temps if temp not in anchors]
    if missing or home not in temps:
        raise MeasureError(f"band anchors missing at {missing or [home]} C")
    unit = fine_unit(kf, anchors[home], l_tank)
    scale = 1.0 / ((2 * math.pi) ** 2 * l_tank)
    interpolated = [scale * value - unit * end_fine for value in band_inverse_squares(f_top, f_bottom)]
    columns = {}
    for temp in temps:
        shift = tank_capacitance(anchors[temp], l_tank) - unit * fine - interpolated[coarse]
        columns[temp] = [value + shift for value in interpolated]
    return [tuple(columns[temp][band] for temp in temps) for band in range(BANDS)]
