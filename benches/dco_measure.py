"""Measurements for the DCO bench: frequency, swing and supply current from transient waveforms,
large-signal capacitance from a driven run, and the band table built from them."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError("waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def rising_crossings(t, v, level=0.0, t_start=0.0):
    """Times where v rises through level after t_start, by linear interpolation."""
    t, v = _check_wave(t, v)
    keep = t >= t_start
    t, v = t[keep], v[keep] - level
    idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def frequency(t, v, t_start=0.0, min_cycles=8):
    """Mean frequency over the whole cycles between the first and last rising zero crossing."""
    edges = rising_crossings(t, v, 0.0, t_start)
    if edges.size < min_cycles + 1:
        raise MeasureError(f"only {edges.size} rising crossings after {t_start:g} s, "
                           f"need {min_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_mean(t, y, edges):
    """Time average of y over the whole cycles between the first and last edge."""
    t, y = _check_wave(t, y)
    if len(edges) < 2:
        raise MeasureError("need two edges to average over cycles")
    start, stop = edges[0], edges[-1]
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    return np.trapezoid(values, grid) / (stop - start)


def swing(t, v, t_start=0.0, settle_tol=0.03):
    """Differential peak amplitude: half the peak-to-peak of each whole cycle, averaged.

    The first and last thirds of the cycles must agree within settle_tol, so that a waveform
    still growing or dying fails instead of giving a number."""
    t, v = _check_wave(t, v)
    edges = rising_crossings(t, v, 0.0, t_start)
    if edges.size < 7:
        raise MeasureError("too few cycles to measure the swing")
    amplitudes = []
    for left, right in zip(edges[:-1], edges[1:]):
        part = v[(t >= left) & (t <= right)]
        amplitudes.append((part.max() - part.min()) / 2)
    amplitudes = np.array(amplitudes)
    third = max(1, amplitudes.size // 3)
    early, late = amplitudes[:third].mean(), amplitudes[-third:].mean()
    if abs(late - early) > settle_tol * late:
        raise MeasureError(f"amplitude not settled: {early:.4g} V early, {late:.4g} V late")
    return amplitudes.mean()


def fundamental(t, y, f, t_start):
    """Complex amplitude of y at f over the whole periods after t_start (y ~ Re(A exp(j w t)))."""
    t, y = _check_wave(t, y)
    period = 1.0 / f
    periods = math.floor((t[-1] - t_start) / period)
    if periods < 2:
        raise MeasureError("fewer than two periods after the start time")
    stop = t_start + periods * period
    grid = np.concatenate(([t_start], t[(t > t_start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    phasor = np.exp(-2j * math.pi * f * grid)
    return 2 * np.trapezoid(values * phasor, grid) / (stop - t_start)


def capacitance(t, v, i, f, t_start):
    """Large-signal capacitance at the fundamental: Im(I1 / V1) / (2 pi f).

    i is the current flowing into the node whose voltage is v."""
    v1 = fundamental(t, v, f, t_start)
    if abs(v1) == 0:
        raise MeasureError("no drive at the fundamental")
    i1 = fundamental(t, i, f, t_start)
    return (i1 / v1).imag / (2 * math.pi * f)


def fit_tank(f_a, c_a, f_b, c_b):
    """Inductance and fixed capacitance from two measured frequencies and their bank capacitances,
    with f = 1 / (2 pi sqrt(L (C_fixed + C_bank)))."""
    y_a = 1 / (2 * math.pi * f_a) ** 2
    y_b = 1 / (2 * math.pi * f_b) ** 2
    if c_a == c_b:
        raise MeasureError("the two anchors have equal bank capacitance")
    inductance = (y_b - y_a) / (c_b - c_a)
    if inductance <= 0:
        raise MeasureError("anchors give a non-positive inductance")
    return inductance, y_a / inductance - c_a


def bank_capacitance(steps, code):
    """Capacitance added by a binary code, steps[k] being bit k's step."""
    return sum(step for k, step in enumerate(steps) if (code >> k) & 1)


def tank_frequency(inductance, capacitance_total):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance_total))


def band_figures(inductance, c_fixed, coarse_steps, fine_steps, centre_band):
    """Band ends, steps, overlap and fine gain of the whole coarse range."""
    fine_top = 2 ** len(fine_steps) - 1
    bands = 2 ** len(coarse_steps)

    def f(coarse, fine):
        return tank_frequency(inductance, c_fixed + bank_capacitance(coarse_steps, coarse)
                              + bank_capacitance(fine_steps, fine))

    top = np.array([f(c, 0) for c in range(bands)])
    bottom = np.array([f(c, fine_top) for c in range(bands)])
    return figures_from_bands(top, bottom) | {
        "kf_hz": (f(centre_band, 112) - f(centre_band, 144)) / 32,
    }


def figures_from_bands(top, bottom):
    """top[c], bottom[c]: band c at fine code 0 and at its largest fine code."""
    top, bottom = np.asarray(top, float), np.asarray(bottom, float)
    if top.size < 2 or top.shape != bottom.shape:
        raise MeasureError("need two or more bands with both ends")
    span = top - bottom
    if np.any(span <= 0):
        raise MeasureError("a band has no fine range, or the fine code raises the frequency")
    step = top[:-1] - top[1:]
    overlap = (top[1:] - bottom[:-1]) / span[:-1]
    return {
        "step_min_hz": step.min(),
        "step_max_hz": step.max(),
        "overlap_min": overlap.min(),
        "overlap_worst_band": int(overlap.argmin()),
        "span_min_hz": span.min(),
        "f_low_hz": bottom.min(),
        "f_high_hz": top.max(),
    }
