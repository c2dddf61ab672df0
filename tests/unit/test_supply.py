"""Supply bench tests."""

import numpy as np
import pytest

import ring_runs
import supply
from benchlib import measure

UI = 62.5e-12


# SPICE values

def test_spice_number_scales():
    assert supply.spice_number("3u") == pytest.approx(3e-6)
    assert supply.spice_number("1m") == pytest.approx(1e-3)
    assert supply.spice_number("10meg") == pytest.approx(1e7)
    assert supply.spice_number("2.5") == pytest.approx(2.5)
    for text in ("", "u3", "3 u", "abc"):
        with pytest.raises(ValueError):
            supply.spice_number(text)


def test_supply_time_constant_of_the_ring_circuit():
    circuit = ring_runs.fixture()
    assert supply.supply_time_constant(circuit) == pytest.approx(3e-9)
    with pytest.raises(RuntimeError):
        supply.supply_time_constant(circuit.replace("cvcc vcc 0", "cvcc vcc_x 0"))


# Supply stimulus

def rc_response(points, tau, t):
    """The net behind a feed of time constant tau, from the source's pwl corners, by exact steps."""
    times, values = zip(*points)
    source = np.interp(t, times, values)
    net = np.empty_like(t)
    net[0] = source[0]
    for k in range(1, len(t)):
        h = t[k] - t[k - 1]
        decay = np.exp(-h / tau)
        slope = (source[k] - source[k - 1]) / h
        net[k] = source[k] - slope * tau + (net[k - 1] - source[k - 1] + slope * tau) * decay
    return net


@pytest.mark.parametrize("steps", [[(2e-9, 1.0, 1.05)], [(2e-9, 1.0, 0.95)],
                                   [(2e-9, 1.0, 1.05), (5e-9, 1.05, 1.0)]])
def test_supply_points_move_the_net_linearly(steps):
    tau = 3e-9
    points = supply.supply_points(steps, tau)
    t = np.linspace(0, 9e-9, 90001)
    net = rc_response(points, tau, t)
    wanted = np.ones_like(t)
    for start, before, after in steps:
        wanted += (after - before) * np.clip((t - start) / supply.RAMP, 0, 1)
    assert np.max(np.abs(net - wanted)) < 0.002 * 0.05
    for start, before, after in steps:
        step, rise = supply.supply_step(t, net, start)
        assert step == pytest.approx(after - before, rel=1e-3)
        assert rise == pytest.approx(0.8e-9, rel=5e-3)


def test_supply_points_lead_the_ramp_on_its_side():
    up = supply.supply_points([(1e-9, 1.0, 1.05)], 3e-9)
    down = supply.supply_points([(1e-9, 1.0, 0.95)], 3e-9)
    assert up[2][1] == pytest.approx(1.15)
    assert up[3][1] == pytest.approx(1.2)
    assert down[2][1] == pytest.approx(0.85)
    assert up[-1][1] == pytest.approx(1.05) and down[-1][1] == pytest.approx(0.95)


def test_supply_points_refuse_overlap_and_wrong_levels():
    with pytest.raises(ValueError):
        supply.supply_points([(1e-9, 1.0, 1.05), (1.5e-9, 1.05, 1.0)], 3e-9)
    with pytest.raises(ValueError):
        supply.supply_points([(1e-9, 1.0, 1.05), (3e-9, 1.0, 0.95)], 3e-9)


def test_supply_source_writes_multiples_of_vcc():
    circuit = supply.supply_source(ring_runs.fixture(), [(5e-9, 1.0, 1.05)], 3e-9)
    line = [text for text in circuit.splitlines() if text.startswith("vcc vcc_source")]
    assert len(line) == 1 and "{vcc*1.200000000}" in line[0] and line[0].startswith("vcc vcc_source 0 dc {vcc}")
    with pytest.raises(RuntimeError):
        supply.supply_source("rvcc vcc_source vcc 1m\n", [(5e-9, 1.0, 1.05)], 3e-9)


def test_supply_step_known_ramps_and_bad_input():
    t = np.linspace(0, 4e-9, 4001)
    up = 2.5 + 0.125 * np.clip((t - 1e-9) / 1e-9, 0, 1)
    step, rise = supply.supply_step(t, up, 1e-9)
    assert step == pytest.approx(0.125, rel=1e-6)
    assert rise == pytest.approx(0.8e-9, rel=1e-3)
    fast = 2.5 - 0.125 * np.clip((t - 1e-9) / 0.5e-9, 0, 1)
    step, rise = supply.supply_step(t, fast, 1e-9)
    assert step == pytest.approx(-0.125, rel=1e-6)
    assert rise == pytest.approx(0.4e-9, rel=1e-3)
    with pytest.raises(ValueError):
        supply.supply_step(t, np.full_like(t, 2.5), 1e-9)
    with pytest.raises(ValueError):
        supply.supply_step(t, up, 3.5e-9)
    with pytest.raises(ValueError):
        supply.supply_step(t, np.where(t > 2e-9, np.nan, up), 1e-9)


# Case layout and data

def test_schedule_places_the_ramp_on_its_edges():
    cases, start = supply.schedule("up", nostep=True)
    assert [name for name, _ in cases] == ["nostep", "up_at_edge", "up_ends_at_edge"]
    edges = dict(cases)
    assert edges["nostep"] == pytest.approx(supply.FIRST_EDGE)
    assert start - edges["nostep"] >= supply.CASE_SPACING - 1e-15
    assert edges["up_at_edge"] == pytest.approx(start)
    assert edges["up_ends_at_edge"] == pytest.approx(start + supply.RAMP)
    cases, start = supply.schedule("down", nostep=False)
    assert [name for name, _ in cases] == ["down_at_edge", "down_ends_at_edge"]
    assert start == pytest.approx(supply.FIRST_EDGE)


def test_schedule_refuses_bad_direction_and_overlap():
    with pytest.raises(ValueError):
        supply.schedule("sideways", nostep=False)
    with pytest.raises(ValueError):
        supply.schedule("Up", nostep=False)


def test_data_pattern_rises_at_each_reset_edge():
    swing = 0.33
    edges = [2e-9, 4e-9]
    p, n = supply.data_pattern(edges, swing)
    t = np.linspace(0, 5e-9, 50001)
    differential = np.interp(t, *zip(*n)) - np.interp(t, *zip(*p))
    rises = measure.crossings(t, differential, 0.0, "rise")
    falls = measure.crossings(t, differential, 0.0, "fall")
    expected = [edge + k * UI for edge in edges for k in (-6, -4, -2, 0)]
    assert np.allclose(rises, expected, atol=1e-13)
    assert falls[-1] == pytest.approx(edges[-1] + supply.HIGH_UI * UI, abs=1e-13)
    with pytest.raises(ValueError):
        supply.data_pattern([2e-9, 2.5e-9], swing)


# Drift

def test_drift_known_phases_and_bad_input():
    phases = [0.50, 0.48, 0.47, 0.52, 0.45, 0.46, 0.44, 0.10]
    assert supply.drift(phases) == pytest.approx(0.06)
    assert supply.drift([0.5, 0.56, 0.5, 0.5, 0.5, 0.5, 0.5]) == pytest.approx(0.06)
    with pytest.raises(ValueError):
        supply.drift(phases[:6])
    with pytest.raises(ValueError):
        supply.drift([0.5, np.nan, 0.5, 0.5, 0.5, 0.5, 0.5])


def ring_after_reset(reset, fire_phase, first, delay, buffer, periods=3):
    """Stage crossings and clock rises of a ring whose phase fire_phase fires at first."""
    clock_rises = []
    for phase in range(16):
        position = (phase - fire_phase) % 16
        clock_rises.append(first + buffer + (position + 16 * np.arange(periods)) * delay)
    stage_rises = [rises - buffer for rises in clock_rises[:8]]
    stage_falls = [rises - buffer for rises in clock_rises[8:]]
    # A crossing before the reset must not be taken
    stage_rises = [np.concatenate([[reset - 40e-12], rises]) for rises in stage_rises]
    return stage_rises, stage_falls, clock_rises


@pytest.mark.parametrize("error, largest", [(0.01, 0.08), (-0.01, 0.05)])
def test_case_phases_follow_a_known_period(error, largest):
    reset = 5e-9
    first = reset + 0.4 * UI
    delay = UI * (1 + error)
    stage_rises, stage_falls, clock_rises = ring_after_reset(reset, 11, first, delay, 0.3 * UI)
    pins = [reset - 0.2 * UI + g * 0.01 * UI for g in range(4)]
    phases = supply.case_phases(reset, pins, stage_rises, stage_falls, clock_rises)
    groups = [((11 + k) % 16) // 4 for k in range(supply.BITS)]
    expected = [0.9 - 0.01 * g + k * error for k, g in enumerate(groups)]
    assert phases == pytest.approx(expected, abs=1e-9)

    # Phases 11 to 15, 0 and 1 lie in groups 2, 3, 3, 3, 3, 0 and 0
    assert supply.drift(phases) == pytest.approx(largest, abs=1e-9)


def test_case_phases_refuse_missing_input():
    reset = 5e-9
    stage_rises, stage_falls, clock_rises = ring_after_reset(reset, 3, reset + 0.4 * UI, UI, 0.3 * UI)
    with pytest.raises(ValueError):
        supply.case_phases(reset, [reset] * 3, stage_rises, stage_falls, clock_rises)
    short = [rises[:0] if k != 3 else rises[:1] for k, rises in enumerate(clock_rises)]
    with pytest.raises(ValueError):
        supply.case_phases(reset, [reset] * 4, stage_rises, stage_falls, short)


def test_worst_in_both_orders():
    assert supply.worst({"up_at_edge": 0.03, "down_before": 0.07}) == (pytest.approx(0.07), "down_before")
    assert supply.worst({"down_before": 0.07, "up_at_edge": 0.03}) == (pytest.approx(0.07), "down_before")
    with pytest.raises(ValueError):
        supply.worst({})
    with pytest.raises(ValueError):
        supply.worst({"up_at_edge": np.nan})


# Plant file

class FakeSetup:
    corner = "tt"
    folder = None


def test_trained_codes_refuse_a_missing_or_foreign_plant(tmp_path, monkeypatch):
    monkeypatch.setattr(supply, "ROOT", tmp_path)
    with pytest.raises(RuntimeError, match="no plant file"):
        supply.trained_codes(FakeSetup())
    cases = tmp_path / "tests" / "cases"
    cases.mkdir(parents=True)
    (cases / "plant_tt.json").write_text('{"corner": "ss_hot"}')
    with pytest.raises(RuntimeError, match="for corner ss_hot"):
        supply.trained_codes(FakeSetup())
    (cases / "plant_tt.json").write_text('{"corner": "tt", ')
    with pytest.raises(ValueError):
        supply.trained_codes(FakeSetup())
