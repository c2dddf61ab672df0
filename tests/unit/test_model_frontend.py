"""Front-end model and sampler tests"""

import numpy as np
import pytest

from benchlib import prbs
from model import channel
from model.ctle import Ctle
from model.frontend import Crossings, crossings, pad_voltage, waveform
from model.limiter import Limiter
from model.sampler import Sampler

UI = 62.5e-12
FLAT = Ctle(1.0, 1e15, 1e15, 1e16)


def no_channel(f):
    return np.ones_like(f, dtype=complex)


def linear_pole(pole_hz):
    # One stage with its limit far above the signal is a plain one-pole filter
    return Limiter(1, 1.0, pole_hz, 1e3)


def test_sampler_threshold_band_and_worst_thresholds():
    sampler = Sampler(offset_v=2e-3, sensitivity_v=8e-3, aperture_s=1.6e-12)
    assert sampler.threshold_band() == pytest.approx((-2e-3, 6e-3))
    assert sampler.threshold_for(1) == pytest.approx(6e-3)
    assert sampler.threshold_for(0) == pytest.approx(-2e-3)
    assert Sampler(offset_v=-2e-3, sensitivity_v=8e-3).threshold_for(1) == pytest.approx(2e-3)


@pytest.mark.parametrize("values", [(0.0, -1e-3, 0.0), (0.0, 0.0, -1e-12), (np.nan, 0.0, 0.0)])
def test_sampler_refuses_bad_values(values):
    with pytest.raises(ValueError):
        Sampler(*values)


def test_driver_gives_its_swing_at_the_pads_with_no_channel():
    bits = np.array([0] * 8 + [1] * 8)
    t, v = pad_voltage(bits, UI, no_channel)
    assert v.max() - v.min() == pytest.approx(0.8, rel=1e-3)
    assert v[np.argmin(np.abs(t - 12 * UI))] == pytest.approx(0.4, rel=1e-3)


def test_driver_edges_cross_at_the_boundary_with_their_rise_time():
    bits = np.array([0] * 8 + [1] * 8)
    t, v = pad_voltage(bits, UI, no_channel, edge_s=15e-12, oversample=256)
    assert np.interp(8 * UI, t, v) == pytest.approx(0.0, abs=1e-3)
    rise = t[(t > 7 * UI) & (t < 9 * UI)]
    level = v[(t > 7 * UI) & (t < 9 * UI)]
    ten, ninety = np.interp([-0.32, 0.32], level, rise)
    assert ninety - ten == pytest.approx(15e-12, rel=0.02)


def test_lane_channel_passes_its_low_frequency_level():
    line = channel.lane_channel()
    bits = np.array([0] * 4096 + [1] * 4096)
    _, v = pad_voltage(bits, UI, line.s21, oversample=8)
    assert v.max() == pytest.approx(0.4 * abs(line.s21(1e6)), rel=0.02)


def test_one_pole_gives_its_closed_form_data_dependent_jitter():
    # After a long run a one-pole output crosses tau ln 2 late, after one opposite bit
    # tau ln(2 - 2 exp(-T / tau)) late.
    tau = 20e-12
    bits = np.array([0] * 12 + [1] * 12 + [0] + [1] * 12 + [0] * 12 + [1] + [0] * 12)
    t, v = waveform(bits, UI, no_channel, FLAT, linear_pole(1 / (2 * np.pi * tau)), edge_s=0.4e-12,
                    oversample=512)
    found = crossings(t, v, bits)
    lag = dict(zip(found.boundary, found.deviation + found.latency))
    long_run = tau * np.log(2)
    short_run = tau * np.log(2 - 2 * np.exp(-UI / tau))
    assert lag[12] == pytest.approx(long_run, abs=0.1e-12)
    assert lag[25] == pytest.approx(short_run, abs=0.1e-12)
    assert lag[24] == pytest.approx(long_run, abs=0.1e-12)
    assert lag[37] == pytest.approx(long_run, abs=0.1e-12)
    assert lag[49] == pytest.approx(long_run, abs=0.1e-12)
    assert lag[50] == pytest.approx(short_run, abs=0.1e-12)
    assert found.ddj_pp == pytest.approx(long_run - short_run, abs=0.1e-12)
    assert abs(found.dcd) < 0.05e-12


def synthetic_crossing_wave(bits, rise_shift, fall_shift, oversample=64):
    """A triangle-edged wave whose rising crossings sit rise_shift late and falling ones fall_shift late."""
    t = np.arange(len(bits) * oversample) * UI / oversample
    v = np.zeros_like(t)
    changes = np.flatnonzero(bits != np.roll(bits, 1))
    levels = np.where(bits == 1, 1.0, -1.0)
    v[:] = levels[(np.arange(len(t)) // oversample)]
    for k in changes:
        shift = rise_shift if bits[k] else fall_shift
        centre = k * UI + shift
        near = np.abs(((t - centre + len(bits) * UI / 2) % (len(bits) * UI)) - len(bits) * UI / 2) < 10e-12
        offset = ((t[near] - centre + len(bits) * UI / 2) % (len(bits) * UI)) - len(bits) * UI / 2
        v[near] = (1 if bits[k] else -1) * offset / 10e-12
    return t, v


@pytest.mark.parametrize("rise, fall", [(1e-12, -1e-12), (-1e-12, 1e-12)])
def test_duty_cycle_distortion_has_the_sign_of_the_late_edge(rise, fall):
    bits = prbs.prbs7(127)
    t, v = synthetic_crossing_wave(bits, rise, fall)
    found = crossings(t, v, bits)
    assert found.dcd == pytest.approx(rise - fall, abs=0.01e-12)
    assert found.deviation[found.rising] == pytest.approx(np.full(found.rising.sum(), (rise - fall) / 2), abs=0.01e-12)
    assert found.latency == pytest.approx((rise + fall) / 2, abs=0.01e-12)


def test_crossings_carry_their_slopes():
    bits = prbs.prbs7(127)
    t, v = synthetic_crossing_wave(bits, 0.0, 0.0)
    found = crossings(t, v, bits)
    assert found.slope[found.rising] == pytest.approx(1e11, rel=1e-6)
    assert found.slope[~found.rising] == pytest.approx(-1e11, rel=1e-6)


def test_prbs7_through_the_lane_channel_keeps_an_open_eye():
    line = channel.lane_channel()
    ctle = Ctle(0.44, 1.94e9, 7.28e9, 28.4e9)
    limiter = Limiter(4, 8.6, 9.6e9, 0.308)
    bits = prbs.prbs7(127)
    t, v = waveform(bits, UI, line.s21, ctle, limiter)
    found = crossings(t, v, bits)
    assert isinstance(found, Crossings)
    assert len(found.time) == np.count_nonzero(bits != np.roll(bits, 1))
    assert 1.9e-9 < found.latency < 2.4e-9
    assert 0.02 < found.ddj_pp / UI < 0.3
    assert abs(v).max() < 0.308


def test_crossings_refuse_a_closed_eye():
    bits = prbs.prbs7(127)
    t, v = synthetic_crossing_wave(bits, 0.0, 0.0)
    v[200:203] = -v[200:203] + 3 * np.sign(-v[200:203])
    with pytest.raises(ValueError):
        crossings(t, v, bits)


@pytest.mark.parametrize("change", ["constant", "short", "nan", "values"])
def test_front_end_refuses_garbled_inputs(change):
    bits = prbs.prbs7(127)
    t, v = synthetic_crossing_wave(bits, 0.0, 0.0)
    with pytest.raises(ValueError):
        if change == "constant":
            waveform(np.ones(16), UI, no_channel, FLAT, linear_pole(40e9))
        elif change == "short":
            crossings(t[:-7], v[:-7], bits)
        elif change == "nan":
            v[10] = np.nan
            crossings(t, v, bits)
        else:
            waveform([0, 1, 2, 1], UI, no_channel, FLAT, linear_pole(40e9))
