"""PRBS patterns for the lane benches."""

import numpy as np


def _lfsr(n, seed, length, tap):
    """Output of a Fibonacci LFSR for x^length + x^tap + 1, each bit also being the newest state bit."""
    if n < 0:
        raise ValueError(f"bit count {n} is negative")
    mask = (1 << length) - 1
    if not 0 < seed <= mask:
        raise ValueError(f"seed {seed:#x} must be a nonzero {length}-bit value")

    state = seed
    bits = np.empty(n, dtype=np.uint8)
    for index in range(n):
        bit = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits


def prbs7(n, seed=0x7F):
    return _lfsr(n, seed, 7, 6)


def prbs31(n, seed=0x7FFFFFFF):
    return _lfsr(n, seed, 31, 28)


def lane_pattern(n_prbs, preamble=16, seed=0x7F):
    """A 1010 preamble that starts with 1, then PRBS7."""
    if preamble < 0:
        raise ValueError(f"preamble length {preamble} is negative")
    lead = np.arange(preamble) % 2 == 0
    return np.concatenate([lead.astype(np.uint8), prbs7(n_prbs, seed)])
