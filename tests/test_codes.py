import numpy as np
import pytest

from measure import codes
from measure.ramp import ramp_error
from measure.waves import WaveError, read_wrdata

VDD = 1.2


def pulse_train(code_list, period=10e-6, width=0.5e-6, step=50e-9):
    """Waveforms of valid and dout for a list of codes, one valid pulse per period."""
    time = np.arange(0, period * len(code_list), step)
    valid = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    for index, code in enumerate(code_list):
        start = index * period + 7e-6
        valid[(time >= start) & (time < start + width)] = VDD
        held = time >= index * period + 6e-6
        for bit in range(10):
            bits[9 - bit, held] = VDD * ((code >> bit) & 1)
    return time, valid, bits


def test_codes_read_msb_first():
    time, valid, bits = pulse_train([71, 948, 512])
    read = [code for _, code in codes.valid_codes(time, valid, list(bits), VDD / 2)]
    assert read == [71, 948, 512]


def test_reversed_bits_read_otherwise():
    time, valid, bits = pulse_train([71])
    read = codes.valid_codes(time, valid, list(bits[::-1]), VDD / 2)
    assert read[0][1] != 71


def test_reading_waits_for_valid():
    time, valid, bits = pulse_train([5, 6])
    valid[: len(time) // 2] = 0
    assert [code for _, code in codes.valid_codes(time, valid, list(bits), VDD / 2)] == [6]


def test_half_level_bit_fails():
    time, valid, bits = pulse_train([1])
    bits[9, :] = VDD / 2
    with pytest.raises(WaveError):
        codes.valid_codes(time, valid, list(bits), VDD / 2)


def test_ideal_code_thresholds():
    lsb = 1.0 / 512
    assert codes.ideal_code(0.3, 1.0) == 665
    assert codes.ideal_code(codes.centre(71, 1.0), 1.0) == 71
    assert codes.ideal_code(codes.centre(71, 1.0) + 0.49 * lsb, 1.0) == 71
    assert codes.ideal_code(codes.centre(71, 1.0) + 0.51 * lsb, 1.0) == 72
    assert codes.ideal_code(-codes.centre(700, 1.0), 1.0) == 322


def test_largest_error_both_orders():
    assert codes.largest_error([70, 950], [71, 948]) == 2
    assert codes.largest_error([950, 70], [948, 71]) == 2
    with pytest.raises(WaveError):
        codes.largest_error([1, 2], [1])


def write_ramp(path, code_list, expected):
    time, valid, bits = pulse_train(code_list)
    column = np.zeros_like(time)
    for index, code in enumerate(expected):
        column[time >= index * 10e-6] = code * 1e-3
    names = ["time", "valid"] + [f"dout{bit}" for bit in range(9, -1, -1)] + ["expected"]
    data = np.column_stack([time, valid, *bits, column])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_ramp_error_known_answer(tmp_path):
    path = tmp_path / "ramp.txt"
    write_ramp(path, [71, 189, 336], [71, 187, 336])
    error, read, wanted = ramp_error(read_wrdata(path), VDD, 3)
    assert (error, read, wanted) == (2, [71, 189, 336], [71, 187, 336])


def test_ramp_counts_readings(tmp_path):
    path = tmp_path / "ramp.txt"
    write_ramp(path, [71, 187], [71, 187])
    with pytest.raises(WaveError):
        ramp_error(read_wrdata(path), VDD, 8)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time valid\n0 1\n1e-9 x\n")
    with pytest.raises(WaveError):
        read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time valid dout9\n0 1\n")
    with pytest.raises(WaveError):
        read_wrdata(short)


def test_missing_vector(tmp_path):
    path = tmp_path / "ramp.txt"
    write_ramp(path, [71], [71])
    vectors = read_wrdata(path)
    del vectors["dout3"]
    with pytest.raises(WaveError):
        ramp_error(vectors, VDD, 1)
