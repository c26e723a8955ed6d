import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import codes, netlist, overstress, spice, wake  # noqa: E402
from measure.waves import WaveError, read_wrdata  # noqa: E402

HIERARCHY = ["spice/vitsar_sampler.spice", "spice/vitsar_analog.spice"]
OUTPUTS = ["valid"] + [f"dout{bit}" for bit in range(9, -1, -1)]

# STIMULUS
# After EN rises at time W, the second conversion tracks from W + 11.9 us and
# samples at W + 12.9 us, and every later one 10 us after it. EN falls at full
# scale in three phases of the second conversion after a wake: 200 ns into the
# settle cycle, 200 ns into cycle 8, and 200 ns into track, this last one
# followed by 100 us asleep. After the last wake the conversions read 0.3,
# +0.9, -1.0, +1.0, 0.3 and 0.3 of full scale: the steps of X between
# full-scale codes of opposite sign, and the second conversion against the
# settled ones 50 us after the wake.
EN_EDGES = [
    (0.601e-6, 1),
    (13.2e-6, 0),      # settle cycle, +1.0 FS
    (25.601e-6, 1),
    (41.7e-6, 0),      # cycle 8, -1.0 FS
    (53.601e-6, 1),
    (65.7e-6, 0),      # track, +1.0 FS
    (165.601e-6, 1),
]
WAKE = EN_EDGES[-1][0]
# The clock reaches only the sequencer, whose every update EN low stops. It runs
# until 10 us after the last power-down and restarts 5.6 us before the last wake, in
# phase, so the solver spends no time points on its edges while the converter sleeps.
CLOCK_PULSES = 150          # to 75 us
CLOCK_RESTART = 160.0e-6
STOP = 235.5e-6
# Differential input levels, each set at least 5 us before the track it feeds.
INPUTS = [(0.0, 1.0), (30.0e-6, -1.0), (50.0e-6, 1.0), (150.0e-6, 0.3), (180.0e-6, 0.9),
          (190.0e-6, -1.0), (200.0e-6, 1.0), (210.0e-6, 0.3)]
READINGS_AFTER_WAKE = 6


def input_sources():
    """PWL sources for VINP and VINN, stepping in 100 ns."""
    sources = []
    for name, node, sign in (("vinp", "vinps", 1), ("vinn", "vinns", -1)):
        points = []
        previous = None
        for when, value in INPUTS:
            level = 0.5 + sign * value / 2
            if previous is not None:
                points.append(f"{when:.9g} {previous:.6g}")
            points.append(f"{when + (100e-9 if previous is not None else 0):.9g} {level:.6g}")
            previous = level
        sources.append(f"{name} {node} 0 pwl(" + " ".join(points) + ")")
    return sources


def enable_source():
    points = ["0 0"]
    for when, level in EN_EDGES:
        before = "0" if level else "{vdd}"
        after = "{vdd}" if level else "0"
        points.append(f"{when:.9g} {before} {when + 1e-9:.9g} {after}")
    return "ven en 0 pwl(" + " ".join(points) + ")"


def deck(header, cells, fixture):
    lines = ["Vitsar enable bench", f".include {header}", f".include {cells}"]
    lines += fixture
    lines += [
        # The bench starts asleep with a full-scale input. At slow its transient
        # operating point then failed with the fixture's 1 TOhm a node, and passed
        # with 100 GOhm; the power bench, which reads the sleep current, keeps 1 TOhm.
        ".options rshunt=1e11",
        "vtrain vtrain 0 0",
        f"vclk clk clk_late pulse(0 {{vdd}} 0 1n 1n 249n 500n {CLOCK_PULSES})",
        f"vclk_late clk_late 0 pulse(0 {{vdd}} {CLOCK_RESTART:.9g} 1n 1n 249n 500n)",
        enable_source(),
    ]
    lines += input_sources()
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
    saved, scan, pairs = overstress.scan_lines(devices, "vdd")

    lines = deck(header, cells, fixture)
    lines.append("save " + " ".join(OUTPUTS + [node for node in saved if node not in OUTPUTS]))
    lines.append(f"tran 50n {STOP:.9g}")
    lines += scan
    lines += ["linearize " + " ".join(OUTPUTS), "set wr_singlescale", "set wr_vecnames",
              "wrdata enable.txt " + " ".join(OUTPUTS), ".endc", ".end"]
    log = spice.run(folder, "enable.sp", "\n".join(lines) + "\n", timeout=5400)

    found = spice.figures(log)
    maxima = overstress.group_maxima(devices, pairs, found)
    group, excess = overstress.worst(maxima)
    worst_pair = max(pairs, key=lambda key: found[pairs[key]])

    vectors = read_wrdata(os.path.join(folder, "enable.txt"))
    readings = codes.valid_codes(vectors["time"], vectors["valid"],
                                 [vectors[name] for name in OUTPUTS[1:]], vdd / 2)
    before = [code for when, code in readings if when < WAKE]
    after_wake = [code for when, code in readings if when > WAKE]
    if before or len(after_wake) != READINGS_AFTER_WAKE:
        raise WaveError(f"{len(before)} readings while power-downs interrupt and {len(after_wake)}"
                        f" after the last wake, expected 0 and {READINGS_AFTER_WAKE}")
    error, second, settled, after = wake.wake_error(readings, WAKE)

    print(f"devices scanned: {len(devices)} in {len(maxima)} instances, {len(pairs)} node pairs")
    print(f"worst instance: {group}, worst node pair: {worst_pair[0]} and {worst_pair[1]}")
    print("codes after the last wake: " + " ".join(map(str, after_wake)))
    print(f"second conversion {second}, settled {settled}, next {after}")
    print(f"overstress_mv = {1000 * excess:.2f}")
    print(f"wake_error_lsb = {error}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "enable", (netlist.NetlistError,))
