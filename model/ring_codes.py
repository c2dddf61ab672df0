"""Ring band and code choice."""

from collections import defaultdict

import numpy as np


def _bands(points):
    """{band: (codes, frequencies)} sorted by code, with a check that each band is monotonic."""
    grouped = defaultdict(list)
    for band, code, frequency in points:
        if not np.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"band {band} code {code}: frequency {frequency} is not a positive number")
        grouped[band].append((code, frequency))
    if not grouped:
        raise ValueError("no ring measurements given")

    bands = {}
    for band, pairs in grouped.items():
        codes, frequencies = np.array(sorted(pairs), dtype=float).T
        if len(codes) < 2 or (np.diff(codes) == 0).any():
            raise ValueError(f"band {band} needs two or more distinct codes, has {codes.tolist()}")
        steps = np.diff(frequencies)
        if not ((steps > 0).all() or (steps < 0).all()):
            raise ValueError(f"band {band} frequency is not monotonic in code: {frequencies.tolist()}")
        bands[band] = (codes, frequencies)
    return bands


def _frequency_at(codes, frequencies, code):
    return float(np.interp(code, codes, frequencies))


def pick_ring_code(points, target_hz=1e9):
    """(band, code, predicted_f, step_pct) for the target frequency.

    points holds (band, code, frequency_hz) measured at one corner. The band chosen is the one whose
    measured range holds the target nearest its middle. The code is the whole code whose
    interpolated frequency is nearest the target, and step_pct is the size of one code step there,
    in percent of that frequency.
    """
    bands = _bands(points)

    # Rank bands by where the target sits in their measured range
    placed = []
    for band, (codes, frequencies) in bands.items():
        low, high = frequencies.min(), frequencies.max()
        if low <= target_hz <= high:
            placed.append((abs((target_hz - low) / (high - low) - 0.5), band))
    if not placed:
        ranges = ", ".join(f"band {b}: {f.min():.4g} to {f.max():.4g} Hz" for b, (_, f) in bands.items())
        raise ValueError(f"{target_hz:.4g} Hz is outside every band ({ranges})")
    band = min(placed)[1]
    codes, frequencies = bands[band]

    # Invert the curve, then take the nearer whole code
    order = np.argsort(frequencies)
    exact = float(np.interp(target_hz, frequencies[order], codes[order]))
    candidates = [c for c in (np.floor(exact), np.ceil(exact)) if codes[0] <= c <= codes[-1]]
    code = min(candidates, key=lambda c: abs(_frequency_at(codes, frequencies, c) - target_hz))
    predicted = _frequency_at(codes, frequencies, code)

    # Step to the next code, or to the previous one at the top of the range
    neighbour = code + 1 if code + 1 <= codes[-1] else code - 1
    step = abs(_frequency_at(codes, frequencies, neighbour) - predicted)
    return band, int(code), predicted, 100.0 * step / predicted
