"""Loop figures from the behavioural model's own phase state."""

import math

import numpy as np

from model.waves import MeasureError, phase_error_steps

CYCLE_FIELDS = ("time_ns", "state", "coarse", "fine", "code", "lock", "alpha", "rho", "k_estimate")


def sample(time, value, at):
    """A smooth node's value at the given instants, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    at = np.asarray(at, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.all(np.isfinite(at))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("an instant lies outside the run")
    return np.interp(at, time, value)


def lock_time(edges, errors, start, bound=2.0, hold=64):
    """Time from start to the first edge after which every phase error stays within bound (TDC steps).
    The run must show the error inside for at least `hold` cycles at its end."""
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edges.shape != errors.shape or edges.ndim != 1:
        raise MeasureError("edges and errors must be equal 1-D arrays")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("non-finite phase errors")
    after = edges >= start
    edges, errors = edges[after], errors[after]
    if edges.size < hold:
        raise MeasureError(f"{edges.size} cycles after start, {hold} needed")
    outside = np.nonzero(np.abs(errors) > bound)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if edges.size - first < hold:
        raise MeasureError(f"the phase error is inside {bound} steps for only the last {edges.size - first} cycles")
    return float(edges[first] - start)


def count_slips(intervals, period):
    """Cycle slips: REF-to-DIV intervals (wrapped to half a period either side) that jump by more than
    half a period from one cycle to the next."""
    intervals = np.asarray(intervals, dtype=float)
    if intervals.ndim != 1 or intervals.size < 2:
        raise MeasureError("need two or more intervals")
    if not np.all(np.isfinite(intervals)):
        raise MeasureError("non-finite intervals")
    if np.any(np.abs(intervals) > period / 2 * (1 + 1e-9)):
        raise MeasureError("intervals must be wrapped to half a period")
    return int(np.count_nonzero(np.abs(np.diff(intervals)) > period / 2))


def worst_error(intervals, t_set):
    """Largest distance of the interval from the lock point."""
    intervals = np.asarray(intervals, dtype=float)
    if intervals.ndim != 1 or intervals.size == 0 or not np.all(np.isfinite(intervals)):
        raise MeasureError("no usable intervals")
    return float(np.max(np.abs(intervals - t_set)))


def read_cycle_log(path):
    """The harness's cycle log as a dict of arrays, one entry per REF falling edge."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the cycle log: {error}") from error
    rows = []
    for line in lines:
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != len(CYCLE_FIELDS):
                raise ValueError(f"{len(fields)} fields")
            rows.append([float(fields[0])] + [int(value) for value in fields[1:]])
        except ValueError as error:
            raise MeasureError(f"garbled cycle log line {line!r}: {error}") from error
    if not rows:
        raise MeasureError("the cycle log is empty")
    table = np.array(rows)
    return {name: table[:, k] for k, name in enumerate(CYCLE_FIELDS)}


def first_in_state(cycles, state):
    """Time (s) of the first logged cycle in a sequencer state."""
    hits = np.nonzero(cycles["state"] == state)[0]
    if hits.size == 0:
        raise MeasureError(f"the sequencer never reached state {state}")
    return cycles["time_ns"][hits[0]] * 1e-9


def tone_plan(freqs, period, settle, least_cycles, least_periods):
    """(frequency, settling cycles, measured cycles) of each tone: every tone is measured over at least
    least_cycles reference cycles, and over a span of least_periods of its own periods between its first
    and last sample, after settle cycles."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasureError("tone frequencies must be positive and finite")
    if not (period > 0 and settle >= 0 and least_cycles > 0 and least_periods > 0):
        raise MeasureError("a tone plan needs a period, settling and a least length")
    return [(float(freq), int(settle), max(int(least_cycles), math.ceil(least_periods / (freq * period)) + 1))
            for freq in freqs]


def tone_gain(time, output, freq, amplitude, start):
    """Complex gain of a tone amplitude sin(2 pi freq (t - start)) into output, from a least-squares fit of
    output to an offset, a slope and the tone's sine and cosine over at least two of its periods."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.ndim != 1 or time.shape != output.shape or time.size < 8:
        raise MeasureError("a tone needs equal 1-D arrays of eight or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output)) and freq > 0 and amplitude > 0):
        raise MeasureError("non-finite samples, or no tone")
    if (time[-1] - time[0]) * freq < 2:
        raise MeasureError(f"{(time[-1] - time[0]) * freq:.2f} periods of the {freq:.4g} Hz tone, 2 needed")
    angle = 2 * math.pi * freq * (time - start)
    centred = time - time.mean()
    basis = np.column_stack([np.ones_like(time), centred / (time[-1] - time[0]), np.sin(angle), np.cos(angle)])
    (_, _, sine, cosine), *_ = np.linalg.lstsq(basis, output, rcond=None)
    return complex(sine, cosine) / amplitude


def bandwidth_peaking(freqs, gains):
    """-3 dB bandwidth (Hz) above the peak and peaking (dB, 0 when nothing rises above 1) of a measured
    closed-loop response, interpolated in log frequency and dB between tones."""
    freqs = np.asarray(freqs, dtype=float)
    magnitude = np.abs(np.asarray(gains, dtype=complex))
    if freqs.ndim != 1 or freqs.shape != magnitude.shape or freqs.size < 3:
        raise MeasureError("need equal lists of three or more tones and gains")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(magnitude))) or np.any(magnitude <= 0):
        raise MeasureError("non-finite or zero gains")
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise MeasureError("tone frequencies must rise")
    decibels = 20 * np.log10(magnitude)
    peak = int(np.argmax(decibels))
    if decibels[peak] < -3.0:
        raise MeasureError(f"no tone is within 3 dB of the reference ({decibels[peak]:.2f} dB at most)")
    below = np.nonzero(decibels[peak:] < -3.0)[0]
    if below.size == 0:
        raise MeasureError(f"the response has not fallen by 3 dB at {freqs[-1]:.4g} Hz")
    upper = peak + below[0]
    share = (-3.0 - decibels[upper - 1]) / (decibels[upper] - decibels[upper - 1])
    corner = math.exp(math.log(freqs[upper - 1]) + share * math.log(freqs[upper] / freqs[upper - 1]))
    return corner, max(0.0, float(decibels[peak]))


def worse_of(values, low=None, high=None):
    """Index of the worse of several figures of one row: the one with the least margin to its limits,
    min(high - value, value - low) over the limits given, which is negative past a limit. The first of
    equal margins is taken. With only a high limit it is the largest value, with only a low one the
    smallest."""
    if low is None and high is None:
        raise MeasureError("a worse figure needs a limit to judge by")
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError(f"no worse figure among {values}")
    margins = []
    for value in values:
        sides = ([high - value] if high is not None else []) + ([value - low] if low is not None else [])
        margins.append(min(sides))
    return int(np.argmin(margins))
