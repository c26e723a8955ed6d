from .waves import WaveError

START = 3.0e-6      # DAC settled on the MSB trial code
HOLD = 9.0e-6
POLARITIES = ("positive", "negative")


def held_change(charge, capacitance):
    """Change of a held top plate, from the charge that reached its array."""
    if not capacitance > 0:
        raise WaveError(f"array capacitance {capacitance!r} is not positive")
    return charge / capacitance


def differential_droop(charge_p, charge_n, capacitance_p, capacitance_n):
    """|change of XP - change of XN| over the hold window."""
    return abs(held_change(charge_p, capacitance_p) - held_change(charge_n, capacitance_n))


def worst_droop(figures, capacitance_p, capacitance_n):
    """(polarity, volts) of the larger droop; figures holds charge_p_<polarity> and charge_n_<polarity>."""
    values = {}
    for polarity in POLARITIES:
        names = (f"charge_p_{polarity}", f"charge_n_{polarity}")
        missing = [name for name in names if name not in figures]
        if missing:
            raise WaveError("missing figures: " + ", ".join(missing))
        values[polarity] = differential_droop(figures[names[0]], figures[names[1]],
                                              capacitance_p, capacitance_n)
    polarity = max(values, key=values.get)
    return polarity, values[polarity]


def probed_top(text, arrays):
    """The analog top with a 0 V source between each top plate and its array.

    The held sample is the charge on the array, so its droop is read from the
    current that reaches the array. The floating node's own voltage drifts with
    the integration step by more than the limit.
    """
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise WaveError(f"analog top: expected one .ends, found {len(ends)}")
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
    return lines[:ends[0]] + probes + lines[ends[0]:]
