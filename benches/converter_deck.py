import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import netlist, ramp, spice  # noqa: E402
from measure.waves import WaveError, read_wrdata  # noqa: E402

FIXTURE = ".include benches/converter.inc"
INCLUDE = re.compile(r"^\.include\s+spice/(\w+)\.spice\s*$", re.IGNORECASE)
TOP = "spice/vitsar_analog.spice"


def defined(cells):
    """Names of the subcircuits that a cells file defines."""
    with open(cells) as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt ")}


def fixture_lines(cells):
    """The converter fixture without its own copy of any cell that the bench's cells define.

    The bench's cells carry the extracted sampler core, so the fixture's
    schematic one must go, or the deck would hold two of them.
    """
    names = defined(cells)
    lines = []
    for line in spice.converter_fixture():
        match = INCLUDE.match(line)
        if match and match.group(1).lower() in names:
            continue
        lines.append(line)
    return lines


def deck_text(path, header, cells):
    """The plain deck at path with the bench header, the cells and the fixture in place."""
    with open(os.path.join(spice.ROOT, path)) as handle:
        lines = handle.read().splitlines()
    if lines.count(FIXTURE) != 1:
        raise WaveError(f"{path} must include the converter fixture exactly once")
    index = lines.index(FIXTURE)
    fixture = fixture_lines(cells)
    sources = [open(cells).read(), open(os.path.join(spice.ROOT, TOP)).read()]
    spice.check_solver_shunts(fixture, netlist.converter_devices(sources, fixture))
    body = lines[1:index] + fixture + lines[index + 1:]
    return "\n".join([lines[0], f".include {header}", f".include {cells}"] + body) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="plain converter deck, such as benches/ramp.sp")
    parser.add_argument("--figures", nargs="+", default=[], help="figures to copy from the log")
    parser.add_argument("--ramp", type=int, metavar="POINTS", help="read the ramp codes from ramp.txt")
    args = parser.parse_args()
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    name = os.path.basename(args.deck)
    text = deck_text(args.deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    found = spice.figures(spice.run_converter(folder, name, text, timeout=3600))
    for figure in args.figures:
        if figure.lower() not in found:
            raise WaveError(f"no {figure} in the log of {name}")
        print(f"{figure} = {found[figure.lower()]:.6g}")

    if args.ramp:
        error, codes, wanted = ramp.ramp_error(read_wrdata(os.path.join(folder, "ramp.txt")), vdd, args.ramp)
        print("codes read: " + " ".join(map(str, codes)))
        print("codes expected: " + " ".join(map(str, wanted)))
        print(f"error_lsb = {error}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "converter deck", (netlist.NetlistError,))
