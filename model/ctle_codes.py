"""CTLE code choice."""

import math
import re

FLAT_BAND_HZ = (1e9, 8e9)
_FREQUENCY_COLUMN = re.compile(r"^(\d+(?:\.\d+)?)G$")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{text}' is not finite")
    return value


def parse_table(text):
    """(curves, loss) from the ac table printed by the front-end bench.

    The header starts with "code" and names its frequency columns 1G, 2G and so on. Each code row
    gives the CTLE gain in dB, and the "loss" row gives the channel loss in dB. curves maps every
    code to {frequency_hz: gain_db}, and loss is {frequency_hz: loss_db}. Other columns are ignored.
    """
    lines = [line.split() for line in text.splitlines() if line.strip()]
    headers = [k for k, fields in enumerate(lines) if fields[0] == "code"]
    if len(headers) != 1:
        raise ValueError(f"expected one header line starting with 'code', found {len(headers)}")
    header = lines[headers[0]]

    # Map frequency columns
    columns = {}
    for k, name in enumerate(header):
        match = _FREQUENCY_COLUMN.match(name)
        if match:
            columns[k] = float(match.group(1)) * 1e9
    band = [f for f in columns.values() if FLAT_BAND_HZ[0] <= f <= FLAT_BAND_HZ[1]]
    if FLAT_BAND_HZ[0] not in band or FLAT_BAND_HZ[1] not in band:
        raise ValueError("the table must hold the 1G and 8G columns")

    # Read code and loss rows
    curves = {}
    loss = None
    for fields in lines[headers[0] + 1:]:
        label = fields[0]
        if label != "loss" and not label.isdigit():
            continue
        needed = max(columns) + 1
        if len(fields) < needed:
            raise ValueError(f"row '{label}' has {len(fields)} fields, needs {needed}")
        row = {f: _number(fields[k], f"row {label} column {header[k]}") for k, f in columns.items()}
        if label == "loss":
            if loss is not None:
                raise ValueError("more than one loss row")
            loss = row
        else:
            code = int(label)
            if code in curves:
                raise ValueError(f"code {code} appears twice")
            curves[code] = row
    if loss is None:
        raise ValueError("no loss row")
    if not curves:
        raise ValueError("no code rows")
    return curves, loss


def pick_code(curves, loss, band=FLAT_BAND_HZ):
    """(code, ripple_db) of the code that leaves the flattest channel plus CTLE response.

    For each code the total response is gain_db(f) - loss_db(f) at the frequencies inside band
    that both curves hold, and its ripple is the largest less the least of those values. The code
    with the least ripple wins, and a tie goes to the lower code, which has less boost.
    """
    if not curves:
        raise ValueError("no CTLE curves given")
    frequencies = sorted(f for f in loss if band[0] <= f <= band[1])
    if len(frequencies) < 2:
        raise ValueError("the loss curve needs two or more frequencies inside the band")

    best = None
    for code in sorted(curves):
        gain = curves[code]
        missing = [f for f in frequencies if f not in gain]
        if missing:
            raise ValueError(f"code {code} has no gain at {[f / 1e9 for f in missing]} GHz")
        total = [gain[f] - loss[f] for f in frequencies]
        if not all(math.isfinite(t) for t in total):
            raise ValueError(f"code {code} has a non-finite gain or loss")
        ripple = max(total) - min(total)
        if best is None or ripple < best[1]:
            best = (code, ripple)
    return best
