"""Later-sample spacing tests."""

import numpy as np
import pytest

import lane

UI = lane.UI
FREE = 1.01
EARLY = 0.1
LEAD = 0.6


def ring(segments, start_edges=10):
    """Clock edges and reset times of a synthetic ring, in seconds.

    Each segment is (extra, count): a reset, a free-running edge EARLY after it, the first sample
    LEAD after it, the next phase FREE + extra later and count more edges at FREE. An extra of
    None leaves out every edge after the first sample, so the next reset comes before the next phase.
    """
    times, phases, resets = [], [], []

    def emit(at):
        phases.append(len(times) % 16)
        times.append(at)

    for k in range(start_edges):
        emit(k * FREE)
    for extra, count in segments:
        reset = times[-1] + FREE - EARLY
        resets.append(reset)
        emit(reset + EARLY)
        emit(reset + LEAD)
        if extra is None:
            continue
        emit(times[-1] + FREE + extra)
        for _ in range(count):
            emit(times[-1] + FREE)

    times, phases = np.array(times) * UI, np.array(phases)
    edges = [times[phases == k] for k in range(16)]
    return edges, np.array(resets) * UI


# Known answer

def test_spacing_and_free_delay_of_a_known_ring():
    extras = [0.05, 0.02, 0.09, 0.05, 0.03, 0.07]
    edges, resets = ring([(extra, 6) for extra in extras])
    spacings, passed = lane.later_sample_spacing(edges, resets)
    free, count = lane.free_stage_delay(edges, resets)
    print(f"s1 {np.round(spacings, 4).tolist()} UI, free {free:.4f} UI from {count} spacings")
    assert passed == 0
    assert np.allclose(spacings, FREE + np.array(extras), atol=1e-9)
    assert free == pytest.approx(FREE, abs=1e-9)
    assert count == 4 * (len(extras) - 1)
    assert np.min(spacings) - free == pytest.approx(0.02, abs=1e-9)
    assert np.max(spacings) - free == pytest.approx(0.09, abs=1e-9)


def test_a_shorter_spacing_gives_a_negative_offset():
    edges, resets = ring([(-0.05, 6)] * 6)
    spacings, _ = lane.later_sample_spacing(edges, resets)
    free, _ = lane.free_stage_delay(edges, resets)
    assert np.allclose(spacings - free, -0.05, atol=1e-9)


def test_spacings_keep_the_order_of_the_resets():
    forward, _ = lane.later_sample_spacing(*ring([(0.01, 6), (0.08, 6)]))
    backward, _ = lane.later_sample_spacing(*ring([(0.08, 6), (0.01, 6)]))
    assert np.allclose(forward, [FREE + 0.01, FREE + 0.08], atol=1e-9)
    assert np.allclose(backward, [FREE + 0.08, FREE + 0.01], atol=1e-9)


def test_a_reset_without_the_next_phase_is_passed_over():
    edges, resets = ring([(0.05, 6), (None, 0), (0.05, 6), (0.05, 6), (None, 0), (0.05, 6),
                          (0.05, 6), (0.05, 6), (0.05, 6)])
    spacings, passed = lane.later_sample_spacing(edges, resets)
    assert passed == 2
    assert len(spacings) == 7
    assert np.allclose(spacings, FREE + 0.05, atol=1e-9)


def test_a_reset_after_the_last_edge_is_passed_over():
    edges, resets = ring([(0.05, 6)] * 3)
    spacings, passed = lane.later_sample_spacing(edges, np.append(resets, edges[0][-1] + 100 * UI))
    assert passed == 1
    assert len(spacings) == 3


def test_free_spacings_within_three_ui_of_a_reset_are_left_out():
    edges, resets = ring([(0.3, 3)] * 12)
    free, count = lane.free_stage_delay(edges, resets, least=1)
    assert count == 11
    assert free == pytest.approx(FREE, abs=1e-9)


# Garbled input

def test_no_reset_fails():
    edges, _ = ring([(0.05, 6)] * 6)
    with pytest.raises(ValueError, match="no reset"):
        lane.later_sample_spacing(edges, [])
    with pytest.raises(ValueError, match="no reset"):
        lane.free_stage_delay(edges, [])


def test_too_few_free_spacings_fail():
    edges, resets = ring([(0.05, 2)] * 30)
    with pytest.raises(RuntimeError, match="fewer than 20"):
        lane.free_stage_delay(edges, resets)


def test_no_measured_reset_fails():
    edges, resets = ring([(None, 0)] * 4)
    with pytest.raises(RuntimeError, match="none of 4 resets"):
        lane.later_sample_spacing(edges, resets)


@pytest.mark.parametrize("damage", ["fifteen", "unsorted", "nan"])
def test_garbled_clocks_fail(damage):
    edges, resets = ring([(0.05, 6)] * 6)
    if damage == "fifteen":
        edges = edges[:15]
    elif damage == "unsorted":
        edges[3] = edges[3][::-1]
    else:
        edges[5] = np.append(edges[5], np.nan)
    with pytest.raises(ValueError):
        lane.later_sample_spacing(edges, resets)
    with pytest.raises(ValueError):
        lane.free_stage_delay(edges, resets)


def test_unsorted_resets_fail():
    edges, resets = ring([(0.05, 6)] * 6)
    with pytest.raises(ValueError, match="increasing"):
        lane.later_sample_spacing(edges, resets[::-1])
