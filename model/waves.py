"""Edge extraction and the loop measurements taken from simulated waveforms."""

from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def load_wrdata(path, names):
    """Read an ngspice wrdata file written with one vector per name (time repeated before each)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    waves = {"time": data[:, 0]}
    for k, name in enumerate(names):
        waves[name] = data[:, 2 * k + 1]
    return waves


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pair_intervals(ref_edges, div_edges, period):
    """DIV minus REF for every REF edge, taking the one DIV edge within half a period of it."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0:
        raise MeasureError("no REF edges")
    intervals = np.empty(ref_edges.size)
    for n, t_ref in enumerate(ref_edges):
        near = div_edges[(div_edges >= t_ref - period / 2) & (div_edges < t_ref + period / 2)]
        if near.size != 1:
            raise MeasureError(f"REF edge at {t_ref:.4e} s has {near.size} DIV edges within half a period")
        intervals[n] = near[0] - t_ref
    return intervals


def phase_error_steps(intervals, t_set, step):
    """Phase error in TDC steps from measured REF-to-DIV intervals."""
    if not step > 0:
        raise MeasureError(f"TDC step must be positive, got {step}")
    return (np.asarray(intervals, dtype=float) - t_set) / step


def worst_abs(values, last):
    """Largest magnitude over the last `last` values."""
    values = np.asarray(values, dtype=float)
    if last < 1 or values.size < last:
        raise MeasureError(f"need {last} values, have {values.size}")
    tail = values[-last:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("non-finite values")
    return float(np.max(np.abs(tail)))


def frequency(edges):
    """Mean frequency over a run of rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need two or more edges for a frequency")
    span = edges[-1] - edges[0]
    if not span > 0:
        raise MeasureError("edges are not increasing")
    return (edges.size - 1) / span


def cycles_per_cycle(fast_edges, slow_edges):
    """Fast cycles per slow cycle, from edge counts between the first and last slow edge."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2:
        raise MeasureError("need two or more slow edges")
    if np.any(np.diff(slow_edges) <= 0):
        raise MeasureError("slow edges are not increasing")
    inside = np.count_nonzero((fast_edges >= slow_edges[0]) & (fast_edges < slow_edges[-1]))
    if inside == 0:
        raise MeasureError("no fast edges between the slow edges")
    return inside / (slow_edges.size - 1)


def window_frequency(edges, start, stop):
    """Mean frequency of the rising edges inside a time window."""
    edges = np.asarray(edges, dtype=float)
    return frequency(edges[(edges >= start) & (edges <= stop)])


def edges_between(edges, start, stop, least):
    """The edges strictly inside a time window; fewer than `least` fails."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > start) & (edges < stop)]
    if inside.size < least:
        raise MeasureError(f"{inside.size} edges between {start:.4e} and {stop:.4e} s, {least} needed")
    return inside


def supply_power(time, current, vdd, start, stop):
    """Mean power a supply delivers over a window, from the current into its positive terminal (so
    negative while it delivers), as ngspice gives i(vdd)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape:
        raise MeasureError("time and current differ in length")
    inside = (time >= start) & (time <= stop)
    t, i = time[inside], current[inside]
    if t.size < 2 or not t[-1] > t[0]:
        raise MeasureError(f"no samples between {start:.4e} and {stop:.4e} s")
    if not np.all(np.isfinite(i)):
        raise MeasureError("non-finite supply current")
    delivered = -float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))) / (t[-1] - t[0])
    if not delivered > 0:
        raise MeasureError(f"the supply takes {-delivered:.4g} A in rather than delivering it")
    return delivered * vdd


def first_change(values):
    """Index of the first entry that differs from the one before it."""
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            return n
    raise MeasureError("the value never changed")


def codes_by_edge(rows, ref_edges, period):
    """Codes logged on REF falling as (time in ns, code) rows, keyed by the index of the REF rising edge
    less than one period before each."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] == 0 or rows.shape[1] != 2:
        raise MeasureError("code log is empty or garbled")
    ref_edges = np.asarray(ref_edges, dtype=float)
    codes = {}
    for at, code in rows:
        at *= 1e-9
        before = np.nonzero((ref_edges < at) & (ref_edges > at - period))[0]
        if before.size == 1:
            codes[int(before[0])] = int(code)
    return codes


def invalid_words(lines, after_ns):
    """Count of the logic's TDC words logged as not valid after a time (ns). Each line reads: time in ns,
    code, valid (0 or 1), raw word in hex, EARLY, DONE."""
    count, rows = 0, 0
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 6:
                raise ValueError(f"{len(fields)} fields")
            at, valid = float(fields[0]), int(fields[2])
            int(fields[1]), int(fields[3], 16), int(fields[4]), int(fields[5])
            if valid not in (0, 1):
                raise ValueError(f"valid flag {valid}")
        except ValueError as error:
            raise MeasureError(f"garbled TDC word log line {line!r}: {error}") from error
        rows += 1
        if at > after_ns and not valid:
            count += 1
    if rows == 0:
        raise MeasureError("the TDC word log is empty")
    return count


def correction_ratio(freq_before, freq_after, kf, delta_y):
    """Measured frequency change over the model's kf * delta_y; positive means the right sign."""
    expected = kf * delta_y
    if expected == 0 or not np.isfinite(expected):
        raise MeasureError("the model's correction is zero")
    return (freq_after - freq_before) / expected


def step_landing(plain, stepped, step, tolerance):
    """Index of the cycle where a phase step first shows in the stepped run.

    plain and stepped are the REF-to-DIV intervals of two runs from the same state, the second with
    REF moved earlier by `step` from one cycle on; their difference is the step's own response.
    """
    plain = np.asarray(plain, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    if plain.size != stepped.size or plain.size < 4:
        raise MeasureError(f"need two runs of equal length (4 cycles or more), have {plain.size} and {stepped.size}")
    if not (np.all(np.isfinite(plain)) and np.all(np.isfinite(stepped))):
        raise MeasureError("non-finite intervals")
    difference = stepped - plain
    landed = np.nonzero(np.abs(difference) > abs(step) / 2)[0]
    if landed.size == 0:
        raise MeasureError("the phase step does not show in the stepped run")
    first = int(landed[0])
    if abs(difference[first] - step) > tolerance:
        raise MeasureError(f"the step landed as {difference[first]:.4g} s, not {step:.4g} s")
    return first


def step_answers(plain, model, transistors, step, tolerance):
    """Answers of the model and of the transistors to the same phase step, cycle by cycle: the part of
    the step each has taken back at every cycle after it lands. Both are taken against the model's run
    without the step, which removes the start that both share, and run to the last of the
    transistors' cycles. Returns (transistors, model), one entry a cycle after the landing."""
    plain = np.asarray(plain, dtype=float)
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    cycles = transistors.size
    if cycles < 4 or plain.size < cycles or model.size < cycles:
        raise MeasureError(f"need the model's runs over the transistors' {cycles} cycles (4 or more), "
                           f"have {plain.size} and {model.size}")
    plain, model = plain[:cycles], model[:cycles]
    landing = step_landing(plain, transistors, step, tolerance)
    if step_landing(plain, model, step, tolerance) != landing:
        raise MeasureError("the step lands on a different cycle in the model than on transistors")
    if cycles - 1 - landing < 2:
        raise MeasureError(f"the step lands at cycle {landing}, too late to see two cycles of the answer")
    answers = []
    for run in (transistors, model):
        difference = run - plain
        answers.append(difference[landing] - difference[landing + 1:])
    return answers[0], answers[1]


def trajectory_agreement(model, transistors, step):
    """Largest difference between two answers to a phase step over their cycles, in percent of the
    step, and the index of the cycle where it falls."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.shape != transistors.shape or model.size == 0:
        raise MeasureError(f"answers of {model.shape} and {transistors.shape} cycles cannot be compared")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasureError("non-finite answers")
    if not (np.isfinite(step) and step != 0):
        raise MeasureError(f"cannot compare against a step of {step}")
    difference = np.abs(model - transistors)
    worst = int(np.argmax(difference))
    return float(difference[worst] / abs(step) * 100), worst


def load_raw(path, names):
    """Read chosen vectors from an ngspice binary raw file of a transient (real data only)."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()

    count = points = None
    variables = []
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            variables.append(line.split()[1].lower())
    if count is None or points is None or len(variables) != count:
        raise MeasureError(f"{path}: garbled header")

    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    points = min(points, data.size // count)
    if points < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = data[: points * count].reshape(points, count)

    waves = {"time": data[:, 0].copy()}
    for name in names:
        key = name.lower()
        if key not in variables:
            key = f"v({key})"
        if key not in variables:
            raise MeasureError(f"{path}: no vector {name}")
        waves[name] = data[:, variables.index(key)].copy()
    return waves
