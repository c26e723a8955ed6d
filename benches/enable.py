import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import codes, netlist, overstress, spice  # noqa: E402
from measure.waves import WaveError, read_wrdata  # noqa: E402

HIERARCHY = ["spice/vitsar_sampler.spice", "spice/vitsar_analog.spice"]
OUTPUTS = ["valid"] + [f"dout{bit}" for bit in range(9, -1, -1)]

# STIMULUS
# Conversion k samples at 3.5 us + 10 us k. Inputs change 5 us before a track.
EN_FALL = 33.0e-6          # during the track of conversion 3
EN_RISE = 133.1e-6         # after 100 us asleep
STOP = 163.0e-6
WAKE_INPUT = 0.3           # differential volts, code 665
BEFORE_SLEEP = [1.0, 0.9, -0.9, 1.0]


def input_sources():
    """PWL sources for VINP and VINN: full scale, then +/-0.9 of full scale, then the wake input."""
    steps = [(0.0, BEFORE_SLEEP[0])]
    for index, value in enumerate(BEFORE_SLEEP[1:], start=1):
        steps.append((10e-6 * index - 2.5e-6, value))
    steps.append((100e-6, WAKE_INPUT))
    sources = []
    for name, node, sign in (("vinp", "vinps", 1), ("vinn", "vinns", -1)):
        points = []
        previous = None
        for when, value in steps:
            level = 0.5 + sign * value / 2
            if previous is not None:
                points.append(f"{when:.9g} {previous:.6g}")
            points.append(f"{when + (100e-9 if previous is not None else 0):.9g} {level:.6g}")
            previous = level
        sources.append(f"{name} {node} 0 pwl(" + " ".join(points) + ")")
    return sources


def deck(header, cells, probes, fixture):
    lines = ["Vitsar enable bench", f".include {header}", f".include {cells}"]
    lines += fixture
    lines += [
        "vtrain vtrain 0 0",
        "vclk clk 0 pulse(0 {vdd} 0 1n 1n 249n 500n)",
        f"ven en 0 pwl(0 0 0.6u 0 0.601u {{vdd}} {EN_FALL:.9g} {{vdd}} {EN_FALL + 1e-9:.9g} 0"
        f" {EN_RISE:.9g} 0 {EN_RISE + 1e-9:.9g} {{vdd}})",
    ]
    lines += input_sources()
    lines += probes
    lines += [".control"]
    return lines


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    sources = [open(cells).read()]
    sources += [open(os.path.join(spice.ROOT, path)).read() for path in HIERARCHY]
    circuits = netlist.read_subcircuits(sources)
    fixture = spice.converter_fixture()
    top = [line for line in netlist.logical_lines("\n".join(fixture)) if line.startswith("xdut ")]
    if len(top) != 1:
        raise WaveError("the converter fixture must hold exactly one xdut line")
    nodes, subcircuit = netlist.instance_nodes(top[0].split())
    devices = netlist.flatten_mos(circuits, subcircuit, "xdut", nodes)
    probes, groups = overstress.probe_lines(devices, "vdd")

    lines = deck(header, cells, probes, fixture)
    lines.append("save " + " ".join(OUTPUTS + list(groups)))
    lines.append(f"tran 50n {STOP:.9g}")
    for vector in groups:
        lines.append(f"meas tran max_{vector} max v({vector})")
    lines += ["linearize " + " ".join(OUTPUTS), "set wr_singlescale", "set wr_vecnames",
              "wrdata enable.txt " + " ".join(OUTPUTS), ".endc", ".end"]
    log = spice.run(folder, "enable.sp", "\n".join(lines) + "\n", timeout=5400)

    found = spice.figures(log)
    maxima = {}
    for vector, group in groups.items():
        if f"max_{vector}" not in found:
            raise WaveError(f"no overstress maximum for {group}")
        maxima[group] = found[f"max_{vector}"]
    group, excess = overstress.worst(maxima)

    vectors = read_wrdata(os.path.join(folder, "enable.txt"))
    readings = codes.valid_codes(vectors["time"], vectors["valid"],
                                 [vectors[name] for name in OUTPUTS[1:]], vdd / 2)
    awake = [code for when, code in readings if when > EN_RISE]
    asleep_first = [code for when, code in readings if when < EN_FALL]
    if len(awake) != 2 or len(asleep_first) != 2:
        raise WaveError(f"{len(asleep_first)} readings before sleep and {len(awake)} after wake,"
                        " expected 2 and 2")

    print(f"devices scanned: {len(devices)} in {len(groups)} instances")
    print(f"worst instance: {group}")
    print("codes before sleep: " + " ".join(map(str, asleep_first)))
    print("codes after wake: " + " ".join(map(str, awake)))
    print(f"overstress_mv = {1000 * excess:.2f}")
    print(f"wake_error_lsb = {abs(awake[0] - awake[-1])}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "enable", (netlist.NetlistError,))
