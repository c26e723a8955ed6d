import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import droop, spice  # noqa: E402
from measure.waves import WaveError  # noqa: E402

TOP = "spice/vitsar_analog.spice"
STIMULUS = "benches/droop.inc"
STOP = 12.2e-6
# array instance, its top plate and the probe placed between them
ARRAYS = (("xcdacp", "XP", "vprobe_p"), ("xcdacn", "XN", "vprobe_n"))
ROW_RUNS = droop.INPUTS

# KNOWN-ANSWER CHECK
# A known current is driven from ground into XP and the same current drawn
# out of XN, at +0.9 V alone.
SOURCES = (("iknown_p", "XP"), ("iknown_n", "XN"))
KNOWN_RUNS = droop.INPUTS[:1]
PARALLEL = 2


def hold_deck(header, cells, runs=ROW_RUNS, currents=None):
    with open(os.path.join(spice.ROOT, TOP)) as handle:
        top = droop.probed_top(handle.read(), ARRAYS)
    if currents is not None:
        top = droop.driven_top(top, [(name, net, amps) for (name, net), amps in zip(SOURCES, currents)])
    with open(os.path.join(spice.ROOT, STIMULUS)) as handle:
        stimulus = handle.read().splitlines()
    start, stop = droop.START, droop.START + droop.HOLD
    lines = ["Vitsar droop: held sample on the sampler core with its CDAC, drivers, comparator and VCM divider",
             f".include {header}", f".include {cells}"] + top + [f".param held={runs[0][1]}"] + stimulus
    lines += [".control", "save xdut.xp xdut.xn v.xdut.vprobe_p#branch v.xdut.vprobe_n#branch"]
    for index, (run, value) in enumerate(runs):
        if index:
            lines += [f"alterparam held={value}", "reset"]
        lines += [f"tran 10n {STOP:.9g}"]
        for side in ("p", "n"):
            lines += [f"meas tran charge_{side}_{run} integ v.xdut.vprobe_{side}#branch"
                      f" from={start:.9g} to={stop:.9g}",
                      f"meas tran x{side}_start_{run} find v(xdut.x{side}) at={start:.9g}",
                      f"meas tran x{side}_stop_{run} find v(xdut.x{side}) at={stop:.9g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def array_deck(header, cells):
    """One array with its plates grounded and its top plate ramped by 1 V.

    This instance draws its own mismatch, so its capacitance differs from the
    converter's arrays by the spread of a sum of 1025 units, far below the
    resolution the droop needs. Both sides are divided by it.
    """
    return "\n".join([
        "Vitsar droop: capacitance of one array at its top plate",
        f".include {header}", f".include {cells}",
        "xarray top 0 0 0 0 0 0 0 0 0 0 0 0 vitsar_cdac",
        "vtop top 0 pwl(0 0 10n 1)",
        ".control", "tran 0.1n 20n", "meas tran array_charge integ i(vtop) from=0 to=20n",
        ".endc", ".end"]) + "\n"


def array_capacitance(folder, header, cells):
    log = spice.run(os.path.join(folder, "array"), "array.sp", array_deck(header, cells), timeout=600)
    found = spice.figures(log)
    if "array_charge" not in found:
        raise WaveError("no array charge in the capacitance run")
    return abs(found["array_charge"])


def run_together(decks, timeout):
    """Figures of each (folder, deck text), with at most PARALLEL ngspice runs at a time."""
    jobs = [(folder, "droop.sp", text) for folder, text in decks]
    return [spice.figures(log) for log in spice.run_all(jobs, timeout, PARALLEL)]


def known_answer(folder, header, cells, currents):
    """(array capacitance, figures of the plain run, figures of the run driven by each current)."""
    capacitance = array_capacitance(folder, header, cells)
    decks = [(os.path.join(folder, "plain"), hold_deck(header, cells, KNOWN_RUNS, (0.0, 0.0)))]
    for index, amps in enumerate(currents):
        decks.append((os.path.join(folder, f"driven_{index + 1}"),
                      hold_deck(header, cells, KNOWN_RUNS, (amps, -amps))))
    plain, *driven = run_together(decks, timeout=5400)
    return capacitance, plain, driven


def driven_charges(plain, driven):
    """Charge into each array from the sources alone, as (P, N)."""
    charges = []
    for side in ("p", "n"):
        name = f"charge_{side}_{KNOWN_RUNS[0][0]}"
        missing = [label for label, figures in (("plain", plain), ("driven", driven)) if name not in figures]
        if missing:
            raise WaveError(f"no {name} in the {' and '.join(missing)} run")
        charges.append(driven[name] - plain[name])
    return tuple(charges)


def report_known_answer(currents):
    capacitance, plain, driven = known_answer(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                              os.environ["SIGNOFF_NETLIST"], currents)
    print(f"array capacitance at the top plate: {capacitance * 1e12:.4f} pF")
    run = KNOWN_RUNS[0][0]
    print(f"without the sources: charge into the arrays {plain[f'charge_p_{run}'] * 1e15:+.4f} fC (P),"
          f" {plain[f'charge_n_{run}'] * 1e15:+.4f} fC (N)")
    for amps, found in zip(currents, driven):
        charges = driven_charges(plain, found)
        for side, sign, charge in (("P", 1, charges[0]), ("N", -1, charges[1])):
            expected = sign * amps * droop.HOLD / capacitance
            read = droop.held_change(charge, capacitance)
            print(f"{sign * amps * 1e12:+.3f} pA into X{side}: expected {expected * 1e3:+.5f} mV,"
                  f" read {read * 1e3:+.5f} mV ({100 * (read / expected - 1):+.2f} %)")
        differential = droop.differential_droop(*charges, capacitance, capacitance)
        print(f"differential: expected {2 * abs(amps) * droop.HOLD / capacitance * 1e3:.5f} mV,"
              f" read {differential * 1e3:.5f} mV")
    return 0


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]

    capacitance = array_capacitance(folder, header, cells)

    log = spice.run(folder, "droop.sp", hold_deck(header, cells), timeout=5400)
    found = spice.figures(log)
    runs = [run for run, _ in ROW_RUNS]
    each = droop.droops(found, capacitance, capacitance, runs)
    worst, value = droop.worst_droop(found, capacitance, capacitance, runs)

    print(f"array capacitance at the top plate: {capacitance * 1e12:.4f} pF")
    for name, held in ROW_RUNS:
        moved = [found.get(f"x{side}_stop_{name}", float("nan")) - found.get(f"x{side}_start_{name}", float("nan"))
                 for side in ("p", "n")]
        print(f"{held:+.2f} V held: droop {each[name] * 1e3:.5f} mV;"
              f" charge into the arrays {found[f'charge_p_{name}'] * 1e15:+.4f} fC (P),"
              f" {found[f'charge_n_{name}'] * 1e15:+.4f} fC (N); node voltages moved"
              f" {moved[0] * 1e3:+.4f} mV (P), {moved[1] * 1e3:+.4f} mV (N), not used")
    print(f"worst input: {dict(ROW_RUNS)[worst]:+.2f} V")
    print(f"droop_mv = {1000 * value:.5f}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--known-pa", type=float, nargs="+", metavar="PA",
                        help="drive each current (pA) into XP and out of XN and print the droop read against it")
    arguments = parser.parse_args()
    if arguments.known_pa:
        spice.bench_main(lambda: report_known_answer([value * 1e-12 for value in arguments.known_pa]), "droop")
    spice.bench_main(main, "droop")
