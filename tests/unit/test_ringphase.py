"""Ring phase measurement tests."""

import numpy as np
import pytest

from benchlib import ringphase

UI = 62.5e-12


# Free-running frequency

def test_ring_frequency_cancels_duty_cycle():
    period = 0.98e-9
    rises = [np.arange(6) * period + k * UI for k in range(8)]
    falls = [r + 0.6 * period for r in rises]
    assert ringphase.ring_frequency(rises, falls, 0.5e-9, 4.5e-9) == pytest.approx(1 / period, rel=1e-9)


def test_ring_frequency_window_and_garbled_input():
    rises = [np.arange(6) * 1e-9 for _ in range(2)]
    falls = [r + 0.5e-9 for r in rises]
    with pytest.raises(ValueError):
        ringphase.ring_frequency(rises, falls, 0.2e-9, 1.4e-9)
    with pytest.raises(ValueError):
        ringphase.ring_frequency(rises, falls[:1], 0, 6e-9)
    with pytest.raises(ValueError):
        ringphase.ring_frequency([np.array([1e-9, np.nan, 3e-9])] * 2, falls, 0, 6e-9)


# First stage after a reset

def test_first_response_picks_the_earliest_crossing():
    reset = 10e-9
    rises = [np.array([reset + 30e-12 + k * UI]) for k in range(8)]
    falls = [np.array([reset - 5e-12]) for _ in range(8)]
    falls[5] = np.array([reset + 20e-12])
    stage, direction, fired, e1, s1 = ringphase.first_response(reset, rises, falls, UI)
    assert (stage, direction) == (5, "fall")
    assert fired == pytest.approx(reset + 20e-12)
    assert e1 == pytest.approx(20 / 62.5)
    assert s1 == pytest.approx(10e-12)


def test_first_response_in_both_orders():
    reset = 1e-9
    rises = [np.array([reset + 10e-12]), np.array([reset + 40e-12])]
    falls = [np.array([]), np.array([])]
    assert ringphase.first_response(reset, rises, falls, UI)[:2] == (0, "rise")
    assert ringphase.first_response(reset, rises[::-1], falls, UI)[:2] == (1, "rise")
    assert ringphase.first_response(reset, falls, rises, UI)[:2] == (0, "fall")


def test_first_response_needs_two_crossings():
    with pytest.raises(ValueError):
        ringphase.first_response(1e-9, [np.array([0.5e-9, 1.1e-9]), np.array([])], [np.array([]), np.array([])], UI)
    with pytest.raises(ValueError):
        ringphase.first_response(1e-9, [np.array([1.1e-9, 1.2e-9])], [], UI)


# Sampling phases

def clocks(first, count, phases=16):
    rises = [[] for _ in range(phases)]
    for n in range(count):
        rises[n % phases].append(first + n * UI)
    return [np.array(r) for r in rises]


def test_sample_phases_known_answer():
    data = np.full(16, 5e-9)
    rises = clocks(5e-9 + 0.5 * UI, 20)
    samples = ringphase.sample_phases(0, 5e-9, data, rises, 13, UI)
    assert len(samples) == 13
    assert [s[0] for s in samples] == list(range(13))
    assert np.allclose([s[2] for s in samples], 0.5)


def test_sample_phases_start_at_the_named_phase():
    data = np.full(16, 5e-9)
    rises = clocks(5e-9 - 1.5 * UI, 22)
    samples = ringphase.sample_phases(2, 5e-9 - 1.0 * UI, data, rises, 13, UI)
    assert samples[0][0] == 2
    assert samples[0][2] == pytest.approx(0.5)
    assert samples[-1][0] == 14


def test_sample_phases_use_each_phase_own_data_edge():
    data = np.full(16, 5e-9)
    data[4:8] += 0.1 * UI
    rises = clocks(5e-9 + 0.5 * UI, 16)
    phases = [s[2] for s in ringphase.sample_phases(0, 5e-9, data, rises, 8, UI)]
    assert np.allclose(phases[:4], 0.5)
    assert np.allclose(phases[4:8], 0.4)


def test_sample_phases_count_late_spacing():
    data = np.zeros(16)
    rises = [np.array([0.55 * UI + k * 1.1 * UI]) for k in range(16)]
    phases = [s[2] for s in ringphase.sample_phases(0, 0.0, data, rises, 3, UI)]
    assert np.allclose(phases, [0.55, 0.65, 0.75])


def test_sample_phases_fail_without_enough_samples():
    with pytest.raises(ValueError):
        ringphase.sample_phases(0, 1e-9, np.zeros(16), clocks(0.0, 20), 13, UI)
    with pytest.raises(ValueError):
        ringphase.sample_phases(0, 0.0, np.zeros(8), clocks(0.0, 20), 13, UI)


# Phase spacing

def test_spacing_of_even_phases_is_zero():
    assert ringphase.spacing_deviation(clocks(0.0, 80), 0.0, 4e-9, UI) == pytest.approx(0.0, abs=1e-9)


def test_spacing_finds_one_late_phase():
    rises = clocks(0.0, 80)
    rises[8] = rises[8] + 0.09 * UI
    assert ringphase.spacing_deviation(rises, 0.0, 4e-9, UI) == pytest.approx(0.09, rel=1e-6)


def test_spacing_fails_on_a_missing_phase():
    rises = clocks(0.0, 80)
    rises[3] = np.array([])
    with pytest.raises(ValueError):
        ringphase.spacing_deviation(rises, 0.0, 4e-9, UI)


# Extremes

def test_extreme_in_both_orders():
    assert ringphase.extreme([0.4, 0.6], ["a", "b"], largest=False) == (0.4, "a")
    assert ringphase.extreme([0.6, 0.4], ["b", "a"], largest=False) == (0.4, "a")
    assert ringphase.extreme([0.4, 0.6], ["a", "b"], largest=True) == (0.6, "b")
    assert ringphase.extreme([0.6, 0.4], ["b", "a"], largest=True) == (0.6, "b")


def test_extreme_rejects_garbled_input():
    with pytest.raises(ValueError):
        ringphase.extreme([], [], largest=True)
    with pytest.raises(ValueError):
        ringphase.extreme([0.5, np.nan], ["a", "b"], largest=True)
    with pytest.raises(ValueError):
        ringphase.extreme([0.5], ["a", "b"], largest=False)


def test_first_after_window():
    assert ringphase.first_after([1.0, 2.0, 3.0], 1.5) == 2.0
    with pytest.raises(ValueError):
        ringphase.first_after([1.0, 2.0, 3.0], 1.5, 1.9)
    with pytest.raises(ValueError):
        ringphase.first_after([2.0, 1.0], 0.0)
