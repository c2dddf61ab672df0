#!/usr/bin/env python3
"""Provisional four-band plant files from single-range plant files."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.ring import BANDS, CODES, RingTuning  # noqa: E402

BASE_FACTOR = 1.12
BAND_FACTORS = (1.00, 0.90, 0.81, 0.73)

# The single DAC range is the former band 1 of the two-band DAC
RANGE_FINGERS = 768
FINGERS_PER_CODE = 3


def single_range_curve(ring):
    """(code, hz) points of an earlier ring.fingers_hz curve over the single DAC range."""
    points = ring.get("fingers_hz")
    if not isinstance(points, list) or len(points) < 2:
        raise ValueError("the earlier plant has no ring.fingers_hz curve of two or more points")
    fingers, hz = np.array(points, dtype=float).T
    if (np.diff(fingers) <= 0).any() or (np.diff(hz) >= 0).any():
        raise ValueError("the earlier curve must fall as the fingers rise")
    codes = (fingers - RANGE_FINGERS) / FINGERS_PER_CODE
    last = CODES - 1

    # Keep the points inside the range, and put a point on each end the curve does not reach
    inside = (codes >= 0) & (codes <= last)
    curve = [(float(code), float(value)) for code, value in zip(codes[inside], hz[inside])]
    for end in (0.0, float(last)):
        if not any(code == end for code, _ in curve):
            k = int(np.clip(np.searchsorted(codes, end) - 1, 0, len(codes) - 2))
            value = hz[k] + (end - codes[k]) * (hz[k + 1] - hz[k]) / (codes[k + 1] - codes[k])
            curve.append((end, float(value)))
    return sorted(curve)


def scale(earlier, name):
    ring = earlier["ring"]
    curve = single_range_curve(ring)
    band_points = {band: [(code, hz * BASE_FACTOR * factor) for code, hz in curve]
                   for band, factor in zip(BANDS, BAND_FACTORS)}
    tuning = RingTuning(band_points, ring["vcc_pct_per_pct"], ring["temp_pct_per_c"])
    factors = ", ".join(f"{factor:.2f}" for factor in BAND_FACTORS)
    origin = earlier["generated_by"].split(";")[0]
    plant = {
        "generated_by": (f"provisional, not measured: tb/scale_plant_bands.py from the earlier single-range "
                         f"plant file {name} (made by: {origin}). Band b is that curve, "
                         f"with 768 + 3 x code fingers, times {BASE_FACTOR:.2f} x ({factors})[b]. "
                         f"The model bench replaces this file with measured bands."),
        "corner": earlier["corner"],
        "ring": {**tuning.to_plant(), "settle_ns": ring["settle_ns"], "lock_pct": ring["lock_pct"]},
    }
    for key, value in earlier.items():
        if key not in plant:
            plant[key] = value
    return plant, tuning


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("earlier", nargs="+", help="earlier plant files with ring.fingers_hz")
    parser.add_argument("--out", required=True, help="folder for the new plant files")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for path in map(Path, args.earlier):
        earlier = json.loads(path.read_text())
        plant, tuning = scale(earlier, path.name)
        target = out / path.name
        target.write_text(json.dumps(plant, indent=1) + "\n")
        band, code = tuning.code_for(1e9)
        ends = ", ".join(f"band {b} {tuning.frequency(b, 0) / 1e9:.4f} to {tuning.frequency(b, CODES - 1) / 1e9:.4f} GHz"
                         for b in tuning.bands())
        print(f"{path.name} ({plant['corner']}): {ends}; 1 GHz at band {band} code {code} "
              f"({tuning.frequency(band, code) / 1e9:.5f} GHz), written to {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
