"""Figures of a TDC transfer sweep: step, range, reversal, DNL and offset."""

import numpy as np


class MeasureError(Exception):
    pass


def _sorted(intervals_ps, codes):
    intervals = np.asarray(intervals_ps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if intervals.size == 0 or intervals.size != codes.size:
        raise MeasureError("empty sweep or intervals and codes of unequal length")
    if not np.all(np.isfinite(intervals)) or not np.all(np.isfinite(codes)):
        raise MeasureError("sweep holds a missing value")
    order = np.argsort(intervals, kind="stable")
    return intervals[order], codes[order], order


def max_reversal(intervals_ps, codes):
    """Largest drop of the code as the interval grows, in LSB (0 for a monotonic sweep)."""
    _, codes, _ = _sorted(intervals_ps, codes)
    return float(np.max(np.maximum.accumulate(codes) - codes))


def linear_run(intervals_ps, linear):
    """Indices (into the inputs) of the widest unbroken run of linear conversions."""
    intervals, flags, order = _sorted(intervals_ps, np.asarray(linear, dtype=float))
    runs = []
    start = None
    for k, ok in enumerate(list(flags > 0.5) + [False]):
        if ok and start is None:
            start = k
        elif not ok and start is not None:
            runs.append((start, k - 1))
            start = None
    runs = [r for r in runs if r[1] > r[0]]
    if not runs:
        raise MeasureError("fewer than two linear conversions in a row")
    first, last = max(runs, key=lambda r: intervals[r[1]] - intervals[r[0]])
    return order[first:last + 1]


def transfer_figures(intervals_ps, codes, linear, fine_step_ps):
    """Code unit, range, DNL and offset over the longest run of linear codes. The code unit is the time
    per unit of the output code (tau_L / K for the decoder's K); where K exceeds the rings' k some codes
    are never output, so it is not the width of a code, which vernier_figures gives as D."""
    intervals = np.asarray(intervals_ps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if not intervals.size == codes.size == np.size(linear):
        raise MeasureError("intervals, codes and linear flags of unequal length")
    run = linear_run(intervals, linear)
    t = intervals[run]
    c = codes[run]
    span = c.max() - c.min()
    if span < 2:
        raise MeasureError("the linear run spans fewer than two codes")
    step = (t.max() - t.min()) / span

    # DNL from the hits per code on the uniform part of the sweep, end codes left out
    spacing = np.diff(t)
    uniform = np.abs(spacing - fine_step_ps) < 0.25 * fine_step_ps
    if uniform.sum() < 4:
        raise MeasureError("too few uniformly spaced points for DNL")
    hits = {}
    for k in np.nonzero(uniform)[0]:
        hits[c[k]] = hits.get(c[k], 0) + 1
    inner = np.arange(c.min() + 1, c.max())
    widths = np.array([hits.get(code, 0) * fine_step_ps for code in inner])
    dnl = widths / step - 1 if inner.size else np.zeros(1)

    slope, intercept = np.polyfit(t, c, 1)
    if slope <= 0:
        raise MeasureError("codes fall as the interval grows")
    return {
        "code_unit_ps": float(step),
        "range_ps": float(t.max() - t.min()),
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "offset_ps": float(-intercept / slope),
    }


def event_spacing(conversions, skip=3, least=12):
    """Median spacing of a ring's events over the conversions, each given as the times of every
    crossing of its three nodes between the ring's start and the stop. The first `skip` events of a
    conversion are left out, because a ring's first spacings are still settling."""
    spacings = []
    for events in conversions:
        events = np.sort(np.asarray(events, dtype=float))
        if not np.all(np.isfinite(events)):
            raise MeasureError("ring events hold a missing value")
        spacings.extend(np.diff(events[skip:]))
    spacings = np.asarray(spacings)
    if spacings.size < least:
        raise MeasureError(f"{spacings.size} ring event spacings, {least} needed")
    if np.any(spacings <= 0):
        raise MeasureError("two ring events at the same instant")
    return float(np.median(spacings))


def vernier_figures(tau_l, tau_h, steps_per_event):
    """Resolution D = tau_L - tau_H, the mean width of the codes that appear and so the TDC's step, then
    k = tau_L / D and the decoder's margin K - k, from the two rings' event spacings."""
    resolution = tau_l - tau_h
    if not (np.isfinite(tau_l) and np.isfinite(tau_h)) or tau_h <= 0 or resolution <= 0:
        raise MeasureError(f"the H ring ({tau_h}) must be faster than the L ring ({tau_l})")
    k = tau_l / resolution
    return {"d_ps": resolution, "k": k, "k_margin": steps_per_event - k}


def diagonal_jumps(intervals_ps, codes, diagonals, step_ps):
    """Extra codes at each change of diagonal: the code jump between the two sweep points either side
    of the change, less the jump the interval between them is worth at the mean step. Returns
    (interval where the change lies, diagonal after it, extra codes) for each change."""
    intervals, codes, order = _sorted(intervals_ps, codes)
    diagonals = np.asarray(diagonals, dtype=object)
    if diagonals.size != intervals.size:
        raise MeasureError("diagonals and codes of unequal length")
    if not step_ps > 0:
        raise MeasureError(f"step {step_ps} is not positive")
    diagonals = diagonals[order]
    jumps = []
    for k in range(intervals.size - 1):
        before, after = diagonals[k], diagonals[k + 1]
        if before is None or after is None or before == after:
            continue
        extra = (codes[k + 1] - codes[k]) - (intervals[k + 1] - intervals[k]) / step_ps
        jumps.append((float((intervals[k] + intervals[k + 1]) / 2), int(after), float(extra)))
    return jumps


def late_div_errors(cases, reference):
    """Conversions of the late-DIV cases that read wrong. Each case is (expected code of the late
    conversion, code read, code read by the ordinary conversion after it); the ordinary one must
    read the sweep's own code for the same interval."""
    if not cases:
        raise MeasureError("no late-DIV case")
    errors = 0
    for case in cases:
        if len(case) != 3 or any(value is None for value in case):
            raise MeasureError(f"late-DIV case incomplete: {case}")
        expected, late, after = case
        errors += int(late != expected) + int(after != reference)
    return errors
