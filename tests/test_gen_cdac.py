import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from measure import spice

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "gen_cdac.py"
UNIT = re.compile(r"^(XC\w+) (\S+) (\S+) cap_cmim w=(\S+) l=(\S+)$")


def run(*options):
    return subprocess.run([sys.executable, str(SCRIPT), *options],
                          capture_output=True, text=True)


def units(text):
    return [UNIT.match(line).groups() for line in text.splitlines() if UNIT.match(line)]


@pytest.fixture(scope="module")
def default_units():
    result = run()
    assert result.returncode == 0, result.stderr
    return units(result.stdout)


def test_header_and_ports():
    text = run().stdout
    assert "generated" in text.splitlines()[0].lower()
    assert "scripts/gen_cdac.py" in text.splitlines()[0]
    assert ".subckt vitsar_cdac X P9 P8 P7 P6 P5 P4 P3 P2 P1 P0 PD VSS\n" in text


def test_unit_counts(default_units):
    counts = Counter(plate for _, _, plate, _, _ in default_units)
    expected = {f"P{bit}": 2 ** bit for bit in range(10)}
    expected["PD"] = 1
    assert counts == expected
    assert len(default_units) == 1024


def test_every_unit_own_instance(default_units):
    names = [name for name, *_ in default_units]
    assert len(set(names)) == len(names)
    text = run().stdout
    assert " m=" not in text


def test_top_plates_on_x(default_units):
    assert all(top == "X" for _, top, _, _, _ in default_units)
    assert all((w, l) == ("1.5u", "1.5u") for *_, w, l in default_units)


@pytest.mark.parametrize("options", [
    ["--width", "1.13"],
    ["--width", "1.14", "--length", "1.14"],
    ["--length", "nan"],
])
def test_refused_units(options):
    result = run(*options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "MIM" in result.stderr or "finite" in result.stderr


def test_accepted_units():
    assert run("--width", "1.5", "--length", "1.5").returncode == 0
    text = run("--width", "1.14", "--length", "1.15").stdout
    assert all((w, l) == ("1.14u", "1.15u") for *_, w, l in units(text))


def test_garbled_option():
    result = run("--width", "1.5um")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "invalid float" in result.stderr


def test_committed_netlist_is_current():
    committed = (SCRIPT.parent.parent / "spice" / "vitsar_cdac.spice").read_text()
    assert run().stdout == committed


# PER-BIT SIMULATION FORM

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
MERGED = re.compile(r"^XC(\w+) X (\S+) cap_cmim w=(\S+)u l=(\S+)u$")


def merged_devices(text):
    return {plate: (float(w), float(l)) for _tag, plate, w, l in
            (MERGED.match(line).groups() for line in text.splitlines() if MERGED.match(line))}


def test_per_bit_keeps_area_and_perimeter():
    result = run("--per-bit")
    assert result.returncode == 0, result.stderr
    devices = merged_devices(result.stdout)
    assert set(devices) == {f"P{bit}" for bit in range(10)} | {"PD"}
    for plate, (width, length) in devices.items():
        count = 1 if plate == "PD" else 2 ** int(plate[1:])
        assert width * length == pytest.approx(2.25 * count, rel=1e-5)
        assert width + length == pytest.approx(3.0 * count, rel=1e-5)
    assert devices["P0"] == (1.5, 1.5)
    assert " m=" not in result.stdout


def plate_capacitance(tmp_path, form, corner):
    """Charge drawn by each plate of one array when its top plate ramps by 1 V."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library = os.path.join(KIT, "cornerCAP.lib")
    if not os.path.isfile(library):
        pytest.fail(f"cornerCAP.lib is missing under {KIT}; set PDK_ROOT to the IHP SG13G2 kit")
    plates = [f"P{bit}" for bit in range(9, -1, -1)] + ["PD"]
    deck = ["cdac form test", f".lib {library} {corner}", run(*form).stdout, "vtop x 0 pwl(0 0 10n 1)"]
    deck += [f"v{plate} {plate.lower()} 0 0" for plate in plates]
    deck += ["xarray x " + " ".join(plate.lower() for plate in plates) + " 0 vitsar_cdac",
             ".control", "tran 0.1n 20n"]
    deck += [f"meas tran q{plate.lower()} integ i(v{plate}) from=0 to=20n" for plate in plates]
    deck += [".endc", ".end"]
    log = spice.run(str(tmp_path / "_".join(form or ["units"])), "cdac.sp", "\n".join(deck) + "\n", 120)
    found = spice.figures(log)
    return {plate: abs(found[f"q{plate.lower()}"]) for plate in plates}


@pytest.mark.parametrize("corner", ["cap_typ", "cap_wcs", "cap_bcs"])
def test_per_bit_matches_units(tmp_path, corner):
    units = plate_capacitance(tmp_path, [], corner)
    merged = plate_capacitance(tmp_path, ["--per-bit"], corner)
    for plate, charge in units.items():
        assert merged[plate] == pytest.approx(charge, rel=2e-4), plate
    # a plate of 512 units against one of 256, so a wrong count shows
    assert merged["P9"] == pytest.approx(2 * merged["P8"], rel=0.01)
