"""Ring block runs for the model"""

import re
from pathlib import Path

import numpy as np

from benchlib import measure, rawfile, ringphase, spice

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
TRAIN = 3
RUN = 13
EDGE = 15e-12
FREE_START = 0.8e-9
FREE_STOP = 2.8e-9
ENABLE = 2.9e-9
FIRST_CASE = 3.2e-9
HELD = "optran 0 0 0 50p 80n 0\n"
MAX_STEP = "3p"

# Edge offsets of the phase-law cases, at gaps of 2 UI upwards
PHASE_OFFSETS = (-0.3, -0.15, 0.0, 0.15, 0.3)


def fixture():
    """The ring bench's circuit: the lane's bias, DAC, reset path and ring with sampler loads.

    It is read from benches/ring.sp up to its control parameters, so that both benches drive the
    same circuit. The level file is left out because every deck here includes the levels.
    """
    text = (ROOT / "benches" / "ring.sp").read_text()
    body = text.split("\n", 1)[1].split(".csparam", 1)[0]
    lines = [line for line in body.splitlines() if not line.startswith(".include")]
    if not any(line.startswith("xring ") for line in lines) or not any(line.startswith("vdp ") for line in lines):
        raise RuntimeError("benches/ring.sp no longer holds the ring and the data sources")
    return "\n".join(lines) + "\n"


def code_control(band, code, vdd):
    """alter lines that set the band and code pins before the next operating point."""
    lines = [f"alter vcband dc = {vdd * band:.6g}\n"]
    lines += [f"alter vcd{bit} dc = {vdd * ((code >> bit) & 1):.6g}\n" for bit in range(8)]
    return "".join(lines)


def header_at(setup, vcc_pct=0.0, temp_rise=0.0):
    """signoff's header with vcc raised by vcc_pct percent and the temperature by temp_rise."""
    header = setup.header
    if vcc_pct:
        header, count = re.subn(r"^\.param vcc=\S+", f".param vcc={setup.vcc * (1 + vcc_pct / 100):.6g}",
                                header, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError("the header sets vcc on no single .param line")
    if temp_rise:
        match = re.search(r"^\.temp\s+(\S+)", header, flags=re.MULTILINE)
        if not match:
            raise RuntimeError("the header sets no .temp")
        header = header.replace(match.group(0), f".temp {float(match.group(1)) + temp_rise:.6g}")
    return header


def stage_names():
    return [f"ph{k}{side}" for k in range(8) for side in "pn"]


def stage_crossings(t, vectors):
    rises, falls = [], []
    for k in range(8):
        signal = vectors[f"ph{k}p"] - vectors[f"ph{k}n"]
        rises.append(measure.crossings(t, signal, 0.0, "rise"))
        falls.append(measure.crossings(t, signal, 0.0, "fall"))
    return rises, falls


def free_frequency(setup, band, code, name, vcc_pct=0.0, temp_rise=0.0):
    """Free-running ring frequency at one code, from its own held operating point.

    The ring runs free from the clr release at 0.2 ns with rst_en low, and every stage period
    between 0.8 and 2.8 ns counts.
    """
    control = (".control\nset filetype=binary\n" + HELD + code_control(band, code, setup.vdd)
               + "save " + " ".join(f"v({n})" for n in stage_names()) + "\n"
               + f"tran 4p 2.95n 0 {MAX_STEP}\nrusage time\nwrite ring.raw\n.endc\n")
    folder = setup.folder / name
    log = spice.run(setup.deck(f"ring at band {band} code {code}", fixture() + control,
                               header=header_at(setup, vcc_pct, temp_rise)), folder, "ring", timeout=3600)
    t, vectors = rawfile.read(folder / "ring.raw", stage_names())
    rises, falls = stage_crossings(t, vectors)
    return ringphase.ring_frequency(rises, falls, FREE_START, FREE_STOP), cpu_seconds(log)


def cpu_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise RuntimeError("the ngspice log gives no analysis time")
    return max(float(x) for x in found)


def case_schedule(offsets):
    """(moved edge source time, offset, gap) of each case, as benches/ring.sp lays them out."""
    start = FIRST_CASE
    for number, offset in enumerate(offsets):
        gap = 2 + number
        yield start, start + (2 * (TRAIN - 1) + gap + offset) * UI, offset, gap
        start += (2 * TRAIN + 12 + gap) * UI


def data_pattern(offsets, swing):
    """pwl corners of the la stand-in's drop below vcc, p and n sides, for every case."""
    p, n = [(0.0, swing)], [(0.0, 0.0)]
    stop = FIRST_CASE
    for start, moved, offset, gap in case_schedule(offsets):
        edges = 2 * TRAIN + 2
        for bit in range(edges):
            level = 1 - bit % 2
            at = start + bit * UI
            if bit == edges - 2:
                at = moved
            if bit == edges - 1:
                at = start + (2 * TRAIN + 11 + gap) * UI
                level = 0
            drop = 0.0 if level else swing
            p += [(at - EDGE / 2, p[-1][1]), (at + EDGE / 2, drop)]
            n += [(at - EDGE / 2, n[-1][1]), (at + EDGE / 2, swing - drop)]
        stop = start + (2 * TRAIN + 12 + gap) * UI
    return p, n, stop + 2 * UI


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def phase_cases(setup, band, code, name, offsets=PHASE_OFFSETS):
    """Sampling phases after a reset for data edges moved by each offset, at one code.

    Returns the free-running frequency before rst_en rises, and for every case (offset in UI, gap
    in UI, the phase of each of the 13 samples from the rising data edge at the sampler pins, e1,
    s1 in seconds), with the CPU time.
    """
    swing = float(re.search(r"swing=(\S+)", fixture()).group(1))
    p, n, stop = data_pattern(offsets, swing)
    circuit = fixture()
    circuit = re.sub(r"^vdp .*$", f"vdp vcc sdp {pwl(p)}", circuit, flags=re.MULTILINE)
    circuit = re.sub(r"^vdn .*$", f"vdn vcc sdn {pwl(n)}", circuit, flags=re.MULTILINE)
    names = (stage_names() + [f"ck{k}{s}" for k in range(16) for s in "pn"]
             + [f"d{g}{s}" for g in range(4) for s in "pn"] + ["rstp", "rstn"])
    control = (".control\nset filetype=binary\n" + HELD + code_control(band, code, setup.vdd)
               + "".join(f"save {' '.join(f'v({x})' for x in names[k:k + 8])}\n" for k in range(0, len(names), 8))
               + f"tran 4p {stop:.4e} 0 {MAX_STEP}\nrusage time\nwrite cases.raw\n.endc\n")
    folder = setup.folder / name
    log = spice.run(setup.deck(f"ring cases at band {band} code {code}", circuit + control), folder, "cases",
                    timeout=3600)
    t, vectors = rawfile.read(folder / "cases.raw", names)

    def diff(x):
        return vectors[f"{x}p"] - vectors[f"{x}n"]

    rises, falls = stage_crossings(t, vectors)
    frequency = ringphase.ring_frequency(rises, falls, FREE_START, FREE_STOP)
    clock_rises = [measure.crossings(t, diff(f"ck{k}"), 0.0, "rise") for k in range(16)]
    data_rises = [measure.crossings(t, diff(f"d{g}"), 0.0, "rise") for g in range(4)]
    rst_rises = measure.crossings(t, diff("rst"), 0.0, "rise")
    cases = []
    for _, moved, offset, gap in case_schedule(offsets):
        pins = [ringphase.first_after(r, moved, moved + 1.5 * UI, "data edge at the sampler pins") for r in data_rises]
        reset = ringphase.first_after(rst_rises, moved, moved + 1.5 * UI, "rst rise")
        stage, direction, fired, e1, s1 = ringphase.first_response(reset, rises, falls, UI)
        first_phase = stage if direction == "rise" else stage + 8
        samples = ringphase.sample_phases(first_phase, fired, np.repeat(pins, 4), clock_rises, RUN, UI)
        cases.append((offset, gap, [value for _, _, value in samples], e1, s1))
    return frequency, cases, cpu_seconds(log)
