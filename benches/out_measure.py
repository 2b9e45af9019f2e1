#!/usr/bin/env python3
"""Frequency, swing, power and subharmonic of the output path from the output bench's waveform file."""

import argparse
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(names) < 2 or not rows:
        raise MeasurementError(f"{path} holds no waveforms")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a garbled row") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path} has {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path} has a non-finite value or a time that does not increase")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def window(time, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasurementError(f"no samples between {start:g} s and {stop:g} s")
    return mask


def rising_crossings(time, value, level=0.0):
    """Times where value rises through level, linearly interpolated."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start, stop, min_cycles=4, max_spread=0.1):
    """Mean frequency of the rising zero crossings of a differential signal in a window."""
    mask = window(time, start, stop)
    edges = rising_crossings(time[mask], value[mask])
    if len(edges) < min_cycles + 1:
        raise MeasurementError(f"only {len(edges)} rising crossings between {start:g} s and {stop:g} s")
    periods = np.diff(edges)
    mean_period = (edges[-1] - edges[0]) / (len(edges) - 1)
    # A missing or extra edge shows as one period far from the mean.
    if np.max(np.abs(periods - mean_period)) > max_spread * mean_period:
        raise MeasurementError("periods vary by more than 10 %, the output is not a clean clock")
    return 1.0 / mean_period


def swing(time, value, start, stop, period):
    """Smallest peak-to-peak value of any whole period in the window."""
    if not period > 0:
        raise MeasurementError("swing needs a positive period")
    count = int((stop - start) // period)
    if count < 2:
        raise MeasurementError("swing needs at least two whole periods in the window")
    smallest = np.inf
    for cycle in range(count):
        mask = window(time, start + cycle * period, start + (cycle + 1) * period)
        smallest = min(smallest, np.ptp(value[mask]))
    return smallest


def tone_ratio_db(time, value, start, stop, carrier, tone):
    """Amplitude of tone over that of carrier, in dB, from whole periods of the lower frequency."""
    lower = min(carrier, tone)
    count = int((stop - start) * lower)
    if count < 2:
        raise MeasurementError("a tone ratio needs at least two whole periods of the lower tone")
    window(time, start, stop)
    grid = np.linspace(start, start + count / lower, 64 * count * int(round(max(carrier, tone) / lower)), endpoint=False)
    samples = np.interp(grid, time, value)
    amplitude = {f: abs(np.mean(samples * np.exp(-2j * np.pi * f * grid))) for f in (carrier, tone)}
    if amplitude[carrier] == 0:
        raise MeasurementError("no carrier in the window")
    return 20 * np.log10(max(amplitude[tone], 1e-12) / amplitude[carrier])


def mean_power(time, voltage, current, start, stop):
    """Time-averaged supply power; ngspice gives a source's current flowing into its + node."""
    mask = window(time, start, stop)
    power = -voltage[mask] * current[mask]
    return np.trapezoid(power, time[mask]) / (time[mask][-1] - time[mask][0])


def check_select(time, select, supply, start, stop, high):
    mask = window(time, start, stop)
    level = select[mask] / supply[mask]
    if (high and np.min(level) < 0.9) or (not high and np.max(level) > 0.1):
        state = "high" if high else "low"
        raise MeasurementError(f"SEL is not {state} between {start:g} s and {stop:g} s")


def measure_mode(waves, start, stop, select_high):
    time = waves["time"]
    check_select(time, waves["v(sel)"], waves["v(vddout)"], start, stop, select_high)
    differential = waves["v(outp)"] - waves["v(outn)"]
    rate = frequency(time, differential, start, stop)
    # Whole periods from the first rising crossing, so every segment sees both levels.
    first = rising_crossings(time[window(time, start, stop)], differential[window(time, start, stop)])[0]
    side_swing = min(swing(time, waves[name], first, stop, 1.0 / rate) for name in ("v(outp)", "v(outn)"))
    power = mean_power(time, waves["v(vddout)"], waves["i(vddout)"], start, stop)
    subharmonic = tone_ratio_db(time, differential, first, stop, rate, rate / 2) if not select_high else None
    return rate, side_swing, power, subharmonic


def parse_window(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"window {text!r} is not START:STOP in seconds") from error
    if stop <= start:
        raise argparse.ArgumentTypeError(f"window {text!r} ends before it starts")
    return start, stop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "output_wave.txt"))
    parser.add_argument("--full-rate", type=parse_window, required=True, help="SEL low window, START:STOP in s")
    parser.add_argument("--half-rate", type=parse_window, required=True, help="SEL high window, START:STOP in s")
    args = parser.parse_args(argv)

    try:
        waves = read_waves(args.waves)
        missing = {"time", "v(outp)", "v(outn)", "v(sel)", "v(vddout)", "i(vddout)"} - set(waves)
        if missing:
            raise MeasurementError(f"{args.waves} lacks {', '.join(sorted(missing))}")
        rate_full, swing_full, power_full, subharmonic = measure_mode(waves, *args.full_rate, select_high=False)
        rate_half, swing_half, power_half, _ = measure_mode(waves, *args.half_rate, select_high=True)
    except MeasurementError as error:
        print(f"out_measure: {error}", file=sys.stderr)
        return 1

    print(f"swing_4g_v = {swing_full:.4f}")
    print(f"swing_2g_v = {swing_half:.4f}")
    print(f"f_out_4g_ghz = {rate_full / 1e9:.4f}")
    print(f"f_out_2g_ghz = {rate_half / 1e9:.4f}")
    print(f"power_mw = {power_full * 1e3:.3f}")
    print(f"power_2g_mw = {power_half * 1e3:.3f}")
    print(f"subharmonic_4g_dbc = {subharmonic:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
