"""Gated ring model tests"""

import json

import numpy as np
import pytest

from model.ring import BANDS, GatedRing, PhaseLaw, RingTuning

UI = 62.5e-12
BAND_LIMIT_HZ = 1e9 * 1950 / 2048

# Four straight bands, each 0.9 of the one before, with 1 GHz in bands 1 and 2
FOUR_BANDS = {0: [(0, 1.50e9), (255, 1.10e9)], 1: [(0, 1.35e9), (255, 0.99e9)],
              2: [(0, 1.215e9), (255, 0.891e9)], 3: [(0, 1.0935e9), (255, 0.8019e9)]}


def test_frequency_is_linear_in_code_between_points():
    tuning = RingTuning({0: [(0, 1.40e9), (128, 1.20e9), (255, 1.10e9)]})
    print("band 0 at codes 64 and 200 between three points")
    assert tuning.frequency(0, 64) == pytest.approx(1.30e9, rel=1e-12)
    assert tuning.frequency(0, 200) == pytest.approx(1.20e9 - 72 * 0.10e9 / 127, rel=1e-12)
    assert tuning.frequency(0, 128) == pytest.approx(1.20e9, rel=1e-12)


def test_frequency_is_extrapolated_beyond_the_end_points():
    tuning = RingTuning({1: [(200, 1.0e9), (50, 1.3e9)]})
    print("band 1 from two points at codes 50 and 200, -2 MHz a code")
    assert tuning.frequency(1, 0) == pytest.approx(1.4e9, rel=1e-12)
    assert tuning.frequency(1, 255) == pytest.approx(0.89e9, rel=1e-12)


def test_each_band_keeps_its_own_curve():
    tuning = RingTuning(FOUR_BANDS)
    assert tuning.bands() == BANDS
    for band in BANDS:
        assert tuning.frequency(band, 0) == pytest.approx(FOUR_BANDS[band][0][1], rel=1e-12)
        assert tuning.frequency(band, 255) == pytest.approx(FOUR_BANDS[band][1][1], rel=1e-12)
    assert tuning.frequency(2, 100) == pytest.approx(0.81 * tuning.frequency(0, 100), rel=1e-12)


def test_supply_and_temperature_scale_the_frequency():
    tuning = RingTuning(FOUR_BANDS, vcc_pct_per_pct=0.1, temp_pct_per_c=-0.02)
    base = tuning.frequency(2, 169)
    assert tuning.frequency(2, 169, vcc_pct=5) == pytest.approx(base * 1.005)
    assert tuning.frequency(2, 169, temp_c=50) == pytest.approx(base * 0.99)
    assert tuning.frequency(2, 169, vcc_pct=-5, temp_c=-50) == pytest.approx(base * 0.995 * 1.01)


def test_code_for_keeps_the_band_with_room_below_one_gigahertz():
    # Band 1 reaches 1 GHz near code 247 with 1 % to spare, so the search moves on to band 2
    tuning = RingTuning(FOUR_BANDS)
    print("1 GHz in band 2 at (1.215 - 1.0) / 0.324 x 255 = code 169.2")
    assert tuning.code_for(1e9) == (2, 169)


def test_code_for_band_limit_at_code_255():
    at_limit = RingTuning({0: [(0, 1.2e9), (255, BAND_LIMIT_HZ)], 1: [(0, 1.0e9), (255, 0.8e9)]})
    above = RingTuning({0: [(0, 1.2e9), (255, BAND_LIMIT_HZ * 1.001)], 1: [(0, 1.1e9), (255, 0.8e9)]})
    assert at_limit.code_for(1e9)[0] == 0
    assert above.code_for(1e9)[0] == 1


def test_code_for_out_of_reach_gives_the_end_the_search_keeps():
    tuning = RingTuning(FOUR_BANDS)
    assert tuning.code_for(0.70e9) == (3, 255)
    assert tuning.code_for(1.60e9) == (0, 0)


def test_code_for_falls_back_a_band_when_the_band_taken_is_slow():
    tuning = RingTuning({0: [(0, 1.30e9), (255, 0.97e9)], 1: [(0, 0.985e9), (255, 0.74e9)],
                         2: [(0, 0.89e9), (255, 0.67e9)], 3: [(0, 0.80e9), (255, 0.60e9)]})
    print("band 0 code 255 at 1,986 counts, band 1 code 0 at 2,017: 1 GHz at band 0 code 231.8")
    assert tuning.code_for(1e9) == (0, 232)


def test_code_for_uses_the_bands_present():
    tuning = RingTuning({1: FOUR_BANDS[1], 3: FOUR_BANDS[3]})
    assert tuning.bands() == (1, 3)
    assert tuning.code_for(1e9) == (3, round((1.0935 - 1.0) / (1.0935 - 0.8019) * 255))
    with pytest.raises(ValueError):
        tuning.frequency(2, 0)


def test_plant_section_round_trip():
    tuning = RingTuning({0: [(0, 1.5e9), (58.5, 1.4e9), (255, 1.1e9)], 3: FOUR_BANDS[3]}, 0.01, -0.07)
    section = json.loads(json.dumps(tuning.to_plant()))
    assert set(section) == {"band_code_hz", "vcc_pct_per_pct", "temp_pct_per_c"}
    assert section["band_code_hz"]["0"] == [[0, 1.5e9], [58.5, 1.4e9], [255, 1.1e9]]
    again = RingTuning.from_plant(section)
    assert again.bands() == (0, 3)
    assert again.temp_pct_per_c == -0.07
    for band in again.bands():
        for code in (0, 30, 200, 255):
            assert again.frequency(band, code) == tuning.frequency(band, code)


@pytest.mark.parametrize("band, code", [(4, 0), (-1, 0), (True, 0), (0, 256), (1, -1), (0, 1.5), (0, "3")])
def test_frequency_refuses_unknown_bands_and_codes(band, code):
    with pytest.raises(ValueError):
        RingTuning(FOUR_BANDS).frequency(band, code)


@pytest.mark.parametrize("band_points", [
    {},
    [(512, 1.4e9), (1000, 1.3e9)],
    {4: [(0, 1.4e9), (255, 1.0e9)]},
    {0: [(0, 1.4e9)]},
    {0: [(0, 1.4e9), (255, np.nan)]},
    {0: [(0, 1.2e9), (255, 1.4e9)]},
    {0: [(0, 1.4e9), (0, 1.3e9)]},
    {0: [(0, 1.4e9), (255, -1.0)]},
    {0: [(0, 1.4e9, 0), (255, 1.3e9, 0)]},
    {0: [(0, 1.4e9), (256, 1.0e9)]},
    {0: [(-1, 1.4e9), (255, 1.0e9)]},
    {0: [(0, "1.4e9"), (255, 1.0e9)]},
    {0: [(0, 1.4e9), (10, 1.0e9)]},
])
def test_tuning_refuses_garbled_points(band_points):
    with pytest.raises(ValueError):
        RingTuning(band_points)


@pytest.mark.parametrize("change", [
    lambda ring: ring.pop("band_code_hz"),
    lambda ring: ring.pop("temp_pct_per_c"),
    lambda ring: ring.update(vcc_pct_per_pct="0.1"),
    lambda ring: ring.update(temp_pct_per_c=True),
    lambda ring: ring["band_code_hz"].update({"4": [[0, 1.0e9], [255, 0.8e9]]}),
    lambda ring: ring["band_code_hz"].update({"x": [[0, 1.0e9], [255, 0.8e9]]}),
    lambda ring: ring["band_code_hz"].update({"0": [[255, 1.1e9], [0, 1.5e9]]}),
    lambda ring: ring["band_code_hz"].update({"0": [[0, 1.5e9]]}),
    lambda ring: ring["band_code_hz"].update({"0": [[0, "1.5e9"], [255, 1.1e9]]}),
    lambda ring: ring["band_code_hz"].update({"0": [[0, 1.5e9], [255]]}),
    lambda ring: ring["band_code_hz"].update({"0": {"0": 1.5e9, "255": 1.1e9}}),
    lambda ring: ring["band_code_hz"].update({"1": [[0, 1.35e9], [255, float("inf")]]}),
])
def test_plant_section_refuses_garbled_input(change):
    section = RingTuning(FOUR_BANDS, 0.1, -0.02).to_plant()
    change(section)
    with pytest.raises(ValueError):
        RingTuning.from_plant(section)


@pytest.mark.parametrize("target", [0.0, -1e9, np.nan, "1e9"])
def test_code_for_refuses_a_bad_target(target):
    with pytest.raises(ValueError):
        RingTuning(FOUR_BANDS).code_for(target)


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
