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


def stress_max(t, voltage, devices, t_start=0.0):
    """Largest voltage between any two terminals of any device, over the run after t_start.

    voltage(node) gives a node's waveform; devices are (name, drain, gate, source, bulk). Returns the
    voltage and the device that sees it."""
    t = np.asarray(t, dtype=float)
    keep = t >= t_start
    if not devices:
        raise MeasureError("no devices to check")
    if keep.sum() < 2:
        raise MeasureError("no samples after the start time")
    worst, worst_device = -1.0, None
    for name, *terminals in devices:
        if len(terminals) != 4:
            raise MeasureError(f"{name}: expected drain, gate, source and bulk")
        levels = []
        for node in terminals:
            wave = np.asarray(voltage(node), dtype=float)
            if wave.shape != t.shape or not np.all(np.isfinite(wave)):
                raise MeasureError(f"{name}: node {node} is missing or garbled")
            levels.append(wave[keep])
        largest = max(np.abs(levels[a] - levels[b]).max() for a in range(4) for b in range(a + 1, 4))
        if largest > worst:
            worst, worst_device = largest, name
    return worst, worst_device


def start_margin(f, y_total, y_core):
    """Start-up margin at the loaded tank's resonance: the core's negative conductance over the loss of
    everything else. y_total is the differential admittance of the whole tank with the core, y_core that
    of the core alone at the same bias."""
    f = np.asarray(f, dtype=float)
    y_total = np.asarray(y_total, dtype=complex)
    y_core = np.asarray(y_core, dtype=complex)
    if f.ndim != 1 or f.size < 3 or y_total.shape != f.shape or y_core.shape != f.shape:
        raise MeasureError("admittance sweeps are empty or differ in length")
    if not (np.all(np.isfinite(y_total)) and np.all(np.isfinite(y_core))):
        raise MeasureError("admittance sweep holds NaN or infinity")
    susceptance = y_total.imag
    idx = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if idx.size != 1:
        raise MeasureError(f"{idx.size} resonances in the sweep, expected one")
    k = idx[0]
    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    f0 = f[k] + share * (f[k + 1] - f[k])
    g_total = np.interp(f0, f, y_total.real)
    g_core = np.interp(f0, f, y_core.real)
    loss = g_total - g_core
    if loss <= 0:
        raise MeasureError("the tank without its core shows no loss")
    return -g_core / loss, f0


def local_slope(codes, freqs, centre, half_width):
    """Least-squares slope df/dcode over the codes within half_width of centre."""
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if codes.shape != freqs.shape or not np.all(np.isfinite(freqs)):
        raise MeasureError("codes and frequencies differ in length or hold NaN")
    near = np.abs(codes - centre) <= half_width
    if near.sum() < 3 or centre < codes[near].min() or centre > codes[near].max():
        raise MeasureError(f"too few codes around {centre} for a local slope")
    return np.polyfit(codes[near], freqs[near], 1)[0]


def code_dnl(codes, freqs):
    """DNL of each code step in LSB, from frequencies at consecutive codes; the step is taken as the
    frequency fall, so a bank that adds capacitance reads positive steps."""
    codes = np.asarray(codes)
    freqs = np.asarray(freqs, dtype=float)
    if codes.size < 3 or codes.shape != freqs.shape or not np.all(np.isfinite(freqs)):
        raise MeasureError("need three or more codes, each with a frequency")
    if np.any(np.diff(codes) != 1):
        raise MeasureError("codes must be consecutive and rising")
    steps = freqs[:-1] - freqs[1:]
    mean = (freqs[0] - freqs[-1]) / (codes.size - 1)
    if mean <= 0:
        raise MeasureError("the code does not lower the frequency")
    return steps / mean - 1


def largest_local_slope(temps, freqs):
    """Frequency slope in ppm/K between neighbouring temperatures; the one of largest magnitude, signed."""
    temps = np.asarray(temps, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if temps.size < 2 or temps.shape != freqs.shape or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasureError("need two or more temperatures, each with a frequency")
    order = np.argsort(temps)
    temps, freqs = temps[order], freqs[order]
    if np.any(np.diff(temps) <= 0):
        raise MeasureError("a temperature appears twice")
    slopes = np.diff(freqs) / np.diff(temps) / ((freqs[:-1] + freqs[1:]) / 2) * 1e6
    return slopes[np.argmax(np.abs(slopes))]


def settle_time(edges, f_final, t_change, tolerance, cycles=8):
    """Time from t_change until the frequency over every run of `cycles` periods stays within
    tolerance of f_final."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= t_change]
    if edges.size < 2 * cycles + 1:
        raise MeasureError("too few cycles after the code change")
    starts = edges[:-cycles]
    f = cycles / (edges[cycles:] - starts)
    outside = np.nonzero(np.abs(f - f_final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= f.size - cycles:
        raise MeasureError("the frequency has not settled by the end of the run")
    return edges[outside[-1] + cycles] - t_change
