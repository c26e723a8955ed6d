import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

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
