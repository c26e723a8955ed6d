import numpy as np

from .codes import valid_codes
from .waves import WaveError, need

OUTPUTS = [f"dout{bit}" for bit in range(9, -1, -1)]
QUIET = "quiet"

# Delays of the train from the clock edge. CI runs the ones that the sweep
# (make supply-sweep, recorded in doc/supply_sweep.rst) found worst.
DELAYS = ["20ns", "45ns"]
SWEEP_DELAYS = ["0ns", "2ns", "10ns", "20ns", "31ns", "45ns", "62ns", "80ns", "100ns", "115ns"]

# Two inputs half an LSB apart straddle one code threshold, so the mean code
# moves in half-LSB steps, fine enough against the 1 LSB limit.
POINTS = 2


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
