"""Eye bench measurement tests."""

import numpy as np
import pytest

import eye
from benchlib import measure, prbs
from benchlib.lanedeck import UI

STEP = UI / 64
LATENCY = 37 * UI


def nrz(bits, amplitude, rise_ui=0.5, latency=LATENCY, lead_ui=2, tail_ui=50):
    """Differential NRZ of +-amplitude with linear edges of rise_ui, bit n centred at latency + (n + 0.5) UI."""
    t = np.arange(-lead_ui * UI, (len(bits) + tail_ui) * UI, STEP / 4)
    position = (t - latency) / UI
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    # Each boundary ramps linearly over rise_ui centred on it
    v = np.full_like(t, levels[0])
    for n in range(1, len(bits)):
        ramp = np.clip((position - n) / rise_ui + 0.5, 0.0, 1.0)
        v += (levels[n] - levels[n - 1]) * ramp
    return t, v


BITS = prbs.prbs7(127)


# Known answer

def test_eye_height_of_a_known_nrz():
    # A 0.55 UI window on the 1/64 UI grid spans 35 steps, so its far end sits 18 steps from the
    # centre, 1/32 UI into an edge of 0.5 UI, where the level is 7/8 of the amplitude.
    t, v = nrz(BITS, 0.2)
    eyes, worst = eye.worst_eye(t, [v], BITS, 0.0)
    height, width, centre = eyes[0]
    print(f"height {height * 1e3:.2f} mV, width {width:.4f} UI, centre {centre / UI:.3f} UI")
    assert worst == 0
    assert height == pytest.approx(2 * 0.2 * 7 / 8, rel=1e-3)
    assert width == pytest.approx(1.0, abs=2 / 64)
    assert centre == pytest.approx(LATENCY + 0.5 * UI, abs=STEP)


def test_eye_height_scales_with_amplitude():
    t, v = nrz(BITS, 0.2)
    eyes, _ = eye.worst_eye(t, [v, 2 * v], BITS, 0.0)
    assert eyes[1][0] == pytest.approx(2 * eyes[0][0], rel=1e-6)


# Worst of four

@pytest.mark.parametrize("amplitudes, expected", [
    ([0.20, 0.15, 0.25, 0.30], 1),
    ([0.30, 0.25, 0.15, 0.20], 2),
    ([0.10, 0.20, 0.20, 0.20], 0),
    ([0.20, 0.20, 0.20, 0.10], 3),
])
def test_worst_eye_picks_least_height_in_any_order(amplitudes, expected):
    t, v = nrz(BITS, 1.0)
    eyes, worst = eye.worst_eye(t, [a * v for a in amplitudes], BITS, 0.0)
    print("heights", [f"{h * 1e3:.1f}" for h, _, _ in eyes], "worst", worst)
    assert worst == expected
    assert eyes[worst][0] == pytest.approx(min(amplitudes) * 2 * 7 / 8, rel=1e-3)


def test_inverted_input_is_the_worst():
    t, v = nrz(BITS, 0.2)
    for signals, expected in (([v, -v], 1), ([-v, v], 0)):
        eyes, worst = eye.worst_eye(t, signals, BITS, 0.0)
        assert worst == expected
        assert eyes[worst][0] < 0 < eyes[1 - worst][0]


# Missing or garbled input

def test_eye_inputs_that_must_fail():
    t, v = nrz(BITS, 0.2)
    with pytest.raises(ValueError):
        eye.worst_eye(t, [], BITS, 0.0)
    with pytest.raises(ValueError):
        eye.worst_eye(t, [v[:-5]], BITS, 0.0)
    with pytest.raises(ValueError):
        eye.worst_eye(t, [np.where(t > 3e-9, np.nan, v)], BITS, 0.0)
    with pytest.raises(ValueError):
        eye.worst_eye(t, [v], np.where(BITS == 1, 2, 0), 0.0)
    with pytest.raises(ValueError):
        eye.worst_eye(t[: len(t) // 2], [v[: len(t) // 2]], BITS, 0.0)


# Clock offsets

def test_clock_offsets_known_answer_and_sign():
    start, centre = 1e-9, 2.2e-9
    edges = start + centre + (np.arange(10) + 0.2) * UI
    assert np.allclose(eye.clock_offsets_ui(edges, start, centre), 0.2)
    edges = start + centre + (np.arange(10) - 0.2) * UI
    assert np.allclose(eye.clock_offsets_ui(edges, start, centre), -0.2)
    edges = start + centre + (np.arange(10) + 0.7) * UI
    assert np.allclose(eye.clock_offsets_ui(edges, start, centre), -0.3)


@pytest.mark.parametrize("edges", [[], [np.nan, 1e-9], [[1e-9, 2e-9]]])
def test_clock_offsets_bad_input(edges):
    with pytest.raises(ValueError):
        eye.clock_offsets_ui(edges, 0.0, 2e-9)


# Bench clock sources

def test_clock_phase_rises_every_16_ui_at_its_slot():
    delay = 2.2e-9
    first = eye.lane.DATA_START + delay
    slots = first + np.arange(-16, 48) * UI
    for phase in (0, 3, 7):
        times, values = eye.clock_points(phase, -16, 64, 2.5, 2.2, delay)
        rises = measure.crossings(times, values, 2.35, "rise")
        falls = measure.crossings(times, values, 2.35, "fall")
        print(f"phase {phase}: rises at {np.round((rises - first) / UI, 3)} UI")
        # The first slot sets the held level and carries no edge
        slot = np.arange(-15, 48)
        assert np.allclose(rises, slots[1:][(slot - phase) % 16 == 0], atol=0.01e-12)
        assert np.allclose(falls, slots[1:][(slot - phase) % 16 == 8], atol=0.01e-12)
        assert values.max() == pytest.approx(2.5) and values.min() == pytest.approx(2.2)


def test_clock_phase_out_of_range():
    for phase in (-1, 8):
        with pytest.raises(ValueError):
            eye.clock_points(phase, 0, 32, 2.5, 2.2, 2.2e-9)


# Clock alignment

def test_paired_delays_known_answer():
    sent = 1e-9 + np.arange(0, 16, 2) * UI
    arrivals = sent + 2.2e-9 + np.linspace(0, 1e-12, 8)
    delays = eye.paired_delays(arrivals[::-1], sent, 48 * UI)
    assert np.allclose(delays, 2.2e-9 + np.linspace(0, 1e-12, 8), atol=1e-16)


@pytest.mark.parametrize("arrivals, sent", [
    ([3e-9, 4e-9], [1e-9]),
    ([3e-9], [1e-9, 2e-9]),
    ([], []),
    ([0.5e-9, 3e-9], [1e-9, 2e-9]),
    ([1e-9 + 49 * UI], [1e-9]),
    ([np.nan], [1e-9]),
])
def test_paired_delays_that_must_fail(arrivals, sent):
    with pytest.raises(ValueError):
        eye.paired_delays(arrivals, sent, 48 * UI)


def test_clock_lag_known_answer():
    grid = 4.6e-9
    edges = grid + np.arange(3, 40, 5) * UI + 21e-12
    assert eye.clock_lag(edges, grid) == pytest.approx(21e-12, abs=1e-16)
    assert eye.clock_lag(edges + 10e-12, grid) == pytest.approx(31e-12, abs=1e-16)
    assert eye.clock_lag(edges - 10e-12, grid) == pytest.approx(11e-12, abs=1e-16)


@pytest.mark.parametrize("edges", [[], [np.nan], 4.6e-9 + np.array([10e-12, 40e-12])])
def test_clock_lag_that_must_fail(edges):
    with pytest.raises(ValueError):
        eye.clock_lag(edges, 4.6e-9)
