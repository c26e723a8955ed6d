import pytest

from measure.supply import largest_shift, mean_code
from measure.waves import WaveError
from tests.test_codes import VDD, pulse_train


def vectors(code_list):
    time, valid, bits = pulse_train(code_list)
    found = {"time": time, "valid": valid}
    found.update({f"dout{9 - row}": bits[row] for row in range(10)})
    return found


def test_mean_code_known_answer():
    assert mean_code(vectors([664, 666]), VDD) == pytest.approx(665.0)
    assert mean_code(vectors([665, 666]), VDD) == pytest.approx(665.5)


def test_shift_sign_does_not_hide():
    assert largest_shift(665.0, {"a": 664.25, "b": 665.5}) == ("a", pytest.approx(0.75))
    assert largest_shift(665.0, {"b": 665.5, "a": 664.25}) == ("a", pytest.approx(0.75))
    assert largest_shift(665.0, {"a": 665.5, "b": 666.25})[1] == pytest.approx(1.25)


def test_reading_count_and_empty_runs():
    with pytest.raises(WaveError):
        mean_code(vectors([665]), VDD)
    with pytest.raises(WaveError):
        largest_shift(665.0, {})
