import os
import sys

import numpy as np

from .waves import WaveError, need, read_wrdata

START = 3.0e-6      # DAC settled on the MSB trial code
HOLD = 9.0e-6


def droop(time, held, start=START, hold=HOLD):
    """Change of the held differential voltage over `hold` seconds from `start`."""
    if time[0] > start or time[-1] < start + hold:
        raise WaveError(f"run covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {start + hold:.3g} s")
    return abs(float(np.interp(start + hold, time, held) - np.interp(start, time, held)))


def worst_droop(runs):
    """(name, volts) of the larger droop over runs, a dict of name to (time, held)."""
    if not runs:
        raise WaveError("no droop runs")
    values = {name: droop(*waves) for name, waves in runs.items()}
    name = max(values, key=values.get)
    return name, values[name]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    runs = {}
    try:
        for polarity in ("positive", "negative"):
            vectors = read_wrdata(os.path.join(folder, f"droop_{polarity}.txt"))
            runs[polarity] = tuple(need(vectors, "time", "held"))
        name, value = worst_droop(runs)
    except WaveError as problem:
        print(f"droop: {problem}", file=sys.stderr)
        return 1
    print(f"worst polarity: {name}")
    print(f"droop_mv = {1000 * value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
