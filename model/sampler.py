"""Sampler model"""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Sampler:
    offset_v: float = 0.0
    sensitivity_v: float = 0.0
    aperture_s: float = 0.0

    def __post_init__(self):
        if not all(np.isfinite([self.offset_v, self.sensitivity_v, self.aperture_s])):
            raise ValueError("sampler values must be finite")
        if self.sensitivity_v < 0 or self.aperture_s < 0:
            raise ValueError(f"sensitivity {self.sensitivity_v} V and aperture {self.aperture_s} s "
                             "must not be negative")

    def threshold_band(self):
        """(lowest, highest) differential input that the sampler may resolve either way."""
        return self.offset_v - self.sensitivity_v / 2, self.offset_v + self.sensitivity_v / 2

    def threshold_for(self, bit):
        """The threshold in the band that is worst for a bit of this value."""
        low, high = self.threshold_band()
        return high if bit else low

    def summary(self):
        return (f"offset {self.offset_v * 1e3:.1f} mV, sensitivity {self.sensitivity_v * 1e3:.1f} mV, "
                f"aperture {self.aperture_s * 1e12:.2f} ps")
