"""Lock transient of the loop bench's settling run, from the phase errors it writes."""

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.behavioural import plot
from model.waves import MeasureError


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("errors", help="phase_error_steps.txt of a settling run")
    parser.add_argument("png")
    args = parser.parse_args()
    try:
        errors = np.loadtxt(args.errors, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {args.errors}: {error}") from error
    if errors.size < 32 or not np.all(np.isfinite(errors)):
        raise MeasureError(f"{args.errors}: {errors.size} cycles or non-finite values")
    plot(errors, args.png, "loop bench at tt: dco.va fitted at tt, last divider stage, transistor TDC, bias, drivers, RTL")


if __name__ == "__main__":
    main()
