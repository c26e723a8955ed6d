import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ramp_codes():
    with open(os.path.join(ROOT, "benches/ramp.sp")) as handle:
        text = handle.read()
    found = dict(re.findall(r"\b(code\d)=(\d+)", text))
    return [int(found[f"code{index}"]) for index in range(1, 9)]


def test_every_bit_varies_with_its_own_pattern():
    codes = ramp_codes()
    patterns = [tuple((code >> bit) & 1 for code in codes) for bit in range(10)]
    assert all(0 < sum(pattern) < len(codes) for pattern in patterns)
    assert len(set(patterns)) == 10


def test_points_span_the_range():
    codes = ramp_codes()
    assert codes == sorted(codes)
    assert codes[0] < 128 and codes[-1] > 896
