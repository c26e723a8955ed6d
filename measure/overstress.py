from collections import OrderedDict

from .netlist import NetlistError


def balanced_max(terms):
    """max() over many terms as a balanced tree, to keep the parser's depth small."""
    if not terms:
        raise NetlistError("no terms")
    while len(terms) > 1:
        paired = [f"max({terms[i]},{terms[i + 1]})" for i in range(0, len(terms) - 1, 2)]
        if len(terms) % 2:
            paired.append(terms[-1])
        terms = paired
    return terms[0]


def voltage(node):
    return f"v({node})"


def device_excess(drain, gate, source, supply):
    """Largest of |Vgs|, |Vgd|, |Vds| above the supply, as a B-source expression."""
    pairs = [(gate, source), (gate, drain), (drain, source)]
    terms = [f"abs({voltage(a)}-{voltage(b)})" for a, b in pairs]
    return f"{balanced_max(terms)}-{voltage(supply)}"


def groups(devices):
    """Devices grouped by the instance that holds them, in netlist order."""
    grouped = OrderedDict()
    for device in devices:
        parent = device[0].rsplit(".", 1)[0]
        grouped.setdefault(parent, []).append(device)
    return grouped


def probe_lines(devices, supply):
    """B-sources giving, for each group, the largest excess of its devices at every time point.

    Returns the SPICE lines and {vector name: group}.
    """
    lines = ["* overstress probes, one node per device and one per group"]
    vectors = OrderedDict()
    count = 0
    for index, (parent, members) in enumerate(groups(devices).items()):
        nodes = []
        for name, drain, gate, source, _bulk in members:
            node = f"ovs_d{count}"
            lines.append(f"* {name}")
            lines.append(f"bovs_d{count} {node} 0 v = {device_excess(drain, gate, source, supply)}")
            nodes.append(voltage(node))
            count += 1
        vector = f"ovs_g{index}"
        lines.append(f"bovs_g{index} {vector} 0 v = {balanced_max(nodes)}")
        vectors[vector] = parent
    return lines, vectors


def worst(maxima):
    """(group, volts) of the largest excess; maxima maps group to volts."""
    if not maxima:
        raise NetlistError("no group maxima")
    group = max(maxima, key=lambda name: maxima[name])
    return group, maxima[group]
