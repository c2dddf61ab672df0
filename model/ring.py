"""Gated ring model"""

from dataclasses import dataclass

import numpy as np

UI = 62.5e-12
CODES = 256
BANDS = (0, 1)


# Frequency against DAC fingers

class RingTuning:
    def __init__(self, fingers_hz, vcc_pct_per_pct=0.0, temp_pct_per_c=0.0):
        points = np.asarray(fingers_hz, dtype=float)
        if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
            raise ValueError(f"fingers_hz must be two or more (fingers, hz) pairs, not shape {points.shape}")
        if not np.isfinite(points).all() or (points[:, 1] <= 0).any():
            raise ValueError("every ring point must be finite with a positive frequency")
        if not (np.isfinite(vcc_pct_per_pct) and np.isfinite(temp_pct_per_c)):
            raise ValueError("the supply and temperature slopes must be finite")
        points = points[np.argsort(points[:, 0])]
        if (np.diff(points[:, 0]) == 0).any():
            raise ValueError("two ring points have the same finger count")
        if (np.diff(points[:, 1]) >= 0).any():
            raise ValueError("the ring frequency must fall as the finger count rises")
        self.points = points
        self.vcc_pct_per_pct = float(vcc_pct_per_pct)
        self.temp_pct_per_c = float(temp_pct_per_c)

    @staticmethod
    def fingers(band, code):
        if band not in BANDS:
            raise ValueError(f"band {band} is neither 0 nor 1")
        if int(code) != code or not 0 <= code < CODES:
            raise ValueError(f"code {code} is not a whole number from 0 to {CODES - 1}")
        return 512 + 256 * band + (2 if band == 0 else 3) * int(code)

    def frequency_at(self, fingers):
        """Free-running frequency at a finger count, linear between points and beyond the ends."""
        x, y = self.points[:, 0], self.points[:, 1]
        fingers = np.asarray(fingers, dtype=float)
        k = np.clip(np.searchsorted(x, fingers) - 1, 0, len(x) - 2)
        return y[k] + (fingers - x[k]) * (y[k + 1] - y[k]) / (x[k + 1] - x[k])

    def frequency(self, band, code, vcc_pct=0.0, temp_c=0.0):
        """Frequency at a code, with vcc moved by vcc_pct % and the temperature by temp_c degrees."""
        nominal = self.frequency_at(self.fingers(band, code))
        return float(nominal * (1 + self.vcc_pct_per_pct * vcc_pct / 100)
                     * (1 + self.temp_pct_per_c * temp_c / 100))

    def code_for(self, target_hz):
        """(band, code) nearest target_hz, in band 0 wherever band 0 reaches it."""
        if not (np.isfinite(target_hz) and target_hz > 0):
            raise ValueError(f"target {target_hz} Hz is not a positive frequency")
        nearest = []
        for band in BANDS:
            frequencies = np.array([self.frequency(band, code) for code in range(CODES)])
            code = int(np.argmin(np.abs(frequencies - target_hz)))
            if frequencies.min() <= target_hz <= frequencies.max():
                return band, code
            nearest.append((abs(frequencies[code] - target_hz), band, code))
        _, band, code = min(nearest)
        return band, code


# Sampling phase after a reset

@dataclass(frozen=True)
class PhaseLaw:
    first_coefficients: tuple
    delta1_ui: float
    spacing_ui: float
    stage_delay_ui: float
    x_range: tuple
    first_error_ui: float
    later_error_ui: float
    cases: int
    table: tuple = ()

    @classmethod
    def fit(cls, cases, stage_delay_ui, form="quadratic"):
        """Phase law from ring cases (offset_ui, gap_ui, phases), phases[n - 1] for the n-th sample.

        form "table" runs the first-sample law straight between the mean phase at each offset, for
        cases that one polynomial does not follow (an edge that one ring position no longer recalls).
        """
        if form not in ("quadratic", "table"):
            raise ValueError(f"phase law form {form} is neither quadratic nor table")
        if not (np.isfinite(stage_delay_ui) and 0.5 < stage_delay_ui < 2):
            raise ValueError(f"stage delay {stage_delay_ui} UI is not a plausible ring stage delay")
        cases = list(cases)
        if not cases:
            raise ValueError("no ring cases given")
        offsets, edges, first, later_n, later_rise = [], [], [], [], []
        for number, case in enumerate(cases):
            try:
                offset, gap, phases = case
            except (TypeError, ValueError):
                raise ValueError(f"case {number} is not (offset_ui, gap_ui, phases)") from None
            phases = np.asarray(phases, dtype=float)
            if phases.ndim != 1 or len(phases) < 1:
                raise ValueError(f"case {number} has no phases")
            if not (np.isfinite([offset, gap]).all() and np.isfinite(phases).all()):
                raise ValueError(f"case {number} holds a non-finite value")
            offsets.append(offset)
            edges.append(offset - gap * (stage_delay_ui - 1))
            first.append(phases[0])
            n = np.arange(2, len(phases) + 1)
            later_n.extend(n)
            later_rise.extend(phases[1:] - phases[0])

        # First sample against the edge's time relative to the free-running ring
        x = np.array(edges)
        first = np.array(first)
        distinct = len(np.unique(np.round(offsets, 9)))
        if distinct < 2:
            raise ValueError("the first-sample law needs cases at two or more edge offsets")
        coefficients = np.polyfit(x, first, 2 if distinct >= 3 else 1)
        first_error = float(np.max(np.abs(np.polyval(coefficients, x) - first)))
        table = ()
        if form == "table":
            keys = np.round(x, 9)
            points = sorted((float(k), float(first[keys == k].mean())) for k in np.unique(keys))
            table = tuple(points)
            first_error = float(np.max(np.abs(np.interp(x, *zip(*points)) - first)))

        # Later samples: phase_n = phase_1 + delta1 + (n - 1) d
        later_n = np.array(later_n, dtype=float)
        if len(np.unique(later_n)) < 2:
            raise ValueError("the later-sample law needs three or more samples in a case")
        design = np.column_stack([np.ones_like(later_n), later_n - 1])
        (delta1, spacing), *_ = np.linalg.lstsq(design, np.array(later_rise), rcond=None)
        later_error = float(np.max(np.abs(design @ [delta1, spacing] - later_rise)))

        return cls(tuple(float(c) for c in coefficients), float(delta1), float(spacing), float(stage_delay_ui),
                   (float(x.min()), float(x.max())), first_error, later_error, len(cases), table)

    def first(self, x):
        """First-sample phase (UI); beyond the fitted offsets the law goes on as a line."""
        x = np.asarray(x, dtype=float)
        low, high = self.x_range
        inside = np.clip(x, low, high)
        if self.table:
            points, values = (np.array(column) for column in zip(*self.table))
            return np.interp(inside, points, values) + self.slope(x) * (x - inside)
        slope = np.polyval(np.polyder(self.first_coefficients), inside)
        return np.polyval(self.first_coefficients, inside) + slope * (x - inside)

    def slope(self, x):
        low, high = self.x_range
        inside = np.clip(np.asarray(x, dtype=float), low, high)
        if self.table:
            points, values = (np.array(column) for column in zip(*self.table))
            segment = np.clip(np.searchsorted(points, inside, side="right") - 1, 0, len(points) - 2)
            return (values[segment + 1] - values[segment]) / (points[segment + 1] - points[segment])
        return np.polyval(np.polyder(self.first_coefficients), inside)

    def phase(self, n, x, scale=1.0):
        """Phase (UI) of the n-th sample after a reset, its spacing scaled by scale."""
        n = np.asarray(n, dtype=float)
        later = scale * (self.delta1_ui + (n - 1) * (1 + self.spacing_ui)) - (n - 1)
        return self.first(x) + np.where(n > 1, later, 0.0)

    def summary(self):
        terms = " ".join(f"{c:+.4f}" for c in self.first_coefficients)
        shape = (f"straight between {' '.join(f'({x:+.3f}, {y:.3f})' for x, y in self.table)}" if self.table
                 else f"polynomial {terms}")
        return (f"phase law from {self.cases} cases at {self.stage_delay_ui:.4f} UI a stage: "
                f"first sample {float(self.first(0.0)):.3f} UI on time, {shape} in x from "
                f"{self.x_range[0]:+.3f} to {self.x_range[1]:+.3f} UI (within {self.first_error_ui:.3f} UI), "
                f"delta1 {self.delta1_ui:+.4f} UI, d {self.spacing_ui:+.4f} UI a sample "
                f"(within {self.later_error_ui:.3f} UI)")

    __str__ = summary


# Event model

class GatedRing:
    def __init__(self, phase_law, stage_delay_ui=None):
        self.law = phase_law
        self.stage_delay_ui = phase_law.stage_delay_ui if stage_delay_ui is None else float(stage_delay_ui)
        if not (np.isfinite(self.stage_delay_ui) and self.stage_delay_ui > 0):
            raise ValueError(f"stage delay {stage_delay_ui} UI is not positive")
        self.scale = self.stage_delay_ui / phase_law.stage_delay_ui

    @classmethod
    def at_error(cls, phase_law, freq_err_pct):
        """The ring running freq_err_pct % fast (negative: slow) against 1 GHz between resets."""
        if not (np.isfinite(freq_err_pct) and freq_err_pct > -100):
            raise ValueError(f"frequency error {freq_err_pct} % is not usable")
        return cls(phase_law, 1 / (1 + freq_err_pct / 100))

    def edge_offsets(self, edge_times, edge_bits, ui=UI):
        """x of each reset (UI): its time against the free-running ring's expectation from the last one."""
        gaps = np.diff(edge_bits)
        x = np.zeros(len(edge_times))
        x[1:] = np.diff(edge_times) / ui - gaps * self.stage_delay_ui
        return x

    def instants_by_index(self, edge_times, edge_bits, bit_count, ui=UI):
        """Sampling instant of each bit, with edge_bits[i] the bit that starts at rising edge i.

        Bits before the first rising edge have no reset to follow and get NaN.
        """
        edge_times = np.asarray(edge_times, dtype=float)
        edge_bits = np.asarray(edge_bits)
        if edge_times.ndim != 1 or edge_times.shape != edge_bits.shape or len(edge_times) == 0:
            raise ValueError("edge times and edge bits must be equal non-empty 1-D arrays")
        if not np.isfinite(edge_times).all() or (np.diff(edge_times) <= 0).any():
            raise ValueError("edge times must be finite and increasing")
        if (np.diff(edge_bits) <= 0).any() or edge_bits[0] < 0 or edge_bits[-1] >= bit_count:
            raise ValueError("edge bits must be increasing bit indices inside the pattern")

        x = self.edge_offsets(edge_times, edge_bits, ui)
        bits = np.arange(bit_count)
        owner = np.searchsorted(edge_bits, bits, side="right") - 1
        instants = np.full(bit_count, np.nan)
        valid = owner >= 0
        n = bits[valid] - edge_bits[owner[valid]] + 1
        phase = self.law.phase(n, x[owner[valid]], self.scale)
        instants[valid] = edge_times[owner[valid]] + ui * (phase + n - 1)
        return instants

    def sampling_instants(self, rising_edges, bit_times, ui=UI):
        """Sampling instant of each bit from the rising data edges at the sampler pins (s).

        Each edge belongs to the bit whose start time is nearest, which must be within half a UI.
        """
        rising_edges = np.asarray(rising_edges, dtype=float)
        bit_times = np.asarray(bit_times, dtype=float)
        if bit_times.ndim != 1 or len(bit_times) == 0 or not np.isfinite(bit_times).all():
            raise ValueError("bit times must be a finite non-empty 1-D array")
        if (np.diff(bit_times) <= 0).any():
            raise ValueError("bit times must be increasing")
        if rising_edges.ndim != 1 or not np.isfinite(rising_edges).all():
            raise ValueError("rising edges must be a finite 1-D array")
        nearest = np.zeros(len(rising_edges), dtype=int)
        if len(bit_times) > 1:
            after = np.clip(np.searchsorted(bit_times, rising_edges), 1, len(bit_times) - 1)
            before = after - 1
            closer = np.abs(bit_times[after] - rising_edges) < np.abs(rising_edges - bit_times[before])
            nearest = np.where(closer, after, before)
        if (np.abs(bit_times[nearest] - rising_edges) >= ui / 2).any():
            raise ValueError("a rising edge lies half a UI or more from every bit start")
        return self.instants_by_index(rising_edges, nearest, len(bit_times), ui)
