"""Gated ring model tests"""

import numpy as np
import pytest

from model.ring import GatedRing, PhaseLaw, RingTuning

UI = 62.5e-12

# Band ends at tt and ff_cold from the ring bench (band 0 code 0 and 255, band 1 code 0 and 255)
TT_ENDS = [(512, 1.4074e9), (1022, 1.2016e9), (768, 1.3063e9), (1533, 0.9800e9)]
FF_COLD_ENDS = [(512, 1.7288e9), (1022, 1.4263e9), (768, 1.5812e9), (1533, 1.0887e9)]


def test_fingers_follow_the_dac_law():
    assert RingTuning.fingers(0, 0) == 512
    assert RingTuning.fingers(0, 255) == 1022
    assert RingTuning.fingers(1, 0) == 768
    assert RingTuning.fingers(1, 255) == 1533


@pytest.mark.parametrize("band, code", [(2, 0), (0, 256), (1, -1), (0, 1.5)])
def test_fingers_refuse_bad_codes(band, code):
    with pytest.raises(ValueError):
        RingTuning.fingers(band, code)


def test_frequency_is_linear_between_points_and_beyond_them():
    tuning = RingTuning([(1533, 0.98e9), (512, 1.4e9)])
    slope = (0.98e9 - 1.4e9) / (1533 - 512)
    assert tuning.frequency(1, 255) == pytest.approx(0.98e9)
    assert tuning.frequency(0, 100) == pytest.approx(1.4e9 + slope * 200)
    assert tuning.frequency_at(400) == pytest.approx(1.4e9 - slope * 112)
    assert tuning.frequency_at(1600) == pytest.approx(0.98e9 + slope * 67)


def test_frequency_follows_each_segment():
    tuning = RingTuning([(512, 1.4e9), (1000, 1.2e9), (1500, 1.1e9)])
    assert tuning.frequency_at(756) == pytest.approx(1.3e9)
    assert tuning.frequency_at(1250) == pytest.approx(1.15e9)


def test_supply_and_temperature_scale_the_frequency():
    tuning = RingTuning(TT_ENDS, vcc_pct_per_pct=0.1, temp_pct_per_c=-0.02)
    base = tuning.frequency(1, 239)
    assert tuning.frequency(1, 239, vcc_pct=5) == pytest.approx(base * 1.005)
    assert tuning.frequency(1, 239, temp_c=50) == pytest.approx(base * 0.99)
    assert tuning.frequency(1, 239, vcc_pct=-5, temp_c=-50) == pytest.approx(base * 0.995 * 1.01)


def test_code_for_one_gigahertz_at_tt_is_in_band_one():
    # 1 GHz lies below band 0, and band 1 reaches it at 768 + 765 x 0.3063 / 0.3263 fingers
    fingers = 1022 + (1533 - 1022) * (1.2016e9 - 1e9) / (1.2016e9 - 0.98e9)
    assert RingTuning(TT_ENDS).code_for(1e9) == (1, round((fingers - 768) / 3))


def test_code_for_prefers_band_zero_where_both_reach():
    tuning = RingTuning(TT_ENDS)
    band, code = tuning.code_for(1.25e9)
    assert band == 0
    assert abs(tuning.frequency(band, code) - 1.25e9) < 0.5 * 2 * 4.1e5


def test_code_for_out_of_reach_gives_the_nearest_end():
    assert RingTuning(FF_COLD_ENDS).code_for(1e9) == (1, 255)
    assert RingTuning(FF_COLD_ENDS).code_for(2e9) == (0, 0)


@pytest.mark.parametrize("points", [
    [(512, 1.4e9)],
    [(512, 1.4e9), (1000, np.nan)],
    [(512, 1.2e9), (1000, 1.4e9)],
    [(512, 1.4e9), (512, 1.3e9)],
    [(512, 1.4e9), (1000, -1.0)],
    [(512, 1.4e9, 0), (1000, 1.3e9, 0)],
])
def test_tuning_refuses_garbled_points(points):
    with pytest.raises(ValueError):
        RingTuning(points)


# Phase law

def synthetic_cases(first, delta1, spacing, stage_delay, offsets=(0.3, -0.3, 0.2, -0.2, 0.1, -0.1, 0.0, -0.3)):
    cases = []
    for number, offset in enumerate(offsets):
        gap = 2 + number % 8
        x = offset - gap * (stage_delay - 1)
        n = np.arange(1, 14)
        phases = first(x) + np.where(n > 1, delta1 + (n - 1) * spacing, 0.0)
        cases.append((offset, gap, phases))
    return cases


def test_phase_law_fits_back_a_known_law():
    def first(x):
        return 0.45 - 0.22 * x + 0.1 * x ** 2
    law = PhaseLaw.fit(synthetic_cases(first, -0.06, 0.002, 1.002), 1.002)
    assert law.first_coefficients == pytest.approx((0.1, -0.22, 0.45), abs=1e-9)
    assert law.delta1_ui == pytest.approx(-0.06, abs=1e-9)
    assert law.spacing_ui == pytest.approx(0.002, abs=1e-9)
    assert float(law.first(0.1)) == pytest.approx(first(0.1))
    assert float(law.phase(13, 0.0)) == pytest.approx(0.45 - 0.06 + 12 * 0.002)
    assert "delta1 -0.0600" in law.summary()


def test_phase_law_uses_the_edge_against_the_free_running_ring():
    tilted = PhaseLaw.fit(synthetic_cases(lambda x: 0.5 - 0.3 * x, 0.0, 0.0, 1.05), 1.05)
    assert tilted.first_coefficients[-2] == pytest.approx(-0.3, abs=1e-9)
    assert float(tilted.first(0.2)) < float(tilted.first(-0.2))


def test_phase_law_with_two_offsets_is_a_line():
    law = PhaseLaw.fit(synthetic_cases(lambda x: 0.5 - 0.2 * x, 0.0, 0.0, 1.02, offsets=(0.3, -0.3, 0.3)), 1.02)
    assert len(law.first_coefficients) == 2
    assert law.first_coefficients == pytest.approx((-0.2, 0.5))


def test_phase_law_continues_as_a_line_beyond_its_offsets():
    law = PhaseLaw.fit(synthetic_cases(lambda x: 0.45 - 0.2 * x + 0.5 * x ** 2, 0.0, 0.0, 1.0), 1.0)
    end_slope = -0.2 + 2 * 0.5 * 0.3
    assert float(law.first(0.8)) == pytest.approx(0.45 - 0.06 + 0.045 + end_slope * 0.5)
    assert float(law.slope(0.8)) == pytest.approx(end_slope)


@pytest.mark.parametrize("change", ["one_offset", "nan", "one_sample", "stage_delay", "empty", "shape"])
def test_phase_law_refuses_garbled_cases(change):
    cases = synthetic_cases(lambda x: 0.45 + 0 * x, 0.0, 0.0, 1.0)
    stage_delay = 1.0
    if change == "one_offset":
        cases = synthetic_cases(lambda x: 0.45 + 0 * x, 0.0, 0.0, 1.0, offsets=(0.1,))
    elif change == "nan":
        cases[2][2][4] = np.nan
    elif change == "one_sample":
        cases = [(offset, gap, phases[:1]) for offset, gap, phases in cases]
    elif change == "stage_delay":
        stage_delay = 0.0
    elif change == "empty":
        cases = []
    else:
        cases[0] = (0.1, 2)
    with pytest.raises(ValueError):
        PhaseLaw.fit(cases, stage_delay)


# Event model

def flat_law(first=0.45, delta1=-0.05, spacing=0.0, stage_delay=1.0, slope=0.0):
    return PhaseLaw.fit(synthetic_cases(lambda x: first + slope * x, delta1, spacing, stage_delay), stage_delay)


def test_each_bit_is_sampled_from_its_last_rising_edge():
    ring = GatedRing(flat_law())
    # 1 1 0 0 0 1 0 0: rising edges start bits 0 and 5, the fall at bit 2 does not reset
    instants = ring.instants_by_index([0.0, 5 * UI], [0, 5], 8)
    expected = [0.45, 1.40, 2.40, 3.40, 4.40, 5.45, 6.40, 7.40]
    assert instants / UI == pytest.approx(expected)


def test_frequency_error_scales_the_later_samples():
    law = flat_law()
    fast = GatedRing.at_error(law, 1.0)
    slow = GatedRing.at_error(law, -1.0)
    scale = 1 / 1.01
    assert fast.instants_by_index([0.0], [0], 13)[12] / UI == pytest.approx(0.45 + scale * (12 - 0.05))
    assert slow.instants_by_index([0.0], [0], 13)[12] / UI == pytest.approx(0.45 + (12 - 0.05) / 0.99)
    assert fast.instants_by_index([0.0], [0], 13)[12] < slow.instants_by_index([0.0], [0], 13)[12]


def test_a_late_edge_moves_its_first_sample_by_the_law():
    ring = GatedRing(flat_law(first=0.5, delta1=0.0, slope=-0.2))
    on_time = ring.instants_by_index([0.0, 4 * UI], [0, 4], 6)
    late = ring.instants_by_index([0.0, 4.2 * UI], [0, 4], 6)
    assert (late[4] - on_time[4]) / UI == pytest.approx(0.2 * (1 - 0.2))
    assert (late[:4] == on_time[:4]).all()


def test_sampling_instants_match_edges_to_bit_times():
    ring = GatedRing(flat_law())
    bit_times = np.arange(8) * UI + 1e-9
    by_time = ring.sampling_instants([1e-9 + 0.1 * UI, 1e-9 + 4.9 * UI], bit_times)
    by_index = ring.instants_by_index([1e-9 + 0.1 * UI, 1e-9 + 4.9 * UI], [0, 5], 8)
    assert by_time == pytest.approx(by_index)


def test_bits_before_the_first_edge_have_no_instant():
    instants = GatedRing(flat_law()).instants_by_index([2 * UI], [2], 4)
    assert np.isnan(instants[:2]).all() and np.isfinite(instants[2:]).all()


@pytest.mark.parametrize("edges, bits", [([0.0, 3 * UI], [0, 0]), ([3 * UI, 0.0], [0, 3]), ([0.0], [9]),
                                         ([np.nan], [0])])
def test_event_model_refuses_garbled_edges(edges, bits):
    with pytest.raises(ValueError):
        GatedRing(flat_law()).instants_by_index(edges, bits, 8)


def test_an_edge_far_from_every_bit_fails():
    with pytest.raises(ValueError):
        GatedRing(flat_law()).sampling_instants([10 * UI], np.arange(4) * UI)


def test_table_law_runs_straight_between_offsets_and_on_at_the_ends():
    cases = [(-0.3, 2, [0.60, 0.58, 0.56]), (0.0, 3, [0.50, 0.47, 0.45]), (0.3, 4, [0.20, 0.18, 0.16])]
    law = PhaseLaw.fit(cases, 1.0, form="table")
    assert law.first(0.0) == pytest.approx(0.50)
    assert law.first(-0.15) == pytest.approx(0.55)
    assert law.first(0.15) == pytest.approx(0.35)
    assert law.first(0.4) == pytest.approx(0.10)
    assert law.slope(0.1) == pytest.approx(-1.0)
    assert law.first_error_ui == pytest.approx(0.0, abs=1e-12)


def test_unknown_law_form_fails():
    with pytest.raises(ValueError, match="neither quadratic nor table"):
        PhaseLaw.fit([(-0.3, 2, [0.6, 0.5]), (0.3, 3, [0.4, 0.3])], 1.0, form="spline")
