import numpy as np

from .waves import WaveError

BITS = 10


def rising_edges(time, signal, threshold):
    """Times where signal crosses threshold upwards, linearly interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def code_at(time, bits, when, threshold):
    """Output code at time `when`, from the bit waveforms listed MSB first."""
    code = 0
    for bit in bits:
        level = np.interp(when, time, bit)
        if abs(level - threshold) < 0.25 * threshold:
            raise WaveError(f"output bit at {level:.3f} V at t = {when:.4g} s, neither 0 nor 1")
        code = 2 * code + int(level > threshold)
    return code


def valid_codes(time, valid, bits, threshold):
    """(time, code) of every valid pulse, read at the middle of the pulse."""
    if len(bits) != BITS:
        raise WaveError(f"{len(bits)} output bits, expected {BITS}")
    starts = rising_edges(time, valid, threshold)
    ends = falling_edges(time, valid, threshold)
    readings = []
    for start in starts:
        later = ends[ends > start]
        if not len(later):
            raise WaveError(f"valid rises at {start:.4g} s and never falls")
        middle = 0.5 * (start + later[0])
        readings.append((middle, code_at(time, bits, middle, threshold)))
    return readings


def ideal_code(vin, vref):
    """Code of a differential input for thresholds at vref (2 D - 1023) / 1024."""
    code = int(np.floor(vin * 512.0 / vref + 511.5))
    return min(max(code, 0), 2 ** BITS - 1)


def centre(code, vref):
    """Differential input at the centre of a code."""
    return (code - 511) * vref / 512.0


def largest_error(codes, expected):
    if len(codes) != len(expected) or not len(codes):
        raise WaveError(f"{len(codes)} codes read against {len(expected)} expected")
    return max(abs(int(code) - int(want)) for code, want in zip(codes, expected))
