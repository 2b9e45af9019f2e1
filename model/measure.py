"""Loop figures from the behavioural model's own phase state."""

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
