#!/usr/bin/env python3
"""Supply bench"""

import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import ring_runs  # noqa: E402
from benchlib import logic, measure, rawfile, ringphase, spice  # noqa: E402
from benchlib.lanedeck import Setup  # noqa: E402

UI = ring_runs.UI
EDGE = ring_runs.EDGE
TRAIN = ring_runs.TRAIN
BITS = 7
HIGH_UI = 9
STEP_FRACTION = 0.05
RAMP = 1e-9

# Case layout. Each direction of the step has its own run and held operating point, because the
# ring's frequency takes some 20 ns to recover from a step at tt, so a
# second step in the same run would start from the first one's tail. The first reset edge waits
# until the ring has left its held state and rst_en has risen. Each run holds one step, with one
# reset edge where the ramp starts and one where it ends.
FIRST_EDGE = 3.6e-9
STEPS = {"up": 1, "down": -1}
PLACEMENTS = {"at_edge": 0.0, "ends_at_edge": -RAMP}
CASE_SPACING = (HIGH_UI + 1 + 2 * TRAIN) * UI

# Every case runs at the ring cases' step. Gear at 3 ps reads the free-running ring about 0.5 %
# fast at tt, which would add about 0.03 UI to every drift, so the supply cases run with trap at the
# frequency runs' step.
METHOD = ring_runs.FREQUENCY_METHOD
MAX_STEP = ring_runs.FREQUENCY_STEP

# A measured step must come within these of 5 % and a 0.8 ns rise from 10 to 90 %
STEP_TOLERANCE = 0.01
RAMP_TOLERANCE = 0.03


def say(text):
    print(f"[supply] {text}", flush=True)


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def cpu_so_far():
    """CPU seconds of this process and of every child it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime + time.process_time()


def spice_number(text):
    """A SPICE value such as 3u, 1m or 10meg, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}[match.group(2)]
    return float(match.group(1)) * scale


# Stimulus

def schedule(direction, nostep, first_edge=FIRST_EDGE):
    """(case name, reset edge source time) of each case in one run, and the start of its ramp.

    A run with nostep holds a case without a step before its stepped cases.
    """
    if direction not in STEPS:
        raise ValueError(f"step direction {direction!r} is not one of {sorted(STEPS)}")
    cases = [("nostep", first_edge)] if nostep else []
    start = first_edge + CASE_SPACING if nostep else first_edge
    cases += [(f"{direction}_{placement}", start - offset) for placement, offset in PLACEMENTS.items()]
    edges = [edge for _, edge in cases]
    if any(b - a < CASE_SPACING - 1e-15 for a, b in zip(edges, edges[1:])):
        raise ValueError("the cases' data overlap")
    return cases, start


def data_pattern(edges, swing):
    """pwl corners of the la stand-in's drop below vcc, p and n sides, for a reset edge at each time.

    Each reset edge follows TRAIN rising edges 2 UI apart, as in a 1010 preamble, and starts
    HIGH_UI identical bits.
    """
    transitions = []
    for edge in edges:
        for k in range(2 * TRAIN, 0, -1):
            transitions.append((edge - k * UI, k % 2 == 0))
        transitions += [(edge, True), (edge + HIGH_UI * UI, False)]
    times = [at for at, _ in transitions]
    if times[0] - EDGE / 2 <= 0 or any(b - a < 0.99 * UI for a, b in zip(times, times[1:])):
        raise ValueError("data transitions overlap or start before time zero")
    p, n = [(0.0, swing)], [(0.0, 0.0)]
    for at, high in transitions:
        drop = 0.0 if high else swing
        p += [(at - EDGE / 2, p[-1][1]), (at + EDGE / 2, drop)]
        n += [(at - EDGE / 2, n[-1][1]), (at + EDGE / 2, swing - drop)]
    return p, n


def supply_time_constant(circuit):
    """R x C of the vcc feed in the ring circuit: rvcc from vcc_source to vcc, cvcc from vcc to ground."""
    resistor = re.findall(r"^rvcc\s+vcc_source\s+vcc\s+(\S+)\s*$", circuit, flags=re.MULTILINE)
    capacitor = re.findall(r"^cvcc\s+vcc\s+0\s+(\S+)\s*$", circuit, flags=re.MULTILINE)
    if len(resistor) != 1 or len(capacitor) != 1:
        raise RuntimeError("the ring circuit no longer feeds vcc through one rvcc onto one cvcc")
    return spice_number(resistor[0]) * spice_number(capacitor[0])


def supply_points(steps, tau, ramp=RAMP, corner=1e-12):
    """pwl corners of the vcc source, as multiples of the corner's vcc, for steps (ramp start, from, to).

    The source leads its net through the feed's time constant tau. During each ramp it runs
    tau x slope above the wanted level, so that the net itself moves linearly over the ramp.
    """
    points = [(0.0, 1.0)]
    for start, before, after in steps:
        if start <= points[-1][0] + corner or abs(points[-1][1] - before) > 1e-12:
            raise ValueError(f"step at {start:.4e} s overlaps the one before or starts from another level")
        lead = (after - before) * tau / ramp
        points += [(start, before), (start + corner, before + lead), (start + ramp, after + lead),
                   (start + ramp + corner, after)]
    return points


def supply_source(circuit, steps, tau):
    """The circuit with its vcc source following steps, written as multiples of the header's vcc."""
    values = " ".join(f"{t:.6e} {{vcc*{factor:.9f}}}" for t, factor in supply_points(steps, tau))
    circuit, count = re.subn(r"^vcc vcc_source 0 .*$", f"vcc vcc_source 0 dc {{vcc}} pwl({values})", circuit,
                             flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError(f"the ring circuit holds {count} vcc sources")
    return circuit


# Measurements

def supply_step(t, v, start, ramp=RAMP):
    """(step, 10 to 90 % time) of v over a ramp that starts at start, the step in volts.

    Each level is the mean over 100 ps that ends 20 ps before the ramp or starts 20 ps after it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("the supply waveform is not a finite time and voltage pair")
    before = (t >= start - 120e-12) & (t <= start - 20e-12)
    after = (t >= start + ramp + 20e-12) & (t <= start + ramp + 120e-12)
    if before.sum() < 2 or after.sum() < 2:
        raise ValueError(f"the supply waveform does not cover the ramp at {start:.4e} s")
    low, high = float(v[before].mean()), float(v[after].mean())
    step = high - low
    if step == 0:
        raise ValueError(f"the supply does not move at {start:.4e} s")
    direction = "rise" if step > 0 else "fall"
    inside = (t >= start - 20e-12) & (t <= start + ramp + 20e-12)
    first = measure.crossings(t[inside], v[inside], low + 0.1 * step, direction)
    last = measure.crossings(t[inside], v[inside], low + 0.9 * step, direction)
    if len(first) != 1 or len(last) != 1:
        raise ValueError(f"the supply crosses 10 % {len(first)} times and 90 % {len(last)} times")
    return step, float(last[0] - first[0])


def drift(phases, bits=BITS):
    """Largest distance in UI of the first bits sampling phases from the first one."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < bits or bits < 2 or not np.isfinite(phases[:bits]).all():
        raise ValueError(f"{bits} finite sampling phases needed, not {phases}")
    return float(np.max(np.abs(phases[:bits] - phases[0])))


def case_phases(reset, pins, stage_rises, stage_falls, clock_rises, bits=BITS):
    """Sampling phases in UI of the bits after the reset at reset, the data edge at each group's pins.

    phase_k is the k-th sample's time from the data edge at its own sampler's pins, less k UI.
    """
    if len(pins) * 4 != len(clock_rises):
        raise ValueError(f"{len(pins)} data pin groups for {len(clock_rises)} clock phases")
    stage, direction, fired, _, _ = ringphase.first_response(reset, stage_rises, stage_falls, UI)
    first_phase = stage if direction == "rise" else stage + 8
    samples = ringphase.sample_phases(first_phase, fired, np.repeat(pins, 4), clock_rises, bits, UI)
    return [value for _, _, value in samples]


def worst(drifts):
    """(largest drift, its case) over {case: drift}."""
    names = list(drifts)
    return ringphase.extreme([drifts[name] for name in names], names, largest=True)


# Runs

def trained_codes(setup):
    """Band and code that the real logic finds on the model's plant file of this corner."""
    path, plant = logic.recorded_plant(setup.corner, ROOT)
    result = logic.train(setup.folder / "logic", plant, say)
    if result["facq_timeout"]:
        raise RuntimeError(f"the logic raised facq_timeout on {path.relative_to(ROOT)} "
                           f"(band {result['band']} code {result['code']})")
    return result


def run_step(setup, band, code, direction, nostep):
    """One step of vcc and its cases from their own held operating point.

    Returns the cases, the ramp start, the raw file and the CPU time.
    """
    cases, start = schedule(direction, nostep)
    circuit = ring_runs.fixture(METHOD)
    swing = float(re.search(r"swing=(\S+)", circuit).group(1))
    p, n = data_pattern([edge for _, edge in cases], swing)
    circuit = re.sub(r"^vdp .*$", f"vdp vcc sdp {ring_runs.pwl(p)}", circuit, flags=re.MULTILINE)
    circuit = re.sub(r"^vdn .*$", f"vdn vcc sdn {ring_runs.pwl(n)}", circuit, flags=re.MULTILINE)
    circuit = ring_runs.band_sources(circuit, ring_runs.band_schedule([band], settled=False), setup.vdd)

    # Step the vcc source through the ring circuit's own feed
    # The held start needs that feed's 3 ns time constant, which would round off a 1 ns step, so the
    # source runs ahead of its net by the time constant times the ramp's slope (0.375 V for a 5 %
    # step at 2.5 V) while the ramp lasts. The vcc net then moves linearly, which analyse checks.
    level = 1 + STEP_FRACTION * STEPS[direction]
    circuit = supply_source(circuit, [(start, 1.0, level)], supply_time_constant(circuit))

    names = ring_runs.case_names() + ["vcc"]
    stop = cases[-1][1] + (HIGH_UI + 2) * UI
    control = (".control\nset filetype=binary\n" + ring_runs.HELD + ring_runs.code_control(code, setup.vdd)
               + "".join(f"save {' '.join(f'v({x})' for x in names[k:k + 8])}\n" for k in range(0, len(names), 8))
               + f"tran 1p {stop:.4e} 0 {MAX_STEP}\nrusage time\nwrite supply.raw\n.endc\n")
    folder = setup.folder / direction
    title = f"vcc step {direction} at band {band} code {code}"
    log = spice.run(setup.deck(title, circuit + control), folder, "supply", timeout=3600)
    return cases, start, folder / "supply.raw", ring_runs.cpu_seconds(log)


def analyse(setup, raw, cases, start, direction):
    """Drift of every case in one run, after the check of its step on the vcc net."""
    t, vectors = rawfile.read(raw, ring_runs.case_names() + ["vcc"])
    say(f"{direction}: read {len(t)} time points to {t[-1] * 1e9:.2f} ns")

    def diff(x):
        return vectors[f"{x}p"] - vectors[f"{x}n"]

    # Check the step on the vcc net
    step, rise = supply_step(t, vectors["vcc"], start)
    wanted = STEP_FRACTION * STEPS[direction] * setup.vcc
    say(f"{direction}: vcc moves {1e3 * step:+.2f} mV ({100 * step / setup.vcc:+.3f} % of {setup.vcc} V), "
        f"10 to 90 % in {rise * 1e12:.1f} ps")
    if abs(step / wanted - 1) > STEP_TOLERANCE or abs(rise / (0.8 * RAMP) - 1) > RAMP_TOLERANCE:
        raise RuntimeError(f"the vcc net moved {step:.4g} V in {rise:.4g} s from 10 to 90 %, "
                           f"not {wanted:.4g} V in {0.8 * RAMP:.4g} s")

    # Crossings at the stage outputs, clock pins, data pins and rst net
    stage_rises, stage_falls = ring_runs.stage_crossings(t, vectors)
    clock_rises = [measure.crossings(t, diff(f"ck{k}"), 0.0, "rise") for k in range(16)]
    data_rises = [measure.crossings(t, diff(f"d{g}"), 0.0, "rise") for g in range(4)]
    rst_rises = measure.crossings(t, diff("rst"), 0.0, "rise")

    # Each case from its reset edge
    drifts = {}
    for name, edge in cases:
        pins = [ringphase.first_after(rises, edge, edge + 2.5 * UI, "data edge at the sampler pins")
                for rises in data_rises]
        reset = ringphase.first_after(rst_rises, edge, edge + 1.5 * UI, "rst rise")
        phases = case_phases(reset, pins, stage_rises, stage_falls, clock_rises)
        drifts[name] = drift(phases)
        placed = "no step" if name == "nostep" else f"ramp from {(start - edge) / UI:+.1f} UI"
        say(f"{name}: {placed}, phases " + " ".join(f"{x:.3f}" for x in phases) + f" UI, drift {drifts[name]:.4f} UI")
    return drifts, 100 * step / setup.vcc, rise


def main():
    setup = Setup("supply")
    say(f"corner {setup.corner}, vcc {setup.vcc} V, steps {' and '.join(STEPS)} of {100 * STEP_FRACTION:g} % "
        f"with a {RAMP * 1e9:g} ns ramp, {METHOD} at {MAX_STEP}, folder {setup.folder}")

    # Train the real logic on the model's plant file
    result = trained_codes(setup)
    band, code = result["band"], result["code"]
    say(f"logic: band {band} code {code}, count {result['acq_count']}")
    figure("ring_band", band)
    figure("ring_code", code)

    # Run both steps side by side, the case without a step in the first run
    with ThreadPoolExecutor(max_workers=len(STEPS)) as pool:
        runs = {direction: pool.submit(run_step, setup, band, code, direction, number == 0)
                for number, direction in enumerate(STEPS)}
        runs = {direction: run.result() for direction, run in runs.items()}
    drifts, steps, run_cpu = {}, [], {}
    for direction, (cases, start, raw, cpu) in runs.items():
        say(f"{direction}: step run took {cpu:.0f} CPU-s")
        found, pct, rise = analyse(setup, raw, cases, start, direction)
        drifts.update(found)
        steps.append((pct, rise))
        run_cpu[direction] = cpu

    # Figures once every case has been measured
    stepped = {name: value for name, value in drifts.items() if name != "nostep"}
    largest, case = worst(stepped)
    say(f"largest drift in case {case}")
    figure("drift_ui", largest)
    figure("drift_nostep_ui", drifts["nostep"])
    for name, value in stepped.items():
        figure(f"drift_{name}_ui", value)
    figure("vcc_step_min_pct", min(abs(pct) for pct, _ in steps))
    figure("vcc_step_max_pct", max(abs(pct) for pct, _ in steps))
    figure("vcc_rise_max_ps", max(rise for _, rise in steps) * 1e12)
    for direction, cpu in run_cpu.items():
        figure(f"cpu_{direction}_s", cpu)
    figure("cpu_s", cpu_so_far())


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"[supply] failed: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
