"""Gated ring model"""

import numbers
from dataclasses import dataclass

import numpy as np

UI = 62.5e-12
CODES = 256
BANDS = (0, 1, 2, 3)

# Counts of one acquisition window: 1 GHz, the band search's limit at code 255, the time-out
TARGET_COUNT = 2048
BAND_COUNT = 1950
TOLERANCE_COUNT = 6


def _real(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not np.isfinite(value):
        raise ValueError(f"{where} must be a finite number, not {value!r}")
    return float(value)


# Frequency against coarse band and DAC code

class RingTuning:
    def __init__(self, band_points, vcc_pct_per_pct=0.0, temp_pct_per_c=0.0):
        if not isinstance(band_points, dict) or not band_points:
            raise ValueError("band_points must map one or more bands to their (code, hz) points")
        self.points = {}
        for band, pairs in band_points.items():
            if isinstance(band, bool) or band not in BANDS:
                raise ValueError(f"band {band!r} is not one of {BANDS}")
            try:
                pairs = [tuple(pair) for pair in pairs]
            except TypeError:
                raise ValueError(f"band {band} points must be (code, hz) pairs") from None
            if len(pairs) < 2 or any(len(pair) != 2 for pair in pairs):
                raise ValueError(f"band {band} needs two or more (code, hz) pairs")
            points = np.array([[_real(code, f"band {band} code"), _real(hz, f"band {band} frequency")]
                               for code, hz in pairs])
            if (points[:, 1] <= 0).any():
                raise ValueError(f"band {band} has a frequency that is not positive")
            if (points[:, 0] < 0).any() or (points[:, 0] > CODES - 1).any():
                raise ValueError(f"band {band} has a code outside 0 to {CODES - 1}")
            points = points[np.argsort(points[:, 0], kind="stable")]
            if (np.diff(points[:, 0]) == 0).any():
                raise ValueError(f"band {band} has two points at the same code")
            if (np.diff(points[:, 1]) >= 0).any():
                raise ValueError(f"band {band}: the frequency must fall as the code rises")
            self.points[int(band)] = points
        self.vcc_pct_per_pct = _real(vcc_pct_per_pct, "vcc_pct_per_pct")
        self.temp_pct_per_c = _real(temp_pct_per_c, "temp_pct_per_c")

        # Refuse a line that runs out to a frequency at or below zero before a band's last code
        for band in self.bands():
            if self.frequency(band, CODES - 1) <= 0:
                raise ValueError(f"band {band} extrapolates to a frequency at or below zero at code {CODES - 1}")

    @classmethod
    def from_plant(cls, ring):
        """Tuning from a plant file's ring section; any missing, garbled or out-of-range entry fails."""
        if not isinstance(ring, dict):
            raise ValueError("the ring section must be an object")
        table = ring.get("band_code_hz")
        if not isinstance(table, dict) or not table:
            raise ValueError("the ring section has no band_code_hz table")
        band_points = {}
        for key, pairs in table.items():
            if key not in {str(band) for band in BANDS}:
                raise ValueError(f"band_code_hz has an unknown band {key!r}")
            if not isinstance(pairs, list) or len(pairs) < 2:
                raise ValueError(f"band_code_hz[{key}] needs two or more [code, hz] pairs")
            for index, pair in enumerate(pairs):
                if not isinstance(pair, list) or len(pair) != 2:
                    raise ValueError(f"band_code_hz[{key}][{index}] is not a [code, hz] pair")
            codes = [_real(pair[0], f"band_code_hz[{key}] code") for pair in pairs]
            if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
                raise ValueError(f"band_code_hz[{key}] codes must increase")
            band_points[int(key)] = pairs
        for name in ("vcc_pct_per_pct", "temp_pct_per_c"):
            if name not in ring:
                raise ValueError(f"the ring section has no {name}")
        return cls(band_points, ring["vcc_pct_per_pct"], ring["temp_pct_per_c"])

    def to_plant(self):
        """The tuning as a plant file's ring entries (band_code_hz and both slopes)."""
        table = {str(band): [[int(code) if code == int(code) else float(code), float(hz)]
                             for code, hz in self.points[band]] for band in self.bands()}
        return {"band_code_hz": table, "vcc_pct_per_pct": self.vcc_pct_per_pct,
                "temp_pct_per_c": self.temp_pct_per_c}

    def bands(self):
        return tuple(sorted(self.points))

    def frequency(self, band, code, vcc_pct=0.0, temp_c=0.0):
        """Frequency at a band and code, linear in code between points and beyond them, with vcc moved
        by vcc_pct % and the temperature by temp_c degrees."""
        if isinstance(band, bool) or band not in self.points:
            raise ValueError(f"band {band!r} is not in this tuning (bands {self.bands()})")
        if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
            raise ValueError(f"code {code} is not a whole number from 0 to {CODES - 1}")
        x, y = self.points[band][:, 0], self.points[band][:, 1]
        k = int(np.clip(np.searchsorted(x, code) - 1, 0, len(x) - 2))
        nominal = y[k] + (code - x[k]) * (y[k + 1] - y[k]) / (x[k + 1] - x[k])
        return float(nominal * (1 + self.vcc_pct_per_pct * vcc_pct / 100)
                     * (1 + self.temp_pct_per_c * temp_c / 100))

    def nearest_code(self, band, target_hz):
        frequencies = np.array([self.frequency(band, code) for code in range(CODES)])
        return int(np.argmin(np.abs(frequencies - target_hz)))

    def code_for(self, target_hz):
        """(band, code) that the logic's search keeps for target_hz.

        The first band whose code 255 is at or below 1,950/2,048 of the target, else the slowest band,
        then its nearest code. When that code is more than 6 counts slow, the band before is taken.
        """
        if isinstance(target_hz, bool) or not isinstance(target_hz, numbers.Real) or not (
                np.isfinite(target_hz) and target_hz > 0):
            raise ValueError(f"target {target_hz} Hz is not a positive frequency")
        bands = self.bands()
        limit = BAND_COUNT / TARGET_COUNT * target_hz
        index = next((index for index, band in enumerate(bands)
                      if self.frequency(band, CODES - 1) <= limit), len(bands) - 1)
        band = bands[index]
        code = self.nearest_code(band, target_hz)
        miss = target_hz - self.frequency(band, code)
        if index > 0 and miss > TOLERANCE_COUNT / TARGET_COUNT * target_hz:
            band = bands[index - 1]
            code = self.nearest_code(band, target_hz)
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
