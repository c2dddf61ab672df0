#!/usr/bin/env python3
"""Lane bench"""

import os
import re
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
import model_bench  # noqa: E402
from benchlib import logic, measure, prbs, rawfile, spice, stimulus  # noqa: E402
from benchlib.lanedeck import (DRIVE_RESISTANCE, DRIVE_SWING, EDGE, IREF, UI, Setup, code_levels,  # noqa: E402
                               control_inputs)
from model import ctle, limiter  # noqa: E402

BIT_RATE = 1 / UI
PREAMBLE = 16
PRBS_BITS = 176
LEAST_BITS = 127
LEAST_CHAIN_BITS = 7

# Start sequence. The transient begins at the held lane's operating point (supplies up, codes
# applied, the ring cleared). The driver end of each channel line starts from the transient op's
# state, and its echoes reach the pads until about 4.5 ns, so the clear is released at 5 ns.
CLEAR_RELEASE = 5.0e-9
RST_EN_RISE = CLEAR_RELEASE + 0.2e-9
RSTB_RELEASE = CLEAR_RELEASE + 1.0e-9
LINE_DELAY = 2.2e-9
DATA_START = CLEAR_RELEASE - LINE_DELAY + 0.6e-9
# The chain's align flops put a sampler-0 bit on q0..q3 4 to 8 ns after its decision, so the run
# goes on 4 ns past the last bit's arrival, and the chain's reads cover the last captures.
TAIL = 4.0e-9
SAMPLER_READ_DELAY = 0.7e-9
SAMPLER_HOLD_FROM = 0.15e-9
SAMPLER_HOLD_TO = 0.95e-9
CHAIN_READ_DELAY = 2.0e-9
EYE_WINDOW_UI = 0.55

# The lane's operating point does not converge by Newton, gmin or source stepping, so ngspice
# finds it by its transient op (optran): a transient of its own from 0 V with every source at its
# held value, 50 ps steps and no output. The transient proper keeps its 3 ps largest step, because
# steps of 5 ps and more let a Newton iterate drive an HBT far into reverse, where the kit's VBIC
# equations give NaN (Design failures, Lane). The last optran field is a ramp time, not a flag,
# and must stay 0, because ngspice rejects a ramp longer than the span and scales no source by it
# during the transient op.
# The supplies rise through their own filters during the transient op, and its span is 80 ns, as
# in the ring bench: with stepped supplies and a 60 ns span the start failed at tt for band 1
# code 241 with boost 4 and at the other corners (Design failures, Lane).
# Whether the transient op converges still depends on where its fixed steps fall: at ff_cold it
# failed with 50 ps steps and converged with 40 ps after the divider moved to taps 2 and 6. A
# start that fails is run once more with HELD_RETRY_STEP.
HELD_STEP = "50p"
HELD_RETRY_STEP = "40p"
HELD_SPAN = "80n"
LANE_STEP = "4p"
LANE_MAX_STEP = os.environ.get("LANE_MAX_STEP", "3p")
LANE_OPTIONS = ".options klu method=gear\n"


def say(text):
    print(f"[lane] {text}", flush=True)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


# ---- Bench pieces ----

def supplies(setup):
    """Both supplies and the reference current.

    vcc and vdd reach the lane through 1 mohm onto 3 uF, so they rise with a 3 ns time constant
    from the transient op's 0 V start. The chain's and the loads' vdd feed CMOS only and are not
    filtered.
    """
    return (f"vcc vcc_source 0 {setup.vcc}\nrvcc vcc_source vcc 1m\ncvcc vcc 0 3u\n"
            f"vdd vdd_source 0 {setup.vdd}\nrvdd vdd_source vdd 1m\ncvdd vdd 0 3u\n"
            f"vchain vdd_chain 0 {setup.vdd}\n"
            f"vload vdd_load 0 {setup.vdd}\n"
            f"iref vcc iref {IREF}\n"
            f"rirefpar vcc iref 10meg\n")


def line_far_ends():
    """Far-end node and impedance of each T line in the channel netlist, p side first."""
    text = (ROOT / "benches" / "channel.sp").read_text()
    lines = re.findall(r"^t\S*\s+\S+\s+\S+\s+(\S+)\s+\S+\s+z0=([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if len(lines) != 2:
        raise RuntimeError(f"channel.sp holds {len(lines)} T lines, not one a side")
    return [(f"xchannel.{node}", float(impedance)) for node, impedance in lines]


def line_hold(setup):
    """Current sources that stand in for the channel's T lines during the transient op.

    The transient op holds time at 0, so each T line keeps the 0 V history it starts with and
    loads the pad side with its own impedance to ground. A current of 2 Vdrv / (Rdrv + z0) into
    the far end gives the pad side the wave that the idle driver launches, which is also the wave
    that the line sends when the transient starts. The source falls to zero over the first 10 ps,
    because a fall within 1 fs forced a first time step that did not converge.
    """
    idle = {"p": setup.vcc - DRIVE_SWING, "n": setup.vcc}
    lines = []
    for side, (node, impedance) in zip("pn", line_far_ends()):
        current = 2 * idle[side] / (DRIVE_RESISTANCE + impedance)
        lines.append(f"ihold_{side} 0 {node} pwl(0 {current:.9g} 10p 0)\n")
    return "".join(lines)


def driver(setup, bits):
    """Bench CML driver, 50 ohm a side, idle at a steady zero from time 0.

    bits are sent from DATA_START. The idle zeros before them are part of the source.
    """
    idle = int(round(DATA_START / UI))
    start = DATA_START - idle * UI
    sent = np.concatenate([np.zeros(idle, dtype=np.uint8), bits])
    high, low = setup.vcc, setup.vcc - DRIVE_SWING
    times, values = stimulus.nrz_points(sent, UI, EDGE, high=high, low=low, start=start)

    lines = []
    for side, levels in (("p", values), ("n", high + low - values)):
        lines.append(f"vdrv{side} drv{side} 0 {stimulus.pwl_text(times, levels)}\n"
                     f"rdrv{side} drv{side} ch{side} {DRIVE_RESISTANCE}\n")
    return "".join(lines)


# ---- Lane run ----

LANE_INSTANCE = ("xlane pad_p pad_n iref band0 band1 d0 d1 d2 d3 d4 d5 d6 d7 b0 b1 b2 pd rst_en clr rstb "
                 + " ".join(f"s{k}" for k in range(16)) + " q0 q1 q2 q3 clk250 "
                 + "vcc vdd vdd_chain vdd_load 0 lane")

BIAS_LINES = ["xlane.vbcml", "xlane.vbfe", "xlane.ictl", "xlane.vctl"]


def lane_vectors():
    names = [f"s{k}" for k in range(16)] + ["q0", "q1", "q2", "q3", "clk250"]
    names += [f"xlane.ck{k}p" for k in range(16)] + [f"xlane.ck{k}n" for k in range(16)]
    names += ["xlane.rstp", "xlane.rstn"] + [f"xlane.d{k}{side}" for k in range(4) for side in "pn"]
    names += [f"xlane.sq{k}{side}" for k in range(16) for side in "pn"]
    names += [f"xlane.c500_{g}" for g in range(4)] + [f"xlane.c250_{g}" for g in range(4)]
    return names + BIAS_LINES


def hbt_list(setup):
    return measure.hbt_nodes(setup.netlist + "\n" + setup.levels + "\n" + LANE_INSTANCE + "\n", "xlane")


def node_names(hbts):
    nodes = set()
    for _, c, b, e in hbts:
        nodes.update(n for n in (c, b, e) if n != "0")
    return sorted(nodes)


def saved(vectors):
    """.save lines, a few vectors a line."""
    return "".join(".save " + " ".join(vectors[k:k + 8]) + "\n" for k in range(0, len(vectors), 8))


def transient(setup, title, folder, circuit, stop, saves, release=CLEAR_RELEASE):
    """Run circuit from its held operating point to stop, pausing at the clear release.

    Returns the raw file and the CPU time before and after the release. The time before it includes
    the transient op.
    """
    for step in (HELD_STEP, HELD_RETRY_STEP):
        deck = (circuit + saved(saves) + LANE_OPTIONS + ".control\nset filetype=binary\n"
                + f"optran 0 0 0 {step} {HELD_SPAN} 0\n"
                + f"stop when time = {release:.4e}\n"
                + f"tran {LANE_STEP} {stop:.4e} 0 {LANE_MAX_STEP}\n"
                + "rusage trantime\nresume\nrusage trantime\nwrite run.raw\n.endc\n")
        try:
            log = spice.run(setup.deck(title, deck), folder, "run", timeout=5400)
        except RuntimeError:
            log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
            if "Transient op failed" not in log or step == HELD_RETRY_STEP:
                raise
            (folder / "run.log").rename(folder / f"run_held_{step}.log")
            say(f"{title}: the transient op failed with {step} steps, so the start runs again "
                f"with {HELD_RETRY_STEP}")
            continue
        times = [float(x) for x in re.findall(r"Transient analysis time = ([0-9.eE+-]+)", log)]
        if len(times) < 2:
            raise RuntimeError(f"{title}: the log of {folder} gives no CPU time for both parts")
        return folder / "run.raw", times[0], times[-1] - times[0]


def lane_run(setup, band, code, boost, bits):
    """The whole lane from its held operating point, then from the bench driver through the channel."""
    levels = code_levels(band, code, boost)
    levels.update({"rst_en": (0, 1, RST_EN_RISE), "clr": (1, 0, CLEAR_RELEASE),
                   "rstb": (0, 1, RSTB_RELEASE)})
    stop = DATA_START + len(bits) * UI + LINE_DELAY + TAIL
    hbts = hbt_list(setup)
    saves = lane_vectors() + node_names(hbts) + ["i(vcc)", "i(vdd)", "i(vchain)", "i(vload)"]

    circuit = (supplies(setup) + control_inputs(setup, levels) + driver(setup, bits)
               + f".include {ROOT / 'benches' / 'channel.sp'}\n"
               + "xchannel chp chn pad_p pad_n 0 channel\n" + line_hold(setup)
               + LANE_INSTANCE + "\n")

    started = time.time()
    raw, held_cpu, run_cpu = transient(setup, f"lane at {setup.corner}", setup.folder / "lane", circuit, stop,
                                       sorted(set(saves), key=saves.index))
    say(f"lane took {time.time() - started:.0f} s of wall time")
    figure("cpu_start_s", held_cpu, 4)
    figure("cpu_data_s", run_cpu, 4)
    return raw, hbts, stop


def sampler_streams(t, vectors, vdd):
    edges, outputs = [], []
    for k in range(16):
        clock = vectors[f"xlane.ck{k}p"] - vectors[f"xlane.ck{k}n"]
        rises = measure.crossings(t, clock, 0.0, "rise")
        edges.append(rises[rises > CLEAR_RELEASE])
        outputs.append((t, vectors[f"s{k}"] - vdd / 2))
    return edges, outputs


def count_sampler_errors(t, vectors, bits, vdd):
    edges, outputs = sampler_streams(t, vectors, vdd)
    merged = measure.sampler_bits(edges, outputs, SAMPLER_READ_DELAY)
    received = [bit for _, bit in merged]
    errors, compared, offset = measure.align_and_count(received, bits, PREAMBLE, LEAST_BITS)
    return errors, compared, offset, merged, edges


def count_chain_errors(t, vectors, bits, vdd, merged, offset, sampler0_edges):
    """Errors at the demux4 outputs against the bits sent at sampler 0's decisions."""
    sent_at_sampler0 = []
    sampler0_set = set(np.round(np.asarray(sampler0_edges) * 1e15).astype(np.int64).tolist())
    for position, (edge, _) in enumerate(merged):
        if int(round(edge * 1e15)) in sampler0_set:
            index = position + offset
            if 0 <= index < len(bits):
                sent_at_sampler0.append((index, bits[index]))
    clock = vectors["xlane.c250_0"]
    captures = measure.crossings(t, clock, vdd / 2, "rise")
    captures = captures[(captures > RSTB_RELEASE) & (captures + CHAIN_READ_DELAY * 0.5 < t[-1])]
    chain = []
    for capture in captures:
        read = capture + 0.5 * CHAIN_READ_DELAY
        for name in ("q0", "q1", "q2", "q3"):
            chain.append(int(measure.decisions(t, vectors[name], [read], vdd / 2)[0]))
    sent_indices = [index for index, _ in sent_at_sampler0]
    sent_bits = [bit for _, bit in sent_at_sampler0]
    skip = sum(1 for index in sent_indices if index < PREAMBLE)
    return measure.align_and_count(chain, sent_bits, skip, LEAST_CHAIN_BITS)


def sampler_inputs(vectors):
    """Differential input of each ddist output, d0 to d3, each feeding four samplers."""
    return [vectors[f"xlane.d{g}p"] - vectors[f"xlane.d{g}n"] for g in range(4)]


def sampling_window(t, vectors, bits, merged, edges, offset, step=0.5e-12):
    """Shifts of the sampler inputs, early and late, that keep every compared bit right.

    Each bit is decided again from the sign of its sampler's input at its clock edge, with the input
    moved in time and the alignment kept. This reads the run's own waveforms and includes no
    sampler aperture or offset.
    """
    sampler_of = {}
    for k in range(16):
        for edge in edges[k]:
            sampler_of[int(round(edge * 1e15))] = k
    inputs = sampler_inputs(vectors)
    compared = [(edge, bits[j + offset]) for j, (edge, _) in enumerate(merged)
                if PREAMBLE <= j + offset < len(bits)]
    times = np.array([edge for edge, _ in compared])
    groups = np.array([sampler_of[int(round(edge * 1e15))] // 4 for edge in times])
    sent = np.array([bit for _, bit in compared])

    def clean(shift):
        for g in range(4):
            chosen = groups == g
            values = np.interp(times[chosen] - shift, t, inputs[g])
            if np.any((values > 0) != (sent[chosen] == 1)):
                return False
        return True

    if not clean(0.0):
        return 0.0, 0.0
    reach = []
    for sign in (-1, 1):
        shift = 0.0
        while shift < UI and clean(sign * (shift + step)):
            shift += step
        reach.append(shift)
    return reach[0], reach[1]


def data_resets(t, vectors):
    """Rising rst crossings once the data has reached the pads."""
    rst = vectors["xlane.rstp"] - vectors["xlane.rstn"]
    resets = measure.crossings(t, rst, 0.0, "rise")
    return resets[resets > DATA_START + LINE_DELAY]


def first_sample_phase(t, vectors, edges):
    """Phase in UI of the first sample after each reset, from the rising data edge at its pins.

    The rising edge is the one nearest the reset, and the first sample is the first sampler clock
    edge a quarter UI or more after rst rises, because the stage that holds the edge fires about
    half a UI after rst. A free-running edge that happens to fall just after rst is passed over.
    """
    resets = data_resets(t, vectors)
    rising = [measure.crossings(t, signal, 0.0, "rise") for signal in sampler_inputs(vectors)]
    times, clock_phases, _ = merged_clocks(edges)
    phases = []
    for reset in resets:
        later = np.nonzero(times >= reset + 0.25 * UI)[0]
        if not len(later):
            break
        edge, k = times[later[0]], int(clock_phases[later[0]])
        data = rising[k // 4]
        if not len(data):
            continue
        nearest = data[np.argmin(np.abs(data - reset))]
        if abs(nearest - reset) < 0.5 * UI:
            phases.append((edge - nearest) / UI)
    if not phases:
        raise RuntimeError("no reset is followed by a sampler clock edge")
    return min(phases), max(phases)


def merged_clocks(edges):
    """Every sampler clock edge in time order, with its phase."""
    if len(edges) != 16:
        raise ValueError(f"{len(edges)} sampler clocks, not 16")
    clocks = [np.asarray(edge, dtype=float) for edge in edges]
    if any(clock.ndim != 1 or not np.isfinite(clock).all() or (np.diff(clock) <= 0).any() for clock in clocks):
        raise ValueError("sampler clock edges must be finite times in increasing order")
    times = np.concatenate(clocks)
    phases = np.concatenate([np.full(len(clock), k) for k, clock in enumerate(clocks)])
    order = np.argsort(times, kind="stable")
    return times[order], phases[order], clocks


def checked_resets(resets):
    resets = np.asarray(resets, dtype=float)
    if resets.ndim != 1 or not len(resets):
        raise ValueError("no reset to measure from")
    if not np.isfinite(resets).all() or (np.diff(resets) <= 0).any():
        raise ValueError("reset times must be finite and increasing")
    return resets


def later_sample_spacing(edges, resets):
    """Spacing s1 in UI from the first sample after each reset to the next phase's edge.

    The first sample is found as in first_sample_phase. A reset whose next phase has no edge before
    the following reset is passed over, and the count of those is returned with the spacings.
    """
    times, phases, clocks = merged_clocks(edges)
    resets = checked_resets(resets)
    ends = np.append(resets[1:], np.inf)
    spacings, passed = [], 0
    for reset, end in zip(resets, ends):
        first = np.flatnonzero(times >= reset + 0.25 * UI)
        if not len(first):
            passed += 1
            continue
        start, k = times[first[0]], phases[first[0]]
        following = clocks[(k + 1) % 16]
        following = following[following > start]
        if not len(following) or following[0] >= end:
            passed += 1
            continue
        spacings.append((following[0] - start) / UI)
    if not spacings:
        raise RuntimeError(f"none of {len(resets)} resets is followed by two sampler phases before the next")
    return np.array(spacings), passed


def free_stage_delay(edges, resets, settle_ui=3.0, least=20):
    """Median spacing in UI of consecutive phases that run free between two resets.

    Both edges of a pair must lie settle_ui or more after the latest reset and before the next one.
    The stretch after the last reset is left out, because the data has ended there.
    """
    times, phases, _ = merged_clocks(edges)
    resets = checked_resets(resets)
    latest = np.searchsorted(resets, times, side="right") - 1
    settled = times >= resets[np.maximum(latest, 0)] + settle_ui * UI
    between = (latest >= 0) & (latest < len(resets) - 1) & settled
    pairs = (between[:-1] & between[1:] & (latest[:-1] == latest[1:])
             & (phases[1:] == (phases[:-1] + 1) % 16))
    spacings = (times[1:] - times[:-1])[pairs] / UI
    if len(spacings) < least:
        raise RuntimeError(f"{len(spacings)} free-running phase spacings between resets, fewer than {least}")
    return float(np.median(spacings)), len(spacings)


def eye_plot(t, signal, start, centre, height, path, corner):
    """Eye of the sampler inputs over two UI, centred on the sampling window."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    grid = np.arange(start, t[-1] - 2 * UI, UI / 32)
    traces = np.interp(grid, t, signal)
    phase = ((grid - start - centre) / UI + 1.0) % 2.0 - 1.0
    for k in range(0, len(grid) // 64 - 1):
        piece = slice(k * 64, (k + 1) * 64 + 1)
        order = np.argsort(phase[piece])
        axes.plot(phase[piece][order], traces[piece][order] * 1e3, color="tab:blue", lw=0.4, alpha=0.35)
    axes.axvspan(-EYE_WINDOW_UI / 2, EYE_WINDOW_UI / 2, color="tab:orange", alpha=0.15)
    axes.set_xlabel("time from window centre (UI)")
    axes.set_ylabel("d0p - d0n (mV)")
    axes.set_title(f"Sampler input, PRBS7, lane at {corner}: {height * 1e3:.0f} mVppd over 0.55 UI", fontsize=9)
    axes.set_xlim(-1, 1)
    axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def report(setup, raw, hbts, bits, stop):
    t, vectors = rawfile.read(raw)
    vdd, vcc = setup.vdd, setup.vcc

    # Bias lines at the clear release and at the end
    for name in BIAS_LINES:
        short = name.split(".")[-1]
        at_release = float(np.interp(CLEAR_RELEASE, t, vectors[name]))
        at_end = float(vectors[name][-1])
        figure(f"{short}_release_v", at_release)
        say(f"{short}: {at_release:.4f} V at the clear release, {at_end:.4f} V at the end")

    # Bits at the samplers and at the chain
    errors, compared, offset, merged, edges = count_sampler_errors(t, vectors, bits, vdd)
    figure("sampler_errors", errors)
    figure("sampler_bits", compared)
    figure("sampler_alignment", offset)
    chain_errors, chain_compared, chain_offset = count_chain_errors(t, vectors, bits, vdd, merged, offset, edges[0])
    figure("chain_errors", chain_errors)
    figure("chain_bits", chain_compared)
    figure("chain_alignment", chain_offset)

    # Sampling phase of the first sample after each reset
    earliest, latest = first_sample_phase(t, vectors, edges)
    figure("first_sample_phase_min_ui", earliest)
    figure("first_sample_phase_max_ui", latest)

    # Later samples against the free-running stage delay
    resets = data_resets(t, vectors)
    spacings, passed = later_sample_spacing(edges, resets)
    free, free_count = free_stage_delay(edges, resets)
    say(f"later samples: {len(spacings)} of {len(resets)} resets measured, {passed} passed over, "
        f"free-running delay from {free_count} spacings")
    figure("later_sample_offset_min_ui", float(np.min(spacings) - free))
    figure("later_sample_offset_max_ui", float(np.max(spacings) - free))
    figure("free_stage_delay_ui", free)

    # Timing margin of the sampler inputs against their clocks
    early, late = sampling_window(t, vectors, bits, merged, edges, offset)
    figure("input_shift_early_ps", early * 1e12)
    figure("input_shift_late_ps", late * 1e12)

    # Energy over the data
    window = (DATA_START + LINE_DELAY, stop - 0.5e-9)
    energy = measure.energy_pj_bit(
        t, [(vectors["i(vcc)"], vcc, 1), (vectors["i(vdd)"], vdd, 1), (vectors["i(vchain)"], vdd, 16)],
        window[0], window[1], BIT_RATE)
    figure("energy_pj_bit", energy)
    inside = (t > window[0]) & (t < window[1])
    figure("power_vcc_mw", float(np.mean(-vectors["i(vcc)"][inside]) * vcc * 1e3))
    figure("power_vdd_mw", float(np.mean(-vectors["i(vdd)"][inside]) * vdd * 1e3))
    figure("power_chain_mw", float(np.mean(-vectors["i(vchain)"][inside]) * vdd * 1e3))

    # Reset pulses
    rst = vectors["xlane.rstp"] - vectors["xlane.rstn"]
    inside = t > RST_EN_RISE + 0.1e-9
    widths = measure.pulse_widths_ui(t[inside], rst[inside], UI)
    figure("rst_pulses", len(widths))
    figure("rst_width_min_ui", float(np.min(widths)))
    figure("rst_width_max_ui", float(np.max(widths)))
    figure("rst_width_mean_ui", float(np.mean(widths)))

    # Capture margins of every chain at its pins
    least = None
    for k in range(16):
        group = k // 4
        clock = vectors[f"xlane.c500_{group}"]
        clock_edges = np.sort(np.concatenate([measure.crossings(t, clock, vdd / 2, "rise"),
                                              measure.crossings(t, clock, vdd / 2, "fall")]))
        data = vectors[f"s{k}"]
        changes = np.sort(np.concatenate([measure.crossings(t, data, vdd / 2, "rise"),
                                          measure.crossings(t, data, vdd / 2, "fall")]))
        clock_edges = clock_edges[(clock_edges > DATA_START + LINE_DELAY) & (clock_edges < stop - 0.3e-9)]
        changes = changes[changes > CLEAR_RELEASE]
        setup_margin, hold_margin = measure.capture_margin(clock_edges, changes)
        margin = min(setup_margin, hold_margin)
        figure(f"capture_setup_ps_{k}", setup_margin * 1e12)
        figure(f"capture_hold_ps_{k}", hold_margin * 1e12)
        least = margin if least is None else min(least, margin)
    figure("capture_margin_min_ps", least * 1e12)

    # Sampler outputs held between decisions, and converter outputs that change with no bit change
    least_held, glitches = None, 0
    for k in range(16):
        q = vectors[f"xlane.sq{k}p"] - vectors[f"xlane.sq{k}n"]
        bits_k = measure.decisions(t, q, edges[k][edges[k] + SAMPLER_READ_DELAY < t[-1]] + SAMPLER_READ_DELAY, 0.0)
        held = measure.held_fraction(t, q, edges[k], bits_k, SAMPLER_HOLD_FROM, SAMPLER_HOLD_TO)
        least_held = held if least_held is None else min(least_held, held)
        glitches += measure.extra_transitions(t, vectors[f"s{k}"], vdd / 2, edges[k], bits_k, CLEAR_RELEASE)
    figure("sampler_held_min_frac", least_held)
    figure("converter_glitches", glitches)

    # Eye at the sampler inputs over the PRBS
    signal = sampler_inputs(vectors)[0]
    start = DATA_START + PREAMBLE * UI
    height, width, centre = measure.eye_opening(t, signal, bits[PREAMBLE:], start, EYE_WINDOW_UI)
    figure("eye_height_mv", height * 1e3)
    figure("eye_width_ui", width)
    eye_width = width
    plot = raw.parent / "eye.png"
    eye_plot(t, signal, start, centre, height, plot, setup.corner)
    if os.environ.get("LANE_EYE_PNG"):
        shutil.copy(plot, ROOT / os.environ["LANE_EYE_PNG"])
        say(f"eye plot copied to {os.environ['LANE_EYE_PNG']}")

    # Least and largest Vce of a conducting HBT once the lane runs
    running = t >= CLEAR_RELEASE
    tn = t[running]
    zero = np.zeros_like(tn)
    arrays = [(name, vectors[c][running] if c != "0" else zero, vectors[b][running] if b != "0" else zero,
               vectors[e][running] if e != "0" else zero) for name, c, b, e in hbts]
    value, name, when = measure.least_vce(tn, arrays)
    figure("vce_min_v", value)
    say(f"least Vce {value:.3f} V in {name} at {when * 1e9:.3f} ns")
    value, name, when = measure.largest_vce(tn, arrays)
    figure("vce_max_v", value)
    say(f"largest Vce {value:.3f} V in {name} at {when * 1e9:.3f} ns")
    return eye_width


def cpu_so_far():
    """CPU seconds of this process and of every child it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + time.process_time()


def model_eye_width(setup, boost):
    """The model's eye width at its sampler input at boost, from this corner's CTLE and limiter runs.

    The model's front end is made of these two block runs alone, as the model bench makes it, and the
    width is taken as the model bench takes it, so model_agreement compares the lane with the model
    at the lane's own corner and boost.
    """
    with ThreadPoolExecutor(max_workers=2) as pool:
        curves = pool.submit(blocks.ctle_curves, setup)
        chain = pool.submit(blocks.limiter_curves, setup, model_bench.LIMITER_BOOST)
        frequencies, gains = curves.result()
        f_ac, g_ac, dc_in, dc_out = chain.result()
    parts = {"ctle": ctle.fit_codes(frequencies, gains), "limiter": limiter.fit_limiter(f_ac, g_ac, dc_in, dc_out)}
    say(f"model's front end: ctle code {boost}: {parts['ctle'][boost].summary()}; "
        f"limiter: {parts['limiter'].summary()}")
    height, width = model_bench.model_eye_width(parts, boost, prbs.prbs7(127))
    figure("model_eye_height_mv", height * 1e3)
    figure("model_eye_width_ui", width)
    return width


MODES = ("model", "lane")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "lane"
    if mode not in MODES:
        raise SystemExit(f"[lane] usage: lane.py model | lane [band code boost]")
    setup = Setup()
    say(f"{mode} bench, corner {setup.corner}, vcc {setup.vcc} V, vdd {setup.vdd} V, folder {setup.folder}")

    # The model bench: block runs, the model, the logic trained on it and the model's figures
    if mode == "model":
        trained = model_bench.train(setup, full=True)
        trained.finish()
        figure("cpu_s", cpu_so_far(), 5)
        return

    # Codes from the logic trained on the model's recorded plant file of this corner, or given by hand
    if len(sys.argv) == 5:
        band, code, boost = (int(x) for x in sys.argv[2:])
        say(f"codes given by hand: band {band}, code {code}, boost {boost}")
    else:
        band, code, boost = logic.recorded_codes(setup.corner, setup.folder / "logic", say, ROOT)
        say(f"the logic trained to band {band} code {code} boost {boost} on the recorded plant file")
    figure("ring_band", band)
    figure("ring_code", code)
    figure("ctle_code", boost)

    # The model's eye width at this corner and boost
    model_width = model_eye_width(setup, boost)
    figure("cpu_model_s", cpu_so_far(), 5)

    # Lane
    bits = prbs.lane_pattern(PRBS_BITS, PREAMBLE)
    say(f"sending {len(bits)} bits: {PREAMBLE} of preamble and {PRBS_BITS} of PRBS7, "
        f"largest time step {LANE_MAX_STEP}")
    raw, hbts, stop = lane_run(setup, band, code, boost, bits)
    width = report(setup, raw, hbts, bits, stop)
    figure("eye_width_err_pct", 100.0 * abs(model_width - width) / width)
    say(f"eye width at the sampler inputs: model {model_width:.4f} UI, transistors {width:.4f} UI")
    figure("cpu_s", cpu_so_far(), 5)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"[lane] failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
