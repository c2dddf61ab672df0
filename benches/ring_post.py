#!/usr/bin/env python3
"""Ring bench phases"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from benchlib import measure, rawfile, ringphase  # noqa: E402

# Schedule of benches/ring.sp, which must match its control section
UI = 62.5e-12
FREE_START = 2.2e-9
FREE_STOP = 4.8e-9
ENABLE = 4.9e-9
FIRST_CASE = 5.2e-9
GAPS = (2, 3, 4, 5, 6, 7, 8, 9)
RUN = 13
TARGET = 1e9
OFFSET_SETS = {8: (0.0,), 24: (-0.3, 0.0, 0.3), 56: (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)}


def deck_parameter(name, default):
    """A deck parameter as signoff passes it to the post script, or the deck's own default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", os.environ.get(f"SIGNOFF_{name}", str(default)))
    value = float(text)
    if value != int(value):
        raise ValueError(f"deck parameter {name} = {text} is not a whole number")
    return int(value)


CASES = deck_parameter("cases", 24)
TRAIN = deck_parameter("train", 4)
if CASES not in OFFSET_SETS:
    raise SystemExit(f"[ring] failed: cases must be one of {sorted(OFFSET_SETS)}, not {CASES}")
OFFSETS = OFFSET_SETS[CASES]


def say(text):
    print(f"[ring] {text}", flush=True)


def report(figures):
    for name, value in figures:
        print(f"{name} = {value:.5g}", flush=True)


def offset_name(offset):
    return f"{'m' if offset < 0 else 'p'}{abs(round(offset * 10)):02d}"


def cases():
    """Source time of each moved data edge, with its offset and gap."""
    start = FIRST_CASE
    for offset in OFFSETS:
        for gap in GAPS:
            yield start + (2 * (TRAIN - 1) + gap + offset) * UI, offset, gap
            start += (2 * TRAIN + gap + RUN - 1) * UI


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ([f"ph{k}{s}" for k in range(8) for s in "pn"] + [f"ck{k}{s}" for k in range(16) for s in "pn"]
             + [f"d{g}{s}" for g in range(4) for s in "pn"] + ["rstp", "rstn"])
    t, vectors = rawfile.read(folder / "cases.raw", names)
    say(f"read {len(t)} time points to {t[-1] * 1e9:.2f} ns, {CASES} cases of {TRAIN} resets")

    # Crossings at the stage outputs, clock pins, data pins and rst net
    def diff(name):
        return vectors[f"{name}p"] - vectors[f"{name}n"]
    stage_rises, stage_falls = [], []
    for k in range(8):
        signal = diff(f"ph{k}")
        stage_rises.append(measure.crossings(t, signal, 0.0, "rise"))
        stage_falls.append(measure.crossings(t, signal, 0.0, "fall"))
    clock_rises = [measure.crossings(t, diff(f"ck{k}"), 0.0, "rise") for k in range(16)]
    data_rises = [measure.crossings(t, diff(f"d{g}"), 0.0, "rise") for g in range(4)]
    rst = diff("rst")
    rst_rises = measure.crossings(t, rst, 0.0, "rise")

    # Free run before rst_en rises
    figures = []
    frequency = ringphase.free_running_frequency(np.sort(np.concatenate([stage_rises[0], stage_falls[0]])),
                                                 FREE_START, FREE_STOP)
    stage_delay = 1.0 / (16.0 * frequency)
    say(f"free run {frequency / 1e9:.4f} GHz, stage delay {stage_delay / UI:.4f} UI")
    figures.append(("ring_ghz", frequency / 1e9))
    figures.append(("freq_err_pct", 100.0 * (frequency / TARGET - 1.0)))
    figures.append(("free_stage_delay_ui", stage_delay / UI))
    spacing = ringphase.spacing_deviation(clock_rises, FREE_START, FREE_STOP, UI)
    figures.append(("phase_spacing_dev_ui", spacing))

    # rst pulses
    enabled = t > ENABLE + 0.1e-9
    widths = measure.pulse_widths_ui(t[enabled], rst[enabled], UI)
    expected = len(OFFSETS) * len(GAPS) * (TRAIN + 1)
    if len(widths) != expected:
        raise RuntimeError(f"{len(widths)} rst pulses, {expected} expected")
    figures.append(("rst_pulses", len(widths)))
    figures.append(("rst_width_min_ui", widths.min()))
    figures.append(("rst_width_max_ui", widths.max()))

    # Each case from its moved edge
    phases, phase_labels, excess = [], [], []
    first = {offset: [] for offset in OFFSETS}
    for source_time, offset, gap in cases():
        pins = [ringphase.first_after(rises, source_time, source_time + 1.5 * UI, "data edge at the sampler pins")
                for rises in data_rises]
        reset = ringphase.first_after(rst_rises, source_time, source_time + 1.5 * UI, "rst rise")
        stage, direction, fired, e1, s1 = ringphase.first_response(reset, stage_rises, stage_falls, UI)
        first[offset].append(e1)
        excess.append((s1 - stage_delay) / UI)

        # Phase k is stage k rising and phase k + 8 is stage k falling
        first_phase = stage if direction == "rise" else stage + 8
        for phase, n, value in ringphase.sample_phases(first_phase, fired, np.repeat(pins, 4), clock_rises, RUN, UI):
            phases.append(value)
            phase_labels.append((offset, stage, phase, n))
        say(f"offset {offset:+.1f} UI, gap {gap} UI: stage {stage} fires, e1 {e1:.3f} UI, "
            f"s1 {s1 / UI:.3f} UI, first sample {phases[-RUN]:.3f} UI")

    # Figures over all cases
    low, (low_offset, low_stage, low_phase, low_n) = ringphase.extreme(phases, phase_labels, largest=False)
    high, (high_offset, high_stage, high_phase, high_n) = ringphase.extreme(phases, phase_labels, largest=True)
    say(f"least phase at offset {low_offset:+.1f} UI, stage {low_stage}, phase {low_phase}, sample {low_n}")
    say(f"largest phase at offset {high_offset:+.1f} UI, stage {high_stage}, phase {high_phase}, sample {high_n}")
    figures.append(("phase_min_ui", low))
    figures.append(("phase_max_ui", high))
    figures.append(("phase_min_offset_ui", low_offset))
    figures.append(("phase_min_stage", low_stage))
    figures.append(("phase_max_offset_ui", high_offset))
    figures.append(("phase_max_stage", high_stage))
    for offset in OFFSETS:
        figures.append((f"e1_{offset_name(offset)}_min_ui", min(first[offset])))
        figures.append((f"e1_{offset_name(offset)}_max_ui", max(first[offset])))
    figures.append(("s1_excess_min_ui", min(excess)))
    figures.append(("s1_excess_max_ui", max(excess)))

    # Print only once every case has been measured
    report(figures)


CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RESULTS_START = "<!-- sweep results -->"
RESULTS_END = "<!-- end of sweep results -->"


def record(document, folder):
    """Put the figures of each corner's sweep, read from its run logs, into the results table of document."""
    runs, values, names = [], {}, []
    for corner in CORNERS:
        summary = Path(folder) / f"{corner}.log"
        if not summary.exists():
            continue
        logs = sorted((Path(folder) / corner).glob("spec/ring/*/*.log"))
        text = "\n".join(log.read_text(errors="replace") for log in [summary] + logs)
        printed = {}
        for name, value in re.findall(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE):
            printed.setdefault(name, value)
            if name not in names:
                names.append(name)
        values[corner] = printed
        cpu = re.findall(r"^Transient analysis time = ([0-9.eE+-]+)", text, re.MULTILINE)
        cpu_text = " + ".join(f"{float(x):.0f}" for x in cpu) + " s" if cpu else "not given"
        failure = re.search(r"^.*(error|failed|not finished|timed out|no value).*$", text, re.MULTILINE | re.IGNORECASE)
        status = f"failed: {failure.group(0).split('; see')[0].strip()}" if failure else "ran"
        digest = re.search(r"^([0-9a-f]{32})\s+circuits/ring_stage.sp", text, re.MULTILINE)
        runs.append((corner, status, cpu_text, digest.group(1) if digest else "not logged"))
        say(f"recorded {len(printed)} figures at {corner}: {status}")
    if not runs:
        raise RuntimeError(f"no sweep log in {folder}")

    corners = [corner for corner, _, _, _ in runs]
    lines = [RESULTS_START, "", "Bench ring, 56 cases, schematic.", "",
             "| corner | ring_stage netlist md5 at the start | result | CPU time, search + cases |",
             "|---|---|---|---|"]
    lines += [f"| {corner} | {digest} | {status} | {cpu} |" for corner, status, cpu, digest in runs]
    lines += ["", "| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(values[c].get(name, "none") for c in corners) + " |")
    lines += ["", RESULTS_END]

    document = Path(document)
    text = document.read_text()
    if RESULTS_START not in text or RESULTS_END not in text:
        raise RuntimeError(f"{document} has no results markers")
    head, rest = text.split(RESULTS_START, 1)
    tail = rest.split(RESULTS_END, 1)[1]
    document.write_text(head + "\n".join(lines) + tail)
    say(f"wrote {document}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--record"]:
            record(*sys.argv[2:4])
        else:
            main()
    except (ValueError, RuntimeError, rawfile.RawFileError, OSError) as error:
        print(f"[ring] failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
