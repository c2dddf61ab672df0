"""Limiting amplifier model tests"""

import numpy as np
import pytest

from model.limiter import Limiter, fit_limiter

FREQUENCIES = np.logspace(8, np.log10(6e10), 120)


def dc_transfer(limiter, inputs):
    """Static transfer of the stage chain."""
    v = np.asarray(inputs, dtype=float)
    for _ in range(limiter.stages):
        v = limiter.drive(v)
    return v


def test_small_signal_gain_and_bandwidth():
    limiter = Limiter(4, 2.0, 40e9, 0.3)
    assert abs(limiter.small_signal(0.0)) == pytest.approx(16.0)
    edge = limiter.bandwidth_hz()
    assert edge == pytest.approx(40e9 * np.sqrt(2 ** 0.25 - 1))
    assert abs(limiter.small_signal(edge)) == pytest.approx(16.0 / np.sqrt(2), rel=1e-9)


def test_fit_returns_known_stages():
    known = Limiter(4, 2.2, 45e9, 0.31)
    gain_db = 20 * np.log10(np.abs(known.small_signal(FREQUENCIES)))
    dc_in = np.linspace(-1.0, 1.0, 201)
    fitted = fit_limiter(FREQUENCIES, gain_db, dc_in, dc_transfer(known, dc_in), stages=4)
    assert fitted.gain == pytest.approx(2.2, rel=1e-3)
    assert fitted.pole_hz == pytest.approx(45e9, rel=1e-2)
    assert fitted.limit_v == pytest.approx(0.31, rel=1e-3)


def test_fit_splits_the_gain_over_the_stages():
    chain = Limiter(8, 1.5, 60e9, 0.3)
    gain_db = 20 * np.log10(np.abs(chain.small_signal(FREQUENCIES)))
    dc_in = np.linspace(-1.0, 1.0, 201)
    fitted = fit_limiter(FREQUENCIES, gain_db, dc_in, dc_transfer(chain, dc_in), stages=8)
    assert fitted.limit_v == pytest.approx(0.3, rel=1e-3)
    assert fitted.gain == pytest.approx(1.5, rel=1e-3)
    assert fitted.bandwidth_hz() == pytest.approx(chain.bandwidth_hz(), rel=1e-2)


def test_run_follows_the_small_signal_gain_at_any_step():
    limiter = Limiter(3, 2.0, 30e9, 0.3)
    frequency = 5e9
    expected = abs(limiter.small_signal(frequency)) * 1e-4
    for dt in (0.25e-12, 2e-12):
        t = np.arange(0, 4e-9, dt)
        out = limiter.run(dt, 1e-4 * np.sin(2 * np.pi * frequency * t))
        late = out[t > 2e-9]
        assert (late.max() - late.min()) / 2 == pytest.approx(expected, rel=0.02)


def test_run_settles_to_the_static_transfer_and_stays_stable_with_a_long_step():
    limiter = Limiter(4, 3.0, 40e9, 0.25)
    out = limiter.run(1e-9, np.array([0.0] + [0.1] * 6 + [-0.1] * 6))
    assert np.isfinite(out).all()
    assert out[6] == pytest.approx(dc_transfer(limiter, 0.1), rel=1e-9)
    assert out[-1] == pytest.approx(-dc_transfer(limiter, 0.1), rel=1e-9)
    assert abs(out).max() < 0.25


def test_run_of_one_stage_matches_its_exponential():
    limiter = Limiter(1, 1.0, 10e9, 100.0)
    dt = 0.5e-12
    t = np.arange(2000) * dt
    ramp = np.clip(t / 10e-12, 0, 1) * 1e-3
    out = limiter.run(dt, ramp)
    rate = 2 * np.pi * 10e9
    settled = t > 10e-12
    tail = 1e-3 * (1 - (np.exp(rate * 10e-12) - 1) / (rate * 10e-12) * np.exp(-rate * t[settled]))
    assert np.max(np.abs(out[settled] - tail)) < 1e-3 * 1e-6


def test_bad_limiter_values_fail():
    with pytest.raises(ValueError):
        Limiter(0, 2.0, 40e9, 0.3)
    with pytest.raises(ValueError):
        Limiter(4, -2.0, 40e9, 0.3)
    with pytest.raises(ValueError):
        Limiter(4, 2.0, 40e9, 0.3).run(1e-12, [0.0, np.nan])


@pytest.mark.parametrize("change", ["linear", "inverting", "flat_gain", "nan", "one_sided"])
def test_fit_refuses_garbled_inputs(change):
    known = Limiter(4, 2.2, 45e9, 0.31)
    gain_db = 20 * np.log10(np.abs(known.small_signal(FREQUENCIES)))
    dc_in = np.linspace(-1.0, 1.0, 201)
    dc_out = dc_transfer(known, dc_in)
    if change == "linear":
        dc_out = 5 * dc_in
    elif change == "inverting":
        dc_out = -dc_out
    elif change == "flat_gain":
        gain_db = np.full_like(gain_db, 27.0)
    elif change == "nan":
        dc_out[3] = np.nan
    else:
        dc_in = np.linspace(0.01, 1.0, 201)
    with pytest.raises(ValueError):
        fit_limiter(FREQUENCIES, gain_db, dc_in, dc_out)
