"""Lane deck pieces"""

import os
import tomllib
from pathlib import Path

import numpy as np

from benchlib import spice, stimulus

ROOT = Path(__file__).resolve().parents[2]
UI = 62.5e-12
EDGE = 15e-12
DRIVE_SWING = 0.8
DRIVE_RESISTANCE = 50
IREF = 100e-6
CONTROL_RESISTANCE = 500
CONTROL_EDGE = 50e-12


def leaves():
    """The lane's leaf cells, as signoff/lane.toml lists them for signoff."""
    with open(ROOT / "signoff" / "lane.toml", "rb") as handle:
        return list(tomllib.load(handle)["library"]["cells"])


def pwl(points):
    """An ngspice pwl value from (time, value) corners."""
    times = np.array([t for t, _ in points], dtype=float)
    values = np.array([v for _, v in points], dtype=float)
    if len(times) == 1:
        times, values = np.append(times, 1e-9), np.append(values, values[-1])
    return stimulus.pwl_text(times, values)


class Setup:
    """Corner, models and cells, from signoff's environment or for a run by hand."""

    def __init__(self, folder_name="lane"):
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        values = spice.CORNERS.get(self.corner, spice.CORNERS["tt"])
        self.vdd = float(os.environ.get("SIGNOFF_VDD", values["vdd"]))
        self.vcc = float(os.environ.get("SIGNOFF_VCC", values["vcc"]))
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / folder_name / self.corner))
        self.folder.mkdir(parents=True, exist_ok=True)
        if "SIGNOFF_HEADER" in os.environ:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.header = spice.header(self.corner)
            self.netlist = "".join((ROOT / "circuits" / f"{cell}.sp").read_text() + "\n" for cell in leaves())
        self.levels = "".join((ROOT / "circuits" / f"{name}.sp").read_text() + "\n" for name in ("ring", "lane"))

    def deck(self, title, body, header=None):
        return f"* {title}\n{header or self.header}\n{self.netlist}\n{self.levels}\n{body}\n.end\n"


def control_inputs(setup, levels):
    """CMOS control pins, each from a bench source through a source resistance.

    A level is 0 or 1, or (start, end, time) for a pin that switches once.
    """
    lines = []
    for name, value in levels.items():
        if isinstance(value, tuple):
            start, end, at = value
            source = pwl([(0.0, start * setup.vdd), (at, start * setup.vdd), (at + CONTROL_EDGE, end * setup.vdd)])
        else:
            source = f"{value * setup.vdd}"
        lines.append(f"vctl_{name} ctl_{name} 0 {source}\nrctl_{name} ctl_{name} {name} {CONTROL_RESISTANCE}")
    return "\n".join(lines) + "\n"


def code_levels(band, code, boost):
    """Pin levels of a ring band (two bits), a DAC code and a CTLE boost code."""
    levels = {"band0": band & 1, "band1": band >> 1 & 1, "pd": 0}
    levels.update({f"d{k}": (code >> k) & 1 for k in range(8)})
    levels.update({f"b{k}": (boost >> k) & 1 for k in range(3)})
    return levels
