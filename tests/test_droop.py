import numpy as np
import pytest

from measure.droop import droop, worst_droop
from measure.waves import WaveError


def ramp(slope, offset=0.85):
    time = np.linspace(0, 12.2e-6, 1221)
    return time, offset + slope * time


def test_known_droop():
    # 20 V/s over 9 us is 0.18 mV
    assert droop(*ramp(-20.0)) == pytest.approx(0.18e-3, rel=1e-6)


def test_window_starts_after_sampling():
    time, held = ramp(0.0)
    held[time < 3e-6] = 0.0
    assert droop(time, held) == pytest.approx(0.0, abs=1e-12)


def test_worst_in_both_orders():
    small, large = ramp(-10.0), ramp(25.0, offset=-0.85)
    assert worst_droop({"positive": small, "negative": large})[0] == "negative"
    assert worst_droop({"negative": small, "positive": large})[0] == "positive"
    assert worst_droop({"a": large, "b": small})[1] == pytest.approx(0.225e-3, rel=1e-6)


def test_short_run_fails():
    time, held = ramp(-20.0)
    with pytest.raises(WaveError):
        droop(time[time < 10e-6], held[time < 10e-6])
    with pytest.raises(WaveError):
        worst_droop({})
