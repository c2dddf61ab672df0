"""PRBS tests."""

import numpy as np
import pytest

from benchlib.prbs import lane_pattern, prbs7, prbs31

# Opening of PRBS7 (x^7 + x^6 + 1) from the all-ones state
PRBS7_START = "00000010000011000010100011110010001011001110101001111101"


def longest_run(bits, value):
    longest = run = 0
    for bit in np.concatenate([bits, bits]):
        run = run + 1 if bit == value else 0
        longest = max(longest, run)
    return longest


def test_prbs7_known_start():
    bits = "".join(map(str, prbs7(len(PRBS7_START))))
    assert bits == PRBS7_START


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    print("checking period 127 over three periods")
    assert (bits[:127] == bits[127:254]).all() and (bits[:127] == bits[254:]).all()
    period = bits[:127]
    assert all((np.roll(period, shift) != period).any() for shift in range(1, 127))
    assert period.sum() == 64
    assert longest_run(period, 1) == 7 and longest_run(period, 0) == 6


@pytest.mark.parametrize("generator, taps, seed", [(prbs7, (6, 7), 0x5A), (prbs31, (28, 31), 0x12345678)])
def test_recurrence(generator, taps, seed):
    bits = generator(500, seed).astype(int)
    first, second = taps
    assert (bits[second:] == bits[second - first:-first] ^ bits[:-second]).all()


def test_prbs31_runs_and_balance():
    bits = prbs31(1 << 16)
    print(f"PRBS31 ones fraction {bits.mean():.4f} over {len(bits)} bits")
    assert abs(bits.mean() - 0.5) < 0.01
    assert "".join(map(str, bits[:31])) == "0" * 28 + "111"
    assert (bits[:127] != bits[127:254]).any()


def test_seeds_differ():
    assert (prbs7(127, 1) != prbs7(127)).any()
    assert (prbs31(200, 1) != prbs31(200)).any()


@pytest.mark.parametrize("call", [
    lambda: prbs7(10, 0), lambda: prbs7(10, 0x80), lambda: prbs31(10, 0), lambda: prbs31(10, 1 << 31),
    lambda: prbs7(-1), lambda: lane_pattern(10, -2),
])
def test_bad_arguments_raise(call):
    with pytest.raises(ValueError):
        call()


def test_lane_pattern():
    pattern = lane_pattern(127)
    assert len(pattern) == 143
    assert pattern[:16].tolist() == [1, 0] * 8
    assert (pattern[16:] == prbs7(127)).all()
    assert lane_pattern(5, preamble=3).tolist() == [1, 0, 1] + prbs7(5).tolist()
