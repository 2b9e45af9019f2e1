#!/usr/bin/env python3
"""Largest code reversal of the quarter-LSB TDC sweep, joined from its parallel parts."""

import glob
import os
import re
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)

from tdc_measure import MeasureError, max_reversal  # noqa: E402

LINE = re.compile(r"^# interval\s+(-?\d+(?:\.\d+)?) ps\s+code\s+(-?\d+)\s")


def read_part(folder):
    """Conversions of one part, by run (ss, ss_sample_1, ...)."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", "tdc", "*", "command.log")))
    if not logs:
        raise MeasureError(f"no tdc runs in {folder}")
    runs = {}
    for log in logs:
        points = []
        with open(log) as handle:
            for line in handle:
                if not line.startswith("# interval"):
                    continue
                match = LINE.match(line)
                if not match:
                    raise MeasureError(f"unreadable line in {log}: {line.strip()}")
                points.append((float(match.group(1)), int(match.group(2))))
        if not points:
            raise MeasureError(f"no conversions in {log}")
        runs[os.path.basename(os.path.dirname(log))] = points
    return runs


def join(parts):
    """Every run's conversions over all parts; each run must be in every part."""
    names = set(parts[0])
    for part in parts[1:]:
        if set(part) != names:
            raise MeasureError(f"parts hold different runs: {sorted(names ^ set(part))}")
    return {name: [point for part in parts for point in part[name]] for name in sorted(names)}


def main(folders):
    if not folders:
        raise MeasureError("no parts given")
    runs = join([read_part(folder) for folder in folders])
    worst = 0.0
    for name, points in runs.items():
        reversal = max_reversal([p[0] for p in points], [p[1] for p in points])
        worst = max(worst, reversal)
        print(f"{name}: {len(points)} conversions, max_reversal_lsb = {reversal:.0f}")
    print(f"max_reversal_lsb = {worst:.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, OSError) as error:
        print(f"tdc_monotonic: {error}", file=sys.stderr)
        sys.exit(1)
