"""Lane channel model

The channel is a package and board trace between the bench driver and the receiver pads. Each
side is one uniform FR4 stripline with skin-effect and dielectric loss, with 200 fF of pad and
ESD capacitance at each end. The differential channel is two equal single-ended lines with no
coupling between them, so its differential-mode SDD21 equals the single-ended S21 of one side.

The loss of the channel is |S21| of one side, pads included, between 50 ohm ports. The length
is scaled so that this loss is 15.0 dB at 8 GHz.

Per unit length, the line has

    R(f) = R0 + Rs sqrt(f)                  skin effect
    Z(f) = R(f) + j Rs sqrt(f) + j 2 pi f L
    C(f) = C (f / f_ref) ^ (-2 delta / pi)   delta = atan(tan_delta)
    G(f) = 2 pi f C(f) tan_delta           dielectric loss
    Y(f) = G(f) + j 2 pi f C(f)

The skin term carries a reactance equal to its resistance, and C(f) falls slowly with frequency
(the constant-Q dielectric). Both keep the line causal, as the SPICE ladder is by construction,
so the two pulse responses can be compared sample by sample. The line and the two pad
capacitances are cascaded as ABCD matrices.

The trace is 125 um wide and 18 um thick copper in FR4 (eps_r = 4.0 and tan_delta = 0.02 at
1 GHz) with a 50 ohm impedance. R0 is its DC resistance, and Rs is the copper surface
resistance over the trace width. The package trace is folded into the same line. FR4 of this
kind loses about 0.45 dB/cm at 8 GHz, so the 15 dB channel is about 32 cm long and delays the
data by about 2.1 ns. A lane bench must allow for that delay before it expects the first bit.

Each side of the SPICE model in benches/channel.sp is a pad capacitor, a lossless T line that
carries most of the delay, 8 RLGC sections, and the far pad capacitor. Every series branch has
an R-L ladder fitted to the skin term, and every shunt branch has a capacitor and series R-C
branches fitted to C(f) and G(f), both over 10 MHz to 40 GHz. The sections hold only what the
T line leaves of L and C, so few of them are needed. Every element is then moved by at most a
factor of 3 to follow the S21 of the line, with little weight above 16 GHz, where the channel
has lost more than 28 dB. The ladder must stay within 0.5 dB of 15.0 dB at 8 GHz and within
1 dB of the model up to 16 GHz, and its pulse response must match the model's within 5% of the
peak at every sample, with the peaks no more than 2 ps apart. Run `python -m model.channel` from the
top of the repository to rewrite the netlist and doc/channel_loss.png.

Bench driver convention:
Each side is driven by a voltage source that swings between vcc and vcc - 0.8 V behind 50 ohm,
with 15 ps edges (10 to 90%). The receiver terminates each pad with 50 ohm to vcc, so the pads
see 800 mVppd differential with a common mode of about vcc - 0.2 V.
"""

import argparse
import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "benches" / "channel.sp"
PLOT = ROOT / "doc" / "channel_loss.png"

SPEED_OF_LIGHT = 299792458.0
MU0 = 4e-7 * np.pi
COPPER_RESISTIVITY = 1.72e-8

PORT_IMPEDANCE = 50.0
TARGET_LOSS_DB = 15.0
TARGET_FREQUENCY = 8e9
FIT_BAND = (10e6, 40e9)

BIT_TIME = 62.5e-12
EDGE_10_90 = 15e-12


# Two-port algebra on arrays of 2x2 ABCD matrices

def series(z):
    z = np.asarray(z, dtype=complex)
    m = np.zeros(z.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = 1
    m[..., 0, 1] = z
    m[..., 1, 1] = 1
    return m


def shunt(y):
    y = np.asarray(y, dtype=complex)
    m = np.zeros(y.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = 1
    m[..., 1, 0] = y
    m[..., 1, 1] = 1
    return m


def transmission_line(gamma_length, z0):
    gamma_length = np.asarray(gamma_length, dtype=complex)
    z0 = np.broadcast_to(np.asarray(z0, dtype=complex), gamma_length.shape)
    m = np.zeros(gamma_length.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = np.cosh(gamma_length)
    m[..., 0, 1] = z0 * np.sinh(gamma_length)
    m[..., 1, 0] = np.sinh(gamma_length) / z0
    m[..., 1, 1] = np.cosh(gamma_length)
    return m


def cascade(*matrices):
    total = matrices[0]
    for m in matrices[1:]:
        total = total @ m
    return total


def s21_from_abcd(m, z_port=PORT_IMPEDANCE):
    a, b, c, d = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
    return 2 / (a + b / z_port + c * z_port + d)


def db(x):
    return 20 * np.log10(np.abs(x))


# Line and pads

@dataclass(frozen=True)
class Line:
    r0: float            # ohm/m
    rs: float            # ohm/(m sqrt(Hz))
    l: float             # H/m
    c: float             # F/m at f_ref
    tan_delta: float
    f_ref: float         # Hz
    length: float        # m
    c_pad: float = 200e-15

    def resistance(self, f):
        return self.r0 + self.rs * np.sqrt(f)

    def series_impedance(self, f):
        return self.resistance(f) + 1j * self.rs * np.sqrt(f) + 2j * np.pi * f * self.l

    def capacitance(self, f):
        delta = np.arctan(self.tan_delta)
        return self.c * (f / self.f_ref) ** (-2 * delta / np.pi)

    def conductance(self, f):
        return 2 * np.pi * f * self.capacitance(f) * self.tan_delta

    def shunt_admittance(self, f):
        return self.conductance(f) + 2j * np.pi * f * self.capacitance(f)

    def abcd(self, f):
        f = np.maximum(np.asarray(f, dtype=float), 1.0)
        z = self.series_impedance(f)
        y = self.shunt_admittance(f)
        pad = shunt(2j * np.pi * f * self.c_pad)
        line = transmission_line(np.sqrt(z * y) * self.length, np.sqrt(z / y))
        return cascade(pad, line, pad)

    def s21(self, f):
        return s21_from_abcd(self.abcd(f))

    def loss_db(self, f):
        return -db(self.s21(f))

    def scaled(self, loss_factor):
        """The same line with R and G multiplied by loss_factor."""
        return Line(self.r0 * loss_factor, self.rs * loss_factor, self.l, self.c,
                    self.tan_delta * loss_factor, self.f_ref, self.length, self.c_pad)


def fr4_stripline(length):
    z0 = 50.0
    eps_r = 4.0
    width = 125e-6
    thickness = 18e-6
    velocity = SPEED_OF_LIGHT / np.sqrt(eps_r)
    surface_resistance = np.sqrt(np.pi * MU0 * COPPER_RESISTIVITY)
    return Line(
        r0=COPPER_RESISTIVITY / (width * thickness),
        rs=surface_resistance / width,
        l=z0 / velocity,
        c=1 / (z0 * velocity),
        tan_delta=0.02,
        f_ref=1e9,
        length=length,
    )


def lane_channel():
    """The FR4 line with its length set for the target loss at 8 GHz."""
    def excess(length):
        return fr4_stripline(length).loss_db(TARGET_FREQUENCY) - TARGET_LOSS_DB
    return fr4_stripline(brentq(excess, 0.01, 2.0, xtol=1e-9))


# SPICE ladder

def fit_frequencies(points=400):
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), points)


def relative_least_squares(basis, target):
    # Stack real and imaginary rows, weighted by 1/|target|
    weight = 1 / np.abs(target)
    a = basis * weight[:, None]
    b = target * weight
    solution, _ = nnls(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]))
    return solution


def fit_skin(line, poles):
    """Series R||L pairs whose sum follows (1 + j) Rs sqrt(f) per metre."""
    f = fit_frequencies()
    target = (1 + 1j) * line.rs * np.sqrt(f)
    basis = np.stack([(1j * f / p) / (1 + 1j * f / p) for p in poles], axis=1)
    return relative_least_squares(basis, target)


def fit_dielectric(line, poles):
    """C_inf and series R-C branches whose admittance follows Y(f) per metre."""
    f = fit_frequencies()
    target = line.shunt_admittance(f) / (2j * np.pi * f)
    basis = np.stack([np.ones_like(f)] + [1 / (1 + 1j * f / p) for p in poles], axis=1)
    solution = relative_least_squares(basis, target)
    return solution[0], solution[1:]


@dataclass
class Ladder:
    line: Line
    sections: int = 8
    shunt_fraction: float = 0.01
    balance_frequency: float = 8e9
    skin_poles: np.ndarray = field(default_factory=lambda: np.logspace(7, 10.8, 5))
    dielectric_poles: np.ndarray = field(default_factory=lambda: np.logspace(7, 10.8, 5))

    def __post_init__(self):
        line = self.line

        # Fit the skin and dielectric networks, dropping empty branches
        resistance = fit_skin(line, self.skin_poles)
        if not np.any(resistance > 0):
            raise ValueError("the skin fit left no R-L branch")
        self.skin_poles = np.asarray(self.skin_poles)[resistance > 0]
        self.skin_resistance = resistance[resistance > 0]
        self.c_inf, capacitance = fit_dielectric(line, self.dielectric_poles)
        self.dielectric_poles = np.asarray(self.dielectric_poles)[capacitance > 0]
        self.dielectric_capacitance = capacitance[capacitance > 0]

        # Take the flat delay out as a lossless line
        # Its impedance is the line's own at the balance frequency, so that the residual left
        # in the ladder has about the same L/C ratio and reflects little.
        f = self.balance_frequency
        self.delay_z0 = float(np.sqrt(line.series_impedance(f) / line.shunt_admittance(f)).real)
        c_delay = (1 - self.shunt_fraction) * self.c_inf
        l_delay = self.delay_z0 ** 2 * c_delay
        self.delay = line.length * np.sqrt(l_delay * c_delay)

        # Keep the rest of L and C_inf in the ladder
        self.l_ladder = line.l - l_delay
        self.c_ladder = self.c_inf - c_delay
        if self.l_ladder <= 0:
            raise ValueError("the delay line takes more inductance than the line has")
        self.section_length = line.length / self.sections

    # Element values of one section, halved for the end branches
    def series_elements(self, share=1.0):
        scale = self.section_length * share
        resistance = self.skin_resistance * scale
        return dict(
            r0=self.line.r0 * scale,
            l=self.l_ladder * scale,
            skin=[(r, r / (2 * np.pi * p)) for r, p in zip(resistance, self.skin_poles)],
        )

    def shunt_elements(self):
        scale = self.section_length
        capacitance = self.dielectric_capacitance * scale
        return dict(
            c=self.c_ladder * scale,
            branches=[(1 / (2 * np.pi * p * c), c) for c, p in zip(capacitance, self.dielectric_poles)],
        )

    def series_impedance(self, f, share=1.0):
        elements = self.series_elements(share)
        w = 2 * np.pi * f
        z = elements["r0"] + 1j * w * elements["l"]
        for r, l in elements["skin"]:
            z = z + 1j * w * l * r / (r + 1j * w * l)
        return z

    def shunt_admittance(self, f):
        elements = self.shunt_elements()
        w = 2 * np.pi * f
        y = 1j * w * elements["c"]
        for r, c in elements["branches"]:
            y = y + 1j * w * c / (1 + 1j * w * r * c)
        return y

    def abcd(self, f):
        f = np.maximum(np.asarray(f, dtype=float), 1.0)
        w = 2 * np.pi * f
        pad = shunt(1j * w * self.line.c_pad)
        delay = transmission_line(1j * w * self.delay, self.delay_z0)
        half = series(self.series_impedance(f, 0.5))
        section = cascade(half, shunt(self.shunt_admittance(f)), half)
        return cascade(pad, delay, np.linalg.matrix_power(section, self.sections), pad)

    def s21(self, f):
        return s21_from_abcd(self.abcd(f))

    # Refinement against the line's own S21
    def parameters(self):
        return np.log(np.concatenate([
            self.skin_resistance, self.dielectric_capacitance,
            [self.l_ladder, self.c_ladder, self.delay_z0, self.delay],
        ]))

    def set_parameters(self, values):
        values = np.exp(values)
        skin = len(self.skin_resistance)
        dielectric = len(self.dielectric_capacitance)
        self.skin_resistance = values[:skin]
        self.dielectric_capacitance = values[skin:skin + dielectric]
        self.l_ladder, self.c_ladder, self.delay_z0, self.delay = values[skin + dielectric:]

    def refine(self, spread=3.0, weight_corner=16e9):
        """Move every element by up to a factor of spread to follow the line's S21.

        The weight falls off above weight_corner, where the channel has lost more than 25 dB.
        Without the bound, the fit empties whole branches to chase the error at 40 GHz.
        """
        f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 160)
        target = self.line.s21(f)
        weight = 1 / (1 + (f / weight_corner) ** 2)
        start = self.parameters()

        # Hold the loss at 8 GHz harder than the rest of the band
        anchor = self.line.s21(TARGET_FREQUENCY)

        def residual(values):
            self.set_parameters(values)
            error = weight * (self.s21(f) / target - 1)
            loss_error = 10 * (np.abs(self.s21(TARGET_FREQUENCY) / anchor) - 1)
            return np.concatenate([error.real, error.imag, [loss_error]])

        bound = np.log(spread)
        result = least_squares(residual, start, bounds=(start - bound, start + bound))
        if not result.success:
            raise RuntimeError(f"ladder refinement failed: {result.message}")
        self.set_parameters(result.x)
        return self

    def element_count(self):
        series_count = 2 + 2 * len(self.series_elements()["skin"])
        shunt_count = 1 + 2 * len(self.shunt_elements()["branches"])
        return (self.sections + 1) * series_count + self.sections * shunt_count + 3

    def netlist(self):
        lines = [
            "* Generated by model/channel.py (python -m model.channel). Do not edit by hand.",
            "* Lane channel, two uncoupled sides, "
            f"{db(self.line.s21(TARGET_FREQUENCY)):.2f} dB at 8 GHz, "
            f"{self.line.length * 100:.1f} cm of FR4 stripline",
            "",
            ".subckt channel inp inn outp outn vss",
        ]
        for side, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
            lines += [""] + self.side_netlist(side, start, end)
        lines += ["", ".ends channel"]
        return "\n".join(lines) + "\n"

    def side_netlist(self, side, start, end):
        out = [
            f"* side {side}",
            f"cpad_{side}_in {start} vss {self.line.c_pad:.6g}",
            f"tdelay_{side} {start} vss {side}_t vss z0={self.delay_z0:.6g} td={self.delay:.6g} rel=10",
        ]
        node = f"{side}_t"
        for k in range(self.sections + 1):
            share = 0.5 if k in (0, self.sections) else 1.0
            after = end if k == self.sections else f"{side}_{k + 1}"
            out += self.series_netlist(f"{side}{k}", node, after, share)
            if k < self.sections:
                out += self.shunt_netlist(f"{side}{k + 1}", after)
            node = after
        out.append(f"cpad_{side}_out {end} vss {self.line.c_pad:.6g}")
        return out

    def series_netlist(self, name, start, end, share):
        elements = self.series_elements(share)
        out = [f"l{name} {start} {name}_a {elements['l']:.6g}"]
        node = f"{name}_a"
        for j, (r, l) in enumerate(elements["skin"]):
            out += [f"r{name}_s{j} {node} {name}_s{j} {r:.6g}", f"l{name}_s{j} {node} {name}_s{j} {l:.6g}"]
            node = f"{name}_s{j}"
        out.append(f"r{name} {node} {end} {elements['r0']:.6g}")
        return out

    def shunt_netlist(self, name, node):
        elements = self.shunt_elements()
        out = [f"c{name} {node} vss {elements['c']:.6g}"]
        for j, (r, c) in enumerate(elements["branches"]):
            out += [f"r{name}_d{j} {node} {name}_d{j} {r:.6g}", f"c{name}_d{j} {name}_d{j} vss {c:.6g}"]
        return out


# Pulse response

def pulse_corners(start=100e-12, amplitude=1.0):
    """One bit of BIT_TIME between 50% points, with linear edges of EDGE_10_90."""
    ramp = EDGE_10_90 / 0.8
    return [
        (0.0, 0.0),
        (start, 0.0),
        (start + ramp, amplitude),
        (start + BIT_TIME, amplitude),
        (start + BIT_TIME + ramp, 0.0),
    ]


def model_pulse_response(s21, corners, step=0.25e-12, window=32e-9):
    """Far-end voltage into 50 ohm for a source behind 50 ohm, by FFT of S21."""
    count = int(round(window / step))
    t = np.arange(count) * step
    times, values = zip(*corners)
    source = np.interp(t, times, values, right=values[-1])
    f = np.fft.rfftfreq(count, step)
    return t, np.fft.irfft(np.fft.rfft(source) * s21(f) / 2, count)


@dataclass
class PulseComparison:
    error: float        # largest difference over the reference peak
    peak_shift: float   # s, test minus reference
    error_limit: float = 0.05
    shift_limit: float = 2e-12

    @property
    def matches(self):
        return self.error <= self.error_limit and abs(self.peak_shift) <= self.shift_limit


def peak_time(t, v):
    k = int(np.argmax(v))
    if 0 < k < len(v) - 1:
        # Fit a parabola through the top three samples
        a, b, c = v[k - 1], v[k], v[k + 1]
        denominator = a - 2 * b + c
        if denominator != 0:
            return t[k] + 0.5 * (a - c) / denominator * (t[k + 1] - t[k])
    return t[k]


def compare_pulses(t_test, v_test, t_reference, v_reference, step=0.25e-12):
    """Compare two pulse responses sample by sample over the time both cover."""
    t_test, v_test = np.asarray(t_test, float), np.asarray(v_test, float)
    t_reference, v_reference = np.asarray(t_reference, float), np.asarray(v_reference, float)
    if len(t_test) < 2 or len(t_reference) < 2:
        raise ValueError("a pulse response has fewer than two samples")
    if not (np.all(np.isfinite(v_test)) and np.all(np.isfinite(v_reference))):
        raise ValueError("a pulse response has a non-finite sample")
    start = max(t_test[0], t_reference[0])
    stop = min(t_test[-1], t_reference[-1])
    if stop - start < 10 * BIT_TIME:
        raise ValueError("the pulse responses overlap for less than ten bits")

    t = np.arange(start, stop, step)
    test = np.interp(t, t_test, v_test)
    reference = np.interp(t, t_reference, v_reference)
    peak = np.max(np.abs(reference))
    if peak <= 0:
        raise ValueError("the reference pulse response is zero")
    return PulseComparison(
        error=float(np.max(np.abs(test - reference)) / peak),
        peak_shift=float(peak_time(t, test) - peak_time(t, reference)),
    )


# ngspice runs of benches/channel.sp

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no ngspice output at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds fewer than two rows of data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)} (header {header})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number} has {len(fields)} columns, not {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} is not numbers: {line.strip()}") from None
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} holds a non-finite value")
    return {name: rows[:, header.index(name)] for name in names}


def bench_sides():
    # Drive the two sides in opposite phase and load each output with 50 ohm
    return [
        "xchannel sp_pad sn_pad outp outn 0 channel",
        "rsp sp sp_pad 50",
        "rsn sn sn_pad 50",
        "rlp outp 0 50",
        "rln outn 0 50",
    ]


def ac_deck(netlist=NETLIST):
    return "\n".join([
        "channel ac bench",
        f".include {netlist}",
        "vsp sp 0 dc 0 ac 1",
        "vsn sn 0 dc 0 ac 1 180",
        *bench_sides(),
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "ac dec 50 10meg 40g",
        "let s21 = v(outp) - v(outn)",
        "let s21_re = real(s21)",
        "let s21_im = imag(s21)",
        "wrdata ac_sweep.txt s21_re s21_im",
        "ac lin 3 8g 16g",
        "let s21 = v(outp) - v(outn)",
        "let s21_re = real(s21)",
        "let s21_im = imag(s21)",
        "wrdata ac_points.txt s21_re s21_im",
        ".endc",
        ".end",
        "",
    ])


def tran_deck(corners, netlist=NETLIST, stop=8e-9, step=0.25e-12):
    half = [(t, v / 2) for t, v in corners]
    def pwl(points):
        return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return "\n".join([
        "channel pulse bench",
        f".include {netlist}",
        f"vsp sp 0 pwl({pwl(half)})",
        f"vsn sn 0 pwl({pwl([(t, -v) for t, v in half])})",
        *bench_sides(),
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "let vout = v(outp) - v(outn)",
        "wrdata pulse.txt vout",
        ".endc",
        ".end",
        "",
    ])


def spice_module():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    from benchlib import spice
    return spice


def run_ac(folder, netlist=NETLIST):
    """Differential S21 of the SPICE channel: the sweep and the 8, 12 and 16 GHz points."""
    folder = Path(folder)
    spice_module().run(ac_deck(netlist), folder, name="channel_ac", timeout=600)
    sweep = read_wrdata(folder / "ac_sweep.txt", ["frequency", "s21_re", "s21_im"])
    points = read_wrdata(folder / "ac_points.txt", ["frequency", "s21_re", "s21_im"])
    return [(d["frequency"], d["s21_re"] + 1j * d["s21_im"]) for d in (sweep, points)]


def run_pulse(folder, corners, netlist=NETLIST):
    """Differential far-end pulse response of the SPICE channel."""
    folder = Path(folder)
    spice_module().run(tran_deck(corners, netlist), folder, name="channel_pulse", timeout=1200)
    data = read_wrdata(folder / "pulse.txt", ["time", "vout"])
    return data["time"], data["vout"]


def lane_ladder():
    return Ladder(lane_channel()).refine()


# Loss plot

def plot_loss(line, sweep, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, s21 = sweep
    f = np.linspace(10e6, FIT_BAND[1], 800)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(f / 1e9, db(line.s21(f)), label="RLGC model")
    axes.plot(frequency / 1e9, db(s21), "--", label="SPICE ladder (ngspice ac)")
    axes.axvline(TARGET_FREQUENCY / 1e9, color="grey", linewidth=0.8)
    axes.annotate(f"{db(line.s21(TARGET_FREQUENCY)):.1f} dB at 8 GHz",
                  (TARGET_FREQUENCY / 1e9, -TARGET_LOSS_DB), xytext=(10, 5), textcoords="offset points")
    axes.set_xlim(0, FIT_BAND[1] / 1e9)
    axes.set_ylim(-70, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Lane channel, one side between 50 ohm ports")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Write benches/channel.sp and doc/channel_loss.png.")
    parser.add_argument("--run-folder", default=os.path.join(tempfile.gettempdir(), "channel", "generate"))
    arguments = parser.parse_args()

    # Fit the ladder
    print("fitting the ladder", flush=True)
    ladder = lane_ladder()
    line = ladder.line
    print(f"length {line.length * 100:.2f} cm, model loss {line.loss_db(TARGET_FREQUENCY):.3f} dB at 8 GHz, "
          f"{line.loss_db(16e9):.3f} dB at 16 GHz")
    print(f"delay line {ladder.delay * 1e9:.4f} ns at {ladder.delay_z0:.2f} ohm, "
          f"{ladder.sections} sections, {ladder.element_count()} elements per side")

    # Write the netlist
    NETLIST.write_text(ladder.netlist())
    print(f"wrote {NETLIST.relative_to(ROOT)}", flush=True)

    # Run the ac sweep and draw the plot
    print(f"running ngspice ac in {arguments.run_folder}", flush=True)
    sweep, points = run_ac(arguments.run_folder)
    for f, s21 in zip(*points):
        print(f"SPICE loss {-db(s21):.3f} dB at {f / 1e9:.0f} GHz (model {line.loss_db(f):.3f} dB)")
    plot_loss(line, sweep)
    print(f"wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
