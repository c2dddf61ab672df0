"""CTLE model"""

from dataclasses import dataclass
from itertools import product

import numpy as np
from scipy.optimize import least_squares

LEAST_POINTS = 8


@dataclass(frozen=True)
class Ctle:
    dc_gain: float
    zero_hz: float
    pole1_hz: float
    pole2_hz: float
    fit_error_db: float = float("nan")

    def response(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (self.dc_gain * (1 + s / (2 * np.pi * self.zero_hz))
                / ((1 + s / (2 * np.pi * self.pole1_hz)) * (1 + s / (2 * np.pi * self.pole2_hz))))

    def gain_db(self, f):
        return 20 * np.log10(np.abs(self.response(f)))

    def boost_db(self, f):
        return self.gain_db(f) - 20 * np.log10(self.dc_gain)

    def summary(self):
        return (f"dc {20 * np.log10(self.dc_gain):.2f} dB, zero {self.zero_hz / 1e9:.3f} GHz, "
                f"poles {self.pole1_hz / 1e9:.3f} and {self.pole2_hz / 1e9:.3f} GHz, "
                f"fit within {self.fit_error_db:.2f} dB")


def magnitude_db(f, dc_db, log_zero, log_pole1, log_pole2):
    def corner(log_corner):
        return 10 * np.log10(1 + (f / np.exp(log_corner)) ** 2)
    return dc_db + corner(log_zero) - corner(log_pole1) - corner(log_pole2)


def checked_curve(frequencies_hz, gain_db):
    f = np.asarray(frequencies_hz, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    if f.ndim != 1 or f.shape != g.shape:
        raise ValueError(f"frequencies and gains must be equal 1-D arrays, not {f.shape} and {g.shape}")
    if len(f) < LEAST_POINTS:
        raise ValueError(f"{len(f)} points, at least {LEAST_POINTS} needed")
    if not (np.isfinite(f).all() and np.isfinite(g).all()):
        raise ValueError("a frequency or gain is not finite")
    if f[0] <= 0 or (np.diff(f) <= 0).any():
        raise ValueError("frequencies must be positive and strictly increasing")
    return f, g


def fit_ctle(frequencies_hz, gain_db):
    """Ctle whose magnitude follows gain_db (dB) at frequencies_hz in the least-squares sense."""
    f, g = checked_curve(frequencies_hz, gain_db)
    low, high = np.log(f[0] / 100), np.log(f[-1] * 100)

    def residual(p):
        return magnitude_db(f, *p) - g

    # Start from a grid of corners and keep the best
    corners = np.log(np.geomspace(f[0], f[-1], 4))
    best = None
    for zero, pole1, pole2 in product(corners, repeat=3):
        if not zero <= pole1 <= pole2:
            continue
        start = [g[0], zero, pole1, pole2]
        result = least_squares(residual, start, bounds=([-np.inf, low, low, low], [np.inf, high, high, high]))
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise RuntimeError(f"CTLE fit failed: {best.message}")

    dc_db, log_zero, log_pole1, log_pole2 = best.x
    pole1, pole2 = sorted(np.exp([log_pole1, log_pole2]))
    return Ctle(10 ** (dc_db / 20), float(np.exp(log_zero)), float(pole1), float(pole2),
                float(np.max(np.abs(best.fun))))


def fit_codes(frequencies_hz, curves):
    """{code: Ctle} from {code: gain_db}, every curve on the same frequencies."""
    if not curves:
        raise ValueError("no CTLE curves given")
    return {int(code): fit_ctle(frequencies_hz, gain) for code, gain in sorted(curves.items())}
