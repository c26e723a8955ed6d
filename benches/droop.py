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


def hold_deck(header, cells):
    with open(os.path.join(spice.ROOT, TOP)) as handle:
        top = droop.probed_top(handle.read(), ARRAYS)
    with open(os.path.join(spice.ROOT, STIMULUS)) as handle:
        stimulus = handle.read().splitlines()
    start, stop = droop.START, droop.START + droop.HOLD
    lines = ["Vitsar droop: held sample on the sampler core with its CDAC, drivers, comparator and VCM divider",
             f".include {header}", f".include {cells}"] + top + [".param polarity=1"] + stimulus
    lines += [".control", "save xdut.xp xdut.xn v.xdut.vprobe_p#branch v.xdut.vprobe_n#branch"]
    for polarity, value in (("positive", 1), ("negative", -1)):
        if value < 0:
            lines += ["alterparam polarity=-1", "reset"]
        lines += [f"tran 10n {STOP:.9g}"]
        for side in ("p", "n"):
            lines += [f"meas tran charge_{side}_{polarity} integ v.xdut.vprobe_{side}#branch"
                      f" from={start:.9g} to={stop:.9g}",
                      f"meas tran x{side}_start_{polarity} find v(xdut.x{side}) at={start:.9g}",
                      f"meas tran x{side}_stop_{polarity} find v(xdut.x{side}) at={stop:.9g}"]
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


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]

    log = spice.run(os.path.join(folder, "array"), "array.sp", array_deck(header, cells), timeout=600)
    found = spice.figures(log)
    if "array_charge" not in found:
        raise WaveError("no array charge in the capacitance run")
    capacitance = abs(found["array_charge"])

    log = spice.run(folder, "droop.sp", hold_deck(header, cells), timeout=5400)
    found = spice.figures(log)
    polarity, value = droop.worst_droop(found, capacitance, capacitance)

    print(f"array capacitance at the top plate: {capacitance * 1e12:.4f} pF")
    for name in droop.POLARITIES:
        moved = [found.get(f"x{side}_stop_{name}", float("nan")) - found.get(f"x{side}_start_{name}", float("nan"))
                 for side in ("p", "n")]
        print(f"{name}: charge into the arrays {found[f'charge_p_{name}'] * 1e15:+.4f} fC (P),"
              f" {found[f'charge_n_{name}'] * 1e15:+.4f} fC (N); node voltages moved"
              f" {moved[0] * 1e3:+.4f} mV (P), {moved[1] * 1e3:+.4f} mV (N), not used")
    print(f"worst polarity: {polarity}")
    print(f"droop_mv = {1000 * value:.5f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "droop")
