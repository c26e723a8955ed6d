import os
import shutil

import pytest

from measure import netlist, overstress, spice
from measure.waves import WaveError

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")

CELLS = """
.subckt pair a b c vdd vss
xm1 a b c vss sg13_lv_nmos w=1u l=0.13u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 c b vdd vdd sg13_lv_pmos w=1u l=0.13u
xcap a vss cap_cmim w=1.5u l=1.5u
.ends pair
.subckt top n1 n2 n3 n4 n5 vdd
xleft n1 n2 n3 vdd 0 pair
xright n4 n5 n3 vdd 0 pair
.ends top
"""


def flat():
    circuits = netlist.read_subcircuits([CELLS])
    return netlist.flatten_mos(circuits, "top", "xdut", ["a1", "a2", "a3", "a4", "a5", "vdd"])


def test_flatten_names_and_nodes():
    devices = flat()
    assert devices[0] == ("xdut.xleft.xm1", "a1", "a2", "a3", "0")
    assert devices[3] == ("xdut.xright.xm2", "a3", "a5", "vdd", "vdd")
    assert len(devices) == 4


def test_unknown_subcircuit_fails():
    circuits = netlist.read_subcircuits([CELLS.replace("cap_cmim", "cap_typo")])
    with pytest.raises(netlist.NetlistError):
        netlist.flatten_mos(circuits, "top", "xdut", ["a1", "a2", "a3", "a4", "a5", "vdd"])


def test_port_count_and_unclosed_subcircuit_fail():
    circuits = netlist.read_subcircuits([CELLS])
    with pytest.raises(netlist.NetlistError):
        netlist.flatten_mos(circuits, "top", "xdut", ["a1", "a2"])
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuits([".subckt open a b\nxm1 a b a b sg13_lv_nmos w=1u l=1u\n"])


def test_worst_in_both_orders():
    assert overstress.worst({"x.a": 0.1, "x.b": 0.05}) == ("x.a", 0.1)
    assert overstress.worst({"x.b": 0.05, "x.a": 0.1}) == ("x.a", 0.1)
    with pytest.raises(netlist.NetlistError):
        overstress.worst({})


def require_ngspice(kit=True):
    # Fail, never skip, without the simulator or the kit. A skipped scan would let a bare machine pass.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; install it to run the overstress scan tests")
    if not kit:
        return
    for library in ("cornerMOSlv.lib", "cornerCAP.lib"):
        if not os.path.isfile(os.path.join(PDK, library)):
            pytest.fail(f"{library} is missing under {PDK}; set PDK_ROOT to the IHP SG13G2 kit")


def scan(tmp_path, left_gate, right_drain):
    """Overstress of each instance with a1..a5 held by sources and VDD at 1.2 V."""
    require_ngspice()
    devices = flat()
    nodes, lines, pairs = overstress.scan_lines(devices, "vdd")
    deck = [
        "overstress scan test",
        f".lib {PDK}/cornerMOSlv.lib mos_tt",
        f".lib {PDK}/cornerCAP.lib cap_typ",
        CELLS,
        "vsup vdd 0 1.2",
        "xdut a1 a2 a3 a4 a5 vdd top",
        "v1 a1 0 0.6",
        f"v2 a2 0 pwl(0 0 1n 0 2n {left_gate} 3n {left_gate} 4n 0)",
        "v3 a3 0 0",
        f"v4 a4 0 pwl(0 0 1n 0 2n {right_drain} 3n {right_drain} 4n 0)",
        "v5 a5 0 0",
        ".control",
        "save " + " ".join(nodes),
        "tran 10p 5n",
        *lines,
        ".endc",
        ".end",
    ]
    log = spice.run(str(tmp_path), "scan.sp", "\n".join(deck) + "\n", timeout=120)
    return overstress.group_maxima(devices, pairs, spice.figures(log))


def test_pairs_are_shared_and_ground_has_no_vector():
    nodes, lines, pairs = overstress.scan_lines(flat(), "vdd")
    # xleft.xm1 (a1 a2 a3) and xleft.xm2 (a3 a2 vdd) share no pair; a3 is common to both
    # instances' NMOS and PMOS, but each pair is printed once
    assert len(pairs) == len(set(pairs.values()))
    assert ("a2", "a3") in pairs and ("a3", "a2") not in pairs
    assert "0" not in nodes and "vdd" in nodes
    assert not any("v(0)" in line for line in lines)
    assert overstress.difference("a1", "0") == "v(a1)"
    assert overstress.difference("0", "a1") == "-v(a1)"


def test_missing_pair_figure_fails():
    devices = flat()
    _nodes, _lines, pairs = overstress.scan_lines(devices, "vdd")
    found = {name: 0.0 for name in pairs.values()}
    assert set(overstress.group_maxima(devices, pairs, found)) == {"xdut.xleft", "xdut.xright"}
    found.pop(next(iter(pairs.values())))
    with pytest.raises(netlist.NetlistError):
        overstress.group_maxima(devices, pairs, found)
    with pytest.raises(netlist.NetlistError):
        overstress.scan_lines([], "vdd")


def test_device_takes_its_largest_pair():
    devices = [("xdut.xa.xm1", "d", "g", "s", "0")]
    _nodes, _lines, pairs = overstress.scan_lines(devices, "vdd")
    found = {pairs[("g", "s")]: -0.3, pairs[("d", "g")]: 0.02, pairs[("d", "s")]: -1.0}
    assert overstress.group_maxima(devices, pairs, found) == {"xdut.xa": 0.02}


def test_known_excess_in_both_orders(tmp_path):
    # left: Vgs = 1.3 V, 0.1 V above VDD; right: Vds = 1.25 V, 0.05 V above VDD
    maxima = scan(tmp_path, 1.3, 1.25)
    assert maxima["xdut.xleft"] == pytest.approx(0.1, abs=1e-3)
    assert maxima["xdut.xright"] == pytest.approx(0.05, abs=1e-3)
    assert overstress.worst(maxima)[0] == "xdut.xleft"
    swapped = scan(tmp_path, 1.25, 1.3)
    assert overstress.worst(swapped) == ("xdut.xright", pytest.approx(0.1, abs=1e-3))


def test_negative_gate_counts_by_magnitude(tmp_path):
    maxima = scan(tmp_path, -0.2, 0.0)
    # the left PMOS sees |Vgs| = 1.4 V between its gate and VDD
    assert maxima["xdut.xleft"] == pytest.approx(0.2, abs=1e-3)


def test_failed_run_raises(tmp_path):
    require_ngspice(kit=False)
    with pytest.raises(WaveError):
        spice.run(str(tmp_path), "bad.sp", "bad deck\nr1 a\n.end\n", timeout=60)
