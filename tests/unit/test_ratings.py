"""Device rating measurement tests."""

import numpy as np
import pytest

import ratings
from benchlib import measure, rawfile


def device(name, vc, vb, ve):
    return (name, np.atleast_1d(np.asarray(vc, dtype=float)), np.atleast_1d(np.asarray(vb, dtype=float)),
            np.atleast_1d(np.asarray(ve, dtype=float)))


# A follower source, conducting, and an off tail with its base pulled below its emitter
SOURCE = device("xsource", 2.10, 1.05, 0.25)
TAIL = device("xtail", 2.45, 0.10, 0.50)


# Known answers

def test_conducting_vce_and_off_vcb():
    assert ratings.extreme([SOURCE, TAIL], "vce", True) == pytest.approx((1.85, "xsource", 0))
    assert ratings.extreme([SOURCE, TAIL], "vcb", False) == pytest.approx((2.35, "xtail", 0))
    assert ratings.extreme([SOURCE, TAIL], "vce", False) == pytest.approx((1.95, "xtail", 0))
    assert ratings.extreme([SOURCE, TAIL], "vbe_reverse", False) == pytest.approx((0.40, "xtail", 0))


def test_swapped_terminals_change_the_answer():
    swapped = device("xsource", 0.25, 1.05, 2.10)
    assert ratings.extreme([swapped, TAIL], "vce", False)[0] == pytest.approx(1.95)
    with pytest.raises(ValueError):
        ratings.extreme([swapped], "vce", True)
    base_for_collector = device("xtail", 0.10, 2.45, 0.50)
    assert ratings.extreme([base_for_collector], "vcb", True)[0] == pytest.approx(-2.35)


def test_state_follows_the_threshold():
    edge = device("xedge", 2.0, 0.60, 0.0)
    assert ratings.extreme([edge], "vce", False)[0] == pytest.approx(2.0)
    with pytest.raises(ValueError):
        ratings.extreme([edge], "vce", True)
    assert ratings.extreme([edge], "vce", True, on_vbe=0.55)[0] == pytest.approx(2.0)


def test_point_of_the_largest_value():
    vc = np.array([2.0, 2.3, 2.1, 2.4])
    vb = np.array([0.9, 0.9, 0.9, 0.3])
    ve = np.full(4, 0.1)
    value, name, index = ratings.extreme([device("xq", vc, vb, ve)], "vce", True)
    assert (value, name, index) == (pytest.approx(2.2), "xq", 1)
    value, _, index = ratings.extreme([device("xq", vc, vb, ve)], "vcb", False)
    assert (value, index) == (pytest.approx(2.1), 3)


def test_agrees_with_the_lane_measure():
    t = np.linspace(0, 3e-9, 4)
    hbts = [device("xa", [2.0, 1.9, 1.6, 1.7], [0.9, 0.9, 0.9, 0.9], [0.1, 0.1, 0.1, 0.1]),
            device("xb", [1.2, 2.3, 1.2, 1.2], [0.9, 0.9, 0.9, 0.9], [0.2, 0.2, 0.2, 0.2])]
    value, name, index = ratings.extreme(hbts, "vce", True)
    assert (value, name, t[index]) == pytest.approx(measure.largest_vce(t, hbts))


# Worst of unequal values, in both orders

@pytest.mark.parametrize("quantity, conducting, low, high", [
    ("vce", True, device("xlow", 1.6, 1.0, 0.3), device("xhigh", 1.9, 1.0, 0.3)),
    ("vcb", False, device("xlow", 2.0, 0.4, 0.4), device("xhigh", 2.6, 0.4, 0.4)),
    ("vbe_reverse", False, device("xlow", 2.0, 0.3, 0.4), device("xhigh", 2.0, 0.2, 0.9)),
])
def test_largest_in_both_orders(quantity, conducting, low, high):
    for order in ([low, high], [high, low]):
        assert ratings.extreme(order, quantity, conducting)[1] == "xhigh"


# Missing or garbled input

@pytest.mark.parametrize("hbts", [
    [],
    [device("xq", [2.0, np.nan], [0.9, 0.9], [0.1, 0.1])],
    [device("xq", [2.0, 2.0], [0.9], [0.1, 0.1])],
    [device("xq", [2.0], [0.9], [0.1]), device("xr", [2.0, 2.0], [0.9, 0.9], [0.1, 0.1])],
    [("xq", np.zeros(0), np.zeros(0), np.zeros(0))],
    [("xq", np.zeros((2, 2)), np.zeros((2, 2)), np.zeros((2, 2)))],
])
def test_bad_devices(hbts):
    with pytest.raises(ValueError):
        ratings.extreme(hbts, "vce", True)


def test_unknown_quantity():
    with pytest.raises(ValueError):
        ratings.extreme([SOURCE], "vbc", True)


def test_no_device_off():
    with pytest.raises(ValueError):
        ratings.extreme([SOURCE], "vcb", False)


def test_terminals_from_a_run():
    vectors = rawfile.Vectors({"v(c)": np.array([2.0, 2.2]), "v(b)": np.array([0.9, 0.9]),
                               "v(e)": np.array([0.1, 0.2])}, "test")
    points = np.array([False, True])
    (name, vc, vb, ve), = ratings.terminal_arrays(vectors, [("xq", "c", "b", "e")], points)
    assert (name, vc.tolist(), vb.tolist(), ve.tolist()) == ("xq", [2.2], [0.9], [0.2])
    (_, _, _, ground), = ratings.terminal_arrays(vectors, [("xq", "c", "b", "0")], points)
    assert ground.tolist() == [0.0]
    with pytest.raises(KeyError):
        ratings.terminal_arrays(vectors, [("xq", "c", "b", "missing")], points)


# Operating point printout

def test_operating_point_lines():
    vectors = ratings.operating_point("xlane.vbfe = 8.845080e-06\nvcc#branch = -1.22431e-01\n\n")
    assert vectors["xlane.vbfe"].tolist() == [8.84508e-06]
    assert vectors["vcc#branch"].tolist() == [-0.122431]
    with pytest.raises(KeyError):
        vectors["xlane.vbcml"]


@pytest.mark.parametrize("text", [
    "", "\n", "xlane.vbfe 1.0\n", "xlane.vbfe = \n", "xlane.vbfe = one\n", " = 1.0\n",
    "xlane.vbfe = nan\n", "xlane.vbfe = 1.0\nxlane.vbfe = 1.1\n",
])
def test_operating_point_garbled(text):
    with pytest.raises(ValueError):
        ratings.operating_point(text)


# Ranking of devices

def test_ranking_order_and_state():
    middle = device("xmiddle", 1.7, 1.0, 0.2)
    found = ratings.ranking([SOURCE, TAIL, middle], "vce", True)
    assert [name for _, name, _ in found] == ["xsource", "xmiddle"]
    assert [value for value, _, _ in found] == pytest.approx([1.85, 1.5])
    assert ratings.ranking([SOURCE], "vcb", False) == []
