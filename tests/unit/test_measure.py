"""Lane measurement tests."""

import subprocess

import numpy as np
import pytest

from benchlib import measure, rawfile
from benchlib.prbs import lane_pattern

UI = 62.5e-12


def sine(frequency=1e9, points=4001, periods=3.0, offset=0.0):
    t = np.linspace(0.0, periods / frequency, points)
    return t, offset + np.sin(2 * np.pi * frequency * t)


# Crossings

def test_crossings_of_a_sine():
    t, v = sine()
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    assert np.allclose(rises, (np.arange(3) + 1 / 12) * 1e-9, atol=0.05e-12)
    assert np.allclose(falls, (np.arange(3) + 5 / 12) * 1e-9, atol=0.05e-12)


def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 4.0, 4.0, 0.0])
    assert measure.crossings(t, v, 1.0, "rise").tolist() == [0.25]
    assert measure.crossings(t, v, 1.0, "fall").tolist() == [2.75]
    assert len(measure.crossings(t, v, 5.0, "rise")) == 0


@pytest.mark.parametrize("args", [
    ([0, 1, 2], [0, 1], 0.5, "rise"), ([0, 1, 2], [0, 1, 0], 0.5, "up"), ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"), ([0], [0], 0.5, "rise"),
])
def test_crossings_bad_input(args):
    with pytest.raises(ValueError):
        measure.crossings(*args)


# Decisions

def test_decisions_of_differential_signal():
    t = np.arange(0, 8 * UI, 1e-12)
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    v = np.where(bits[np.minimum((t / UI).astype(int), 7)] == 1, 0.2, -0.2)
    centres = (np.arange(8) + 0.5) * UI
    assert measure.decisions(t, v, centres, 0.0).tolist() == bits.tolist()
    assert measure.decisions(t, -v, centres, 0.0).tolist() == (1 - bits).tolist()
    assert measure.decisions(t, v + 0.6, centres, 0.6).tolist() == bits.tolist()


def test_decisions_outside_the_run():
    t, v = sine()
    with pytest.raises(ValueError):
        measure.decisions(t, v, [t[-1] + 1e-12], 0.0)


# Sampler bits

def held_output(edges, bits, delay_to_change, t):
    """A sampler output that takes each bit delay_to_change after its edge and holds it."""
    v = np.full_like(t, -0.15)
    for edge, bit in zip(edges, bits):
        v[t >= edge + delay_to_change] = 0.15 if bit else -0.15
    return v


def test_sampler_bits_merge_in_time_order():
    t = np.arange(0, 3.5e-9, 1e-12)
    edges = [np.array([0.1, 1.1, 2.1]) * 1e-9, np.array([0.6, 1.6, 2.6]) * 1e-9]
    bits = [[1, 0, 1], [0, 0, 1]]
    outputs = [(t, held_output(e, b, 30e-12, t)) for e, b in zip(edges, bits)]
    merged = measure.sampler_bits(edges, outputs, delay=100e-12)
    print(f"merged {merged}")
    assert [bit for _, bit in merged] == [1, 0, 0, 0, 1, 1]
    assert [time for time, _ in merged] == pytest.approx([0.1e-9, 0.6e-9, 1.1e-9, 1.6e-9, 2.1e-9, 2.6e-9])


def test_sampler_bits_read_after_the_delay():
    t = np.arange(0, 2e-9, 1e-12)
    edges = [np.array([0.2e-9])]
    outputs = [(t, held_output(edges[0], [1], 50e-12, t))]
    assert measure.sampler_bits(edges, outputs, delay=80e-12) == [(0.2e-9, 1)]
    assert measure.sampler_bits(edges, outputs, delay=20e-12) == [(0.2e-9, 0)]


def test_sampler_bits_drop_edges_past_the_run():
    t = np.arange(0, 1e-9, 1e-12)
    edges = [np.array([0.2e-9, 0.95e-9])]
    outputs = [(t, np.full_like(t, 0.1))]
    assert len(measure.sampler_bits(edges, outputs, delay=100e-12)) == 1


@pytest.mark.parametrize("delay", [0.0, -1e-12, 1e-9, 2e-9])
def test_sampler_bits_delay_outside_hold(delay):
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.sampler_bits([[0.1e-9]], [(t, np.zeros_like(t))], delay)


def test_sampler_bits_bad_input():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.sampler_bits([[0.1e-9], [0.2e-9]], [(t, np.zeros_like(t))], 100e-12)
    with pytest.raises(ValueError):
        measure.sampler_bits([[0.5e-9, 0.1e-9]], [(t, np.zeros_like(t))], 100e-12)
    with pytest.raises(ValueError):
        measure.sampler_bits([[1.95e-9]], [(t, np.zeros_like(t))], 100e-12)


# Alignment

def test_alignment_finds_offset_and_errors():
    sent = lane_pattern(127)
    received = np.concatenate([[0, 1, 1], sent[4:], [0, 0]])
    received[3 + 20 - 4] ^= 1
    received[3 + 90 - 4] ^= 1
    received[3 + 10 - 4] ^= 1
    errors, compared, offset = measure.align_and_count(received, sent, skip=16, least_bits=100)
    print(f"errors {errors} of {compared} at offset {offset}")
    assert (errors, compared, offset) == (2, 127, 1)


def test_alignment_prefers_fewer_errors_either_way():
    sent = lane_pattern(127)
    clean = sent[16:]
    noisy = clean.copy()
    noisy[[5, 50]] ^= 1
    for received in (np.concatenate([noisy, clean]), np.concatenate([clean, noisy])):
        errors, compared, offset = measure.align_and_count(received, sent, skip=16, least_bits=127)
        assert errors == 0 and compared == 127
        assert (received[16 - offset:16 - offset + 127] == clean).all()


def test_alignment_needs_enough_bits():
    sent = lane_pattern(127)
    with pytest.raises(ValueError):
        measure.align_and_count(sent[16:60], sent, skip=16, least_bits=100)
    with pytest.raises(ValueError):
        measure.align_and_count([0, 1, 2], sent, skip=16, least_bits=1)


# Energy

def test_energy_of_constant_supplies():
    t = np.linspace(0, 10e-9, 101)
    supplies = [(np.full_like(t, -100e-3), 2.5, 1), (np.full_like(t, -2e-3), np.full_like(t, 1.2), 16)]
    energy = measure.energy_pj_bit(t, supplies, 1e-9, 9e-9, 16e9)
    assert energy == pytest.approx((0.25 + 16 * 2.4e-3) / 16e9 * 1e12)


def test_energy_window_is_interpolated():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    current = np.array([-1.0, -1.0, -3.0, -3.0, -3.0]) * 1e-3
    energy = measure.energy_pj_bit(t, [(current, 1.0, 1)], 0.5e-9, 2.5e-9, 1e9)
    assert energy == pytest.approx((0.5 + 2.0 + 1.5) / 2.0)


def test_energy_rejects_wrong_sign():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_pj_bit(t, [(np.full_like(t, 5e-3), 1.2, 1)], 0, 10e-9, 16e9)
    with pytest.raises(ValueError):
        measure.energy_pj_bit(t, [(np.full_like(t, -5e-3), 1.2, 1), (np.full_like(t, 1e-3), 2.5, 1)],
                              0, 10e-9, 16e9)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_energy_window_outside(window):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_pj_bit(t, [(np.full_like(t, -5e-3), 1.2, 1)], *window, 16e9)


def test_energy_bad_input():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_pj_bit(t, [], 0, 10e-9, 16e9)
    with pytest.raises(ValueError):
        measure.energy_pj_bit(t, [(np.full_like(t, np.nan), 1.2, 1)], 0, 10e-9, 16e9)
    with pytest.raises(ValueError):
        measure.energy_pj_bit(t, [(np.full_like(t, -1e-3), 1.2, 0)], 0, 10e-9, 16e9)


def test_energy_from_ngspice_current(tmp_path):
    deck = "\n".join([
        "supply sign", "vdd vdd 0 1.2", "rload vdd 0 120",
        ".control", "tran 10p 1n", "write supply.raw", ".endc", ".end",
    ])
    (tmp_path / "supply.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("running ngspice for the supply sign")
    subprocess.run(["ngspice", "-b", "supply.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    t, vectors = rawfile.read(tmp_path / "supply.raw")
    supply = (vectors["vdd#branch"], vectors["vdd"], 1)
    assert measure.energy_pj_bit(t, [supply], 0.1e-9, 0.9e-9, 16e9) == pytest.approx(12e-3 / 16e9 * 1e12)


# Pulse widths

def pulses(widths_ui, gap_ui=3.0, tail_ui=2.0, step=0.25e-12):
    t = np.arange(0, (sum(widths_ui) + gap_ui * len(widths_ui) + tail_ui) * UI, step)
    v = np.full_like(t, -0.3)
    start = gap_ui * UI
    for width in widths_ui:
        v[(t >= start) & (t < start + width * UI)] = 0.3
        start += (width + gap_ui) * UI
    return t, v


def test_pulse_widths():
    t, v = pulses([1.2, 0.6, 0.9])
    widths = measure.pulse_widths_ui(t, v, UI)
    print(f"widths {widths}")
    assert np.allclose(widths, [1.2, 0.6, 0.9], atol=0.01)
    assert np.allclose(measure.pulse_widths_ui(t, v, UI / 2), [2.4, 1.2, 1.8], atol=0.02)


def test_pulse_without_end():
    t, v = pulses([1.0, 0.5], tail_ui=0.0)
    v[-1] = 0.3
    with pytest.raises(ValueError):
        measure.pulse_widths_ui(t, v, UI)


def test_pulse_without_start_or_at_all():
    t, v = pulses([1.0])
    with pytest.raises(ValueError):
        measure.pulse_widths_ui(t, -v, UI)
    with pytest.raises(ValueError):
        measure.pulse_widths_ui(t, np.full_like(t, -0.3), UI)


# HBT Vce

def hbt_set():
    t = np.linspace(0, 1e-9, 1001)
    ramp = t / 1e-9
    # A stays on with Vce falling to 0.5 V at the end
    a = ("xa", 1.5 - ramp, np.full_like(t, 0.85), np.full_like(t, 0.0))
    # B reaches 0.3 V while off, and 0.7 V or more while on
    b_vbe = np.where(t < 0.5e-9, 0.8, 0.4)
    b = ("xb", np.where(t < 0.5e-9, 0.7 + ramp, 0.3), b_vbe, np.zeros_like(t))
    # C conducts with its largest Vce of 1.7 V at 0.2 ns
    c = ("xc", 1.0 + 0.7 * np.exp(-((t - 0.2e-9) / 50e-12) ** 2), np.full_like(t, 0.7), np.zeros_like(t))
    return t, [a, b, c]


def test_least_vce_in_both_orders():
    t, hbts = hbt_set()
    for order in (hbts, hbts[::-1]):
        value, name, time = measure.least_vce(t, order)
        assert (name, value, time) == ("xa", pytest.approx(0.5), pytest.approx(1e-9))


def test_largest_vce_in_both_orders():
    t, hbts = hbt_set()
    for order in (hbts, hbts[::-1]):
        value, name, time = measure.largest_vce(t, order)
        assert (name, value, time) == ("xc", pytest.approx(1.7, abs=1e-3), pytest.approx(0.2e-9))


def test_vce_uses_emitter_and_on_threshold():
    t, hbts = hbt_set()
    name, vc, vb, ve = hbts[0]
    shifted = [(name, vc + 0.2, vb + 0.2, ve + 0.2)]
    assert measure.least_vce(t, shifted)[0] == pytest.approx(0.5)
    assert measure.least_vce(t, hbts, on_vbe=0.3)[1] == "xb"


def test_vce_bad_input():
    t, hbts = hbt_set()
    with pytest.raises(ValueError):
        measure.least_vce(t, [])
    with pytest.raises(ValueError):
        measure.least_vce(t, hbts, on_vbe=0.9)
    with pytest.raises(ValueError):
        measure.largest_vce(t, [("xa", hbts[0][1][:-1], hbts[0][2], hbts[0][3])])


# Capture margin

def test_capture_margin_known_values():
    edges = [1.0, 2.0, 3.0]
    changes = [0.6, 1.3, 2.45, 3.2]
    assert measure.capture_margin(edges, changes) == pytest.approx((0.4, 0.2))


def test_capture_margin_worst_at_either_end():
    edges = np.array([100.0, 200.0, 300.0])
    early_worst = [95.0, 130.0, 170.0, 230.0, 270.0, 340.0]
    late_worst = [60.0, 102.0, 160.0, 230.0, 290.0, 320.0]
    assert measure.capture_margin(edges, early_worst) == pytest.approx((5.0, 30.0))
    assert measure.capture_margin(edges, late_worst) == pytest.approx((10.0, 2.0))


def test_capture_margin_change_on_the_edge():
    assert measure.capture_margin([1.0, 2.0], [0.5, 1.0, 1.5, 2.5])[0] == 0.0


def test_capture_margin_skips_open_ends():
    assert measure.capture_margin([0.5, 1.0, 2.0, 3.5], [0.8, 1.5, 2.6]) == pytest.approx((0.2, 0.3))


@pytest.mark.parametrize("edges, changes", [
    ([1.0], []), ([], [1.0]), ([2.0, 1.0], [1.5]), ([1.0, 2.0], [3.0]), ([1.0, 2.0], [0.5]),
    ([1.0, np.nan], [1.5]),
])
def test_capture_margin_bad_input(edges, changes):
    with pytest.raises(ValueError):
        measure.capture_margin(edges, changes)


# HBT nodes

NETLIST = """* two levels
.subckt pair inp inn outp outn tail vss
xq1 outp inp tail vss npn13G2 Nx=2
XQ2 outn inn tail
+ vss npn13g2 Nx = 2 ; second half
xr1 outp vcc vss rppd w=1u l={2*1u}
.ends pair

.subckt stage ip in op on vcc vss params: gain=2
* load and tail
xpair ip in op on mid vss pair
xqt mid bias vss vss npn13G2 Nx=4 $ tail
xqf vcc op gnd 0 npn13G2
.ends

.global vcc
xtop a b c d vcc 0 stage
xother a b e f vcc 0 stage
"""


def test_hbt_nodes_two_levels():
    nodes = measure.hbt_nodes(NETLIST, "xtop")
    print("\n".join(map(str, nodes)))
    assert nodes == [
        ("xtop.xpair.xq1", "c", "a", "xtop.mid"),
        ("xtop.xpair.xq2", "d", "b", "xtop.mid"),
        ("xtop.xqt", "xtop.mid", "xtop.bias", "0"),
        ("xtop.xqf", "vcc", "c", "0"),
    ]
    assert measure.hbt_nodes(NETLIST, "XOTHER")[0] == ("xother.xpair.xq1", "e", "a", "xother.mid")


@pytest.mark.parametrize("netlist, top", [
    (NETLIST, "xmissing"),
    (NETLIST.replace("xqt mid bias vss vss npn13G2", "xqt mid bias vss vss npn99"), "xtop"),
    (NETLIST.replace("xpair ip in op on mid vss pair", "xpair ip in op on mid pair"), "xtop"),
    (NETLIST.replace(".ends pair", ""), "xtop"),
    (NETLIST + "xtop a b c d vcc 0 stage\n", "xtop"),
    ("+ xq1 a b c 0 npn13G2\n", "xq1"),
    (".subckt empty a\nr1 a 0 1k\n.ends\nxe n empty\n", "xe"),
])
def test_hbt_nodes_bad_netlists(netlist, top):
    with pytest.raises(ValueError):
        measure.hbt_nodes(netlist, top)


def test_hbt_nodes_match_ngspice(tmp_path):
    stand_in = (".subckt npn13G2 c b e bn Nx=1\nrc c b 1k\nre b e 1k\nrs e bn 1k\n.ends\n"
                ".subckt rppd 1 2 bn w=1u l=1u\nr1 1 2 1k\n.ends\n")
    deck = "\n".join([
        "hbt node names", stand_in, NETLIST.replace("* two levels", ""),
        "vsa a 0 1", "vsb b 0 0.9", "vcc vcc 0 2.5", "rc c 0 1k", "rd d 0 1k", "re e 0 1k", "rf f 0 1k",
        ".control", "tran 1p 2p", "write nodes.raw", ".endc", ".end",
    ])
    (tmp_path / "nodes.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("running ngspice for the node names")
    subprocess.run(["ngspice", "-b", "nodes.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    _, vectors = rawfile.read(tmp_path / "nodes.raw")
    names = set(vectors)
    for _, *pins in measure.hbt_nodes(NETLIST, "xtop"):
        for net in pins:
            assert net == "0" or f"v({net})" in names, f"{net} is not an ngspice node ({sorted(names)})"


# Eye opening

def trapezoid_nrz(bits, ui=UI, edge=0.25, swing=0.4, latency=10.3, step=UI / 256):
    """A differential NRZ wave with linear edges of edge UI, delayed by latency UI."""
    t = np.arange(0, (len(bits) + latency + 60) * ui, step)
    position = t / ui - latency
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    levels = np.where(np.asarray(bits)[index] == 1, swing / 2, -swing / 2)
    previous = np.where(np.asarray(bits)[np.clip(index - 1, 0, len(bits) - 1)] == 1, swing / 2, -swing / 2)
    fraction = np.clip((position - index) / edge, 0, 1)
    return t, previous + (levels - previous) * fraction


def test_eye_of_clean_trapezoids():
    bits = lane_pattern(127, 0)
    t, v = trapezoid_nrz(bits)
    height, width, centre = measure.eye_opening(t, v, bits, 0.0)
    # Full swing held over 0.55 UI once the 0.25 UI edge is past, open but at the crossings
    assert height == pytest.approx(0.4, abs=2e-3)
    assert width == pytest.approx(1.0, abs=2 / 64)
    assert (centre / UI) % 1 == pytest.approx((10.3 + 0.25 + 0.375) % 1, abs=0.08)


def test_eye_halves_with_half_swing_and_closes_when_inverted():
    bits = lane_pattern(127, 0)
    t, v = trapezoid_nrz(bits, swing=0.2)
    assert measure.eye_opening(t, v, bits, 0.0)[0] == pytest.approx(0.2, abs=2e-3)
    t, v = trapezoid_nrz(1 - bits)
    assert measure.eye_opening(t, v, bits, 0.0)[0] < 0


def test_eye_window_cuts_slow_edges():
    bits = lane_pattern(127, 0)
    t, v = trapezoid_nrz(bits, edge=0.6)
    height, width, _ = measure.eye_opening(t, v, bits, 0.0)
    # Edges of 0.6 UI leave 0.4 UI flat, so a 0.55 UI window catches 0.15 UI of edge on one side
    assert 0.0 < height < 0.4
    assert height == pytest.approx(0.4 - 0.4 * (0.075 / 0.6) * 2, abs=0.03)


@pytest.mark.parametrize("bits", [[1] * 40, [0, 1] * 4, [0, 2] * 20])
def test_eye_rejects_poor_patterns(bits):
    t = np.linspace(0, 100 * UI, 1000)
    with pytest.raises(ValueError):
        measure.eye_opening(t, np.zeros_like(t), bits, 0.0)


def test_eye_rejects_a_short_waveform():
    bits = lane_pattern(127, 0)
    t, v = trapezoid_nrz(bits)
    with pytest.raises(ValueError):
        measure.eye_opening(t[: len(t) // 2], v[: len(t) // 2], bits, 0.0)


# Held sampler output and converter glitches

def held_wave(bits, period=1e-9, delay=0.2e-9, dip=None):
    """A sampler-like output: each bit from delay after its edge, with an optional dip in one bit."""
    t = np.linspace(0, (len(bits) + 1) * period, (len(bits) + 1) * 1000 + 1)
    q = np.full_like(t, -0.3)
    for k, bit in enumerate(bits):
        q[t >= k * period + delay] = 0.3 if bit else -0.3
    if dip is not None:
        k, depth = dip
        window = (t > k * period + 0.5e-9) & (t < k * period + 0.55e-9)
        q[window] *= 1 - depth
    return t, q


def test_held_fraction_full_and_dipped():
    bits = [1, 1, 0, 1, 0, 0, 1]
    edges = np.arange(len(bits)) * 1e-9
    t, q = held_wave(bits)
    assert measure.held_fraction(t, q, edges, bits, 0.25e-9, 0.95e-9) == pytest.approx(1.0)
    t, q = held_wave(bits, dip=(3, 0.46))
    assert measure.held_fraction(t, q, edges, bits, 0.25e-9, 0.95e-9) == pytest.approx(0.54, abs=0.01)


def test_held_fraction_sees_a_wrong_sign():
    bits = [1, 0, 1, 1]
    edges = np.arange(len(bits)) * 1e-9
    t, q = held_wave([1, 0, 0, 1])
    assert measure.held_fraction(t, q, edges, bits, 0.25e-9, 0.95e-9) == pytest.approx(-1.0)


def test_held_fraction_rejects_mismatched_input():
    t, q = held_wave([1, 0])
    with pytest.raises(ValueError):
        measure.held_fraction(t, q, [0.0], [1, 0], 0.25e-9, 0.95e-9)
    with pytest.raises(ValueError):
        measure.held_fraction(t, q, [0.0, 1e-9], [1, 0], 0.5e-9, 0.2e-9)


def test_extra_transitions_counts_glitches_and_misses():
    bits = [0, 1, 1, 0, 0, 1, 0, 0]
    edges = np.arange(len(bits)) * 1e-9
    t, v = held_wave(bits)
    v = v + 0.6
    assert measure.extra_transitions(t, v, 0.6, edges, bits, 0.0) == 0

    # A pulse inside a held bit adds two crossings
    glitch = v.copy()
    glitch[(t > 2.5e-9) & (t < 2.55e-9)] = 0.0
    assert measure.extra_transitions(t, glitch, 0.6, edges, bits, 0.0) == 2

    # A one that never shows misses both its changes, and a window start skips them
    stuck = v.copy()
    stuck[(t > 5.2e-9) & (t < 6.2e-9)] = 0.3
    assert measure.extra_transitions(t, stuck, 0.6, edges, bits, 0.0) == 2
    assert measure.extra_transitions(t, stuck, 0.6, edges, bits, 6.5e-9) == 0


def test_extra_transitions_rejects_garbled_bits():
    t, v = held_wave([0, 1, 0])
    with pytest.raises(ValueError):
        measure.extra_transitions(t, v, 0.0, [0.0, 1e-9, 2e-9], [0, 2, 0], 0.0)
