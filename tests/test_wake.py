import pytest

from measure.wake import SAMPLE_TO_VALID, wake_error
from measure.waves import WaveError

WAKE = 100e-6


def readings(codes, first_sample=12.9e-6):
    """Readings of consecutive conversions after WAKE, 10 us apart."""
    return [(WAKE + first_sample + 10e-6 * index + SAMPLE_TO_VALID, code)
            for index, code in enumerate(codes)]


def test_second_against_first_settled():
    # samples at +12.9, 22.9, 32.9, 42.9, 52.9, 62.9 us: the fifth is the first past 50 us
    result = wake_error(readings([660, 663, 664, 664, 665, 665]), WAKE)
    assert result == (5, 660, 665, 665)


def test_sign_does_not_hide():
    assert wake_error(readings([670, 666, 665, 665, 665, 665]), WAKE)[0] == 5
    assert wake_error(readings([660, 666, 665, 665, 665, 665]), WAKE)[0] == 5


def test_readings_before_wake_are_ignored():
    early = [(WAKE - 5e-6, 100)]
    assert wake_error(early + readings([665, 665, 665, 665, 665, 665]), WAKE)[0] == 0


def test_unsettled_reference_fails():
    with pytest.raises(WaveError, match="differ"):
        wake_error(readings([660, 663, 664, 664, 665, 668]), WAKE)


def test_short_records_fail():
    with pytest.raises(WaveError):
        wake_error([], WAKE)
    with pytest.raises(WaveError, match="sampled"):
        wake_error(readings([665, 665, 665]), WAKE)
    with pytest.raises(WaveError, match="after the settled"):
        wake_error(readings([665, 665, 665, 665, 665]), WAKE)
