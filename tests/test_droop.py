import importlib.util
import os
import tomllib

import pytest

from measure import spice
from measure.droop import HOLD, INPUTS, differential_droop, droops, driven_top, held_change, probed_top, worst_droop
from measure.waves import WaveError

ARRAY = 3.7e-12


RUNS = ("positive", "negative")


def charges(p_pos, n_pos, p_neg, n_neg):
    return {"charge_p_positive": p_pos, "charge_n_positive": n_pos,
            "charge_p_negative": p_neg, "charge_n_negative": n_neg}


def test_known_droop():
    # 50 pA into XP and 20 pA out of XN for 9 us on 3.7 pF each: 0.1216 + 0.0486 mV
    change = differential_droop(50e-12 * 9e-6, -20e-12 * 9e-6, ARRAY, ARRAY)
    assert change == pytest.approx(0.17027e-3, rel=1e-4)


def test_sign_and_capacitance():
    assert held_change(-1e-15, 1e-12) == pytest.approx(-1e-3)
    # equal changes on both sides are no differential droop
    assert differential_droop(1e-16, 1e-16, ARRAY, ARRAY) == pytest.approx(0.0, abs=1e-15)
    # a side with twice the capacitance moves half as far
    assert differential_droop(2e-16, 0.0, 2e-12, ARRAY) == pytest.approx(1e-4)


def test_worst_in_both_orders():
    small, large = (1e-16, -1e-16), (4e-16, 1e-16)
    run, value = worst_droop(charges(*small, *large), 1e-12, 1e-12, RUNS)
    assert run == "negative" and value == pytest.approx(3e-4)
    run, value = worst_droop(charges(*large, *small), 1e-12, 1e-12, RUNS)
    assert run == "positive" and value == pytest.approx(3e-4)


def test_worst_over_every_held_input():
    # the bench's four inputs; the end of the range droops most here
    names = [name for name, _ in INPUTS]
    assert [volts for _, volts in INPUTS] == [0.9, -0.9, 1.0, -1.0]
    figures = {}
    for index, name in enumerate(names):
        figures[f"charge_p_{name}"] = (index + 1) * 1e-16
        figures[f"charge_n_{name}"] = -(index + 1) * 1e-16
    figures["charge_p_plus_1v00"] = 9e-16
    run, value = worst_droop(figures, 1e-12, 1e-12, names)
    assert run == "plus_1v00" and value == pytest.approx(1.2e-3)
    # a run that the list leaves out is not read
    run, _ = worst_droop(figures, 1e-12, 1e-12, names[:2])
    assert run == "minus_0v90"
    # each run's droop, as the bench prints it
    values = droops(figures, 1e-12, 1e-12, names)
    assert values["plus_0v90"] == pytest.approx(2e-4) and values["plus_1v00"] == pytest.approx(1.2e-3)
    with pytest.raises(WaveError):
        droops(figures, 1e-12, 1e-12, ["plus_1v10"])


def test_missing_or_bad_input_fails():
    figures = charges(1e-16, 0.0, 1e-16, 0.0)
    del figures["charge_n_negative"]
    with pytest.raises(WaveError):
        worst_droop(figures, ARRAY, ARRAY, RUNS)
    with pytest.raises(WaveError):
        worst_droop(charges(1e-16, 0.0, 1e-16, 0.0), ARRAY, ARRAY, ())
    with pytest.raises(WaveError):
        held_change(1e-16, 0.0)
    with pytest.raises(WaveError):
        held_change(1e-16, float("nan"))


TOP = """.subckt top XP XN VSS
xcdacp XP P9 VSS cdac
xcdacn XN N9 VSS cdac
xcomp XP XN out comparator
.ends top"""
ARRAYS = (("xcdacp", "XP", "vprobe_p"), ("xcdacn", "XN", "vprobe_n"))


def test_probes_sit_between_plate_and_array():
    lines = probed_top(TOP, ARRAYS)
    assert "xcdacp XP_array P9 VSS cdac" in lines
    assert "xcdacn XN_array N9 VSS cdac" in lines
    # the comparator stays on the plate itself
    assert "xcomp XP XN out comparator" in lines
    assert lines[-3:] == ["vprobe_p XP XP_array 0", "vprobe_n XN XN_array 0", ".ends top"]


def test_probe_on_a_changed_top_fails():
    with pytest.raises(WaveError):
        probed_top(TOP.replace("xcdacn XN", "xcdacn XP"), ARRAYS)
    with pytest.raises(WaveError):
        probed_top(TOP.replace("xcdacn XN N9 VSS cdac\n", ""), ARRAYS)
    with pytest.raises(WaveError):
        probed_top(TOP.replace(".ends top", ""), ARRAYS)


def test_sources_drive_the_named_nets():
    lines = driven_top(TOP.splitlines(), [("iknown_p", "XP", 2e-11), ("iknown_n", "XN", -2e-11)])
    # from ground into the net
    assert lines[-3:] == ["iknown_p 0 XP dc 2.000000000e-11", "iknown_n 0 XN dc -2.000000000e-11", ".ends top"]


def test_bad_source_fails():
    lines = TOP.splitlines()
    with pytest.raises(WaveError):
        driven_top(lines, [("xcomp", "XP", 2e-11)])
    with pytest.raises(WaveError):
        driven_top(lines, [("iknown_p", "XQ", 2e-11)])
    with pytest.raises(WaveError):
        driven_top(lines, [("iknown_p", "XP", float("nan"))])
    with pytest.raises(WaveError):
        driven_top(lines[:-1], [("iknown_p", "XP", 2e-11)])


# KNOWN CURRENT ON THE DROOP DECK
# The droop deck runs at the fast corner on the schematic cells, once plain
# and once with 20 pA driven into XP and drawn out of XN.

def load_bench():
    spec = importlib.util.spec_from_file_location("droop_bench", os.path.join(spice.ROOT, "benches/droop.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = load_bench()


def fast_header(folder, seed=1):
    with open(os.path.join(spice.ROOT, "signoff/vitsar.limits.toml"), "rb") as handle:
        corner = next(entry for entry in tomllib.load(handle)["corner"] if entry["name"] == "fast")
    with open(os.path.join(spice.ROOT, "signoff/vitsar.toml"), "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"]
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    sections = [("cornerMOSlv.lib", f"mos_{corner['process']}_mismatch"),
                ("cornerMOShv.lib", f"mos_{corner['process']}_mismatch"),
                ("cornerRES.lib", f"res_{corner['res']}_mismatch"),
                ("cornerCAP.lib", f"cap_{corner['cap']}_mismatch"),
                ("cornerHBT.lib", f"hbt_{corner['hbt']}_mismatch"),
                ("cornerDIO.lib", f"dio_{corner['process']}")]
    missing = [name for name, _section in sections if not os.path.isfile(os.path.join(models, name))]
    assert not missing, f"kit models missing in {models}: " + ", ".join(missing)

    lines = [f"* fast, seed {seed}"]
    lines += [f".lib {os.path.join(models, name)} {section}" for name, section in sections]
    lines += [f".option seed={seed} {options}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def schematic_cells(folder):
    built = ["vitsar_bootstrap", "vitsar_bottom_switch", "vitsar_switch_driver", "vitsar_dac_driver",
             "vitsar_enable_delay", "vitsar_comparator", "vitsar_vcm"]
    paths = [os.path.join(spice.ROOT, "build/netlists", f"{name}.spice") for name in built]
    paths += [os.path.join(spice.ROOT, "spice", name) for name in ("vitsar_sampler.spice", "vitsar_cdac_bits.spice")]
    missing = [path for path in paths if not os.path.isfile(path)]
    assert not missing, "run make all first: " + ", ".join(missing)

    lines = []
    for path in paths:
        with open(path) as handle:
            lines += [line for line in handle.read().splitlines() if line.strip().lower() != ".end"]
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def test_known_current_reads_back(tmp_path):
    folder = str(tmp_path)
    current = 20e-12
    capacitance, plain, (driven,) = BENCH.known_answer(folder, fast_header(folder), schematic_cells(folder), [current])

    # 1025 units of 2.25 um2 at 0.9 x 1.5 fF/um2 (3.11 pF), their perimeter
    # (0.25 pF) and 0.45 pF of top-plate wiring
    assert capacitance == pytest.approx(3.81e-12, rel=0.1)

    # 20 pA over 9 us on 3.81 pF is 47.3 uV. The plate's other loads take
    # under 1 % of the current, so the reading may fall short by that much.
    charge_p, charge_n = BENCH.driven_charges(plain, driven)
    expected = current * HOLD / capacitance
    assert held_change(charge_p, capacitance) == pytest.approx(expected, rel=0.03)
    assert held_change(charge_n, capacitance) == pytest.approx(-expected, rel=0.03)
    assert differential_droop(charge_p, charge_n, capacitance, capacitance) == pytest.approx(2 * expected, rel=0.03)
