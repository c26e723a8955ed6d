import importlib.util
import os

import pytest

from measure import netlist, spice
from measure.waves import WaveError


def bench(name):
    path = os.path.join(spice.ROOT, "benches", f"{name}.py")
    module_spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


enable = bench("enable")
converter_deck = bench("converter_deck")

STOP_LOG = """Initial Transient Solution
doAnalyses: TRAN:  Timestep too small; time = 1.3427e-05, timestep = 1.25e-20: cause unrecorded.
tran simulation(s) aborted
"""
DECK = "title\nv1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n"


# RETRY AFTER A STOP

def test_stop_time_is_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(STOP_LOG)
    assert spice.stopped_at(str(log)) == pytest.approx(1.3427e-05)
    log.write_text("Error: no such vector xdut.xp\n")
    assert spice.stopped_at(str(log)) is None


def test_options_go_before_control():
    text = spice.with_options(DECK, ".options chgtol=1e-16")
    lines = text.splitlines()
    assert lines.index(".options chgtol=1e-16") == lines.index(".control") - 1
    with pytest.raises(WaveError):
        spice.with_options("title\nv1 a 0 1\n.end\n", ".options chgtol=1e-16")


class Finished:
    def poll(self):
        return 0


def fake_runs(monkeypatch, outcomes):
    """Replace ngspice: outcomes maps a folder's last name to the logs of its runs, in turn."""
    made = []

    def start(folder, deck_name, deck_text):
        os.makedirs(folder, exist_ok=True)
        made.append((folder, deck_text))
        with open(os.path.join(folder, deck_name), "w") as handle:
            handle.write(deck_text)
        log_path = os.path.join(folder, "run.log")
        with open(log_path, "w") as handle:
            handle.write(outcomes[os.path.basename(folder)].pop(0))
        return Finished(), open(log_path), os.path.join(folder, deck_name), log_path

    def finish(started, timeout):
        _process, _log, path, log_path = started
        with open(log_path) as handle:
            text = handle.read()
        spice.check(text, 0, path, log_path)
        return text

    monkeypatch.setattr(spice, "start", start)
    monkeypatch.setattr(spice, "finish", finish)
    return made


def test_stopped_run_is_made_again(tmp_path, monkeypatch, capsys):
    made = fake_runs(monkeypatch, {"a": [STOP_LOG, "x = 2\n"], "b": ["x = 1\n"]})
    logs = spice.run_all([(str(tmp_path / "a"), "a.sp", DECK), (str(tmp_path / "b"), "b.sp", DECK)], 10)
    assert logs == ["x = 2\n", "x = 1\n"]
    assert made[-1][0] == str(tmp_path / "a")
    assert spice.RETRY_OPTIONS in made[-1][1] and spice.RETRY_OPTIONS not in made[0][1]
    assert (tmp_path / "a" / "run.stopped.log").read_text() == STOP_LOG
    assert (tmp_path / "a" / "run.log").read_text() == "x = 2\n"
    assert spice.RETRY_OPTIONS not in (tmp_path / "a" / "a.stopped.sp").read_text()
    assert "1.3427e-05" in capsys.readouterr().out


def test_second_stop_and_other_failures_raise(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {"a": [STOP_LOG, STOP_LOG]})
    with pytest.raises(WaveError):
        spice.run_all([(str(tmp_path / "a"), "a.sp", DECK)], 10)
    made = fake_runs(monkeypatch, {"c": ["Error: no such vector xdut.xp\n"]})
    with pytest.raises(WaveError):
        spice.run_all([(str(tmp_path / "c"), "c.sp", DECK)], 10)
    assert len(made) == 1


# SOLVER SHUNTS

def test_shunts_take_schematic_names():
    extracted = spice.solver_nodes(spice.converter_fixture())
    schematic = spice.solver_nodes(spice.converter_fixture(schematic_core=True))
    assert "xdut.xsampler.xbotp_son_mid" in extracted
    assert "xdut.xsampler.xbotp.son_mid" in schematic
    assert len(extracted) == len(schematic) == 8
    assert not any(node.endswith((".xp", ".xn")) for node in extracted + schematic)


def test_untouched_nodes():
    devices = [("xdut.xa.xm1", "xdut.xa.d", "xdut.g", "0", "0")]
    assert netlist.untouched(["xdut.xa.d", "xdut.xa.e"], devices) == ["xdut.xa.e"]
    assert netlist.untouched(["XDUT.G"], devices) == []


def test_schematic_names_reach_devices():
    cells = [os.path.join(spice.ROOT, "build/netlists", f"{name}.spice") for name in
             ("vitsar_bootstrap", "vitsar_bottom_switch", "vitsar_switch_driver", "vitsar_dac_driver",
              "vitsar_enable_delay", "vitsar_comparator", "vitsar_vcm")]
    cells += [os.path.join(spice.ROOT, "spice", name) for name in
              ("vitsar_cdac_bits.spice", "vitsar_sampler.spice", "vitsar_analog.spice")]
    sources = [open(path).read() for path in cells]
    fixture = spice.converter_fixture(schematic_core=True)
    devices = netlist.converter_devices(sources, fixture)
    assert netlist.untouched(spice.solver_nodes(fixture), devices) == []
    assert netlist.untouched(spice.solver_nodes(spice.converter_fixture()), devices) != []


# ENABLE BENCH

def test_pairs_merge_over_cases():
    pairs = {("a", "b"): "ovs_p0", ("b", "c"): "ovs_p1"}
    first = {"ovs_p0": 0.02, "ovs_p1": -0.3}
    second = {"ovs_p0": -0.1, "ovs_p1": 0.04}
    merged = enable.merged_maxima({"wake": first, "track": second}, pairs)
    assert merged == {"ovs_p0": 0.02, "ovs_p1": 0.04}
    assert enable.merged_maxima({"track": second, "wake": first}, pairs) == merged
    with pytest.raises(WaveError):
        enable.merged_maxima({"wake": first, "track": {"ovs_p0": 0.0}}, pairs)


def test_largest_drift_in_both_orders():
    nodes = ["xdut.a", "xdut.b"]
    found = {"sleep_drift0": 0.002, "sleep_drift1": 0.0001}
    assert enable.largest_drift(found, nodes) == ("xdut.a", 0.002)
    assert enable.largest_drift(found, nodes[::-1]) == ("xdut.b", 0.002)
    with pytest.raises(WaveError):
        enable.largest_drift({"sleep_drift0": 0.0}, nodes)


def test_cases_and_their_edges():
    decks = enable.cases("header.spice", "cells.spice", ["* fixture"], ["xdut.a"], ["* scan"])
    assert list(decks) == ["settle", "cycle8", "track", "wake"]
    assert "1.32e-05 {vdd} 1.3201e-05 0" in decks["settle"]
    assert "tran 50n 2.12e-05 0 10n" in decks["settle"]
    assert "pwl(0 0 5.601e-06 0 5.602e-06 {vdd})" in decks["wake"]
    assert "let asleep = time lt 5.601e-06" in decks["wake"]
    assert "sleep_drift" not in decks["track"]


# PLAIN DECKS

def extracted_cells(tmp_path):
    """A cells file whose sampler core carries the extracted names of the shunted nodes."""
    names = ("vitsar_bootstrap", "vitsar_bottom_switch", "vitsar_switch_driver", "vitsar_dac_driver",
             "vitsar_enable_delay", "vitsar_comparator", "vitsar_vcm")
    text = "".join(open(os.path.join(spice.ROOT, "build/netlists", f"{name}.spice")).read() for name in names)
    text += open(os.path.join(spice.ROOT, "spice/vitsar_cdac_bits.spice")).read()
    ports = open(os.path.join(spice.ROOT, "spice/vitsar_sampler.spice")).read()
    header = [line for line in netlist.logical_lines(ports) if line.startswith(".subckt vitsar_sampler ")][0]
    devices = [f"xm{index} {node} vdd vdd vdd sg13_lv_pmos w=1u l=1u" for index, node in enumerate(
        f"x{block}{side}_{name}" for block, name in (("boot", "pulldown_mid"), ("bot", "son_mid"),
                                                    ("bot", "early_mid"), ("bot", "late_mid"))
        for side in "pn")]
    path = tmp_path / "cells.spice"
    path.write_text(text + header + "\n" + "\n".join(devices) + "\n.ends vitsar_sampler\n")
    return str(path)


def test_deck_gets_header_cells_and_fixture(tmp_path):
    cells = extracted_cells(tmp_path)
    text = converter_deck.deck_text("benches/ramp.sp", "h.spice", cells)
    lines = text.splitlines()
    assert lines[0].startswith("Vitsar ramp")
    assert lines[1:3] == [".include h.spice", f".include {cells}"]
    assert converter_deck.FIXTURE not in lines
    assert ".include spice/vitsar_sampler.spice" not in lines
    assert ".include spice/vitsar_analog.spice" in lines
    assert any(line.startswith("rsolver_son_p xdut.xsampler.xbotp_son_mid") for line in lines)
    twice = tmp_path / "twice.sp"
    twice.write_text("title\n" + converter_deck.FIXTURE + "\n" + converter_deck.FIXTURE + "\n")
    with pytest.raises(WaveError):
        converter_deck.deck_text(str(twice), "h.spice", cells)


def test_shunt_on_a_missing_node_fails(tmp_path):
    cells = tmp_path / "renamed.spice"
    cells.write_text(open(extracted_cells(tmp_path)).read().replace("xbotp_son_mid", "xbotp_son_middle"))
    with pytest.raises(WaveError):
        converter_deck.deck_text("benches/ramp.sp", "h.spice", str(cells))
