"""Lane plant for the logic testbench."""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.ring import BANDS, RingTuning  # noqa: E402

BOOST_CODES = 8
NOMINAL_HZ = 1.0e9


class PlantError(ValueError):
    """A plant file that is missing, garbled or out of range."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def _section(data, key):
    value = data.get(key)
    if not isinstance(value, dict):
        raise PlantError(f"plant file has no '{key}' section")
    return value


class Plant:
    """The model's view of one corner: ring tuning, lock pull, front-end wake and error rates."""

    def __init__(self, data, source="plant"):
        if not isinstance(data, dict):
            raise PlantError(f"{source}: plant data must be a JSON object")
        self.source = source
        self.generated_by = data.get("generated_by")
        if not isinstance(self.generated_by, str) or not self.generated_by:
            raise PlantError(f"{source}: 'generated_by' is missing")
        self.corner = data.get("corner")
        if not isinstance(self.corner, str) or not self.corner:
            raise PlantError(f"{source}: 'corner' is missing")

        # Read the ring tuning, every band the logic can drive
        ring = _section(data, "ring")
        try:
            self.tuning = RingTuning.from_plant(ring)
        except ValueError as error:
            raise PlantError(f"{source}: ring: {error}") from None
        if self.tuning.bands() != BANDS:
            raise PlantError(f"{source}: ring.band_code_hz needs bands {BANDS}, not {self.tuning.bands()}")
        self.settle_ns = _number(ring.get("settle_ns"), "ring.settle_ns")
        self.lock_pct = _number(ring.get("lock_pct"), "ring.lock_pct")
        if self.settle_ns < 0 or self.lock_pct < 0:
            raise PlantError(f"{source}: ring.settle_ns and ring.lock_pct must not be negative")

        # Read the front end
        frontend = _section(data, "frontend")
        self.wake_ns = _number(frontend.get("wake_ns"), "frontend.wake_ns")
        if self.wake_ns < 0:
            raise PlantError(f"{source}: frontend.wake_ns is negative")

        # Read the error table
        errors = _section(data, "errors")
        grid = errors.get("freq_err_pct")
        table = errors.get("log10_ber")
        if not isinstance(grid, list) or len(grid) < 1:
            raise PlantError(f"{source}: errors.freq_err_pct is missing")
        self.error_grid = np.array([_number(value, "errors.freq_err_pct") for value in grid])
        if np.any(np.diff(self.error_grid) <= 0):
            raise PlantError(f"{source}: errors.freq_err_pct must increase")
        if not isinstance(table, list) or len(table) != BOOST_CODES:
            raise PlantError(f"{source}: errors.log10_ber needs one row for each of {BOOST_CODES} boost codes")
        rows = []
        for code, row in enumerate(table):
            if not isinstance(row, list) or len(row) != len(grid):
                raise PlantError(f"{source}: errors.log10_ber[{code}] does not match the grid")
            rows.append([_number(value, f"errors.log10_ber[{code}]") for value in row])
        self.error_table = np.array(rows)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise PlantError(f"cannot read plant file {path}: {error}") from error
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise PlantError(f"plant file {path} is not JSON: {error}") from error
        return cls(data, source=str(path))

    def scaled(self, factor):
        """The same plant with every ring frequency multiplied by factor."""
        copy = object.__new__(Plant)
        copy.__dict__.update(self.__dict__)
        tuning = self.tuning
        copy.tuning = RingTuning({band: [(code, hz * factor) for code, hz in tuning.points[band]]
                                  for band in tuning.bands()}, tuning.vcc_pct_per_pct, tuning.temp_pct_per_c)
        copy.source = f"{self.source} x {factor}"
        return copy

    def frequency(self, band, code, vcc_pct=0.0, temp_c=0.0):
        """Free-running ring frequency in Hz, with vcc and temperature moved from the corner's."""
        return self.tuning.frequency(band, code, vcc_pct, temp_c)

    def error_pct(self, frequency_hz):
        return (frequency_hz / NOMINAL_HZ - 1.0) * 100.0

    def locks(self, frequency_hz):
        """True when data edges pull the mean ring frequency to 1 GHz."""
        return abs(self.error_pct(frequency_hz)) <= self.lock_pct

    def log10_ber(self, boost, freq_err_pct):
        if not 0 <= boost < BOOST_CODES:
            raise ValueError(f"boost code {boost} is outside 0 to {BOOST_CODES - 1}")
        return float(np.interp(freq_err_pct, self.error_grid, self.error_table[boost]))

    def ber(self, boost, freq_err_pct):
        return 10.0 ** self.log10_ber(boost, freq_err_pct)
