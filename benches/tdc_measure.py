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
    """Step, range, DNL and offset over the longest run of linear codes."""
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
        "step_ps": float(step),
        "range_ps": float(t.max() - t.min()),
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "offset_ps": float(-intercept / slope),
    }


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
