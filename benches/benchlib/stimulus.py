"""NRZ sources for ngspice."""

import math

import numpy as np

# Fraction of a raised-cosine edge spent between its 10% and 90% points
_COSINE_10 = math.acos(0.8) / math.pi
_COSINE_SPAN = 1.0 - 2.0 * _COSINE_10


def edge_shape(shape, points):
    """Times (0 to 1 of the whole edge) and levels (0 to 1) of one rising edge, and its 10-90% span."""
    if shape == "linear":
        return np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.8
    if shape != "cosine":
        raise ValueError(f"edge shape {shape!r} is neither 'cosine' nor 'linear'")
    if points < 3:
        raise ValueError(f"a cosine edge needs at least 3 points, not {points}")

    # Put the 10%, 50% and 90% points on exact corners so the PWL keeps them
    x = np.union1d(np.linspace(0.0, 1.0, points), [_COSINE_10, 0.5, 1.0 - _COSINE_10])
    return x, 0.5 - 0.5 * np.cos(np.pi * x), _COSINE_SPAN


def nrz_points(bits, ui=62.5e-12, edge=15e-12, high=1.0, low=0.0, start=0.0, offsets=None,
               shape="cosine", points=9):
    """Time and voltage corners of the p side, with each edge crossing mid-level at its nominal time.

    offsets[k] moves the edge that starts bit k, so the first entry is unused.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if not (ui > 0 and edge > 0 and start >= 0 and high != low):
        raise ValueError(f"bad source values: ui={ui} edge={edge} start={start} high={high} low={low}")
    if offsets is None:
        offsets = np.zeros(len(bits))
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != bits.shape:
        raise ValueError(f"{len(offsets)} edge offsets given for {len(bits)} bits")

    x, y, span = edge_shape(shape, points)
    width = edge / span

    times = [0.0]
    values = [high if bits[0] else low]
    for k in np.flatnonzero(np.diff(bits)) + 1:
        centre = start + k * ui + offsets[k]
        first = centre - width / 2
        if first <= times[-1]:
            raise ValueError(f"edge of bit {k} at {centre:.4e} s overlaps the previous one or time 0")
        rise = y if bits[k] else 1.0 - y
        times.extend(first + x * width)
        values.extend(low + (high - low) * rise)

    # Hold the last bit to the end of its unit interval
    end = start + len(bits) * ui
    if end > times[-1]:
        times.append(end)
        values.append(values[-1])
    return np.array(times), np.array(values)


def pwl_text(times, values, per_line=6):
    """An ngspice pwl(...) value, broken onto continuation lines."""
    pairs = [f"{t:.10e} {v:.9g}" for t, v in zip(times, values)]
    lines = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def nrz_pwl(bits, ui=62.5e-12, edge=15e-12, high=1.0, low=0.0, start=0.0, offsets=None,
            shape="cosine", points=9):
    """PWL values for the p and n sides of a differential NRZ source, as (p_text, n_text).

    The n side is the mirror of p about the mid-level, so the pair crosses at each nominal edge time.
    """
    times, values = nrz_points(bits, ui, edge, high, low, start, offsets, shape, points)
    return pwl_text(times, values), pwl_text(times, high + low - values)
