"""Front-end model"""

from dataclasses import dataclass

import numpy as np

UI = 62.5e-12
SETTLE_PERIODS = 2

# Share of a raised-cosine edge spent between its 10% and 90% points
COSINE_SPAN = 1 - 2 * np.arccos(0.8) / np.pi


def checked_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 2 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a sequence of two or more 0 and 1")
    if bits.min() == bits.max():
        raise ValueError("the pattern never changes")
    return bits.astype(np.int8)


def driver_voltage(bits, ui, edge_s, amplitude, oversample):
    """Open-circuit differential driver voltage (+-amplitude) over one period, with raised-cosine
    edges centred on each boundary."""
    count = len(bits)
    dt = ui / oversample
    t = np.arange(count * oversample) * dt
    level = np.where(bits == 1, amplitude, -amplitude)

    # Place each sample on its own bit, then blend across the nearest boundary
    held = level[(np.arange(len(t)) // oversample) % count]
    boundary = np.rint(t / ui).astype(int)
    offset = t - boundary * ui
    width = edge_s / COSINE_SPAN
    near = np.abs(offset) < width / 2
    after = level[boundary[near] % count]
    before = level[(boundary[near] - 1) % count]
    shape = 0.5 - 0.5 * np.cos(np.pi * (offset[near] / width + 0.5))
    voltage = held.astype(float)
    voltage[near] = before + (after - before) * shape
    return t, voltage


def checked_driver(bits, ui, edge_s, swing, oversample):
    bits = checked_bits(bits)
    if not (ui > 0 and edge_s > 0 and swing > 0) or int(oversample) != oversample or oversample < 8:
        raise ValueError(f"bad driver values: ui {ui}, edge {edge_s}, swing {swing}, oversample {oversample}")
    if edge_s / COSINE_SPAN >= ui:
        raise ValueError(f"an edge of {edge_s} s does not fit in one UI")
    return bits, int(oversample)


def pad_spectrum(bits, ui, channel_s21, edge_s, swing, oversample):
    """Frequencies and spectrum of the differential pad voltage over one period.

    The driver is 50 ohm a side into the 50 ohm termination, so the pads see half its open-circuit
    voltage times S21, which is swing peak to peak with no channel. channel_s21 is S21 as a function
    of frequency between 50 ohm ports, pad capacitance included, or a line that has one (channel.Line).
    """
    t, drive = driver_voltage(bits, ui, edge_s, swing, oversample)
    f = np.fft.rfftfreq(len(t), t[1] - t[0])
    s21 = np.asarray(getattr(channel_s21, "s21", channel_s21)(f), dtype=complex)
    if s21.shape != f.shape or not np.isfinite(s21).all():
        raise ValueError("the channel S21 must give one finite value a frequency")
    return t, f, np.fft.rfft(drive) * s21 / 2


def pad_voltage(bits, ui, channel_s21, edge_s=15e-12, swing=0.8, oversample=64):
    """(t, v) differential at the pads over one period of the repeated pattern."""
    bits, oversample = checked_driver(bits, ui, edge_s, swing, oversample)
    t, _, pads = pad_spectrum(bits, ui, channel_s21, edge_s, swing, oversample)
    return t, np.fft.irfft(pads, len(t))


def waveform(bits, ui, channel_s21, ctle, limiter, edge_s=15e-12, swing=0.8, oversample=64):
    """(t, v) at the sampler input over one period of the repeated pattern bits.

    Bit k leaves the driver at t = k ui, so the output lags by the channel and chain delay.
    """
    bits, oversample = checked_driver(bits, ui, edge_s, swing, oversample)
    t, f, pads = pad_spectrum(bits, ui, channel_s21, edge_s, swing, oversample)
    ctle_out = np.fft.irfft(pads * ctle.response(f), len(t))

    # Run the limiter over repeated periods and keep the last one
    repeated = limiter.run(t[1] - t[0], np.tile(ctle_out, SETTLE_PERIODS + 1))
    return t, repeated[-len(t):]


@dataclass(frozen=True)
class Crossings:
    boundary: np.ndarray   # bit index that starts at the crossing
    time: np.ndarray       # s, inside one period
    deviation: np.ndarray  # s, against boundary ui + latency
    rising: np.ndarray
    slope: np.ndarray      # V/s at the crossing
    latency: float         # s
    ui: float
    bits: int

    @property
    def dcd(self):
        """Mean rising minus mean falling crossing (s)."""
        return float(self.deviation[self.rising].mean() - self.deviation[~self.rising].mean())

    @property
    def ddj_pp(self):
        return float(self.deviation.max() - self.deviation.min())

    def summary(self):
        return (f"{len(self.time)} crossings, latency {self.latency * 1e12:.1f} ps, data-dependent jitter "
                f"{self.ddj_pp / self.ui:.3f} UIpp, duty-cycle distortion {self.dcd / self.ui:+.4f} UI")


def periodic_latency(t, v, bits, ui):
    """Delay of v against the ideal NRZ of bits, from the peak of their circular correlation."""
    samples = len(t) // len(bits)
    ideal = np.where(bits[np.arange(len(t)) // samples] == 1, 1.0, -1.0)
    correlation = np.fft.irfft(np.fft.rfft(v) * np.conj(np.fft.rfft(ideal)), len(t))
    return int(np.argmax(correlation)) * (t[1] - t[0])


def crossings(t, v, bits, ui=UI, level=0.0):
    """Every crossing of level by the periodic waveform (t, v), matched to the data change it carries."""
    bits = checked_bits(bits)
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.ndim != 1 or t.shape != v.shape or not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("the waveform must be two finite 1-D arrays of equal length")
    if len(t) % len(bits) or len(t) < 4 * len(bits):
        raise ValueError(f"{len(t)} samples do not cover {len(bits)} bits at four or more a bit")
    dt = t[1] - t[0]
    period = len(bits) * ui
    if not np.allclose(np.diff(t), dt, rtol=1e-6, atol=0) or abs(len(t) * dt - period) > dt / 2:
        raise ValueError("the waveform must be one period on an even time grid")

    # Interpolate every sign change, the wrap included
    following = np.roll(v, -1)
    index = np.flatnonzero((v < 0) != (following < 0))
    fraction = v[index] / (v[index] - following[index])
    times = (t[index] + fraction * dt) % period
    rising = following[index] > v[index]
    slope = (following[index] - v[index]) / dt

    # Match each crossing to the nearest data change
    changes = np.flatnonzero(bits != np.roll(bits, 1))
    latency = periodic_latency(t, v, bits, ui)
    boundary = np.rint((times - latency) / ui).astype(int) % len(bits)
    if (len(times) != len(changes) or len(np.unique(boundary)) != len(boundary)
            or not np.isin(boundary, changes).all()):
        raise ValueError(f"{len(times)} crossings for {len(changes)} data changes, so the eye is closed")
    if (rising != (bits[boundary] == 1)).any():
        raise ValueError("a crossing goes the wrong way for its data change")

    # Deviation against the mean latency
    lag = (times - boundary * ui - latency + period / 2) % period - period / 2 + latency
    latency = float(lag.mean())
    order = np.argsort(boundary)
    return Crossings(boundary[order], times[order], (lag - latency)[order], rising[order], slope[order],
                     latency, ui, len(bits))
