"""NRZ source tests."""

import re
import subprocess

import numpy as np
import pytest

from benchlib import rawfile
from benchlib.measure import crossings
from benchlib.stimulus import nrz_points, nrz_pwl

UI = 62.5e-12
BITS = [0, 1, 1, 0, 1, 0, 0, 0, 1]


def parse(text):
    """Times and values of a pwl(...) text."""
    match = re.fullmatch(r"pwl\((.*)\)", text.replace("\n+", " "), re.S)
    numbers = np.array(match.group(1).split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def nominal_edges(bits, start, ui=UI):
    bits = np.asarray(bits)
    index = np.flatnonzero(np.diff(bits)) + 1
    times = start + index * ui
    return times[bits[index] == 1], times[bits[index] == 0]


def ten_ninety(t, v, low, high):
    up = high - low
    return crossings(t, v, low + 0.9 * up, "rise") - crossings(t, v, low + 0.1 * up, "rise")


def test_levels_and_mirror():
    p, n = nrz_pwl(BITS, high=2.5, low=2.1, start=50e-12)
    tp, vp = parse(p)
    tn, vn = parse(n)
    assert (tp == tn).all()
    assert vp.max() == pytest.approx(2.5) and vp.min() == pytest.approx(2.1)
    assert np.allclose(vp + vn, 4.6)
    assert vp[0] == pytest.approx(2.1) and vn[0] == pytest.approx(2.5)
    assert tp[-1] == pytest.approx(50e-12 + len(BITS) * UI)


@pytest.mark.parametrize("shape", ["cosine", "linear"])
def test_edges_cross_at_nominal_times(shape):
    start = 40e-12
    t, v = parse(nrz_pwl(BITS, start=start, shape=shape)[0])
    rises, falls = nominal_edges(BITS, start)
    print(f"{shape}: {len(rises)} rising and {len(falls)} falling edges")
    assert np.allclose(crossings(t, v, 0.5, "rise"), rises, atol=1e-15)
    assert np.allclose(crossings(t, v, 0.5, "fall"), falls, atol=1e-15)


@pytest.mark.parametrize("shape, edge", [("cosine", 15e-12), ("linear", 15e-12), ("cosine", 30e-12)])
def test_ten_ninety_time(shape, edge):
    t, v = parse(nrz_pwl(BITS, edge=edge, high=0.4, low=-0.4, shape=shape)[0])
    assert np.allclose(ten_ninety(t, v, -0.4, 0.4), edge, atol=1e-15)


def test_offsets_move_single_edges():
    offsets = np.zeros(len(BITS))
    offsets[1] = 3e-12
    offsets[3] = -5e-12
    offsets[2] = 9e-12
    t, v = parse(nrz_pwl(BITS, offsets=offsets)[0])
    rises, falls = nominal_edges(BITS, 0.0)
    assert crossings(t, v, 0.5, "rise")[0] == pytest.approx(rises[0] + 3e-12, abs=1e-16)
    assert crossings(t, v, 0.5, "fall")[0] == pytest.approx(falls[0] - 5e-12, abs=1e-16)
    assert np.allclose(crossings(t, v, 0.5, "rise")[1:], rises[1:], atol=1e-16)


def test_point_count_is_bounded():
    bits = np.arange(200) % 2
    times, _ = nrz_points(bits, points=9)
    print(f"{len(times)} points for {len(bits) - 1} edges")
    assert len(times) <= 2 + 12 * (len(bits) - 1)
    assert (np.diff(times) > 0).all()


@pytest.mark.parametrize("kwargs", [
    dict(bits=[0, 2, 1]), dict(bits=[]), dict(bits=BITS, offsets=[0.0] * 3),
    dict(bits=BITS, offsets=[0, 0, 0, 0, 50e-12, 0, 0, 0, 0]), dict(bits=[1, 0], edge=0),
    dict(bits=[1, 0], shape="square"), dict(bits=[1, 0], high=1, low=1), dict(bits=[0, 1], ui=10e-12),
])
def test_bad_arguments_raise(kwargs):
    with pytest.raises(ValueError):
        nrz_pwl(**kwargs)


def test_ngspice_reads_the_source(tmp_path):
    start = 100e-12
    p, n = nrz_pwl(BITS, start=start, high=1.2, low=0.8)
    deck = "\n".join([
        "nrz source",
        f"vp p 0 {p}",
        f"vn n 0 {n}",
        "rp p 0 1k",
        "rn n 0 1k",
        ".control",
        f"tran 0.5p {start + len(BITS) * UI}",
        "write nrz.raw v(p) v(n)",
        ".endc",
        ".end",
    ])
    (tmp_path / "nrz.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("running ngspice on the source")
    subprocess.run(["ngspice", "-b", "nrz.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)

    t, vectors = rawfile.read(tmp_path / "nrz.raw", ["p", "n"])
    difference = vectors["p"] - vectors["n"]
    rises, falls = nominal_edges(BITS, start)
    assert np.allclose(crossings(t, difference, 0.0, "rise"), rises, atol=0.05e-12)
    assert np.allclose(crossings(t, difference, 0.0, "fall"), falls, atol=0.05e-12)
    assert np.allclose(ten_ninety(t, vectors["p"], 0.8, 1.2), 15e-12, atol=0.2e-12)
