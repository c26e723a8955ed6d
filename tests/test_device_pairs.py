import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import device_pairs  # noqa: E402

BENCH = ROOT / "benches/blocks/bottom_switch.sp"
NETLISTS = ROOT / "build/netlists"


def normal(name):
    return "-".join(sorted(name.split("-")))


def bench_list():
    found = set()
    for line in BENCH.read_text().splitlines():
        if line.startswith("set pairs = ( $pairs"):
            found |= set(line.replace("set pairs = ( $pairs", "").replace(")", "").split())
    return {normal(name) for name in found}


def test_known_pairs():
    switch = "XMA X g1 inner VSS sg13_lv_nmos w=0.15u l=0.13u\nXMB inner VB VSS VSS sg13_lv_nmos w=0.15u l=0.13u\n"
    driver = "XMC ON sample_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u\n"
    assert device_pairs.pairs(device_pairs.transistors(switch), device_pairs.SWITCH) == {
        "n_g1-n_inner", "n_g1-n_x", "n_inner-n_x", "n_inner-n_vcm", "n_vcm", "n_inner"}
    assert device_pairs.pairs(device_pairs.transistors(driver), device_pairs.DRIVER, "d_") == {
        "n_d_sample_b-n_vdd", "n_d_sample_b-n_on", "n_on-n_vdd"}


def test_bench_list_follows_the_netlists():
    paths = [NETLISTS / "vitsar_bottom_switch.spice", NETLISTS / "vitsar_switch_driver.spice"]
    missing = [str(path) for path in paths if not path.exists()]
    assert not missing, "run make netlists first: " + ", ".join(missing)
    expected = device_pairs.bench_pairs(*(path.read_text() for path in paths))
    assert bench_list() == {normal(name) for name in expected}


def test_netlist_without_transistors_fails():
    with pytest.raises(device_pairs.NetlistError):
        device_pairs.bench_pairs("R1 a b 1k\n", "XMC ON sample_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts/device_pairs.py"), "/nonexistent", "/nonexistent"],
                            capture_output=True, text=True)
    assert result.returncode == 1
