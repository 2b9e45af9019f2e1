"""Fits of the behavioural DCO and TDC to transistor bench results."""

import math

import numpy as np

from model.waves import MeasureError

BANDS = 64

# transfer points that dco.va holds
TDC_KNOTS = 96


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


BINARY = tuple(float(1 << k) for k in range(8))


def bit_weights(f_on, f_off, kf, f_kf, l_tank):
    """Weight of each fine bit in fine LSB (the capacitance that kf sets at f_kf) from the frequency
    with that bit on and off, every other bit the same in the pair. For example, a bit that moves the
    frequency down by 16 kf from f_kf weighs about 16."""
    if len(f_on) != 8 or len(f_off) != 8:
        raise MeasureError(f"bit weights need eight pairs, got {len(f_on)} and {len(f_off)}")
    unit = fine_unit(kf, f_kf, l_tank)
    weights = []
    for k, (on, off) in enumerate(zip(f_on, f_off)):
        if not (np.isfinite(on) and np.isfinite(off) and on > 0 and off > 0):
            raise MeasureError(f"fine bit {k}: no frequency with it on and off ({on}, {off})")
        weight = (tank_capacitance(on, l_tank) - tank_capacitance(off, l_tank)) / unit
        if not weight > 0:
            raise MeasureError(f"fine bit {k} does not lower the frequency: weight {weight:.3g} LSB")
        weights.append(float(weight))
    return tuple(weights)


def fine_weight(code, weights=BINARY):
    """Fine capacitance of a code in fine LSB, the sum of the weights of its bits."""
    if not 0 <= code <= 255 or len(weights) != 8:
        raise MeasureError(f"no fine weight for code {code} with {len(weights)} weights")
    return float(sum(weight for k, weight in enumerate(weights) if (code >> k) & 1))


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


def tdc_transfer(intervals, codes, top=63, limit=TDC_KNOTS):
    """The measured conversions off both clamps as (interval, code) points with the intervals rising,
    for dco.va's TDC transfer, which holds `limit` points at most."""
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if intervals.shape != codes.shape or intervals.ndim != 1:
        raise MeasureError("intervals and codes must be equal 1-D arrays")
    if not (np.all(np.isfinite(intervals)) and np.all(np.isfinite(codes))):
        raise MeasureError("non-finite TDC conversions")
    if np.any(codes != np.round(codes)):
        raise MeasureError("TDC codes must be whole numbers")
    linear = (codes > 0) & (codes < top)
    order = np.argsort(intervals[linear], kind="stable")
    points = intervals[linear][order], codes[linear][order]
    if points[0].size < 2:
        raise MeasureError(f"{points[0].size} TDC conversions off the clamps, 2 or more needed for a transfer")
    if limit is not None and points[0].size > limit:
        raise MeasureError(f"{points[0].size} TDC transfer points, dco.va holds {limit}")
    if np.any(np.diff(points[0]) <= 0):
        raise MeasureError("two TDC conversions at the same interval")
    return [(float(x), int(c)) for x, c in zip(*points)]


def merge_repeats(intervals, codes):
    """Conversions with one of each interval. Two transients that ask for the same interval at the same
    place in their run give the same conversion twice, which counts once; the same interval read as two
    codes fails."""
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if intervals.shape != codes.shape or intervals.ndim != 1:
        raise MeasureError("intervals and codes must be equal 1-D arrays")
    unique, first, inverse = np.unique(intervals, return_index=True, return_inverse=True)
    for k in range(unique.size):
        if np.unique(codes[inverse == k]).size > 1:
            raise MeasureError(f"the interval {unique[k]:.6g} s reads codes {sorted(set(codes[inverse == k]))}")
    return unique, codes[first]


def dense_transfer(intervals, codes, gap, edge=0.5e-12, top=63):
    """dco.va's transfer points for a sweep that is dense in places. Where two neighbouring conversions
    lie within `gap` of each other the code changes at their midpoint, within `edge`, and the conversions
    inside a run of one code add no point. Elsewhere the points are the conversions, joined by straight
    lines as in tdc_transfer. For example, conversions at 100, 103 and 106 ps reading 5, 5 and 7 give the
    points (100 ps, 5), (104.25 ps, 5), (104.75 ps, 7) and (106 ps, 7) with a 3 ps gap."""
    points = tdc_transfer(intervals, codes, top, limit=None)
    if not (gap > 0 and 0 < edge < gap):
        raise MeasureError(f"a dense transfer needs 0 < edge < gap, got edge {edge} s and gap {gap} s")
    xs = [x for x, _ in points]
    near = gap * (1 + 1e-9)
    knots = []
    for k, (x, code) in enumerate(points):
        dense_before = k > 0 and x - xs[k - 1] <= near
        dense_after = k + 1 < len(points) and xs[k + 1] - x <= near
        if not (dense_before and dense_after):
            knots.append((x, code))
        if dense_after and points[k + 1][1] != code:
            middle = 0.5 * (x + xs[k + 1])
            knots += [(middle - edge / 2, code), (middle + edge / 2, points[k + 1][1])]
    if len(knots) > TDC_KNOTS:
        raise MeasureError(f"{len(knots)} TDC transfer points, dco.va holds {TDC_KNOTS}")
    return knots


def transfer_position(points, step, interval):
    """Position in codes that dco.va's TDC gives an interval through the transfer points, before its
    EARLY window and clamps: each point in the middle of its code, straight lines between points and
    the fitted step's slope beyond them. Its floor is the code."""
    if len(points) < 2 or not step > 0 or not np.isfinite(interval):
        raise MeasureError(f"no transfer position for {interval} s on {len(points)} points at {step} s a step")
    xs = np.array([x for x, _ in points], dtype=float)
    cs = np.array([c for _, c in points], dtype=float)
    if np.any(np.diff(xs) <= 0):
        raise MeasureError("transfer points must have rising intervals")
    if interval <= xs[0]:
        return cs[0] + 0.5 + (interval - xs[0]) / step
    if interval >= xs[-1]:
        return cs[-1] + 0.5 + (interval - xs[-1]) / step
    k = int(np.searchsorted(xs, interval, side="left")) - 1
    return cs[k] + 0.5 + (cs[k + 1] - cs[k]) * (interval - xs[k]) / (xs[k + 1] - xs[k])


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


def type_one_answer(k, alpha0, latency, cycles):
    """Part of a phase step that the type-I loop takes back `cycles` REF edges after the edge it lands
    on, with no quantisation. The code alpha0 e of each edge holds from `latency` cycles after it, and
    a code of y fine LSB moves the phase by K y steps a cycle. Edges and code changes fall on half
    cycles."""
    if not (k > 0 and alpha0 > 0) or cycles < 1 or latency < 0 or round(2 * latency) != 2 * latency:
        raise MeasureError(f"no type-I answer for K {k}, alpha0 {alpha0}, latency {latency}, {cycles} cycles")
    delay = round(2 * latency)
    halves = 2 * cycles
    error = np.ones(halves + 1)
    code = 0.0
    for half in range(halves):
        source = half - delay
        if source >= 0 and source % 2 == 0:
            code = alpha0 * error[source]
        error[half + 1] = error[half] - k * code / 2
    return float(1.0 - error[halves])


def band_tables(f_top, f_bottom, home, anchors, coarse, fine, kf, l_tank, end_fine=128, weights=BINARY):
    """Band capacitances (fine bits off) at -40, 27 and 125 C. f_top and f_bottom are the bank's ends at
    the home temperature with fine at end_fine; bands in between are linear in 1/f^2, as the bank's
    capacitance is in its code. anchors maps each temperature to the frequency measured at (coarse,
    fine): at home it corrects the interpolation, and at the other temperatures it shifts every band by
    the same capacitance. The fine codes weigh what their bits' weights add up to."""
    temps = (-40.0, 27.0, 125.0)
    missing = [temp for temp in temps if temp not in anchors]
    if missing or home not in temps:
        raise MeasureError(f"band anchors missing at {missing or [home]} C")
    unit = fine_unit(kf, anchors[home], l_tank)
    scale = 1.0 / ((2 * math.pi) ** 2 * l_tank)
    interpolated = [scale * value - unit * fine_weight(end_fine, weights)
                    for value in band_inverse_squares(f_top, f_bottom)]
    columns = {}
    for temp in temps:
        shift = tank_capacitance(anchors[temp], l_tank) - unit * fine_weight(fine, weights) - interpolated[coarse]
        columns[temp] = [value + shift for value in interpolated]
    return [tuple(columns[temp][band] for temp in temps) for band in range(BANDS)]
