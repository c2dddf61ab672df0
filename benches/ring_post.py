#!/usr/bin/env python3
"""Ring bench phases and records"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ring_runs  # noqa: E402
from benchlib import measure, rawfile, ringphase  # noqa: E402

UI = 62.5e-12
SWEEP_OFFSETS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
SIGN_OFF_OFFSETS = (0.3, -0.3, 0.2, -0.2, 0.1, -0.1, 0.0, -0.3)


def case_offsets(cases, sweep):
    """Edge offsets of the cases: eight sign-off cases (sweep 0), one offset eight times, or none."""
    if cases not in (0, 8) or not 0 <= sweep <= len(SWEEP_OFFSETS):
        raise ValueError(f"cases must be 0 or 8 and sweep 0 to 7, not {cases} and {sweep}")
    if cases == 0:
        return ()
    if sweep == 0:
        return SIGN_OFF_OFFSETS
    return (SWEEP_OFFSETS[sweep - 1],) * 8


def say(text):
    print(f"[ring] {text}", flush=True)


def offset_name(offset):
    return f"{'m' if offset < 0 else 'p'}{abs(round(offset * 10)):02d}"


def analyse(raw, offsets):
    """Figures of the cases run in raw, in the order they are printed."""
    names = ([f"ph{k}{s}" for k in range(8) for s in "pn"] + [f"ck{k}{s}" for k in range(16) for s in "pn"]
             + [f"d{g}{s}" for g in range(4) for s in "pn"] + ["rstp", "rstn"])
    t, vectors = rawfile.read(raw, names)
    say(f"read {len(t)} time points to {t[-1] * 1e9:.2f} ns, {len(offsets)} cases of {ring_runs.TRAIN} resets")

    # Crossings at the stage outputs, clock pins, data pins and rst net
    def diff(name):
        return vectors[f"{name}p"] - vectors[f"{name}n"]
    stage_rises, stage_falls = ring_runs.stage_crossings(t, vectors)
    clock_rises = [measure.crossings(t, diff(f"ck{k}"), 0.0, "rise") for k in range(16)]
    data_rises = [measure.crossings(t, diff(f"d{g}"), 0.0, "rise") for g in range(4)]
    rst = diff("rst")
    rst_rises = measure.crossings(t, rst, 0.0, "rise")

    # Free run before rst_en rises
    figures = []
    frequency = ringphase.ring_frequency(stage_rises, stage_falls, ring_runs.FREE_START, ring_runs.FREE_STOP)
    stage_delay = 1.0 / (16.0 * frequency)
    say(f"free run before the cases {frequency / 1e9:.4f} GHz (at the cases' step), "
        f"stage delay {stage_delay / UI:.4f} UI")
    figures.append(("free_stage_delay_ui", stage_delay / UI))
    spacing = ringphase.spacing_deviation(clock_rises, ring_runs.FREE_START, ring_runs.FREE_STOP, UI)
    figures.append(("phase_spacing_dev_ui", spacing))

    # rst pulses
    enabled = t > ring_runs.ENABLE + 0.1e-9
    widths = measure.pulse_widths_ui(t[enabled], rst[enabled], UI)
    expected = len(offsets) * (ring_runs.TRAIN + 1)
    if len(widths) != expected:
        raise RuntimeError(f"{len(widths)} rst pulses, {expected} expected")
    figures.append(("rst_pulses", len(widths)))
    figures.append(("rst_width_min_ui", widths.min()))
    figures.append(("rst_width_max_ui", widths.max()))

    # Each case from its moved edge
    phases, phase_labels, excess = [], [], []
    first = {offset: [] for offset in sorted(set(offsets))}
    first_sample = {offset: [] for offset in first}
    for _, source_time, offset, gap in ring_runs.case_schedule(offsets):
        pins = [ringphase.first_after(rises, source_time, source_time + 2.5 * UI, "data edge at the sampler pins")
                for rises in data_rises]
        reset = ringphase.first_after(rst_rises, source_time, source_time + 1.5 * UI, "rst rise")
        stage, direction, fired, e1, s1 = ringphase.first_response(reset, stage_rises, stage_falls, UI)
        first[offset].append(e1)
        excess.append((s1 - stage_delay) / UI)

        # Phase k is stage k rising and phase k + 8 is stage k falling
        first_phase = stage if direction == "rise" else stage + 8
        for phase, n, value in ringphase.sample_phases(first_phase, fired, np.repeat(pins, 4), clock_rises,
                                                       ring_runs.RUN, UI):
            phases.append(value)
            phase_labels.append((offset, stage, phase, n))
        first_sample[offset].append(phases[-ring_runs.RUN])
        say(f"offset {offset:+.1f} UI, gap {gap} UI: stage {stage} fires, e1 {e1:.3f} UI, "
            f"s1 {s1 / UI:.3f} UI, first sample {phases[-ring_runs.RUN]:.3f} UI")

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
    for offset in first:
        figures.append((f"e1_{offset_name(offset)}_min_ui", min(first[offset])))
        figures.append((f"e1_{offset_name(offset)}_max_ui", max(first[offset])))
    for offset in first_sample:
        figures.append((f"first_sample_{offset_name(offset)}_min_ui", min(first_sample[offset])))
        figures.append((f"first_sample_{offset_name(offset)}_max_ui", max(first_sample[offset])))
    figures.append(("s1_excess_min_ui", min(excess)))
    figures.append(("s1_excess_max_ui", max(excess)))
    return figures


CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RECORDS = {"sweep": "Bench ring, every offset at every position (sweep=1 to 7)",
           "bands": "Bench ring, both ends of every band only (cases=0)"}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def read_run(summary):
    """Figures, status, CPU seconds and stage digest of one run, from its summary log and ngspice log."""
    logs = sorted(summary.with_suffix("").glob("spec/ring/*/*.log"))
    text = "\n".join(log.read_text(errors="replace") for log in [summary] + logs)
    printed = {}
    for name, value in FIGURE.findall(text):
        printed.setdefault(name, float(value))
    cpu = re.findall(r"^cpu_s = ([0-9.eE+-]+)", text, re.MULTILINE)
    # Rows that a case set does not measure are reported as missing, so a failure is looked for in
    # the run's own lines and not in the row verdicts.
    failure = re.search(r"^(?!row ).*(error|failed|not finished|timed out|no value).*$", text,
                        re.MULTILINE | re.IGNORECASE)
    digest = re.search(r"^([0-9a-f]{32})\s+circuits/ring_stage.sp", text, re.MULTILINE)
    return (printed, failure.group(0).split("; see")[0].strip() if failure else None,
            max(float(x) for x in cpu) if cpu else None, digest.group(1) if digest else "not logged")


def merge(runs):
    """One corner's figures over its runs: least of each min, largest of each max, with their labels."""
    merged = {}
    for printed in runs:
        for name, value in printed.items():
            if name not in merged:
                merged[name] = value
            elif "min" in name and not name.startswith("phase_min_") or name == "phase_min_ui":
                merged[name] = min(merged[name], value)
            elif "max" in name and not name.startswith("phase_max_") or name == "phase_max_ui":
                merged[name] = max(merged[name], value)
    for extreme, pick in (("phase_min", min), ("phase_max", max)):
        having = [printed for printed in runs if f"{extreme}_ui" in printed]
        if having:
            best = pick(having, key=lambda printed: printed[f"{extreme}_ui"])
            for label in ("offset_ui", "stage"):
                if f"{extreme}_{label}" in best:
                    merged[f"{extreme}_{label}"] = best[f"{extreme}_{label}"]
    return merged


def record(document, folder, kind):
    """Put the figures of each corner's runs, read from their logs, into the results table of kind in document."""
    if kind not in RECORDS:
        raise ValueError(f"record kind must be one of {sorted(RECORDS)}, not {kind}")
    start_marker, end_marker = f"<!-- {kind} results -->", f"<!-- end of {kind} results -->"
    rows, values, names = [], {}, []
    for corner in CORNERS:
        summaries = sorted(Path(folder).glob(f"{corner}-*.log"))
        if not summaries:
            continue
        runs = [read_run(summary) for summary in summaries]
        failures = [f"{summary.stem}: {failure}" for summary, (_, failure, _, _) in zip(summaries, runs) if failure]
        cpu = [seconds for _, _, seconds, _ in runs]
        status = "failed: " + "; ".join(failures) if failures else f"ran, {len(runs)} run(s)"
        cpu_text = f"{sum(cpu):.0f} s" if all(seconds is not None for seconds in cpu) else "not given for every run"
        digests = sorted({digest for _, _, _, digest in runs})
        merged = merge([printed for printed, _, _, _ in runs])
        for name in merged:
            if name not in names:
                names.append(name)
        values[corner] = merged
        rows.append((corner, ", ".join(digests), status, cpu_text))
        say(f"recorded {len(merged)} figures at {corner} from {len(runs)} run(s): {status}")
    if not rows:
        raise RuntimeError(f"no run log in {folder}")

    corners = [corner for corner, _, _, _ in rows]
    lines = [start_marker, "", f"{RECORDS[kind]}, schematic.", "",
             "| corner | ring_stage netlist md5 at the start | result | CPU time |",
             "|---|---|---|---|"]
    lines += [f"| {corner} | {digest} | {status} | {cpu} |" for corner, digest, status, cpu in rows]
    lines += ["", "| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{values[c][name]:.5g}" if name in values[c] else "none"
                                                for c in corners) + " |")
    lines += ["", end_marker]

    document = Path(document)
    text = document.read_text()
    if start_marker not in text or end_marker not in text:
        raise RuntimeError(f"{document} has no {kind} results markers")
    head, rest = text.split(start_marker, 1)
    tail = rest.split(end_marker, 1)[1]
    document.write_text(head + "\n".join(lines) + tail)
    say(f"wrote {document}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] != ["--record"] or len(sys.argv) != 5:
            raise ValueError("usage: ring_post.py --record DOCUMENT FOLDER KIND")
        record(*sys.argv[2:5])
    except (ValueError, RuntimeError, rawfile.RawFileError, OSError) as error:
        print(f"[ring] failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
