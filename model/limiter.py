"""Limiting amplifier model"""

from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter, lfilter_zi

LEAST_POINTS = 8


@dataclass(frozen=True)
class Limiter:
    stages: int
    gain: float
    pole_hz: float
    limit_v: float

    def __post_init__(self):
        if int(self.stages) != self.stages or self.stages < 1:
            raise ValueError(f"stage count {self.stages} is not a positive whole number")
        for name in ("gain", "pole_hz", "limit_v"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {value} must be positive and finite")

    def small_signal(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (self.gain / (1 + s / (2 * np.pi * self.pole_hz))) ** self.stages

    def bandwidth_hz(self):
        return self.pole_hz * np.sqrt(2 ** (1 / self.stages) - 1)

    def drive(self, x):
        return self.limit_v * np.tanh(self.gain * x / self.limit_v)

    def run(self, dt, v_in):
        """Output samples for input samples v_in spaced dt apart, starting from rest at the first input.

        Each stage's drive is taken as linear between samples, and the one-pole response to it is
        exact over a step, so any dt is stable.
        """
        v = np.asarray(v_in, dtype=float)
        if v.ndim != 1 or len(v) < 2 or not np.isfinite(v).all():
            raise ValueError("the input must be a finite 1-D array of two or more samples")
        if not (np.isfinite(dt) and dt > 0):
            raise ValueError(f"time step {dt} is not positive")

        # Step coefficients for a drive ramped over one sample
        rate = 2 * np.pi * self.pole_hz * dt
        decay = np.exp(-rate)
        ramp = (1 - decay) / rate
        numerator = [1 - ramp, ramp - decay]

        denominator = [1, -decay]

        # Start every stage settled at its first drive
        settled = lfilter_zi(numerator, denominator)
        for _ in range(self.stages):
            u = self.drive(v)
            v, _ = lfilter(numerator, denominator, u, zi=settled * u[0])
        return v

    def summary(self):
        gain_db = 20 * self.stages * np.log10(self.gain)
        return (f"{self.stages} stages, {gain_db:.2f} dB, {self.bandwidth_hz() / 1e9:.2f} GHz "
                f"(pole {self.pole_hz / 1e9:.2f} GHz a stage), limited at {2 * self.limit_v * 1e3:.0f} mVppd")


def fit_limiter(frequencies_hz, gain_db, dc_in_v, dc_out_v, stages=4):
    """Limiter from an ac gain curve (dB) and a dc transfer (differential volts in and out)."""
    f = np.asarray(frequencies_hz, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    if f.ndim != 1 or f.shape != g.shape or len(f) < LEAST_POINTS:
        raise ValueError(f"the ac curve needs equal 1-D arrays of {LEAST_POINTS} or more points")
    if not (np.isfinite(f).all() and np.isfinite(g).all()) or f[0] <= 0 or (np.diff(f) <= 0).any():
        raise ValueError("the ac curve must be finite with positive, strictly increasing frequencies")
    dc_in = np.asarray(dc_in_v, dtype=float)
    dc_out = np.asarray(dc_out_v, dtype=float)
    if dc_in.ndim != 1 or dc_in.shape != dc_out.shape or len(dc_in) < 3:
        raise ValueError("the dc transfer needs equal 1-D arrays of 3 or more points")
    if not (np.isfinite(dc_in).all() and np.isfinite(dc_out).all()):
        raise ValueError("the dc transfer has a non-finite value")
    if dc_in.min() >= 0 or dc_in.max() <= 0:
        raise ValueError("the dc transfer must sweep through zero input")

    # Gain per stage from the low-frequency gain
    low_db = g[0]
    total = 10 ** (low_db / 20)
    if total <= 1:
        raise ValueError(f"low-frequency gain of {low_db:.2f} dB does not amplify")

    # Pole from the -3 dB frequency of the whole chain
    below = np.flatnonzero(g < low_db - 3)
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the gain never falls 3 dB below its low-frequency value")
    k = below[0]
    edge = np.exp(np.interp(low_db - 3, [g[k], g[k - 1]], [np.log(f[k]), np.log(f[k - 1])]))
    pole = edge / np.sqrt(2 ** (1 / stages) - 1)

    # Limit from the saturated output at both ends of the sweep
    order = np.argsort(dc_in)
    dc_in, dc_out = dc_in[order], dc_out[order]
    if len(np.unique(dc_in)) != len(dc_in):
        raise ValueError("the dc sweep repeats an input value")
    # The steepest point stands for the switching point, because a ramped transfer of a high-gain
    # chain switches a few mV off zero (lag and self-heating) and is flat at zero itself.
    slope = np.gradient(dc_out, dc_in)
    centre = slope.max()
    if centre <= 0:
        raise ValueError("the dc transfer does not rise through zero input")
    if max(slope[0], slope[-1]) > 0.1 * centre or dc_out[0] >= 0 or dc_out[-1] <= 0:
        raise ValueError("the dc transfer does not saturate at both ends of the sweep")
    gain = total ** (1 / stages)
    limit = (dc_out[-1] - dc_out[0]) / 2 / saturation(gain, stages)
    return Limiter(stages, float(gain), float(pole), float(limit))


def saturation(gain, stages):
    """Saturated chain output over the limit, with the first stage saturated and driving the rest."""
    level = 1.0
    for _ in range(stages - 1):
        level = np.tanh(gain * level)
    return level
