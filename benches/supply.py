import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import netlist, spice  # noqa: E402
from measure.supply import DELAYS, QUIET, SWEEP_DELAYS, largest_shift, mean_code  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

HIERARCHY = ["spice/vitsar_sampler.spice", "spice/vitsar_analog.spice"]
OUTPUTS = "valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0"
STOP = "30.2u"


def deck(header, cells, fixture, amplitude, delay):
    lines = [f"Vitsar supply steps, {amplitude * 1000:g} mV train delayed {delay}",
             f".include {header}", f".include {cells}",
             f".param amplitude={amplitude:g} delay={delay}"]
    lines += fixture
    with open(os.path.join(spice.ROOT, "benches/supply.inc")) as handle:
        lines += handle.read().splitlines()
    lines += [".control", "save " + OUTPUTS, f"tran 50n {STOP} 0 10n", "linearize " + OUTPUTS,
              "set wr_singlescale", "set wr_vecnames", "wrdata codes.txt " + OUTPUTS,
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="every delay of the sweep, not CI's")
    args = parser.parse_args()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    paths = [cells] + [os.path.join(spice.ROOT, name) for name in HIERARCHY]
    sources = [open(path).read() for path in paths]
    fixture = spice.converter_fixture(schematic_core=True)
    spice.check_solver_shunts(fixture, netlist.converter_devices(sources, fixture))

    # The quiet run and the trains run side by side, one thread each. The
    # sweep has ten delays, so it runs them three at a time.
    runs = {QUIET: (0.0, "0")}
    runs.update({delay: (0.03, delay.replace("ns", "n"))
                 for delay in (SWEEP_DELAYS if args.sweep else DELAYS)})
    jobs = [(os.path.join(folder, name), "supply.sp", deck(header, cells, fixture, amplitude, delay))
            for name, (amplitude, delay) in runs.items()]
    spice.run_all(jobs, timeout=3600, parallel=3 if args.sweep else None)
    means = {name: mean_code(read_wrdata(os.path.join(folder, name, "codes.txt")), vdd) for name in runs}

    quiet = means.pop(QUIET)
    worst, shift = largest_shift(quiet, means)
    print(f"mean code quiet: {quiet:.4f}")
    for name, mean in means.items():
        print(f"mean code, train delayed {name}: {mean:.4f}, shift {mean - quiet:+.4f} LSB")
    print(f"worst delay: {worst}")
    print(f"code_shift_lsb = {shift:.4f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "supply", (netlist.NetlistError,))
