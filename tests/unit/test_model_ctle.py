"""CTLE model tests"""

import numpy as np
import pytest

from model.ctle import Ctle, fit_codes, fit_ctle

FREQUENCIES = np.logspace(8, np.log10(2e10), 94)


def test_response_has_its_dc_gain_and_zero():
    ctle = Ctle(0.5, 2e9, 1e12, 2e12)
    assert abs(ctle.response(0.0)) == pytest.approx(0.5)
    assert abs(ctle.response(2e9)) == pytest.approx(0.5 * np.sqrt(2), rel=1e-3)
    assert ctle.gain_db(1e3) == pytest.approx(20 * np.log10(0.5))


def test_fit_returns_known_poles_and_zero():
    known = Ctle(0.44, 1.9e9, 7.3e9, 28e9)
    fitted = fit_ctle(FREQUENCIES, known.gain_db(FREQUENCIES))
    assert fitted.dc_gain == pytest.approx(0.44, rel=1e-3)
    assert fitted.zero_hz == pytest.approx(1.9e9, rel=1e-2)
    assert fitted.pole1_hz == pytest.approx(7.3e9, rel=1e-2)
    assert fitted.pole2_hz == pytest.approx(28e9, rel=1e-2)
    assert fitted.fit_error_db < 0.01


def test_fit_orders_the_poles_whichever_way_they_are_given():
    for first, second in ((6e9, 30e9), (30e9, 6e9)):
        fitted = fit_ctle(FREQUENCIES, Ctle(1.0, 1e9, first, second).gain_db(FREQUENCIES))
        assert fitted.pole1_hz == pytest.approx(6e9, rel=1e-2)
        assert fitted.pole2_hz == pytest.approx(30e9, rel=1e-2)


def test_fit_reports_its_largest_error():
    gain = Ctle(1.0, 2e9, 8e9, 25e9).gain_db(FREQUENCIES)
    gain[40] += 1.0
    assert 0.5 < fit_ctle(FREQUENCIES, gain).fit_error_db < 1.0


def test_fit_codes_keeps_each_code_apart():
    curves = {3: Ctle(0.4, 1.4e9, 5.7e9, 27e9).gain_db(FREQUENCIES),
              0: Ctle(0.4, 11e9, 23e9, 60e9).gain_db(FREQUENCIES)}
    fits = fit_codes(FREQUENCIES, curves)
    assert list(fits) == [0, 3]
    assert fits[3].boost_db(8e9) > fits[0].boost_db(8e9) + 5
    assert fits[3].zero_hz == pytest.approx(1.4e9, rel=1e-2)


@pytest.mark.parametrize("change", ["nan", "short", "unsorted", "length", "negative"])
def test_fit_refuses_garbled_curves(change):
    f = FREQUENCIES.copy()
    gain = Ctle(1.0, 2e9, 8e9, 25e9).gain_db(f)
    if change == "nan":
        gain[5] = np.nan
    elif change == "short":
        f, gain = f[:5], gain[:5]
    elif change == "unsorted":
        f[[10, 11]] = f[[11, 10]]
    elif change == "length":
        gain = gain[:-1]
    else:
        f[0] = -1.0
    with pytest.raises(ValueError):
        fit_ctle(f, gain)


def test_fit_codes_refuses_no_curves():
    with pytest.raises(ValueError):
        fit_codes(FREQUENCIES, {})
