import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import codes, netlist, overstress, spice, wake  # noqa: E402
from measure.waves import WaveError, read_wrdata  # noqa: E402

HIERARCHY = ["spice/vitsar_sampler.spice", "spice/vitsar_analog.spice"]
OUTPUTS = ["valid"] + [f"dout{bit}" for bit in range(9, -1, -1)]
TIMEOUT = 3600

# CASES
# Every case starts asleep at its operating point, which the cosimulated
# sequencer holds in its reset state. EN falls at full scale in three phases of
# the second conversion after a wake: 200 ns into the settle cycle, 200 ns into
# cycle 8, and 200 ns into track. Each of these runs on for a few microseconds
# of sleep. The wake case sleeps 5 us first, to show that nothing moves from the
# operating point, then reads 0.3, +0.9, -1.0, +1.0, 0.3 and 0.3 of full scale:
# the steps of X between full-scale codes of opposite sign, and the second
# conversion against the settled ones 50 us after the wake.
POWER_DOWNS = {
    "settle": (0.601e-6, 13.2e-6, 1.0),
    "cycle8": (0.601e-6, 16.7e-6, -1.0),
    "track": (0.601e-6, 12.7e-6, 1.0),
}
ASLEEP_AFTER = 8.0e-6
WAKE = 5.601e-6
WAKE_STOP = WAKE + 69.9e-6
# differential input levels of the wake case, each set at least 5 us before the track it feeds
WAKE_INPUTS = [(0.0, 0.3), (WAKE + 14.4e-6, 0.9), (WAKE + 24.4e-6, -1.0), (WAKE + 34.4e-6, 1.0),
               (WAKE + 44.4e-6, 0.3)]
READINGS_AFTER_WAKE = 6


def input_sources(inputs):
    """PWL sources for VINP and VINN, stepping in 100 ns."""
    sources = []
    for name, node, sign in (("vinp", "vinps", 1), ("vinn", "vinns", -1)):
        points = []
        previous = None
        for when, value in inputs:
            level = 0.5 + sign * value / 2
            if previous is not None:
                points.append(f"{when:.9g} {previous:.6g}")
            points.append(f"{when + (100e-9 if previous is not None else 0):.9g} {level:.6g}")
            previous = level
        sources.append(f"{name} {node} 0 pwl(" + " ".join(points) + ")")
    return sources


def enable_source(rise, fall=None):
    points = f"0 0 {rise:.9g} 0 {rise + 1e-9:.9g} {{vdd}}"
    if fall is not None:
        points += f" {fall:.9g} {{vdd}} {fall + 1e-9:.9g} 0"
    return f"ven en 0 pwl({points})"


def clock_source():
    return "vclk clk 0 pulse(0 {vdd} 0 1n 1n 249n 500n)"


def sleep_drift_lines(nodes, until):
    """Control lines that print each node's largest move from the operating point before `until`."""
    lines = [f"let asleep = time lt {until:.9g}"]
    for index, node in enumerate(nodes):
        lines.append(f"let drift{index} = vecmax(abs(v({node})-v({node})[0])*asleep)")
        lines.append(f'echo "sleep_drift{index} = $&drift{index}"')
    return lines


def deck(header, cells, fixture, title, sources, saved, stop, after):
    lines = [f"Vitsar enable bench, {title}", f".include {header}", f".include {cells}"]
    lines += fixture
    lines += ["vtrain vtrain 0 0"] + sources
    lines += [".control", "save " + " ".join(saved), f"tran 50n {stop:.9g} 0 10n"]
    lines += after
    lines += ["linearize " + " ".join(OUTPUTS), "set wr_singlescale", "set wr_vecnames",
              "wrdata outputs.txt " + " ".join(OUTPUTS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cases(header, cells, fixture, probed, scan):
    """{name: deck text} of the wake case and the three power-down cases."""
    saved = OUTPUTS + probed
    decks = {}
    for name, (rise, fall, value) in POWER_DOWNS.items():
        sources = [clock_source(), enable_source(rise, fall)] + input_sources([(0.0, value)])
        decks[name] = deck(header, cells, fixture, f"power-down in {name}", sources, saved,
                           fall + ASLEEP_AFTER, scan)
    drift = sleep_drift_lines(probed, WAKE)
    sources = [clock_source(), enable_source(WAKE)] + input_sources(WAKE_INPUTS)
    decks["wake"] = deck(header, cells, fixture, "wake", sources, saved, WAKE_STOP, scan + drift)
    return decks


def readings_of(folder, vdd):
    vectors = read_wrdata(os.path.join(folder, "outputs.txt"))
    return codes.valid_codes(vectors["time"], vectors["valid"],
                             [vectors[name] for name in OUTPUTS[1:]], vdd / 2)


def merged_maxima(results, pairs):
    """Each pair's largest excess over every run; a run that lacks a pair fails."""
    merged = {}
    for case, found in results.items():
        for name in pairs.values():
            if name not in found:
                raise WaveError(f"no overstress figure {name} in the {case} case")
            merged[name] = max(merged.get(name, found[name]), found[name])
    return merged


def largest_drift(found, nodes):
    """(node, volts) of the largest move in sleep; every node must have its figure."""
    drifts = {}
    for index, node in enumerate(nodes):
        name = f"sleep_drift{index}"
        if name not in found:
            raise WaveError(f"no sleep drift figure for {node}")
        drifts[node] = found[name]
    if not drifts:
        raise WaveError("no node to check in sleep")
    node = max(drifts, key=lambda key: drifts[key])
    return node, drifts[node]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    sources = [open(cells).read()]
    sources += [open(os.path.join(spice.ROOT, path)).read() for path in HIERARCHY]
    fixture = spice.converter_fixture(schematic_core=True)
    devices = netlist.converter_devices(sources, fixture)
    spice.check_solver_shunts(fixture, devices)
    scanned, scan, pairs = overstress.scan_lines(devices, "vdd")
    probed = [node for node in scanned if node not in OUTPUTS]

    # The four cases run side by side, one thread each.
    decks = cases(header, cells, fixture, probed, scan)
    jobs = [(os.path.join(folder, name), "enable.sp", text) for name, text in decks.items()]
    logs = dict(zip(decks, spice.run_all(jobs, TIMEOUT)))
    results = {name: spice.figures(log) for name, log in logs.items()}

    merged = merged_maxima(results, pairs)
    maxima = overstress.group_maxima(devices, pairs, merged)
    group, excess = overstress.worst(maxima)
    worst_pair = max(pairs, key=lambda key: merged[pairs[key]])
    worst_case = max(results, key=lambda case: results[case][pairs[worst_pair]])
    drift_node, drift = largest_drift(results["wake"], probed)

    for name in POWER_DOWNS:
        readings = readings_of(os.path.join(folder, name), vdd)
        if readings:
            raise WaveError(f"{len(readings)} readings in the power-down case {name}, expected none")
    readings = readings_of(os.path.join(folder, "wake"), vdd)
    after_wake = [code for when, code in readings if when > WAKE]
    if len(readings) != READINGS_AFTER_WAKE or len(after_wake) != READINGS_AFTER_WAKE:
        raise WaveError(f"{len(readings)} readings in the wake case, {len(after_wake)} after the wake,"
                        f" expected {READINGS_AFTER_WAKE}")
    error, second, settled, after = wake.wake_error(readings, WAKE)

    print(f"devices scanned: {len(devices)} in {len(maxima)} instances, {len(pairs)} node pairs")
    print(f"worst instance: {group}, worst node pair: {worst_pair[0]} and {worst_pair[1]}"
          f" in the {worst_case} case")
    for case, found in results.items():
        print(f"{case}: worst excess {1000 * max(found[name] for name in pairs.values()):.2f} mV")
    print(f"largest move in the first {WAKE * 1e6:.1f} us asleep: {1000 * drift:.4f} mV at {drift_node}")
    print("codes after the wake: " + " ".join(map(str, after_wake)))
    print(f"second conversion {second}, settled {settled}, next {after}")
    print(f"overstress_mv = {1000 * excess:.2f}")
    print(f"wake_error_lsb = {error}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "enable", (netlist.NetlistError,))
