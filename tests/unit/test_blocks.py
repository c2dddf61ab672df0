"""Block run measurement tests"""

import numpy as np
import pytest

import blocks

UI = 62.5e-12


# Table reader

def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_sweep_and_columns(tmp_path):
    print("two-column ac table")
    path = write(tmp_path / "ac.txt", " frequency g2 \n 1e8 -7.0 \n 2e8 -6.5 \n 4e8 -3.0 \n")
    table = blocks.read_table(path, ["g2"])
    assert table["sweep"].tolist() == [1e8, 2e8, 4e8]
    assert table["g2"].tolist() == [-7.0, -6.5, -3.0]


def test_table_keeps_column_order(tmp_path):
    print("dc table with input and output")
    path = write(tmp_path / "dc.txt", "v-sweep vin vout\n-0.4 -0.39 -0.6\n0 0 0\n0.4 0.39 0.6\n")
    table = blocks.read_table(path, ["vin", "vout"])
    assert table["vin"].tolist() == [-0.39, 0.0, 0.39]
    assert table["vout"].tolist() == [-0.6, 0.0, 0.6]


@pytest.mark.parametrize("text", [
    "frequency g2\n1e8 -7\n2e8 -6\n4e8 -3\n",          # no column gl
    "frequency gl\n1e8 -7\n2e8\n4e8 -3\n",             # short row
    "frequency gl\n1e8 -7\n2e8 nan\n4e8 -3\n",         # NaN
    "frequency gl\n1e8 -7\n2e8 x\n4e8 -3\n",           # not a number
    "frequency gl\n1e8 -7\n1e8 -6\n4e8 -3\n",          # sweep does not increase
    "frequency gl\n1e8 -7\n",                          # too short
    "",
])
def test_table_rejects_garbled_files(tmp_path, text):
    print(f"garbled table {text[:30]!r}")
    with pytest.raises(RuntimeError):
        blocks.read_table(write(tmp_path / "bad.txt", text), ["gl"])


def test_table_rejects_missing_file(tmp_path):
    print("missing table")
    with pytest.raises(RuntimeError):
        blocks.read_table(tmp_path / "none.txt", ["gl"])


# Small-signal figures

def test_small_signal_of_one_pole():
    print("one pole at 20 GHz with 26 dB of gain")
    frequencies = np.logspace(8, 11, 121)
    gain = 20 * np.log10(20 / np.abs(1 + 1j * frequencies / 20e9))
    dc, corner = blocks.small_signal(frequencies, gain)
    assert dc == pytest.approx(26.02, abs=0.01)
    assert corner == pytest.approx(20e9, rel=0.01)


def test_small_signal_needs_a_roll_off():
    print("flat curve")
    with pytest.raises(ValueError):
        blocks.small_signal([1e8, 1e9, 1e10], [10.0, 10.0, 9.0])


def test_limited_swing_keeps_the_sign():
    print("tanh transfer limited at 0.3 V")
    dc_in = np.linspace(-0.4, 0.4, 81)
    low, high = blocks.limited_swing(dc_in, 0.3 * np.tanh(dc_in / 0.01))
    assert low == pytest.approx(-0.3, abs=1e-6)
    assert high == pytest.approx(0.3, abs=1e-6)
    with pytest.raises(ValueError):
        blocks.limited_swing(dc_in[::-1], dc_in)


# Capture judgement

def capture(delay, target, hold_dip=0.0, edge=1e-9):
    """Output that holds -sign(target) and moves to sign(target) with a 10 ps ramp centred at delay."""
    t = np.linspace(0, 2e-9, 4001)
    sign = np.sign(target)
    q = -sign * 0.3 * np.ones_like(t)
    if delay is not None:
        ramp = np.clip((t - edge - delay) / 10e-12 + 0.5, 0, 1)
        q = -sign * 0.3 + sign * 0.6 * ramp
    else:
        q = q + sign * 0.3 * hold_dip * np.exp(-((t - edge - 5e-12) / 3e-12) ** 2)
    return t, q


@pytest.mark.parametrize("target", [0.3, -0.3])
def test_judge_new_value_and_its_delay(target):
    print(f"capture of {target} after 11 ps")
    t, q = capture(11e-12, target)
    row = blocks.judge(t, q, 1e-9, target)
    assert row["decision"] == "new"
    assert row["delay"] == pytest.approx(11e-12, abs=0.05e-12)
    assert row["final"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("target", [0.3, -0.3])
def test_judge_old_value_and_its_dip(target):
    print(f"old value held against {target} with a 40 % dip")
    t, q = capture(None, target, hold_dip=0.4)
    row = blocks.judge(t, q, 1e-9, target)
    assert row["decision"] == "old"
    assert row["hold"] == pytest.approx(0.6, abs=0.01)


def test_judge_unset_when_the_output_already_shows_the_target():
    print("output already at the new value")
    t, q = capture(None, -0.3)
    assert blocks.judge(t, -q, 1e-9, -0.3)["decision"] == "unset"


# Aperture

def aperture_rows(sampler, start, end, delay=11e-12):
    """Captures that arrive in time up to start, fail between start and end, and hold old from end."""
    rows = []
    for target in (0.3, -0.3):
        for offset in [k * 0.5e-12 for k in range(-12, 25)]:
            if offset <= start + 1e-18:
                row = dict(decision="new", delay=delay, hold=None, final=1.0)
            elif offset < end - 1e-18:
                row = dict(decision="glitch", delay=None, hold=None, final=0.0)
            else:
                row = dict(decision="old", delay=None, hold=0.9, final=-1.0)
            rows.append(dict(row, sampler=sampler, target=target, offset=offset))
    return rows


def test_aperture_of_known_windows():
    print("sampler a 1.0 to 2.5 ps, sampler b 0.0 to 4.0 ps")
    rows = aperture_rows("a", 1.0e-12, 2.5e-12) + aperture_rows("b", 0.0, 4.0e-12)
    delays = {(s, p): 11e-12 for s in "ab" for p in ("rise", "fall")}
    windows, widest = blocks.aperture_windows(rows, delays)
    assert windows["a"] == pytest.approx((1.0e-12, 2.5e-12), abs=1e-15)
    assert windows["b"] == pytest.approx((0.0, 4.0e-12), abs=1e-15)
    assert widest == pytest.approx(4.0e-12, abs=1e-15)


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_aperture_takes_the_wider_sampler_in_either_order(order):
    print(f"samplers listed {order}")
    spans = {"a": (0.5e-12, 2.0e-12), "b": (1.0e-12, 4.0e-12)}
    rows = sum((aperture_rows(s, *spans[s]) for s in order), [])
    delays = {(s, p): 11e-12 for s in "ab" for p in ("rise", "fall")}
    _, widest = blocks.aperture_windows(rows, delays)
    assert widest == pytest.approx(3.0e-12, abs=1e-15)


def test_aperture_start_moves_with_a_late_capture():
    print("capture delay rising 1 ps per ps past 1 ps, limit at 11 + 10 ps")
    points = [dict(offset=o, decision="new", delay=11e-12 + max(0.0, o - 1e-12) * 4) for o in np.arange(0, 8e-12, 1e-12)]
    # The delay reaches 21 ps at 3.5 ps of offset
    assert blocks.window_start(points, 21e-12) == pytest.approx(3.5e-12, abs=1e-15)


def test_aperture_end_interpolates_the_hold():
    print("hold of 0.2 at 2 ps and 0.8 at 3 ps, clean at 0.5")
    points = [dict(offset=o * 1e-12, decision="old", hold=h) for o, h in ((2, 0.2), (3, 0.8), (4, 0.9))]
    assert blocks.window_end(points, 0.5) == pytest.approx(2.5e-12, abs=1e-15)


def test_aperture_fails_when_the_latest_offset_is_not_held():
    print("every offset captured the new value")
    rows = aperture_rows("a", 20e-12, 30e-12)
    with pytest.raises(RuntimeError):
        blocks.aperture_windows(rows, {("a", "rise"): 11e-12, ("a", "fall"): 11e-12})


def test_aperture_fails_on_no_rows():
    print("no rows")
    with pytest.raises(RuntimeError):
        blocks.aperture_windows([], {})


# Sensitivity

def sensitivity_rows(least_rise, least_fall, steps=(2e-3, 4e-3, 6e-3, 8e-3, 14e-3, 40e-3)):
    rows = []
    for step in steps:
        for target, least in ((step / 2, least_rise), (-step / 2, least_fall)):
            good = step >= least
            for sampler in "ab":
                rows.append(dict(sampler=sampler, target=target, amplitude=step,
                                 decision="new" if good else "old", final=1.0 if good else -1.0))
    return rows


def test_sensitivity_by_polarity():
    print("rising steps from 6 mV, falling from 4 mV")
    least = blocks.least_resolved(sensitivity_rows(6e-3, 4e-3))
    assert least == {"rise": 6e-3, "fall": 4e-3}


def test_sensitivity_ignores_a_lucky_small_step():
    print("2 mV resolved but 4 mV missed")
    rows = sensitivity_rows(6e-3, 6e-3)
    for row in rows:
        if row["amplitude"] == 2e-3:
            row.update(decision="new", final=1.0)
    assert blocks.least_resolved(rows)["rise"] == 6e-3


def test_sensitivity_needs_both_samplers():
    print("sampler b misses 8 mV")
    rows = sensitivity_rows(4e-3, 4e-3)
    for row in rows:
        if row["amplitude"] == 8e-3 and row["sampler"] == "b" and row["target"] > 0:
            row.update(decision="glitch", final=0.2)
    assert blocks.least_resolved(rows)["rise"] == 14e-3


def test_sensitivity_fails_when_nothing_resolves():
    print("no step resolved")
    with pytest.raises(RuntimeError):
        blocks.least_resolved(sensitivity_rows(1.0, 1.0))


# Offset

@pytest.mark.parametrize("least, expected", [
    ({"rise": 7e-3, "fall": 7e-3}, 0.0),
    ({"rise": 8e-3, "fall": 6e-3}, 0.5e-3),
    ({"rise": 6e-3, "fall": 8e-3}, -0.5e-3),
])
def test_offset_from_the_least_steps(least, expected):
    print(f"least steps {least}")
    assert blocks.step_offset(least) == pytest.approx(expected, abs=1e-12)


def test_offset_of_a_modelled_sampler():
    print("sampler with 1 mV of offset and 3 mV of margin")
    steps = [k * 1e-3 for k in range(2, 21)]
    rows = []
    for step in steps:
        for target in (step / 2, -step / 2):
            good = target - 1e-3 > 3e-3 if target > 0 else target - 1e-3 < -3e-3
            rows.append(dict(target=target, amplitude=step, decision="new" if good else "old",
                             final=1.0 if good else -1.0))
    least = blocks.least_resolved(rows)
    assert least["rise"] == pytest.approx(9e-3)
    assert least["fall"] == pytest.approx(5e-3)
    assert blocks.step_offset(least) == pytest.approx(1e-3)


# Clock-to-q

def test_delays_come_from_the_earliest_offset():
    print("earliest offset 11 ps, later ones slower")
    rows = []
    for sampler, base in (("a", 11e-12), ("b", 12e-12)):
        for target, extra in ((0.3, 0.0), (-0.3, 0.5e-12)):
            for offset, slower in ((-250e-12, 0.0), (0.0, 3e-12), (-6e-12, 1e-12)):
                rows.append(dict(sampler=sampler, target=target, offset=offset, decision="new",
                                 delay=base + extra + slower))
    delays = blocks.settled_delays(rows)
    assert delays[("a", "rise")] == pytest.approx(11e-12)
    assert delays[("a", "fall")] == pytest.approx(11.5e-12)
    assert delays[("b", "rise")] == pytest.approx(12e-12)


def test_delays_fail_on_a_missed_settled_bit():
    print("earliest capture missed")
    rows = [dict(sampler="a", target=0.3, offset=-250e-12, decision="old", delay=None),
            dict(sampler="a", target=-0.3, offset=-250e-12, decision="new", delay=11e-12)]
    with pytest.raises(RuntimeError):
        blocks.settled_delays(rows)


# Wake time

def wake_wave(t_on, tau=1e-9, amplitude=0.3, delay=40e-12, skew=0.0, skew_tau=1e-9, stop=12e-9, step=0.5e-12):
    """1010 at the output: zero before t_on, then an amplitude that rises as 1 - exp(-(t - t_on) / tau).

    The crossings start skew late and the lateness decays with skew_tau.
    """
    t = np.arange(0.0, stop, step)
    after = np.maximum(t - t_on, 0)
    phase = np.pi * (t - delay - skew * np.exp(-after / skew_tau)) / UI
    envelope = amplitude * (1 - np.exp(-after / tau))
    return t, envelope * np.clip(2.0 * np.sin(phase), -1, 1)


def test_wake_time_of_a_known_envelope():
    print("envelope within 5 % at t_on + 3 tau")
    t, v = wake_wave(2e-9)
    result = blocks.wake_time(t, v, 1e-9, 0.0)
    # 1 - exp(-x) reaches 0.95 at x = 3.0, so valid from 2 + 3 ns, less 1 ns to pd
    assert result["wake_s"] == pytest.approx(4.0e-9, abs=0.07e-9)
    assert result["swing_settled_s"] == pytest.approx(4.0e-9, abs=0.07e-9)
    assert result["amplitude_v"] == pytest.approx(0.3, rel=0.01)


def test_wake_time_waits_for_the_timing():
    print("crossings 0.3 UI late at the start, the lateness decaying with 1 ns")
    t, v = wake_wave(2e-9, tau=0.2e-9, skew=0.3 * UI)
    result = blocks.wake_time(t, v, 1e-9, 0.0)
    # 0.3 exp(-x / 1 ns) falls to 0.05 at x = ln 6 ns
    assert result["timing_settled_s"] == pytest.approx(1e-9 + np.log(6) * 1e-9, abs=0.07e-9)
    assert result["wake_s"] == pytest.approx(result["timing_settled_s"], abs=UI)
    assert result["swing_settled_s"] < 1.7e-9


def test_wake_time_waits_for_the_later_of_swing_and_timing():
    print("swing settles 3 ns after t_on, timing ln 6 ns after")
    t, v = wake_wave(2e-9, tau=1e-9, skew=0.3 * UI)
    result = blocks.wake_time(t, v, 1e-9, 0.0)
    assert result["wake_s"] == pytest.approx(4.0e-9, abs=0.07e-9)
    assert result["timing_settled_s"] < result["swing_settled_s"]


def test_wake_time_fails_when_the_run_is_too_short():
    print("envelope still rising at the end")
    t, v = wake_wave(2e-9, tau=4e-9)
    with pytest.raises(RuntimeError):
        blocks.wake_time(t, v, 1e-9, 0.0)


def test_wake_time_fails_when_valid_from_the_start():
    print("output never powered down")
    t, v = wake_wave(-10e-9)
    with pytest.raises(RuntimeError):
        blocks.wake_time(t, v, 1e-9, 0.0)


@pytest.mark.parametrize("change", ["nan", "short", "pd_late"])
def test_wake_time_rejects_bad_input(change):
    print(f"bad waveform: {change}")
    t, v = wake_wave(2e-9)
    if change == "nan":
        v[100] = np.nan
        pd_fall = 1e-9
    elif change == "short":
        t, v, pd_fall = t[:3], v[:3], 0.0
    else:
        pd_fall = t[-1] - 1e-9
    with pytest.raises(ValueError):
        blocks.wake_time(t, v, pd_fall, 0.0)


def test_wake_time_rejects_a_final_window_that_is_not_1010():
    print("final window holds a long run of ones")
    t, v = wake_wave(2e-9)
    v[t > 10e-9] = 0.3
    with pytest.raises(RuntimeError):
        blocks.wake_time(t, v, 1e-9, 0.0)


# Data sources

def test_data_points_centre_each_edge():
    print("one rising step at 1 ns")
    times, positive, negative = blocks.data_points([(0.0, -0.3), (1e-9, 0.3)], 2.5, 2.2)
    assert times.tolist() == pytest.approx([0.0, 1e-9 - 10e-12, 1e-9 + 10e-12])
    assert (positive - negative).tolist() == pytest.approx([-0.3, -0.3, 0.3])
    assert ((positive + negative) / 2).tolist() == pytest.approx([2.35] * 3)


def test_data_points_reject_overlap():
    print("edges 5 ps apart")
    with pytest.raises(ValueError):
        blocks.data_points([(0.0, 0.3), (1e-9, -0.3), (1.005e-9, 0.3)], 2.5, 2.2)


def test_chained_cases_prime_each_sampler():
    print("four cases on one sampler")
    edges = 0.5e-9 + 18e-12 + 1e-9 * np.arange(8)
    cases = [(-0.3, 0.3, 1e-12), (0.3, -0.3, -2e-12), (-0.002, 0.002, -UI / 2), (0.002, -0.002, -UI / 2)]
    events, tests = blocks.chained_schedule(edges, cases)
    times = np.array([e[0] for e in events])
    values = np.array([e[1] for e in events])
    assert (np.diff(times) > 0).all()
    level = lambda at: values[np.searchsorted(times, at, side="right") - 1]  # noqa: E731
    for j, (old, new, offset) in enumerate(cases):
        edge, target, _ = tests[j]
        assert edge == edges[1 + 2 * j] and target == new
        assert level(edges[2 * j]) == old            # captured at the edge before the test
        assert level(edge + offset - 1e-13) == old and level(edge + offset + 1e-13) == new
        assert level(edge + 0.45e-9) == new           # held while the test is judged


# Limiter ramp

def test_ramp_transfer_reads_both_ways():
    print("tanh chain on a ramp up and down")
    t = np.linspace(0, 19e-9, 19001)
    source = np.interp(t, [0, 1e-9, 9e-9, 10e-9, 18e-9, 19e-9], [-0.4, -0.4, 0.4, 0.4, -0.4, -0.4])
    vin = 0.99 * source
    rising = t < 9.5e-9
    vout = 0.31 * np.tanh((vin - np.where(rising, 0.02, -0.03)) / 0.002)
    grid = np.round(np.arange(-0.4, 0.405, 0.01), 9)
    up_in, up_out = blocks.ramp_transfer(t, vin, vout, (1e-9, 9e-9), (-0.4, 0.4), grid)
    down_in, down_out = blocks.ramp_transfer(t, vin, vout, (10e-9, 18e-9), (0.4, -0.4), grid)
    assert up_in == pytest.approx(0.99 * grid, abs=1e-5)
    assert down_in == pytest.approx(0.99 * grid, abs=1e-5)
    assert up_out[-1] == pytest.approx(0.31, abs=1e-3) and up_out[0] == pytest.approx(-0.31, abs=1e-3)
    assert blocks.switching_point(up_in, up_out) == pytest.approx(0.02, abs=1e-3)
    assert blocks.switching_point(down_in, down_out) == pytest.approx(-0.03, abs=1e-3)


def test_ramp_transfer_rejects_a_short_run():
    print("run ends before the ramp")
    t = np.linspace(0, 5e-9, 101)
    with pytest.raises(RuntimeError):
        blocks.ramp_transfer(t, t, t, (1e-9, 9e-9), (-0.4, 0.4), [0.0])


def test_ramp_transfer_rejects_nan():
    print("NaN in the output")
    t = np.linspace(0, 10e-9, 101)
    vout = np.zeros_like(t)
    vout[5] = np.nan
    with pytest.raises(RuntimeError):
        blocks.ramp_transfer(t, t, vout, (1e-9, 9e-9), (-0.4, 0.4), [0.0])


def test_switching_point_needs_one_crossing():
    print("output that crosses three times")
    dc_in = np.linspace(-1, 1, 21)
    with pytest.raises(RuntimeError):
        blocks.switching_point(dc_in, np.sin(3 * dc_in))
    with pytest.raises(RuntimeError):
        blocks.switching_point(dc_in, np.ones_like(dc_in))


def test_window_start_fails_when_the_sweep_skips_the_edge():
    rows = [{"offset": -240e-12, "decision": "new", "delay": 9e-12},
            {"offset": -20e-12, "decision": "old", "delay": 0.0}]
    with pytest.raises(RuntimeError, match="does not resolve the window start"):
        blocks.window_start(rows, 20e-12)
