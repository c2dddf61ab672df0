#!/usr/bin/env python3
# Sampler and clock buffer bench

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import spice  # noqa: E402

UI = 62.5e-12
PERIOD = 1e-9
SWING = 0.3
DATA_RESISTOR = 150
DATA_EDGE = 20e-12
CLOCK_EDGE = 30e-12
CLOCK_DELAY = 0.2e-9
MAX_STEP = 2e-12
SLICES_PER_DECK = 16
LATE = 10e-12
CONDUCTING = 50e-6
CLEAN_HOLD = 0.5
SETTLE_WINDOW = 0.45e-9

CORNERS = ["tt", "ss_cold", "ff_cold"]
HOT_CHECKS = [("tt", dict(vcc=2.625, temp=125)), ("ff_cold", dict(temp=125))]

ROOT = Path(__file__).resolve().parents[1]


def log(message):
    print(message, flush=True)


def slice_subckt(load):
    if load == "cml2cmos":
        loads = """
xla qap qan outa vcc_la vdd vss cml2cmos
xlb qbp qbn outb vcc_lb vdd vss cml2cmos
vla_meter vcc vcc_la 0
vlb_meter vcc vcc_lb 0
cla outa vss 5f
clb outb vss 5f
"""
    else:
        loads = """
rqap qap vss 20k
rqan qan vss 20k
rqbp qbp vss 20k
rqbn qbn vss 20k
cqap qap vss 20f
cqan qan vss 20f
cqbp qbp vss 20f
cqbn qbn vss 20f
"""
    return f"""
.subckt slice clock_source_p clock_source_n data_source_p data_source_n vcc vdd vss

* vbcml stand-in, one a slice to keep the line's base load as in the lane
ibias vcc vb 0.5m
xqbias vb vb bias_emitter vss npn13G2 Nx=1
xrbias bias_emitter vss vss rppd w=1u l=0.9u

* ring stage stand-in
rgp clock_source_p gate_p 100
rgn clock_source_n gate_n 100
xqgp ring_n gate_p gate_tail vss npn13G2 Nx=1
xqgn ring_p gate_n gate_tail vss npn13G2 Nx=1
igate gate_tail vss 1m
xrgp vcc ring_p vss rppd w=1u l=0.9u
xrgn vcc ring_n vss rppd w=1u l=0.9u
cnext_p ring_p vss 20f
cnext_n ring_n vss 20f

* clock buffer
vbuf_meter vcc vcc_buf 0
xbuf ring_p ring_n ckp ckn vb vcc_buf vss clkbuf

* data source
rdp data_source_p dp {DATA_RESISTOR}
rdn data_source_n dn {DATA_RESISTOR}

* samplers k and k+8
va_meter vcc vcc_a 0
vb_meter vcc vcc_b 0
xa dp dn ckp ckn qap qan vb vcc_a vss sampler
xb dp dn ckn ckp qbp qbn vb vcc_b vss sampler

* output loads
{loads}
.ends slice
"""


def data_sources(name, events, vcc):
    """PWL pair from (ramp centre, differential value) events; the first event sets the start."""
    common = vcc - SWING / 2
    points = [(0.0, events[0][1])]
    for centre, value in events[1:]:
        points.append((centre - DATA_EDGE / 2, points[-1][1]))
        points.append((centre + DATA_EDGE / 2, value))
    positive = " ".join(f"{t:.4e} {common + v / 2:.5f}" for t, v in points)
    negative = " ".join(f"{t:.4e} {common - v / 2:.5f}" for t, v in points)
    return (f"v{name}_p data_{name}_p 0 pwl({positive})\n"
            f"v{name}_n data_{name}_n 0 pwl({negative})\n")


def hbt_devices(cell):
    """Instance name, collector and emitter of every npn13G2 in a cell file."""
    text = (ROOT / "circuits" / f"{cell}.sp").read_text()
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I).group(1).split()
    devices = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 6 and fields[0].lower().startswith("x") and fields[5].lower() == "npn13g2":
            devices.append((fields[0].lower(), fields[1].lower(), fields[3].lower()))
    return ports, devices


def device_vectors(slice_name):
    """Vce expressions and collector currents of every HBT of one slice's clkbuf and samplers."""
    instances = {
        "xbuf": ("clkbuf", ["ring_p", "ring_n", "ckp", "ckn", "vb", "vcc_buf", "vss"]),
        "xa": ("sampler", ["dp", "dn", "ckp", "ckn", "qap", "qan", "vb", "vcc_a", "vss"]),
        "xb": ("sampler", ["dp", "dn", "ckn", "ckp", "qbp", "qbn", "vb", "vcc_b", "vss"]),
    }
    top = {"vss": "0"}
    vectors = {}
    for instance, (cell, nets) in instances.items():
        ports, devices = hbt_devices(cell)
        mapping = dict(zip([p.lower() for p in ports], nets))

        def node(net):
            if net in mapping:
                outer = mapping[net]
                return top.get(outer, f"{slice_name}.{outer}")
            return f"{slice_name}.{instance}.{net}"

        for name, collector, emitter in devices:
            path = f"{slice_name}.{instance}.{name}"
            vectors[path] = (node(collector), node(emitter), f"@q.{path}.qnpn13g2[ic]")
    return vectors


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def deck(corner, overrides, load, sources, slices, stop, extra_saves=()):
    values = dict(spice.CORNERS[corner])
    values.update(overrides)
    lines = [spice.header(corner, **overrides)]
    cells = ["sampler", "clkbuf"] + (["cml2cmos"] if load == "cml2cmos" else [])
    lines.append(spice.include_cells(*cells))
    lines.append(slice_subckt(load))
    vcc = values["vcc"]
    lines.append(f"""
vcc vcc 0 {vcc}
vdd vdd 0 {values['vdd']}

* 1 GHz clock
vclock_p clock_p 0 pulse({vcc - 0.4} {vcc} {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} {PERIOD / 2 - CLOCK_EDGE} {PERIOD})
vclock_n clock_n 0 pulse({vcc} {vcc - 0.4} {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} {PERIOD / 2 - CLOCK_EDGE} {PERIOD})
""")
    lines.append(sources)
    saves = []
    for index in range(slices):
        name = f"xs{index}"
        lines.append(f"{name} clock_p clock_n data_{index}_p data_{index}_n vcc vdd 0 slice\n")
        for net in ["dp", "dn", "ckp", "ckn", "qap", "qan", "qbp", "qbn"]:
            saves.append(f"v({name}.{net})")
    saves.extend(extra_saves)
    lines.append(".save " + " ".join(saves) + "\n")
    lines.append(f"""
.tran 0.2p {stop} 0 {MAX_STEP}
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt {' '.join(saves)}
.endc
.end
""")
    return "".join(lines), saves


def read_waves(folder, saves):
    path = Path(folder) / "waves.txt"
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(saves) + 1:
        raise RuntimeError(f"{path} holds {data.shape} columns, expected {len(saves) + 1}")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(saves)}


def crossings(t, x, rising):
    """Times where x crosses zero upward (rising) or downward, interpolated."""
    if rising:
        index = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    else:
        index = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
    return t[index] - x[index] * (t[index + 1] - t[index]) / (x[index + 1] - x[index])


def average(t, x):
    return float(np.sum((x[1:] + x[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def sample(t, x, at):
    return float(np.interp(at, t, x))


def simulate(folder, text, saves):
    start = time.time()
    spice.run(text, folder)
    t, waves = read_waves(folder, saves)
    log(f"  {folder}: {time.time() - start:.0f} s")
    return t, waves


def clock_edges(t, waves, slice_name):
    clock = waves[f"v({slice_name}.ckp)"] - waves[f"v({slice_name}.ckn)"]
    return crossings(t, clock, True), crossings(t, clock, False)


def nearest(edges, target):
    return float(edges[np.argmin(np.abs(edges - target))])


# Nominal run

def nominal(corner, overrides, load, folder):
    """Both samplers toggle on every capture with data settled half a period ahead."""
    vcc = dict(spice.CORNERS[corner], **overrides)["vcc"]
    first = CLOCK_DELAY + CLOCK_EDGE / 2
    events = [(0.0, -SWING)]
    for n in range(1, 10):
        centre = first + (n - 1) * PERIOD / 2 + PERIOD / 4
        events.append((centre, SWING if (n // 2) % 2 else -SWING))
    stop = first + 5 * PERIOD
    vectors = device_vectors("xs0")
    extra = []
    for collector, emitter, current in vectors.values():
        extra += [voltage(collector), voltage(emitter), current]
    extra += ["i(v.xs0.va_meter)", "i(v.xs0.vb_meter)", "i(v.xs0.vbuf_meter)"]
    extra = list(dict.fromkeys(x for x in extra if x != "0"))
    text, saves = deck(corner, overrides, load, data_sources("0", events, vcc), 1, stop, extra)
    t, waves = simulate(folder, text, saves)

    rise, fall = clock_edges(t, waves, "xs0")
    result = {}

    # Measure clock-to-q after the first two periods
    for sampler, edges in (("a", rise), ("b", fall)):
        q = waves[f"v(xs0.q{sampler}p)"] - waves[f"v(xs0.q{sampler}n)"]
        delays = {True: [], False: []}
        for edge in edges[(edges > first + 2 * PERIOD) & (edges < stop - 0.2 * PERIOD)]:
            for rising in (True, False):
                after = crossings(t, q, rising)
                after = after[(after > edge - 5e-12) & (after < edge + 0.4 * PERIOD)]
                if len(after):
                    delays[rising].append(after[0] - edge)
        if not delays[True] or not delays[False]:
            raise RuntimeError(f"sampler {sampler} did not toggle in the nominal run")
        result[f"clock_to_q_{sampler}_rise"] = float(np.mean(delays[True]))
        result[f"clock_to_q_{sampler}_fall"] = float(np.mean(delays[False]))
        levels = [abs(sample(t, q, edge - 20e-12)) for edge in edges[edges > first + PERIOD]]
        result[f"swing_{sampler}"] = float(np.median(levels))

    # Average supply currents over the last two periods
    window = (t > stop - 2 * PERIOD)
    for name, vector in (("sampler_a", "i(v.xs0.va_meter)"), ("sampler_b", "i(v.xs0.vb_meter)"),
                         ("clkbuf", "i(v.xs0.vbuf_meter)")):
        result[f"current_{name}"] = average(t[window], waves[vector][window])

    # Find the least and largest Vce of conducting HBTs
    settled = t > first + PERIOD
    least, largest = (np.inf, ""), (-np.inf, "")
    source_vce = -np.inf
    for path, (collector, emitter, current) in vectors.items():
        vc = waves[voltage(collector)] if collector != "0" else 0 * t
        ve = waves[voltage(emitter)] if emitter != "0" else 0 * t
        vce = (vc - ve)[settled]
        on = waves[current][settled] > CONDUCTING
        if on.any():
            if vce[on].min() < least[0]:
                least = (float(vce[on].min()), path)
            if vce[on].max() > largest[0]:
                largest = (float(vce[on].max()), path)
        if path.endswith(("xbuf.xqsp", "xbuf.xqsn")):
            source_vce = max(source_vce, float(vce.max()))
    result["vce_min"], result["vce_min_device"] = least
    result["vce_max"], result["vce_max_device"] = largest
    result["follower_source_vce_max"] = source_vce
    result["rise_edges"], result["fall_edges"] = rise, fall
    return result


# Sweep runs

def aperture_schedule(edges_a, edges_b, old, new, offset):
    """Sampler a sees old to new at its second edge, sampler b sees new back to old one period later."""
    a = edges_a[1]
    b = nearest(edges_b, a + 1.5 * PERIOD)
    return [(0.0, old), (a + offset, new), (b + offset, old)], [("a", a, new), ("b", b, old)]


def sensitivity_schedule(edges_a, edges_b, old, new, offset):
    """Both samplers see a full old value and then the small new value."""
    a = edges_a[1]
    b = nearest(edges_b, a + 2.5 * PERIOD)
    return ([(0.0, old), (a + offset, new), (a + 0.75 * PERIOD, old), (b + offset, new)],
            [("a", a, new), ("b", b, new)])


def judge(t, q, edge, target):
    """Decision and timing of one capture: new, old, or a glitch that crossed and came back."""
    sign = 1.0 if target > 0 else -1.0
    before = sample(t, q, edge - 20e-12)
    level = abs(before)
    if sign * before > 0:
        return dict(decision="unset", delay=None, hold=None, final=0.0)
    window = (t > edge - 5e-12) & (t < edge + SETTLE_WINDOW)
    final = sign * sample(t, q, edge + SETTLE_WINDOW) / level
    cross = crossings(t, sign * q, True)
    cross = cross[(cross > edge - 5e-12) & (cross < edge + SETTLE_WINDOW)]
    if final > 0 and len(cross):
        return dict(decision="new", delay=float(cross[0] - edge), hold=None, final=final)
    if len(cross):
        return dict(decision="glitch", delay=None, hold=None, final=final)
    hold = float(np.min(-sign * q[window]) / level)
    return dict(decision="old", delay=None, hold=hold, final=final)


def run_sweep(corner, overrides, load, folder, cases, schedule, edges_a, edges_b):
    """cases: (old, new, offset) for each slice; returns one judged capture per test."""
    results = []
    for first in range(0, len(cases), SLICES_PER_DECK):
        part = cases[first:first + SLICES_PER_DECK]
        results += run_sweep_deck(corner, overrides, load, Path(folder) / f"deck{first // SLICES_PER_DECK}",
                                   part, schedule, edges_a, edges_b)
    return results


def run_sweep_deck(corner, overrides, load, folder, cases, schedule, edges_a, edges_b):
    vcc = dict(spice.CORNERS[corner], **overrides)["vcc"]
    sources = []
    plans = []
    for index, (old, new, offset) in enumerate(cases):
        events, tests = schedule(edges_a, edges_b, old, new, offset)
        sources.append(data_sources(str(index), events, vcc))
        plans.append(tests)
    stop = max(edge for tests in plans for _, edge, _ in tests) + 0.5 * PERIOD
    text, saves = deck(corner, overrides, load, "".join(sources), len(cases), stop)
    t, waves = simulate(folder, text, saves)

    # Judge each capture against the clock edge of its own run
    rise, fall = clock_edges(t, waves, "xs0")
    results = []
    for index, (case, tests) in enumerate(zip(cases, plans)):
        name = f"xs{index}"
        data = waves[f"v({name}.dp)"] - waves[f"v({name}.dn)"]
        for sampler, planned, target in tests:
            edge = nearest(rise if sampler == "a" else fall, planned)
            q = waves[f"v({name}.q{sampler}p)"] - waves[f"v({name}.q{sampler}n)"]
            row = judge(t, q, edge, target)
            cross = crossings(t, data, target > 0)
            cross = cross[np.abs(cross - edge - case[2]) < UI / 2]
            row.update(sampler=sampler, target=target, amplitude=abs(target),
                       offset=float(cross[0] - edge) if len(cross) else case[2])
            results.append(row)
    return results


def boundary_new(points, limit):
    """Latest offset at which the new value still arrives within limit, interpolated."""
    points = sorted(points, key=lambda p: p["offset"])
    last = None
    for p, q in zip(points, points[1:]):
        if p["decision"] != "new" or p["delay"] > limit:
            break
        last = p["offset"]
        if q["decision"] == "new" and q["delay"] > limit:
            return p["offset"] + (limit - p["delay"]) * (q["offset"] - p["offset"]) / (q["delay"] - p["delay"])
    if last is None:
        raise RuntimeError("no sweep point captured the new value in time; widen the sweep")
    return last


def boundary_old(points, clean):
    """Earliest offset from which the old value is held at least at clean, interpolated."""
    points = sorted(points, key=lambda p: p["offset"], reverse=True)
    first = None
    for p, q in zip(points, points[1:]):
        if p["decision"] != "old" or p["hold"] < clean:
            break
        first = p["offset"]
        if q["decision"] == "old" and q["hold"] < clean:
            return q["offset"] + (clean - q["hold"]) * (p["offset"] - q["offset"]) / (p["hold"] - q["hold"])
    if first is None:
        raise RuntimeError("no sweep point held the old value; widen the sweep")
    return first


def aperture(corner, overrides, load, folder, nominal_result, offsets, amplitude):
    cases = [(-amplitude, amplitude, o) for o in offsets] + [(amplitude, -amplitude, o) for o in offsets]
    rows = run_sweep(corner, overrides, load, folder, cases, aperture_schedule,
                     nominal_result["rise_edges"], nominal_result["fall_edges"])
    windows = {}
    dips = []
    for sampler in ("a", "b"):
        for polarity in ("rise", "fall"):
            points = [r for r in rows if r["sampler"] == sampler and (r["target"] > 0) == (polarity == "rise")]
            latest = max(points, key=lambda p: p["offset"])
            if latest["decision"] != "old":
                raise RuntimeError("the latest sweep point did not keep the old value; widen the sweep")

            # Judge the old side against the dip of an unchanged bit, which every capture shows
            clean = CLEAN_HOLD * latest["hold"]
            dips.append(1 - latest["hold"])
            limit = nominal_result[f"clock_to_q_{sampler}_{polarity}"] + LATE
            start = boundary_new(points, limit)
            end = boundary_old(points, clean)
            windows[f"{sampler}_{polarity}"] = (start, end)
            log(f"    sampler {sampler} {polarity}: window {start * 1e12:6.2f} to {end * 1e12:6.2f} ps "
                f"({(end - start) * 1e12:.2f} ps)")
    return windows, max(dips)


def smallest_captured(rows):
    """Smallest amplitude from which every larger one was captured by both samplers, each polarity."""
    smallest = {}
    for polarity in ("rise", "fall"):
        correct = {}
        for r in rows:
            if (r["target"] > 0) == (polarity == "rise"):
                ok = r["decision"] == "new" and r["final"] > CLEAN_HOLD
                correct[r["amplitude"]] = correct.get(r["amplitude"], True) and ok
        passing = None
        for amplitude in sorted(correct, reverse=True):
            if not correct[amplitude]:
                break
            passing = amplitude
        smallest[polarity] = passing
        failing = sorted(a for a, ok in correct.items() if not ok)
        shown = f"{passing * 1e3:.2f} mV" if passing else "none"
        log(f"    {polarity}: smallest captured {shown}, missed {[round(a * 1e3, 2) for a in failing]} mV")
    return smallest


def sensitivity(corner, overrides, load, folder, nominal_result, steps, after_full):
    """Symmetric steps (-s/2 to +s/2) and small bits after a full-swing bit, edge 0.5 UI ahead."""
    cases = ([(-step / 2, step / 2, -UI / 2) for step in steps] +
             [(step / 2, -step / 2, -UI / 2) for step in steps] +
             [(-SWING, a, -UI / 2) for a in after_full] +
             [(SWING, -a, -UI / 2) for a in after_full])
    rows = run_sweep(corner, overrides, load, folder, cases, sensitivity_schedule,
                     nominal_result["rise_edges"], nominal_result["fall_edges"])
    count = 2 * len(steps) * 2
    symmetric = rows[:count]
    for r in symmetric:
        r["amplitude"] *= 2
    log("    symmetric step")
    step = smallest_captured(symmetric)
    log("    bit after a full-swing bit")
    bit = smallest_captured(rows[count:])
    return step, bit


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--out", default="/tmp/sampler/bench")
    parser.add_argument("--load", choices=["auto", "standin", "cml2cmos"], default="auto")
    parser.add_argument("--skip-sweeps", action="store_true")
    args = parser.parse_args()

    load = args.load
    if load == "auto":
        load = "cml2cmos" if (ROOT / "circuits" / "cml2cmos.sp").exists() else "standin"
    log(f"output load: {load}")

    out = Path(args.out)
    failures = 0
    for corner in args.corners:
        log(f"{corner}: nominal run")
        result = nominal(corner, {}, load, out / corner / "nominal")
        for key in ("clock_to_q_a_rise", "clock_to_q_a_fall", "clock_to_q_b_rise", "clock_to_q_b_fall"):
            log(f"  {key} = {result[key] * 1e12:.2f} ps")
        for key in ("current_sampler_a", "current_sampler_b", "current_clkbuf"):
            log(f"  {key} = {result[key] * 1e3:.3f} mA")
        log(f"  swing_a = {result['swing_a']:.3f} V, swing_b = {result['swing_b']:.3f} V (single-ended swing)")
        log(f"  vce_min = {result['vce_min']:.3f} V at {result['vce_min_device']}")
        log(f"  vce_max = {result['vce_max']:.3f} V at {result['vce_max_device']}")
        if result["vce_min"] < 0.4 or result["vce_max"] > 1.6:
            log("  FAIL: a conducting HBT leaves Vce 0.4 to 1.6 V")
            failures += 1
        if args.skip_sweeps:
            continue

        log(f"{corner}: aperture sweep, full swing")
        offsets = [-UI / 2, -8e-12, -5e-12, -2e-12] + [n * 0.5e-12 for n in range(-2, 15)] + [9e-12, 12e-12]
        windows, dip = aperture(corner, {}, load, out / corner / "aperture", result, offsets, SWING)

        # Take both polarities of one sampler together, since either edge can arrive
        widest = 0.0
        for sampler in ("a", "b"):
            start = min(windows[f"{sampler}_rise"][0], windows[f"{sampler}_fall"][0])
            end = max(windows[f"{sampler}_rise"][1], windows[f"{sampler}_fall"][1])
            log(f"    sampler {sampler} both polarities: {(end - start) * 1e12:.2f} ps")
            widest = max(widest, end - start)
        log(f"  aperture = {widest * 1e12:.2f} ps")
        log(f"  unchanged_bit_dip = {dip * 100:.0f} % of the output swing")
        if widest > 5e-12:
            log("  FAIL: aperture above 5 ps")
            failures += 1

        log(f"{corner}: sensitivity")
        steps = [1e-3, 2e-3, 3e-3, 5e-3, 7e-3, 10e-3, 14e-3, 20e-3, 40e-3]
        after_full = [7e-3, 10e-3, 14e-3, 20e-3, 28e-3, 40e-3]
        step, bit = sensitivity(corner, {}, load, out / corner / "sensitivity", result, steps, after_full)
        if any(v is None or v > 20e-3 for v in step.values()):
            log("  FAIL: sensitivity above 20 mV")
            failures += 1
        else:
            log(f"  sensitivity = {max(step.values()) * 1e3:.2f} mV")
        if any(v is None for v in bit.values()):
            log("  after_full_swing_bit: not captured at 40 mV")
        else:
            log(f"  after_full_swing_bit = {max(bit.values()) * 1e3:.0f} mV")

    for corner, overrides in HOT_CHECKS:
        log(f"hot check: {corner} models at vcc 2.625 V, 125 C")
        result = nominal(corner, overrides, load, out / f"hot_{corner}" / "nominal")
        log(f"  follower_source_vce_max = {result['follower_source_vce_max']:.3f} V")
        log(f"  vce_max = {result['vce_max']:.3f} V at {result['vce_max_device']}")
        if result["follower_source_vce_max"] > 1.5 or result["vce_max"] > 1.6:
            log("  FAIL: follower source above 1.5 V or an HBT above 1.6 V")
            failures += 1

    log(f"done, {failures} failure(s)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
