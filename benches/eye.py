#!/usr/bin/env python3
"""Eye bench"""

import io
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402
from benchlib import logic, measure, prbs, rawfile, stimulus  # noqa: E402
from benchlib.lanedeck import EDGE, UI, Setup, code_levels, control_inputs  # noqa: E402

PREAMBLE = 16
PRBS_BITS = 127
EYE_WINDOW_UI = lane.EYE_WINDOW_UI
GROUPS = 4
SAMPLERS = 16
PHASES = 8

# Bench clock. Each source stands for a ring stage's output mux (1 mA into 300 ohm at the vcc
# level) and feeds a real clkbuf, so the sampler clock pins get their levels, source impedance
# and edges from the clkbuf at every corner.
CLOCK_SWING = 0.3
CLOCK_RESISTANCE = 300
# The clocks start a sampler cycle before the first bit reaches the sampler inputs, and the
# transient's CPU time is split there.
CLOCK_LEAD = 16

# Clock alignment. A short run of the preamble alone measures the delay from the driver to the
# rising crossings at the sampler inputs, and the clkbuf's delay. Every sampler clock then rises
# at the design's sampling phase after the rising crossing, as the ring places it in the lane,
# because the samplers' kickback moves the eye height by a few mV with the clock's position and
# the data path's delay moves by 0.8 UI over the corners.
SAMPLING_PHASE_UI = 0.5
CLOCK_DELAY_GUESS = 2.2e-9
SETTLED_RISES = 4
# Longest delay from the driver to the sampler inputs that the eye search covers, as in the lane
MAX_LATENCY_UI = 48


def say(text):
    print(f"[eye] {text}", flush=True)


figure = lane.figure


# ---- Bench pieces ----

def clock_points(phase, first_slot, slots, high, low, delay):
    """Time and voltage corners of the p side of ring phase 0 to 7 at 1 GHz.

    Slot n starts at lane.DATA_START + delay + n UI, and the phase rises at the slots with
    n = phase (mod 16). The source holds its first level until its first edge.
    """
    if not 0 <= phase < PHASES:
        raise ValueError(f"ring phase {phase} is not 0 to {PHASES - 1}")
    slot = first_slot + np.arange(slots)
    levels = ((slot - phase) % SAMPLERS < SAMPLERS // 2).astype(np.uint8)
    start = lane.DATA_START + delay + first_slot * UI
    return stimulus.nrz_points(levels, UI, EDGE, high=high, low=low, start=start)


def clocks(setup, stop, delay):
    """Eight bench clock sources into eight clkbufs, and the sampler clock nets as the ring wires them."""
    first = -CLOCK_LEAD
    slots = int(np.ceil((stop - lane.DATA_START - delay) / UI)) - first + 1
    high, low = setup.vcc, setup.vcc - CLOCK_SWING
    lines = []
    for j in range(PHASES):
        times, values = clock_points(j, first, slots, high, low, delay)
        lines.append(f"vph{j}p phs{j}p 0 {stimulus.pwl_text(times, values)}\n"
                     f"vph{j}n phs{j}n 0 {stimulus.pwl_text(times, high + low - values)}\n"
                     f"rph{j}p phs{j}p ph{j}p {CLOCK_RESISTANCE}\nrph{j}n phs{j}n ph{j}n {CLOCK_RESISTANCE}\n"
                     f"* clock buffer input wires, 30 um\ncw_ph{j}p ph{j}p 0 6f\ncw_ph{j}n ph{j}n 0 6f\n"
                     f"xclkbuf{j} ph{j}p ph{j}n ck{j}p ck{j}n vbcml vcc 0 clkbuf\n"
                     f"rw_ck{j}p ck{j}p ck{j + 8}n 2\nrw_ck{j}n ck{j}n ck{j + 8}p 2\n")
    return "".join(lines)


FRONT_END = """\
* termination and bias
xterm pad_p pad_n vcc 0 term
xbias iref pd idac vbfe vbcml vdd vcc 0 bias
* the dac's input diode on idac, in place of the dac, which feeds only the ring
xdacin idac idac vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=100
* bias lines, 600 um each
cw_vbfe vbfe 0 120f
cw_vbcml vbcml 0 120f

* data path
xctle pad_p pad_n ctp ctn b0 b1 b2 vbfe vcc 0 ctle
xla ctp ctn lap lan vbfe vcc 0 la
xddist lap lan d0p d0n d1p d1n d2p d2n d3p d3n rgp rgn vbfe vcc 0 ddist
* ctle to la 40 um, la to ddist 40 um
cw_ctp ctp 0 8f
cw_ctn ctn 0 8f
cw_lap lap 0 8f
cw_lan lan 0 8f

* toggle on the rg branch, its outputs on their 20 um of wire
xtoggle rgp rgn tgp tgn vbfe vcc 0 toggle
cw_tgp tgp 0 4f
cw_tgn tgn 0 4f
"""


def samplers():
    """Sixteen samplers, four on each ddist output, each into a cml2cmos, with the lane's wires."""
    lines = ["* sampler outputs 20 um to their converters, converter outputs 80 um toward their demultiplexers\n"]
    for k in range(SAMPLERS):
        g = k // 4
        lines.append(f"xsampler{k} d{g}p d{g}n ck{k}p ck{k}n sq{k}p sq{k}n vbcml vcc 0 sampler\n"
                     f"xconv{k} sq{k}p sq{k}n s{k} vcc vdd 0 cml2cmos\n"
                     f"cw_sq{k}p sq{k}p 0 4f\ncw_sq{k}n sq{k}n 0 4f\ncw_s{k} s{k} 0 16f\n")
    lines.append("* ddist outputs 120 um to their four samplers\n")
    lines.extend(f"cw_d{g}{side} d{g}{side} 0 24f\n" for g in range(GROUPS) for side in "pn")
    return "".join(lines)


def simulate(setup, name, boost, bits, delay, stop):
    """The front end and the samplers from the held operating point, then the bits through the channel.

    Returns the raw file and the CPU time before and after the clocks start.
    """
    levels = {key: value for key, value in code_levels(0, 0, boost).items() if key in ("b0", "b1", "b2", "pd")}
    release = lane.DATA_START + delay - CLOCK_LEAD * UI
    circuit = (lane.supplies(setup) + control_inputs(setup, levels) + lane.driver(setup, bits)
               + f".include {ROOT / 'benches' / 'channel.sp'}\n"
               + "xchannel chp chn pad_p pad_n 0 channel\n" + lane.line_hold(setup)
               + FRONT_END + samplers() + clocks(setup, stop, delay))
    saves = ([f"d{g}{side}" for g in range(GROUPS) for side in "pn"]
             + [f"ck{k}{side}" for k in range(SAMPLERS) for side in "pn"]
             + ["pad_p", "pad_n", "lap", "lan", "vbfe", "vbcml"])

    started = time.time()
    raw, held_cpu, run_cpu = lane.transient(setup, f"{name} at {setup.corner}", setup.folder / name, circuit, stop,
                                            saves, release)
    say(f"{name} run took {time.time() - started:.0f} s of wall time")
    return raw, held_cpu, run_cpu


def clock_delay(setup, boost):
    """Delay from bit k leaving the driver to the rise of ring phase k's source, from a preamble run."""
    bits = prbs.lane_pattern(0, PREAMBLE)
    stop = lane.DATA_START + (PREAMBLE + MAX_LATENCY_UI) * UI
    raw, held_cpu, run_cpu = simulate(setup, "align", boost, bits, CLOCK_DELAY_GUESS, stop)
    figure("cpu_align_s", held_cpu + run_cpu, 4)
    t, vectors = rawfile.read(raw)

    # Rising crossings of the preamble at every sampler input
    sent = lane.DATA_START + np.flatnonzero(np.diff(np.concatenate([[0], bits])) == 1) * UI
    latencies = []
    for g in range(GROUPS):
        rises = measure.crossings(t, vectors[f"d{g}p"] - vectors[f"d{g}n"], 0.0, "rise")
        latencies.extend(paired_delays(rises[rises > lane.DATA_START], sent, MAX_LATENCY_UI * UI)[-SETTLED_RISES:])
    latency = float(np.median(latencies))

    # clkbuf delay from the sources' scheduled rises to the sampler clock pins
    edges = []
    for k in range(SAMPLERS):
        rises = measure.crossings(t, vectors[f"ck{k}p"] - vectors[f"ck{k}n"], 0.0, "rise")
        edges.append(rises[rises > lane.DATA_START + CLOCK_DELAY_GUESS - CLOCK_LEAD * UI])
    buffer = clock_lag(np.concatenate(edges), lane.DATA_START + CLOCK_DELAY_GUESS)

    figure("rise_latency_ps", latency * 1e12)
    figure("clock_buffer_ps", buffer * 1e12)
    delay = latency + SAMPLING_PHASE_UI * UI - buffer
    say(f"the preamble's rising crossings reach the sampler inputs {latency * 1e12:.1f} ps after the driver, "
        f"and the clkbuf adds {buffer * 1e12:.1f} ps, so the clock sources rise {delay * 1e12:.1f} ps after it")
    return delay


def eye_run(setup, boost, bits, delay):
    stop = lane.DATA_START + (len(bits) + MAX_LATENCY_UI) * UI + 0.1e-9
    raw, held_cpu, run_cpu = simulate(setup, "eye", boost, bits, delay, stop)
    figure("cpu_start_s", held_cpu, 4)
    figure("cpu_data_s", run_cpu, 4)
    return raw


# ---- Measurements ----

def paired_delays(arrivals, sent, most):
    """Delay from each sent edge to its arrival, pairing the two lists in order.

    Every sent edge must have exactly one arrival, later by more than 0 and at most most.
    """
    arrivals = np.sort(np.asarray(arrivals, dtype=float))
    sent = np.sort(np.asarray(sent, dtype=float))
    if arrivals.ndim != 1 or sent.ndim != 1 or not len(sent) or len(arrivals) != len(sent):
        raise ValueError(f"{arrivals.size} arrivals for {sent.size} sent edges")
    delays = arrivals - sent
    if not np.isfinite(delays).all() or (delays <= 0).any() or (delays > most).any():
        raise ValueError(f"edge delays of {delays.min():.4e} to {delays.max():.4e} s lie outside 0 to {most:.4e} s")
    return delays


def clock_lag(edges, grid, ui=UI, spread_ui=0.1):
    """Median delay of clock edges after the nearest earlier point of a grid of one UI from grid.

    The lag must be under one UI, and the edges must agree within spread_ui.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not len(edges) or not np.isfinite(edges).all():
        raise ValueError("clock edges must be a non-empty sequence of finite times")
    lags = ((edges - grid) / ui) % 1.0
    if np.ptp(lags) > spread_ui:
        raise ValueError(f"clock edges lag the grid by {lags.min():.3f} to {lags.max():.3f} UI, "
                         f"more than {spread_ui} UI apart")
    return float(np.median(lags)) * ui


def worst_eye(t, signals, bits, start, window_ui=EYE_WINDOW_UI):
    """(height, width, centre) of every signal's eye, and the index of the one with the least height."""
    if len(signals) == 0:
        raise ValueError("no signal to measure")
    eyes = [measure.eye_opening(t, signal, bits, start, window_ui) for signal in signals]
    worst = min(range(len(eyes)), key=lambda k: eyes[k][0])
    return eyes, worst


def clock_offsets_ui(edges, start, centre, ui=UI):
    """Offset of each clock edge from the nearest eye window centre, in UI from -0.5 to 0.5.

    The window centre of bit n lies centre after start + n UI, as measure.eye_opening gives it.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not len(edges) or not np.isfinite(edges).all():
        raise ValueError("clock edges must be a non-empty sequence of finite times")
    if not (np.isfinite(start) and np.isfinite(centre) and ui > 0):
        raise ValueError(f"bad reference: start {start}, centre {centre}, ui {ui}")
    return ((edges - start - centre) / ui + 0.5) % 1.0 - 0.5


def eye_plot(t, signal, start, centre, count, height, name, path, corner):
    """Eye of one sampler input over two UI around each of count window centres."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    figure_, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
    phase = np.linspace(-1.0, 1.0, 65)
    for n in range(count):
        trace = np.interp(start + centre + (n + phase) * UI, t, signal)
        axes.plot(phase, trace * 1e3, color="tab:blue", lw=0.5, alpha=0.4)
    axes.axvspan(-EYE_WINDOW_UI / 2, EYE_WINDOW_UI / 2, color="tab:orange", alpha=0.15)
    axes.set_xlabel("time from window centre (UI)")
    axes.set_ylabel(f"{name}p - {name}n (mV)")
    axes.set_title(f"Sampler input {name}, PRBS7 through the channel at {corner}: "
                   f"{height * 1e3:.0f} mVppd over {EYE_WINDOW_UI} UI", fontsize=8)
    axes.set_xlim(-1, 1)
    axes.grid(alpha=0.3)
    figure_.tight_layout()

    # Save on a 64-colour palette, which keeps the file near 30 kB
    buffer = io.BytesIO()
    figure_.savefig(buffer, format="png")
    plt.close(figure_)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)


def report(setup, raw, bits):
    t, vectors = rawfile.read(raw)
    start = lane.DATA_START + PREAMBLE * UI
    names = [f"d{g}" for g in range(GROUPS)]
    signals = [vectors[f"{name}p"] - vectors[f"{name}n"] for name in names]

    # Eye of each sampler input after the preamble
    eyes, worst = worst_eye(t, signals, bits[PREAMBLE:], start)
    for name, (height, width, centre) in zip(names, eyes):
        figure(f"height_{name}_mv", height * 1e3)
        figure(f"width_{name}_ui", width)
        say(f"{name}: {height * 1e3:.1f} mVppd over {EYE_WINDOW_UI} UI, {width:.4f} UI wide, "
            f"window centre {centre * 1e12:.1f} ps after the bit leaves the driver")
    height, width, centre = eyes[worst]
    figure("height_mv", height * 1e3)
    figure("width_ui", width)
    figure("window_centre_ps", centre * 1e12)
    say(f"worst sampler input {names[worst]}")

    # Sampler clock edges against the worst input's window
    edges = []
    for k in range(4 * worst, 4 * worst + 4):
        rises = measure.crossings(t, vectors[f"ck{k}p"] - vectors[f"ck{k}n"], 0.0, "rise")
        edges.append(rises[(rises > start) & (rises < t[-1] - MAX_LATENCY_UI * UI)])
    offsets = clock_offsets_ui(np.concatenate(edges), start, centre)
    figure("clock_offset_ui", float(np.median(offsets)))
    say(f"sampler clocks of {names[worst]} land {np.min(offsets):+.3f} to {np.max(offsets):+.3f} UI "
        f"from its window centre")

    # Plot
    plot = raw.parent / "eye.png"
    eye_plot(t, signals[worst], start, centre, len(bits) - PREAMBLE, height, names[worst], plot, setup.corner)
    if os.environ.get("EYE_PNG"):
        target = ROOT / os.environ["EYE_PNG"]
        target.write_bytes(plot.read_bytes())
        say(f"eye plot copied to {os.environ['EYE_PNG']} ({target.stat().st_size / 1e3:.0f} kB)")


def main():
    setup = Setup("eye")
    say(f"corner {setup.corner}, vcc {setup.vcc} V, vdd {setup.vdd} V, folder {setup.folder}")

    # Boost from the logic on the model
    band, code, boost = logic.recorded_codes(setup.corner, setup.folder / "logic", say, ROOT)
    say(f"the logic trained to band {band} code {code} boost {boost}; the ring is not in this bench")
    figure("ctle_code", boost)

    # Clocks at the sampling phase
    delay = clock_delay(setup, boost)

    # Bits through the channel
    bits = prbs.lane_pattern(PRBS_BITS, PREAMBLE)
    say(f"sending {len(bits)} bits: {PREAMBLE} of preamble and {PRBS_BITS} of PRBS7, "
        f"largest time step {lane.LANE_MAX_STEP}")
    raw = eye_run(setup, boost, bits, delay)
    report(setup, raw, bits)
    figure("cpu_s", lane.cpu_so_far(), 5)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"[eye] failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
