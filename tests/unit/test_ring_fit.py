"""Ring fit placement and band sweep tests"""

import json
import re

import pytest

import ring_post
import ring_runs
from benchlib import logic
from model import ring


# Band choice and fit codes

def test_band_is_the_first_slow_enough():
    print("band 0 too fast at code 255, band 1 slow enough")
    assert ring_runs.chosen_band({0: 1.0e9, 1: 0.95e9, 2: 0.85e9, 3: 0.8e9}) == 1


def test_band_falls_back_to_the_slowest():
    print("no band slow enough: the last band is kept")
    assert ring_runs.chosen_band({0: 1.2e9, 1: 1.1e9, 2: 1.05e9, 3: 1.0e9}) == 3


def test_band_order_of_the_table_does_not_matter():
    print("unequal bands given in both orders")
    table = {2: 0.9e9, 0: 1.1e9, 1: 0.94e9, 3: 0.8e9}
    assert ring_runs.chosen_band(table) == 1
    assert ring_runs.chosen_band(dict(reversed(list(table.items())))) == 1


def test_second_code_lands_near_the_measured_tt_code():
    print("0.9132 GHz at code 255 puts 1 GHz near code 191, as measured at tt")
    assert abs(ring_runs.second_code(0.9132e9) - 191) <= ring_runs.NEAR_CODES


def test_second_code_keeps_a_span_below_255():
    print("a ring too fast to reach the target still gives a second point")
    assert ring_runs.second_code(1.1e9) == ring_runs.CODES - 1 - ring_runs.LEAST_SPAN


def test_second_code_clamps_at_zero():
    print("a slow ring puts the second point at code 0")
    assert ring_runs.second_code(0.5e9) == 0


def test_second_code_refuses_a_bad_frequency():
    print("zero and NaN frequencies fail")
    with pytest.raises(ValueError):
        ring_runs.second_code(0.0)
    with pytest.raises(ValueError):
        ring_runs.second_code(float("nan"))


def test_next_fit_code_skips_a_near_point():
    print("code 241 lies within 8 codes of 238, code 200 does not")
    points = {3: [(238, 1.001e9), (255, 0.98e9)]}
    assert ring_runs.next_fit_code(points, 3, 241) is None
    assert ring_runs.next_fit_code(points, 3, 200) == 200


def test_fit_points_stop_when_the_code_is_near(monkeypatch):
    print("a straight ring in code: two held runs, every band at both codes, band 1 first in the second")
    calls = []

    def runs(setup, code, bands, name, windows=None):
        calls.append((code, tuple(bands)))
        return {band: 1.3e9 - code * (0.32e9 / 255) - band * 0.05e9 for band in bands}, 50.0

    monkeypatch.setattr(ring_runs, "free_frequencies", runs)
    points, cpu, count = ring_runs.fit_points(None, ring.RingTuning, print)
    assert count == 2 and cpu == 100.0
    assert [code for code, _ in calls] == [255, calls[1][0]]
    assert calls[0][1] == ring_runs.BANDS
    assert sorted(calls[1][1]) == list(ring_runs.BANDS) and calls[1][1][0] == 1
    assert all(len(points[band]) == 2 for band in ring_runs.BANDS)


def test_fit_points_add_a_third_run_when_the_code_is_far(monkeypatch):
    print("a ring far from the expected slope: a third held run at the fit's code")
    calls = []

    def runs(setup, code, bands, name, windows=None):
        calls.append(code)
        return {band: 2.0e9 - code * (1.1e9 / 255) for band in bands}, 40.0

    monkeypatch.setattr(ring_runs, "free_frequencies", runs)
    points, cpu, count = ring_runs.fit_points(None, ring.RingTuning, print)
    assert count == 3 and len(calls) == 3
    assert all(len(points[band]) == 3 for band in ring_runs.BANDS)
    assert abs(calls[2] - calls[1]) > ring_runs.NEAR_CODES


# Band sweep in one run

def test_band_schedule_windows_follow_each_other():
    print("four bands, each window after its switch and settling time")
    schedule = ring_runs.band_schedule([0, 1, 2, 3])
    assert schedule[0][:3] == (0.0, 0, ring_runs.SETTLED_START)
    for before, after in zip(schedule, schedule[1:]):
        assert after[0] == before[3]
        assert after[2] == pytest.approx(after[0] + ring_runs.SWITCH_SETTLE)
        assert after[3] - after[2] == pytest.approx(ring_runs.WINDOW)


def test_band_schedule_takes_each_band_window():
    print("a 1.2 ns window for band 1, the default for band 0")
    schedule = ring_runs.band_schedule([0, 1], windows={1: 1.2e-9})
    assert schedule[0][3] - schedule[0][2] == pytest.approx(ring_runs.WINDOW)
    assert schedule[1][3] - schedule[1][2] == pytest.approx(1.2e-9)


def test_window_holds_four_periods():
    print("1 GHz: 1.4 ns; a zero frequency fails")
    assert ring_runs.window_for(1e9) == pytest.approx(1.4e-9)
    assert ring_runs.window_for(0.53e9) <= ring_runs.WINDOW
    with pytest.raises(ValueError):
        ring_runs.window_for(0.0)


def test_cases_window_holds_one_band():
    print("the cases' window: one band from 0.8 to 2.8 ns")
    assert ring_runs.band_schedule([2], settled=False) == [(0.0, 2, ring_runs.FREE_START, ring_runs.FREE_STOP)]
    with pytest.raises(ValueError):
        ring_runs.band_schedule([0, 1], settled=False)


def test_rst_en_is_held_low():
    print("the rst_en source becomes a plain 0 V")
    text = ring_runs.hold_rst_en("vcen sen 0 pwl(0 0 1n 0 1.05n 1.2)\nrcen sen rst_en 500\n")
    assert text.startswith("vcen sen 0 0\n")
    with pytest.raises(RuntimeError):
        ring_runs.hold_rst_en("rcen sen rst_en 500\n")


def test_band_schedule_refuses_repeats_and_unknown_bands():
    print("a repeated band and band 4 fail")
    with pytest.raises(ValueError):
        ring_runs.band_schedule([0, 0])
    with pytest.raises(ValueError):
        ring_runs.band_schedule([4])
    with pytest.raises(ValueError):
        ring_runs.band_schedule([])


def test_band_sources_drive_both_pins():
    print("band 2 then band 1: band1 pin falls, band0 pin rises at the switch")
    circuit = "vcband0 sband0 0 0\nvcband1 sband1 0 0\n"
    text = ring_runs.band_sources(circuit, ring_runs.band_schedule([2, 1]), 1.2)
    band0 = re.search(r"^vcband0 .*$", text, re.MULTILINE).group(0)
    band1 = re.search(r"^vcband1 .*$", text, re.MULTILINE).group(0)
    assert "dc 0 " in band0 and band0.rstrip(")").endswith("1.2")
    assert "dc 1.2 " in band1 and band1.rstrip(")").endswith(" 0")


def test_band_sources_hold_one_band_at_dc():
    print("one band: plain dc levels")
    text = ring_runs.band_sources("vcband0 sband0 0 0\nvcband1 sband1 0 0\n", ring_runs.band_schedule([3]), 1.2)
    assert "vcband0 sband0 0 dc 1.2\n" in text and "vcband1 sband1 0 dc 1.2\n" in text


def test_band_sources_need_the_sources():
    print("a circuit without vcband1 fails")
    with pytest.raises(RuntimeError):
        ring_runs.band_sources("vcband0 sband0 0 0\n", ring_runs.band_schedule([0]), 1.2)


def test_code_control_sets_every_bit():
    print("code 241 on the eight code pins")
    lines = ring_runs.code_control(241, 1.0).splitlines()
    assert [line.split()[-1] for line in lines] == ["1", "0", "0", "0", "1", "1", "1", "1"]
    with pytest.raises(ValueError):
        ring_runs.code_control(256, 1.0)


def test_fixture_holds_the_driven_sources():
    print("the ring circuit has its ring, data and band sources and no end line")
    text = ring_runs.fixture()
    assert "\nxring " in text and ".end\n" not in text.lower()


# Case sets and the acquisition plant

def test_case_offsets():
    print("sign-off set, one sweep offset, band ends only")
    assert ring_post.case_offsets(8, 0) == ring_post.SIGN_OFF_OFFSETS
    assert ring_post.case_offsets(8, 7) == (0.3,) * 8
    assert ring_post.case_offsets(0, 0) == ()
    with pytest.raises(ValueError):
        ring_post.case_offsets(4, 0)
    with pytest.raises(ValueError):
        ring_post.case_offsets(8, 8)


def test_case_schedule_gaps_cover_every_stage():
    print("eight cases with gaps 2 to 9 UI")
    assert [gap for _, _, _, gap in ring_runs.case_schedule(ring_post.SIGN_OFF_OFFSETS)] == list(range(2, 10))


def test_acquisition_plant_reads_back():
    print("the ring bench's plant gives the same tuning back")
    tuning = ring.RingTuning({band: [(200, 1.05e9 - band * 1e7), (255, 0.98e9 - band * 1e7)] for band in ring.BANDS})
    plant = json.loads(json.dumps(logic.acquisition_plant(tuning, "tt", "test")))
    again = ring.RingTuning.from_plant(plant["ring"])
    assert again.code_for(1e9) == tuning.code_for(1e9)
    assert len(plant["errors"]["log10_ber"]) == logic.BOOST_CODES


def test_leaves_follow_signoff():
    print("the hand-run netlist takes signoff's library cells")
    from benchlib import lanedeck
    cells = lanedeck.leaves()
    assert "dac" in cells and "ring_stage" in cells and len(cells) == len(set(cells))
