import os
import tomllib

import klayout.db as kdb
import pytest

from measure import layout_rules

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "layout_rules.toml")

with open(CASES, "rb") as handle:
    TABLE = tomllib.load(handle)


def write_gds(path, rects):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for name, x1, y1, x2, y2 in rects:
        number, datatype = layout_rules.LAYERS[name]
        box = kdb.DBox(x1, y1, x2, y2)
        top.shapes(layout.layer(number, datatype)).insert(box)
    layout.write(str(path))
    return str(path)


def case_rects(case):
    rects = list(case["rects"])
    if case.get("base", True):
        rects = TABLE["base"]["rects"] + rects
    return rects


@pytest.mark.parametrize("case", TABLE["case"], ids=[case["name"] for case in TABLE["case"]])
def test_case(tmp_path, case):
    counts, _ = layout_rules.check(write_gds(tmp_path / "case.gds", case_rects(case)))
    for rule, expected in case["expect"].items():
        assert counts[rule] == expected, f"{rule}: {counts[rule]} against {expected}"
    others = {rule: count for rule, count in counts.items() if rule not in case["expect"]}
    assert not any(others.values()), others


def test_every_rule_group_is_broken_by_some_case():
    broken = {rule for case in TABLE["case"] for rule, count in case["expect"].items() if count}
    groups = {rule.split(".")[0] for rule in broken}
    assert {"LU", "M1", "M2", "M3", "M4", "M5", "TM2"} <= groups


def test_main_prints_the_total(tmp_path, capsys):
    rects = TABLE["base"]["rects"] + [["Activ", 30.0, 0.0, 31.0, 1.0],
                                      ["Metal2", 5.0, 0.0, 5.44, 3.0],
                                      ["Metal2", 5.67, 0.0, 5.87, 3.0]]
    assert layout_rules.main([write_gds(tmp_path / "two.gds", rects)]) == 0
    out = capsys.readouterr().out
    assert "violations = 2" in out.splitlines()


def test_missing_layer_fails(tmp_path):
    rects = [rect for rect in TABLE["base"]["rects"] if rect[0] != "pSD"]
    with pytest.raises(layout_rules.RuleError, match="pSD"):
        layout_rules.check(write_gds(tmp_path / "nopsd.gds", rects))
    assert layout_rules.main([str(tmp_path / "nopsd.gds")]) == 1


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(layout_rules.RuleError):
        layout_rules.check(str(path))
    assert layout_rules.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert layout_rules.main([str(tmp_path / "none.gds")]) == 1
