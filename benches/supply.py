import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spice  # noqa: E402
from measure.supply import DELAYS, QUIET, largest_shift, mean_code  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

OUTPUTS = "valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0"

# RUNS
# The quiet run and the four delayed trains are independent, so they run at once.
RUNS = {QUIET: (0.0, "0")}
RUNS.update({delay: (0.03, delay.replace("ns", "n")) for delay in DELAYS})


def deck(header, cells, amplitude, delay):
    lines = [f"Vitsar supply steps, {amplitude * 1000:g} mV train delayed {delay}",
             f".include {header}", f".include {cells}",
             f".param amplitude={amplitude:g} delay={delay}",
             "* gear: trapezoidal integration stopped on 'timestep too small' under the train",
             ".options method=gear"]
    lines += spice.converter_fixture()
    with open(os.path.join(spice.ROOT, "benches/supply.inc")) as handle:
        lines += handle.read().splitlines()
    lines += [".control", "save " + OUTPUTS, "tran 50n 90.2u", "linearize " + OUTPUTS,
              "set wr_singlescale", "set wr_vecnames", "wrdata codes.txt " + OUTPUTS,
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    started = {name: spice.start(os.path.join(folder, name), "supply.sp",
                                 deck(header, cells, amplitude, delay))
               for name, (amplitude, delay) in RUNS.items()}
    means = {}
    for name, run in started.items():
        spice.finish(run, timeout=5400)
        means[name] = mean_code(read_wrdata(os.path.join(folder, name, "codes.txt")), vdd)

    quiet = means.pop(QUIET)
    worst, shift = largest_shift(quiet, means)
    print(f"mean code quiet: {quiet:.4f}")
    for name, mean in means.items():
        print(f"mean code, train delayed {name}: {mean:.4f}")
    print(f"worst delay: {worst}")
    print(f"code_shift_lsb = {shift:.4f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "supply")
