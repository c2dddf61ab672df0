"""Error-rate model tests"""

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

from model.ber import ber, ber_table, jitter_tolerance
from model.frontend import Crossings
from model.ring import GatedRing, PhaseLaw
from model.sampler import Sampler

UI = 62.5e-12
IDEAL = Sampler()


def q(x):
    return ndtr(-np.asarray(x, dtype=float))


def flat_law(first=0.5, slope=0.0):
    return PhaseLaw((0.0, slope, first), 0.0, 0.0, 1.0, (-0.3, 0.3), 0.0, 0.0, 8)


def ideal_crossings(bits, slope=1e11):
    bits = np.asarray(bits)
    changes = np.flatnonzero(bits != np.roll(bits, 1))
    rising = bits[changes] == 1
    return Crossings(changes, changes * UI, np.zeros(len(changes)), rising, np.where(rising, slope, -slope),
                     0.0, UI, len(bits))


ONE_BIT = np.array([0, 0, 0, 0, 1, 0, 0, 0])
# Margins (UI) of every side of every bit but the one's left side, which is its own reset
ONE_BIT_MARGINS = [0.5, 0.5, 6.5, 1.5, 5.5, 2.5, 4.5, 3.5, 3.5, 4.5, 2.5, 5.5, 1.5, 6.5, 0.5]


def test_one_clean_bit_gives_the_closed_form():
    sigma = 3e-12
    found = ber(ONE_BIT, ideal_crossings(ONE_BIT), GatedRing(flat_law()), IDEAL, rj_rms_s=sigma, freq_err_pct=0.0)
    expected = q(np.array(ONE_BIT_MARGINS) * UI / (np.sqrt(2) * sigma)).sum() / 8
    assert found.ber == pytest.approx(expected, rel=1e-6)
    assert found.worst_bit["side"] in ("left", "right")
    assert "random jitter 3 ps rms" in found.assumptions


def test_aperture_and_threshold_band_shrink_every_margin():
    sigma = 3e-12
    sampler = Sampler(offset_v=0.0, sensitivity_v=10e-3, aperture_s=2e-12)
    found = ber(ONE_BIT, ideal_crossings(ONE_BIT, slope=1e10), GatedRing(flat_law()), sampler,
                rj_rms_s=sigma, freq_err_pct=0.0)
    shrunk = np.array(ONE_BIT_MARGINS) * UI - 1e-12 - 0.5e-12
    assert found.ber == pytest.approx(q(shrunk / (np.sqrt(2) * sigma)).sum() / 8, rel=1e-6)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_offset_moves_ones_and_zeros_opposite_ways(offset):
    sigma = 3e-12
    found = ber(ONE_BIT, ideal_crossings(ONE_BIT, slope=1e10), GatedRing(flat_law()), Sampler(offset_v=offset),
                rj_rms_s=sigma, freq_err_pct=0.0)
    shift = offset / 1e10
    margins = np.array(ONE_BIT_MARGINS) * UI
    margins[0] -= shift
    margins[1:] += shift
    assert found.ber == pytest.approx(q(margins / (np.sqrt(2) * sigma)).sum() / 8, rel=1e-6)


def test_a_ones_own_reset_only_counts_through_the_phase_slope():
    sigma = 3e-12
    slope = -0.5
    bits = np.array([0, 0, 0, 0, 1, 1, 1, 1])
    found = ber(bits, ideal_crossings(bits), GatedRing(flat_law(slope=slope)), IDEAL, rj_rms_s=sigma,
                freq_err_pct=0.0)
    run = np.array([0.5, 1.5, 2.5, 3.5]) * UI
    own = q(run / (np.sqrt(2) * abs(slope) * sigma)).sum()
    others = 3 * q(run / (sigma * np.sqrt(1 + (1 + slope) ** 2 + slope ** 2))).sum()
    assert found.ber == pytest.approx((own + others) / 8, rel=1e-6)


@pytest.mark.parametrize("first, worse", [(0.40, 1.0), (0.60, -1.0)])
def test_both_frequency_errors_are_tried_and_the_worse_kept(first, worse):
    bits = np.array([1] + [0] * 12)
    found = ber(bits, ideal_crossings(bits), GatedRing(flat_law(first)), IDEAL, rj_rms_s=3e-12, freq_err_pct=1.0)
    assert found.freq_err_pct == worse
    assert set(found.per_error) == {1.0, -1.0}
    assert found.ber == max(found.per_error.values())
    assert found.per_error[worse] > found.per_error[-worse]


def test_budget_of_the_thirteenth_bit():
    bits = np.array([1] + [0] * 12)
    sampler = Sampler(aperture_s=2e-12)
    found = ber(bits, ideal_crossings(bits), GatedRing(flat_law()), sampler, rj_rms_s=0.6e-12, freq_err_pct=0.5)
    assert found.freq_err_pct == -0.5
    assert found.worst_bit == {"bit": 12, "n": 13, "side": "right", "value": 0}
    budget = found.budget_ui
    assert budget["static_phase"] == pytest.approx(0.0, abs=1e-9)
    assert budget["frequency_error"] == pytest.approx(12 * (1 / 0.995 - 1), rel=1e-6)
    assert budget["aperture"] == pytest.approx(1e-12 / UI)
    assert budget["rj"] == pytest.approx(7.0345 * np.sqrt(2) * 0.6e-12 / UI, rel=1e-3)
    assert budget["sj"] == 0.0


def test_jitter_tolerance_matches_a_hand_calculation():
    # Only the last zero's right side sees the SJ, as 0.5 - A sin(theta) over 16 phases.
    bits = np.array([1] + [0] * 7)
    sigma = 0.3e-12
    phases = 2 * np.pi * np.arange(16) / 16

    def rate(amplitude):
        return q((0.5 - amplitude * np.sin(phases)) * UI / (np.sqrt(2) * sigma)).sum() / 16 / 8

    expected = brentq(lambda a: rate(a) - 1e-12, 0.0, 0.5)
    found = jitter_tolerance(1e9, bits, ideal_crossings(bits), GatedRing(flat_law()), IDEAL, rj_rms_s=sigma,
                             freq_err_pct=0.0)
    assert not found.lower_bound and not found.fails_without_sj
    assert found.sj_uipp == pytest.approx(expected, abs=1e-5)
    assert found.sj_uipp <= expected
    assert "16 SJ phases" in found.summary()


def test_jitter_tolerance_is_zero_when_no_sj_already_fails():
    bits = np.array([1] + [0] * 7)
    found = jitter_tolerance(1e9, bits, ideal_crossings(bits), GatedRing(flat_law()), IDEAL, rj_rms_s=20e-12,
                             freq_err_pct=0.0)
    assert found.sj_uipp == 0.0 and found.fails_without_sj


def test_jitter_tolerance_reports_its_cap_as_a_lower_bound():
    # At 2 GHz the 8 UI gap is one SJ period, so the long run sees none of it
    bits = np.array([1] + [0] * 7)
    found = jitter_tolerance(2e9, bits, ideal_crossings(bits), GatedRing(flat_law()), IDEAL, rj_rms_s=0.3e-12,
                             freq_err_pct=0.0, cap_uipp=0.5)
    assert found.lower_bound and found.sj_uipp == 0.5
    assert "at least" in found.summary()


def test_ber_table_takes_each_signed_error_and_clamps():
    bits = np.array([1] + [0] * 12)
    crossings = ideal_crossings(bits)
    ring = GatedRing(flat_law(0.4))
    grid = [-2.0, 0.0, 2.0]
    table, text = ber_table(grid, bits, crossings, ring, IDEAL, rj_rms_s=3e-12)
    for error, value in zip(grid, table):
        single = ber(bits, crossings, ring, IDEAL, rj_rms_s=3e-12, freq_err_pct=error, both_signs=False)
        assert value == pytest.approx(single.log10)
    assert "each grid point" in text
    clean, _ = ber_table(grid, bits, crossings, ring, IDEAL, rj_rms_s=0.05e-12)
    assert clean[1] == -30.0


@pytest.mark.parametrize("change", ["pattern", "rj", "grid", "target"])
def test_error_rate_refuses_garbled_inputs(change):
    bits = np.array([1] + [0] * 7)
    crossings = ideal_crossings(bits)
    ring = GatedRing(flat_law())
    with pytest.raises(ValueError):
        if change == "pattern":
            ber(np.array([1, 1] + [0] * 6), crossings, ring, IDEAL)
        elif change == "rj":
            ber(bits, crossings, ring, IDEAL, rj_rms_s=-1e-12)
        elif change == "grid":
            ber_table([1.0, 0.0], bits, crossings, ring, IDEAL)
        else:
            jitter_tolerance(100e6, bits, crossings, ring, IDEAL, target=2.0)
