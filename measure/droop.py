import math

from .waves import WaveError

START = 3.0e-6      # DAC settled on the MSB trial code
HOLD = 9.0e-6
# held differential inputs (V): 0.9 of full scale and both ends of the range
INPUTS = (("plus_0v90", 0.9), ("minus_0v90", -0.9), ("plus_1v00", 1.0), ("minus_1v00", -1.0))


def held_change(charge, capacitance):
    """Change of a held top plate, from the charge that reached its array."""
    if not capacitance > 0:
        raise WaveError(f"array capacitance {capacitance!r} is not positive")
    return charge / capacitance


def differential_droop(charge_p, charge_n, capacitance_p, capacitance_n):
    """|change of XP - change of XN| over the hold window."""
    return abs(held_change(charge_p, capacitance_p) - held_change(charge_n, capacitance_n))


def droops(figures, capacitance_p, capacitance_n, runs):
    """Droop (volts) of each run; figures holds charge_p_<run> and charge_n_<run> for each run."""
    if not runs:
        raise WaveError("no runs to compare")
    values = {}
    for run in runs:
        names = (f"charge_p_{run}", f"charge_n_{run}")
        missing = [name for name in names if name not in figures]
        if missing:
            raise WaveError("missing figures: " + ", ".join(missing))
        values[run] = differential_droop(figures[names[0]], figures[names[1]],
                                         capacitance_p, capacitance_n)
    return values


def worst_droop(figures, capacitance_p, capacitance_n, runs):
    """(run, volts) of the largest droop over the runs."""
    values = droops(figures, capacitance_p, capacitance_n, runs)
    run = max(values, key=values.get)
    return run, values[run]


def driven_top(lines, currents):
    """The top with a current source from ground into each named net; currents holds (name, net, amps)."""
    ends = _single_ends(lines)
    sources = []
    for name, net, amps in currents:
        if any(line.split()[:1] == [name] for line in lines):
            raise WaveError(f"analog top: {name} is already an instance")
        if not any(net in line.split()[1:] for line in lines[:ends]):
            raise WaveError(f"analog top: no net {net} to drive")
        if not math.isfinite(amps):
            raise WaveError(f"{name}: current {amps!r} is not a number")
        sources.append(f"{name} 0 {net} dc {amps:.9e}")
    return lines[:ends] + sources + lines[ends:]


def _single_ends(lines):
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise WaveError(f"analog top: expected one .ends, found {len(ends)}")
    return ends[0]


def probed_top(text, arrays):
    """The analog top with a 0 V source between each top plate and its array.

    The held sample is the charge on the array, so its droop is read from the
    current that reaches the array. The floating node's own voltage drifts with
    the integration step by more than the limit.
    """
    lines = text.splitlines()
    ends = _single_ends(lines)
    probes = []
    for instance, net, probe in arrays:
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(found) != 1:
            raise WaveError(f"analog top: expected one {instance} line, found {len(found)}")
        words = lines[found[0]].split()
        if words[1] != net:
            raise WaveError(f"analog top: {instance} has {words[1]} as its top plate, not {net}")
        words[1] = f"{net}_array"
        lines[found[0]] = " ".join(words)
        probes.append(f"{probe} {net} {net}_array 0")
    return lines[:ends] + probes + lines[ends:]
