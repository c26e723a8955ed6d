import pytest

from measure.droop import differential_droop, held_change, probed_top, worst_droop
from measure.waves import WaveError

ARRAY = 3.7e-12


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
    polarity, value = worst_droop(charges(*small, *large), 1e-12, 1e-12)
    assert polarity == "negative" and value == pytest.approx(3e-4)
    polarity, value = worst_droop(charges(*large, *small), 1e-12, 1e-12)
    assert polarity == "positive" and value == pytest.approx(3e-4)


def test_missing_or_bad_input_fails():
    figures = charges(1e-16, 0.0, 1e-16, 0.0)
    del figures["charge_n_negative"]
    with pytest.raises(WaveError):
        worst_droop(figures, ARRAY, ARRAY)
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
