"""Device overstress of a whole-converter run, read after the run from saved node voltages.

The excess of a device is the largest of |Vgs|, |Vgd| and |Vds| above the supply. The run
saves every node that a device terminal touches; after the transient, ngspice reduces each
distinct terminal pair to one number, the largest |Va - Vb| - Vsupply over every time
point, and prints it. A device's excess is the largest of its three pairs, and an
instance's the largest of its devices'. Nothing is added to the circuit, so the probes
cannot move the solution or its time steps.
"""
from collections import OrderedDict

from .netlist import NetlistError

GROUND = "0"


def terminal_pairs(drain, gate, source):
    """The three terminal pairs of a MOS: gate-source, gate-drain, drain-source."""
    return [(gate, source), (gate, drain), (drain, source)]


def pair_key(a, b):
    """One key for the unordered pair {a, b}."""
    return (a, b) if a <= b else (b, a)


def device_pair_keys(drain, gate, source):
    """Keys of a MOS's terminal pairs that join two different nodes."""
    return [pair_key(a, b) for a, b in terminal_pairs(drain, gate, source) if a != b]


def difference(a, b):
    """ngspice vector expression of Va - Vb; the ground node has no vector."""
    if a == GROUND:
        return f"-v({b})"
    if b == GROUND:
        return f"v({a})"
    return f"v({a})-v({b})"


def groups(devices):
    """Devices grouped by the instance that holds them, in netlist order."""
    grouped = OrderedDict()
    for device in devices:
        parent = device[0].rsplit(".", 1)[0]
        grouped.setdefault(parent, []).append(device)
    return grouped


def scan_lines(devices, supply):
    """Control lines that print the excess of every distinct terminal pair.

    Returns (nodes to save, control lines to place after the transient, pair names),
    where pair names maps each unordered node pair to the name it is printed under.
    A pair whose two terminals are one node carries no voltage and is left out.
    """
    if not devices:
        raise NetlistError("no devices to scan")
    names = OrderedDict()
    nodes = OrderedDict()
    for _name, drain, gate, source, _bulk in devices:
        for key in device_pair_keys(drain, gate, source):
            if key not in names:
                names[key] = f"ovs_p{len(names)}"
            for node in key:
                if node != GROUND:
                    nodes[node] = True
    nodes[supply] = True
    lines = []
    for (a, b), name in names.items():
        lines.append(f"let {name} = vecmax(abs({difference(a, b)})-v({supply}))")
        lines.append(f'echo "{name} = $&{name}"')
    return list(nodes), lines, names


def group_maxima(devices, names, found):
    """{instance: largest excess of its devices} from the printed pair figures.

    found maps printed names to volts (spice.figures of the log); a missing pair fails.
    """
    maxima = OrderedDict()
    for parent, members in groups(devices).items():
        excess = None
        for _name, drain, gate, source, _bulk in members:
            for key in device_pair_keys(drain, gate, source):
                name = names[key]
                if name not in found:
                    raise NetlistError(f"no overstress figure {name} for {parent}")
                if excess is None or found[name] > excess:
                    excess = found[name]
        if excess is None:
            raise NetlistError(f"no terminal pair carries a voltage in {parent}")
        maxima[parent] = excess
    return maxima


def worst(maxima):
    """(group, volts) of the largest excess; maxima maps group to volts."""
    if not maxima:
        raise NetlistError("no group maxima")
    group = max(maxima, key=lambda name: maxima[name])
    return group, maxima[group]
