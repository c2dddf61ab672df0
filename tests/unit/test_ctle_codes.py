"""CTLE code choice tests"""

import pytest

from model import ctle_codes

FREQUENCIES = [1e9, 2e9, 4e9, 8e9]


def table(rows, loss):
    """Text laid out as the front-end bench prints it."""
    lines = ["code     dc     1G     2G     4G     8G  boost8"]
    for code, gains in rows.items():
        lines.append(f"{code:>4}   0.00 " + " ".join(f"{g:6.2f}" for g in gains) + "   0.00")
    lines.append("loss   0.50 " + " ".join(f"{v:6.2f}" for v in loss))
    return "\n".join(lines)


LOSS = [2.0, 4.0, 8.0, 15.0]
FLAT_MATCH = [0.0, 2.0, 6.0, 13.0]
WEAK = [0.0, 0.5, 1.0, 2.0]
STRONG = [0.0, 3.0, 9.0, 18.0]


def test_picks_code_that_flattens_the_loss():
    print("flat match given as code 1 of three")
    curves, loss = ctle_codes.parse_table(table({0: WEAK, 1: FLAT_MATCH, 2: STRONG}, LOSS))
    code, ripple = ctle_codes.pick_code(curves, loss)
    assert code == 1
    assert ripple == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_codes_in_both_orders(order):
    print(f"codes listed as {order}")
    shapes = {0: WEAK, 1: FLAT_MATCH}
    rows = {code: shapes[code] for code in order}
    code, ripple = ctle_codes.pick_code(*ctle_codes.parse_table(table(rows, LOSS)))
    assert code == 1
    assert ripple == pytest.approx(0.0, abs=1e-9)

    # Swap the shapes so the other code wins
    rows = {code: shapes[1 - code] for code in order}
    code, ripple = ctle_codes.pick_code(*ctle_codes.parse_table(table(rows, LOSS)))
    assert code == 0


def test_ripple_value():
    print("ripple of a weak code against the loss")
    curves, loss = ctle_codes.parse_table(table({5: WEAK}, LOSS))
    code, ripple = ctle_codes.pick_code(curves, loss)
    assert code == 5
    # Totals are -2.0, -3.5, -7.0 and -13.0 dB
    assert ripple == pytest.approx(11.0)


def test_tie_goes_to_lower_code():
    print("two equal codes")
    code, _ = ctle_codes.pick_code(*ctle_codes.parse_table(table({4: WEAK, 2: WEAK}, LOSS)))
    assert code == 2


def test_frequencies_outside_band_ignored():
    print("a 20 GHz column must not count")
    text = "\n".join([
        "code   dc   1G   2G   4G   8G    20G",
        "   0  0.0  0.0  0.5  1.0  2.0    0.0",
        "   1  0.0  0.0  2.0  6.0 13.0  -40.0",
        "loss  0.5  2.0  4.0  8.0 15.0   30.0",
    ])
    code, _ = ctle_codes.pick_code(*ctle_codes.parse_table(text))
    assert code == 1


@pytest.mark.parametrize(
    "text",
    [
        "",
        "no table here",
        table({0: WEAK}, LOSS).replace("loss", "lost"),
        table({0: WEAK}, LOSS).replace("8G", "9G"),
        table({0: WEAK}, LOSS).replace("1G", "1g"),
        table({0: WEAK, 1: STRONG}, LOSS).replace(" 18.00", " 18.O0"),
        table({0: WEAK, 1: STRONG}, LOSS).replace(" 18.00", "   nan"),
        table({0: WEAK}, LOSS).rsplit(" ", 1)[0],
        table({0: WEAK}, LOSS) + "\n   0   0.00   0.00   0.50   1.00   2.00   0.00",
        "\n".join(line for line in table({0: WEAK}, LOSS).splitlines() if not line.startswith("   0")),
        table({0: WEAK}, LOSS) + "\n" + table({1: WEAK}, LOSS),
    ],
    ids=["empty", "no header", "no loss row", "no 8G column", "bad column name", "garbled number",
         "nan", "short loss row", "repeated code", "no code rows", "two headers"],
)
def test_missing_or_garbled_input_raises(text):
    print("garbled table must raise")
    with pytest.raises(ValueError):
        ctle_codes.parse_table(text)


def test_pick_code_rejects_incomplete_curves():
    print("a code without an 8 GHz point must raise")
    loss = dict(zip(FREQUENCIES, LOSS))
    with pytest.raises(ValueError):
        ctle_codes.pick_code({0: dict(zip(FREQUENCIES[:3], WEAK[:3]))}, loss)
    with pytest.raises(ValueError):
        ctle_codes.pick_code({}, loss)
    with pytest.raises(ValueError):
        ctle_codes.pick_code({0: dict(zip(FREQUENCIES, WEAK))}, {1e9: 2.0})
