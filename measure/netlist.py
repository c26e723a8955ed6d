import re

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KIT_PASSIVE = {"cap_cmim", "cap_rfcmim", "cparasitic", "rhigh", "rppd", "rsil"}
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def instance_nodes(words):
    """Node names of an X line: the words before the subcircuit name and parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise NetlistError("instance without nodes: " + " ".join(words))
    return plain[:-1], plain[-1]


def read_subcircuits(texts):
    """{name: (ports, [(instance, nodes, subcircuit)])} from SPICE sources."""
    circuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = re.sub(r"\s*=\s*", "=", line).split()
            keyword = words[0]
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {words[1]} opens inside {current[0]}")
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                name, ports, body = current
                circuits[name] = (ports, body)
                current = None
            elif current is not None and keyword.startswith("x"):
                nodes, subcircuit = instance_nodes(words)
                current[2].append((keyword, nodes, subcircuit))
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} is never closed")
    return circuits


def flatten_mos(circuits, top, path, nodes):
    """Every kit MOS below instance `path` of `top`: (device, drain, gate, source, bulk)."""
    if top not in circuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, body = circuits[top]
    if len(ports) != len(nodes):
        raise NetlistError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {top}")
    mapping = dict(zip(ports, nodes))

    def net(name):
        if name in GROUND:
            return "0"
        return mapping.get(name, f"{path}.{name}")

    devices = []
    for instance, inner, subcircuit in body:
        here = f"{path}.{instance}"
        resolved = [net(name) for name in inner]
        if subcircuit in KIT_MOS:
            if len(resolved) != 4:
                raise NetlistError(f"{here}: a MOS needs four nodes")
            devices.append((here, *resolved))
        elif subcircuit in circuits:
            devices.extend(flatten_mos(circuits, subcircuit, here, resolved))
        elif subcircuit not in KIT_PASSIVE:
            raise NetlistError(f"{here}: unknown subcircuit {subcircuit}")
    return devices


def converter_devices(sources, fixture):
    """Every kit MOS of the fixture's xdut instance, flattened from the SPICE sources."""
    circuits = read_subcircuits(sources)
    top = [line for line in logical_lines("\n".join(fixture)) if line.startswith("xdut ")]
    if len(top) != 1:
        raise NetlistError("the converter fixture must hold exactly one xdut line")
    nodes, subcircuit = instance_nodes(top[0].split())
    return flatten_mos(circuits, subcircuit, "xdut", nodes)


def untouched(nodes, devices):
    """Those of nodes that no device terminal touches."""
    touched = {node for _name, *terminals in devices for node in terminals}
    return [node for node in nodes if node.lower() not in touched]
