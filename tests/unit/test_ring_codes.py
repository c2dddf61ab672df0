"""Ring code choice tests."""

import numpy as np
import pytest

from model.ring_codes import pick_ring_code


def linear_band(band, f_low, f_high, codes=(0, 64, 128, 192, 255)):
    return [(band, code, f_low + (f_high - f_low) * code / 255) for code in codes]


def test_linear_bands_pick_the_centred_one():
    # 1 GHz sits at 80% of band 0 and 25% of band 1
    points = linear_band(0, 0.6e9, 1.1e9) + linear_band(1, 0.8e9, 1.6e9)
    for order in (points, points[::-1]):
        band, code, predicted, step = pick_ring_code(order)
        print(f"band {band} code {code} {predicted:.6g} Hz step {step:.4f} %")
        slope = 0.8e9 / 255
        assert (band, code) == (1, 64)
        assert predicted == pytest.approx(0.8e9 + 64 * slope)
        assert step == pytest.approx(100 * slope / predicted)


def test_other_band_order():
    # Now band 1 is the slow one and holds 1 GHz nearer its middle
    points = linear_band(0, 0.9e9, 1.8e9) + linear_band(1, 0.7e9, 1.25e9)
    band, code, predicted, _ = pick_ring_code(points)
    assert band == 1
    assert code == round(0.3e9 / (0.55e9 / 255))
    assert abs(predicted - 1e9) <= 0.55e9 / 255 / 2


def test_falling_curve_and_other_target():
    points = [(3, code, 2.0e9 - 4e6 * code) for code in (0, 50, 100, 150, 200, 250)]
    band, code, predicted, step = pick_ring_code(points, target_hz=1.5e9)
    assert (band, code, predicted) == (3, 125, pytest.approx(1.5e9))
    assert step == pytest.approx(100 * 4e6 / 1.5e9)


def test_curved_band_is_interpolated_between_points():
    codes = np.array([0, 40, 80, 120, 160, 200, 255])
    points = [(0, int(c), 0.7e9 * (1 + c / 255) ** 0.8) for c in codes]
    band, code, predicted, step = pick_ring_code(points)
    frequencies = np.array([f for _, _, f in points])
    exact = np.interp(1e9, frequencies, codes)
    assert code in (int(np.floor(exact)), int(np.ceil(exact)))
    segment = np.searchsorted(codes, code, side="right") - 1
    slope = (frequencies[segment + 1] - frequencies[segment]) / (codes[segment + 1] - codes[segment])
    assert step == pytest.approx(100 * slope / predicted)
    assert abs(predicted - 1e9) <= slope / 2 + 1


def test_step_at_the_top_code():
    points = linear_band(0, 0.5e9, 1e9)
    band, code, predicted, step = pick_ring_code(points)
    assert (code, predicted) == (255, pytest.approx(1e9))
    assert step == pytest.approx(100 * 0.5e9 / 255 / 1e9)


@pytest.mark.parametrize("points", [
    # Non-monotonic curve, even in the band that is not picked
    linear_band(0, 0.8e9, 1.6e9) + [(1, 0, 0.6e9), (1, 100, 0.9e9), (1, 200, 0.85e9), (1, 255, 1.1e9)],
    [(0, 0, 0.8e9), (0, 100, 1.0e9), (0, 200, 1.0e9), (0, 255, 1.2e9)],
    # Target outside every band
    linear_band(0, 0.5e9, 0.9e9) + linear_band(1, 1.05e9, 2.1e9),
    # Too few or repeated codes, or bad values
    [(0, 10, 0.9e9)] + linear_band(1, 1.05e9, 2.1e9),
    [(0, 10, 0.9e9), (0, 10, 1.1e9)],
    [(0, 0, 0.9e9), (0, 100, float("nan")), (0, 255, 1.1e9)],
    [(0, 0, -0.9e9), (0, 255, 1.1e9)],
    [],
])
def test_bad_measurements_raise(points):
    with pytest.raises(ValueError):
        pick_ring_code(points)
