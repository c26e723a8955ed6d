import os
import sys

import numpy as np

from .codes import valid_codes
from .waves import WaveError, need, read_wrdata

OUTPUTS = [f"dout{bit}" for bit in range(9, -1, -1)]
QUIET = "quiet"
DELAYS = ["0ns", "2ns", "20ns", "45ns"]
POINTS = 8


def mean_code(vectors, vdd, points=POINTS):
    time, valid = need(vectors, "time", "valid")
    readings = valid_codes(time, valid, need(vectors, *OUTPUTS), vdd / 2)
    if len(readings) != points:
        raise WaveError(f"{len(readings)} valid readings, expected {points}")
    return float(np.mean([code for _, code in readings]))


def largest_shift(quiet, disturbed):
    """(name, LSB) of the largest |mean shift| of the disturbed runs against the quiet one."""
    if not disturbed:
        raise WaveError("no disturbed runs")
    shifts = {name: abs(mean - quiet) for name, mean in disturbed.items()}
    name = max(shifts, key=shifts.get)
    return name, shifts[name]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        means = {name: mean_code(read_wrdata(os.path.join(folder, f"supply_{name}.txt")), vdd)
                 for name in [QUIET] + DELAYS}
    except (KeyError, ValueError, WaveError) as problem:
        print(f"supply: {problem}", file=sys.stderr)
        return 1
    quiet = means.pop(QUIET)
    name, shift = largest_shift(quiet, means)
    print(f"mean code quiet: {quiet:.4f}")
    for delay, mean in means.items():
        print(f"mean code, train delayed {delay}: {mean:.4f}")
    print(f"worst delay: {name}")
    print(f"code_shift_lsb = {shift:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
