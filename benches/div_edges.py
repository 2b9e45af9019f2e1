#!/usr/bin/env python3
"""Edge counts, duty cycle and period from ngspice wrdata files of the divider testbench."""

import os
import sys
from pathlib import Path

import numpy as np


# testbench runs, nominal first, and the start-up time they skip
RUN_NAMES = ("4g0", "4g6", "3g5")
SETTLE_S = 10e-9


class MeasureError(Exception):
    pass


def load_wrdata(path, columns):
    """Time and `columns` signals from a wrdata file, with one time column or one per signal."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")

    # one shared time column (wr_singlescale) or a time column before every signal
    if data.shape[1] == columns + 1:
        signals = [data[:, k + 1] for k in range(columns)]
    elif data.shape[1] == 2 * columns and columns > 1:
        if not all(np.array_equal(data[:, 0], data[:, 2 * k]) for k in range(columns)):
            raise MeasureError(f"{path}: time columns disagree")
        signals = [data[:, 2 * k + 1] for k in range(columns)]
    else:
        raise MeasureError(f"{path}: {data.shape[1]} columns for {columns} signals")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, signals


def crossings(time, value, level, rising=True):
    """Times where `value` crosses `level`, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.where((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.where((value[:-1] >= 0) & (value[1:] < 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def counts_per_cycle(input_edges, output_edges, expected=32):
    """Input periods in each whole output cycle, as whole numbers."""
    input_edges = np.asarray(input_edges)
    output_edges = np.asarray(output_edges)
    if len(output_edges) < 2:
        raise MeasureError("fewer than two output edges")
    if len(input_edges) < 2:
        raise MeasureError("fewer than two input edges")
    steps = np.diff(input_edges)
    period = float(np.median(steps))
    if np.any(np.abs(steps - period) > 0.1 * period):
        raise MeasureError("input period is not steady")
    if input_edges[0] > output_edges[0] + period or input_edges[-1] < output_edges[-1] - period:
        raise MeasureError("input edges do not cover the output cycles")

    # We divide each cycle's length by the input period rather than count input edges between
    # output edges. An output edge within a picosecond of an input edge, drifting while the bias
    # settles, moves that input edge into the next cycle and reads 33 with no miscount. A cycle
    # more than a quarter period off a whole count reads as the count farther from `expected`.
    lengths = np.diff(output_edges) / period
    nearest = np.rint(lengths)
    away = np.where(lengths > expected, np.ceil(lengths), np.floor(lengths))
    return np.where(np.abs(lengths - nearest) <= 0.25, nearest, away).astype(int)


def division_ratio(input_edges, output_edges, minimum_cycles, expected):
    """Count of the cycle farthest from `expected`, over at least `minimum_cycles` output cycles."""
    counts = counts_per_cycle(input_edges, output_edges, expected)
    if len(counts) < minimum_cycles:
        raise MeasureError(f"{len(counts)} output cycles, need {minimum_cycles}")
    return int(counts[np.argmax(np.abs(counts - expected))])


def duty_cycle(rising_edges, falling_edges):
    """Mean high time over the period, in percent, for whole cycles between rising edges."""
    rising_edges = np.asarray(rising_edges)
    falling_edges = np.asarray(falling_edges)
    if len(rising_edges) < 3:
        raise MeasureError("fewer than three rising edges")
    high = []
    for start, stop in zip(rising_edges[:-1], rising_edges[1:]):
        fall = falling_edges[(falling_edges > start) & (falling_edges < stop)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges in the cycle at {start:.4g} s")
        high.append((fall[0] - start) / (stop - start))
    return 100.0 * float(np.mean(high))


def mean_period(edges):
    edges = np.asarray(edges)
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def check_run(path, vdd, settle, minimum_cycles=4, expected=32):
    """Division ratio and converter duty cycle from one run's file."""
    time, (tank_p, tank_n, divided, converted) = load_wrdata(path, 4)
    keep = time >= settle
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{path}: nothing after {settle} s")
    time, tank_p, tank_n = time[keep], tank_p[keep], tank_n[keep]
    divided, converted = divided[keep], converted[keep]
    input_edges = crossings(time, tank_p - tank_n, 0.0)
    output_edges = crossings(time, divided, vdd / 2)
    ratio = division_ratio(input_edges, output_edges, minimum_cycles, expected)
    duty = duty_cycle(crossings(time, converted, vdd / 2), crossings(time, converted, vdd / 2, rising=False))
    return ratio, duty


def main(arguments):
    # signoff post step: supply and run folder from the environment
    if not arguments and "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        arguments = [os.environ["SIGNOFF_VDD"], str(SETTLE_S)]
        arguments += [str(folder / f"div_{name}.dat") for name in RUN_NAMES]
    if len(arguments) < 3:
        print("usage: div_edges.py VDD SETTLE_S FILE [FILE ...]", file=sys.stderr)
        return 2
    vdd, settle = float(arguments[0]), float(arguments[1])
    ratios = []
    try:
        for name in arguments[2:]:
            ratio, duty = check_run(Path(name), vdd, settle)
            ratios.append(ratio)
            print(f"{Path(name).stem}: ratio {ratio}, converter duty {duty:.2f} %")
            if len(ratios) == 1:
                print(f"div_ratio = {ratio}")
                print(f"duty_pct = {duty:.2f}")
    except MeasureError as error:
        print(f"div_edges: {error}", file=sys.stderr)
        return 1
    if len(ratios) > 1:
        print(f"fmax_ok = {int(all(ratio == 32 for ratio in ratios))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
