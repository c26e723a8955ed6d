import os
import sys

from .codes import largest_error, valid_codes
from .waves import WaveError, need, read_wrdata

OUTPUTS = [f"dout{bit}" for bit in range(9, -1, -1)]


def ramp_error(vectors, vdd, points):
    """Largest |code - expected| over the valid readings of a ramp run."""
    time, valid, expected = need(vectors, "time", "valid", "expected")
    bits = need(vectors, *OUTPUTS)
    readings = valid_codes(time, valid, bits, vdd / 2)
    if len(readings) != points:
        raise WaveError(f"{len(readings)} valid readings, expected {points}")
    codes = [code for _, code in readings]
    wanted = [round(1000 * float(value)) for value in
              (expected[abs(time - when).argmin()] for when, _ in readings)]
    return largest_error(codes, wanted), codes, wanted


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        error, codes, wanted = ramp_error(read_wrdata(os.path.join(folder, "ramp.txt")), vdd, 8)
    except (KeyError, ValueError, WaveError) as problem:
        print(f"ramp: {problem}", file=sys.stderr)
        return 1
    print("codes read: " + " ".join(map(str, codes)))
    print("codes expected: " + " ".join(map(str, wanted)))
    print(f"error_lsb = {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
