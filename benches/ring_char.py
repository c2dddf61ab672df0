#!/usr/bin/env python3
"""Gated ring characterisation"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
RUNS = Path("/tmp/ring")


def cell_includes():
    lines = spice.include_cells("ring_stage", "rst_load", "ringbias", "toggle", "rxor", "clkbuf", "cml2cmos")
    lines += f".include {ROOT / 'circuits' / 'ring.sp'}\n"
    return lines


def data_source(edges, vcc, t_end):
    """PWL pair at the upper level from a list of (time, level) steps with 15 ps edges."""
    rise = 15e-12
    points_p = [(0.0, 0)]
    for t, level in edges:
        points_p.append((t - rise / 2, points_p[-1][1]))
        points_p.append((t + rise / 2, level))
    points_p.append((t_end, points_p[-1][1]))
    high, low = vcc, vcc - 0.3
    text_p = " ".join(f"{t:.4e} {high if v else low:.3f}" for t, v in points_p)
    text_n = " ".join(f"{t:.4e} {low if v else high:.3f}" for t, v in points_p)
    return f"vdatp srcp 0 pwl({text_p})\nvdatn srcn 0 pwl({text_n})\n"


def deck(corner, ictl, t_end, edges=(), enable=1, initial=None, step="4p"):
    vcc = spice.CORNERS[corner]["vcc"]
    vdd = spice.CORNERS[corner]["vdd"]
    text = "* gated ring bench\n" + spice.header(corner) + cell_includes()
    text += f"""
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* stand-in bias reference, 0.5 mA into a unit tail diode
iref vcc vb 0.5m
xqref vb vb eref 0 npn13G2 Nx=1
xrref eref 0 0 rppd w=1u l=0.9u

* dac stand-in
ictl vdd ictl {ictl}
rictl ictl vdd 1meg

* data driver at the upper level behind 50 ohm, followed down to the lower level
{data_source(edges, vcc, t_end)}
rsp srcp dup 50
rsn srcn dun 50
xqfp vcc dup dp 0 npn13G2 Nx=2
xqfn vcc dun dn 0 npn13G2 Nx=2
xrfp dp fpc 0 rppd w=1u l=0.9u
xrfn dn fnc 0 rppd w=1u l=0.9u
xqsp fpc vb fpe 0 npn13G2 Nx=2
xqsn fnc vb fne 0 npn13G2 Nx=2
xrsp fpe 0 0 rppd w=2u l=0.9u
xrsn fne 0 0 rppd w=2u l=0.9u

* reset path
xtoggle dp dn tp tn vb vcc 0 toggle
cw_tglp tp 0 12f
cw_tgln tn 0 12f
xreplica tp tn rbp rbn hrp hrn 0 vctl vb vcc vdd 0 ring_stage
cw_repp rbp 0 8f
cw_repn rbn 0 8f
vholdp hsp 0 {vcc - 1.2:.3f}
vholdn hsn 0 {vcc - 0.9:.3f}
rholdp hsp hrp 200
rholdn hsn hrn 200
ven ensrc 0 {vdd if enable else 0}
ren ensrc en 1k
xrxor tp tn rbp rbn en rstp rstn vb vcc vdd 0 rxor

* clr held low, so the ring runs as the .ic lines start it
xring ictl vctl rstp rstn 0 vb vcc vdd 0
+ {" ".join(f"ck{k}p ck{k}n" for k in range(16))}
+ {" ".join(f"tap{k}" for k in range(8))}
+ {" ".join(f"ph{k}p ph{k}n" for k in range(8))}
+ ring
"""
    states = initial if initial is not None else [1] * 8
    for k, state in enumerate(states):
        hi, lo = (vcc, vcc - 0.3) if state else (vcc - 0.3, vcc)
        previous = states[k - 1] if k else 1 - states[7]
        lhi, llo = (vcc, vcc - 0.3) if previous else (vcc - 0.3, vcc)
        stage = f"xring.xstage{k}"
        text += (f".ic v(ph{k}p)={hi} v(ph{k}n)={lo} v({stage}.ap)={hi} v({stage}.an)={lo} "
                 f"v({stage}.mp)={hi} v({stage}.mn)={lo} v({stage}.lp)={lhi} v({stage}.ln)={llo}\n")
    probes = " ".join(f"v(ph{k}p)-v(ph{k}n)" for k in range(8))
    text += f"""
.control
tran {step} {t_end:.4e}
wrdata wave.txt v(dp)-v(dn) v(rstp)-v(rstn) {probes} v(tp)-v(tn) v(rbp)-v(rbn) i(vcc) i(vdd)
.endc
.end
"""
    return text


def crossings(t, y, direction=0):
    sign = np.sign(y)
    index = np.where((sign[:-1] != sign[1:]) & (sign[:-1] != 0))[0]
    times = t[index] - y[index] * (t[index + 1] - t[index]) / (y[index + 1] - y[index])
    rising = sign[index + 1] > 0
    if direction > 0:
        return times[rising]
    if direction < 0:
        return times[~rising]
    return times


def load(folder):
    path = Path(folder) / "wave.txt"
    if not path.exists():
        raise RuntimeError(f"no waveform in {folder}")
    raw = np.loadtxt(path)
    t = raw[:, 0]
    columns = raw[:, 1::2]
    names = ["data", "rst"] + [f"ph{k}" for k in range(8)] + ["tgl", "replica", "icc", "idd"]
    if columns.shape[1] != len(names):
        raise RuntimeError(f"unexpected waveform columns in {folder}")
    return t, dict(zip(names, columns.T))


def run(corner, ictl, t_end, name, **options):
    folder = RUNS / name
    print(f"running {name}: {corner}, ictl {ictl * 1e6:.0f} uA, {t_end * 1e9:.1f} ns", flush=True)
    spice.run(deck(corner, ictl, t_end, **options), folder)
    return load(folder)


def ring_edges(t, waves):
    """Every stage output edge as (time, phase), phase k+8 for a falling stage k."""
    edges = []
    for k in range(8):
        edges += [(x, k) for x in crossings(t, waves[f"ph{k}"], 1)]
        edges += [(x, k + 8) for x in crossings(t, waves[f"ph{k}"], -1)]
    return sorted(edges)


def frequency(t, waves, settle=1.5e-9):
    rising = crossings(t, waves["ph0"], 1)
    rising = rising[rising > settle]
    if len(rising) < 2:
        raise RuntimeError("ring does not oscillate")
    return 1.0 / np.mean(np.diff(rising))


def free_run(corner, currents, t_end=4e-9):
    print(f"free run at {corner}", flush=True)
    rows = []
    for ictl in currents:
        t, waves = run(corner, ictl, t_end, f"free_{corner}_{ictl * 1e6:.0f}", enable=0)
        f = frequency(t, waves)
        late = t > t_end - 2e-9
        swing = 0.5 * (waves["ph0"][late].max() - waves["ph0"][late].min())
        supply = -np.mean(waves["icc"][late])
        rows.append((ictl, f, swing, supply))
        print(f"  ictl {ictl * 1e6:6.1f} uA  f {f / 1e9:.4f} GHz  swing {swing:.3f} V  "
              f"icc {supply * 1e3:.1f} mA", flush=True)
    return rows


def ictl_for(rows, target=1e9):
    currents = np.array([r[0] for r in rows])
    freqs = np.array([r[1] for r in rows])
    order = np.argsort(freqs)
    if not freqs.min() <= target <= freqs.max():
        return None
    return float(np.interp(target, freqs[order], currents[order]))


def pulse_widths(t, rst):
    rises = crossings(t, rst, 1)
    falls = crossings(t, rst, -1)
    widths = []
    for r in rises:
        later = falls[falls > r]
        if len(later):
            widths.append((r, later[0] - r))
    return widths


def phase_report(t, waves):
    """For each rising data edge: rst latency, latch path delay, the first stage edge after rst
    rises (the sampling phase before clock buffer and data delays) and the next two stage edges."""
    edges = ring_edges(t, waves)
    times = np.array([e[0] for e in edges])
    rst_rises = crossings(t, waves["rst"], 1)
    rows = []
    for d in crossings(t, waves["data"], 1):
        after = np.where(times > d)[0]
        resets = rst_rises[rst_rises > d]
        if len(after) < 2 or not len(resets):
            continue
        first, second = edges[after[0]], edges[after[1]]
        latch = times[times > resets[0]]
        t_lp = (latch[0] - resets[0]) / UI if len(latch) else float("nan")
        rows.append(dict(time=d, t_rg=(resets[0] - d) / UI, t_lp=t_lp, phase=(latch[0] - d) / UI,
                         first=(first[0] - d) / UI, first_phase=first[1],
                         second=(second[0] - d) / UI, second_phase=second[1]))
    return rows


def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pattern_edges(bits, start, shift_from=None, shift=0.0):
    edges = []
    level = 0
    for i, b in enumerate(bits):
        if b != level:
            offset = shift * UI if shift_from is not None and i >= shift_from else 0.0
            edges.append((start + i * UI + offset, b))
            level = b
    return edges


def phase_reset(corner, ictl):
    print(f"phase reset at {corner}", flush=True)
    bits = [1, 0] * 8 + prbs7(127)
    start = 1.5e-9
    t_end = start + len(bits) * UI + 0.5e-9
    results = {}
    for shift in (0.0, -0.3, 0.3):
        name = f"reset_{corner}_{shift:+.1f}"
        edges = pattern_edges(bits, start, shift_from=16, shift=shift)
        t, waves = run(corner, ictl, t_end, name, edges=edges)
        widths = [(r, w) for r, w in pulse_widths(t, waves["rst"]) if r > 1e-9]
        phases = phase_report(t, waves)
        results[shift] = (widths, phases)
        settled = [row for row in phases if row["time"] > start + 2 * UI]
        summary = {key: (min(r[key] for r in settled), max(r[key] for r in settled))
                   for key in ("t_rg", "t_lp", "phase")}
        width_range = (min(w for _, w in widths) / UI, max(w for _, w in widths) / UI)
        print(f"  data shifted {shift:+.1f} UI after the preamble", flush=True)
        for r, w in widths:
            print(f"    rst at {r * 1e9:7.4f} ns  width {w / UI:.3f} UI", flush=True)
        for row in phases:
            print(f"    data edge {row['time'] * 1e9:7.4f} ns  t_rg {row['t_rg']:.3f}  t_lp {row['t_lp']:.3f}  "
                  f"phase {row['phase']:.3f}  next edges: phase {row['first_phase']:2d} at {row['first']:.3f}, "
                  f"phase {row['second_phase']:2d} at {row['second']:.3f} UI", flush=True)
        step = [row for row in phases if row["time"] > start + 16 * UI - UI / 2][0]
        print(f"  first shifted edge: phase {step['phase']:.3f} UI, next edges {step['first']:.3f} and "
              f"{step['second']:.3f} UI", flush=True)
        print(f"  summary for {shift:+.1f} UI: rst width {width_range[0]:.3f} to {width_range[1]:.3f} UI", flush=True)
        for key, (low, high) in summary.items():
            print(f"    {key:6s} {low:.3f} to {high:.3f} UI", flush=True)
    return results


def runts(t, y, start, stop, amplitude):
    """Crossings closer than 4 UI, and dips below half the amplitude that do not cross."""
    window = (t > start) & (t < stop)
    tw, yw = t[window], y[window]
    x = crossings(tw, yw)
    faults = int(np.sum(np.diff(x) < 4 * UI)) if len(x) > 1 else 0
    bounds = np.concatenate(([tw[0]], x, [tw[-1]]))
    for a, b in zip(bounds[:-1], bounds[1:]):
        inner = (tw > a + 1.5 * UI) & (tw < b - 1.5 * UI)
        if np.any(inner) and np.min(np.abs(yw[inner])) < 0.5 * amplitude:
            faults += 1
    return faults, len(x)


def hazard_sweep(corner, ictl, points=13):
    print(f"hazard sweep at {corner}", flush=True)
    # Space the rising edges two ring periods apart plus the offset, so each reset lands
    # the offset away from where the previous reset left the ring.
    spacing = 32 * UI
    start = 1.5e-9
    offsets = np.linspace(-0.5, 0.5, points)
    rises = start + np.cumsum(spacing + offsets * UI)
    edges = []
    for rise in rises:
        edges += [(rise, 1), (rise + 16 * UI, 0)]
    t_end = rises[-1] + spacing
    t, waves = run(corner, ictl, t_end, f"sweep_{corner}", edges=edges, step="3p")
    settled = t > 1.0e-9
    amplitude = 0.5 * (waves["ph0"][settled].max() - waves["ph0"][settled].min())
    rst_rises = crossings(t, waves["rst"], 1)
    edges_ring = ring_edges(t, waves)
    times = np.array([e[0] for e in edges_ring])
    total = 0
    rows = []
    for offset, rise in zip(offsets, rises):
        after = rst_rises[rst_rises > rise]
        if not len(after):
            raise RuntimeError(f"no rst pulse after the data edge at {rise * 1e9:.3f} ns")
        t0 = after[0]
        before = times[times < t0]
        position = (t0 - before[-1]) / UI if len(before) else float("nan")
        counts = []
        faults = 0
        for k in range(8):
            f, n = runts(t, waves[f"ph{k}"], rise - 2 * UI, rise + 30 * UI, amplitude)
            faults += f
            counts.append(n)
        total += faults
        following = times[times > t0]
        phase, second = (following[0] - rise) / UI, (following[1] - rise) / UI
        rows.append((offset, position, counts, faults, phase, second))
        print(f"  offset {offset:+.2f} UI  edge {position:.3f} UI into its stage  "
              f"edges per stage {counts}  runts {faults}  phase {phase:.3f} then {second:.3f} UI", flush=True)
    print(f"  runts in the sweep: {total}", flush=True)
    return rows, total


def three_edge(corner, ictl):
    print(f"three-edge start at {corner}", flush=True)
    states = [1, 1, 1, 0, 0, 0, 1, 1]
    t, waves = run(corner, ictl, 4e-9, f"three_{corner}", enable=0, initial=states)
    f = frequency(t, waves, settle=1e-9)
    print(f"  rst held: ring runs at {f / 1e9:.3f} GHz", flush=True)
    bits = [1, 0] * 8 + prbs7(63)
    start = 1.0e-9
    t_end = start + len(bits) * UI + 0.5e-9
    edges = pattern_edges(bits, start)
    t, waves = run(corner, ictl, t_end, f"three_data_{corner}", initial=states, edges=edges)
    f_late = frequency(t, waves, settle=t_end - 2.0e-9)
    print(f"  with data resets: ring runs at {f_late / 1e9:.3f} GHz at the end", flush=True)
    return f, f_late


def static_deck(corner, ictl, rst_high, data_high, enable):
    vcc = spice.CORNERS[corner]["vcc"]
    vdd = spice.CORNERS[corner]["vdd"]
    low, high = vcc - 1.2, vcc - 0.9
    rp, rn = (high, low) if rst_high else (low, high)
    dp, dn = (high, low) if data_high else (low, high)
    return "* static blocks\n" + spice.header(corner) + spice.include_cells("ring_stage", "ringbias", "toggle", "rxor") + f"""
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc vb 0.5m
xqref vb vb eref 0 npn13G2 Nx=1
xrref eref 0 0 rppd w=1u l=0.9u

* one supply source for each block
vsst vcc vst 0
vstg vcc vtg 0
vsrx vcc vrx 0
vsdd vdd vdx 0

* static inputs behind resistors
vckp ckp 0 {vcc}
vckn ckn 0 {vcc - 0.3:.3f}
vrp rp 0 {rp:.3f}
vrn rn 0 {rn:.3f}
vdp dp 0 {dp:.3f}
vdn dn 0 {dn:.3f}
ven en 0 {vdd if enable else 0}
ictl vdd ictl {ictl}

xstage ckp ckn sop son rp rn 0 vctl vb vst vdd 0 ring_stage
xtoggle dp dn tp tn vb vtg 0 toggle
xrxor ckp ckn ckp ckn en rstp rstn vb vrx vdx 0 rxor
xbias ictl vctl 0 ringbias

.control
op
print all
print i(vsst) i(vstg) i(vsrx) i(vsdd)
.endc
.end
"""


def hbt_terminals():
    """(instance, collector, base, emitter) of every npn13G2 in the four cells, as bench node names."""
    found = []
    for block, prefix in (("ring_stage", "xstage"), ("toggle", "xtoggle"), ("rxor", "xrxor"), ("ringbias", "xbias")):
        for line in (ROOT / "circuits" / f"{block}.sp").read_text().splitlines():
            words = line.split()
            if len(words) >= 6 and words[5].lower() == "npn13g2":
                found.append((prefix, words[0], *words[1:4]))
    return found


def static_check(corner, ictl):
    print(f"operating points at {corner}", flush=True)
    least = (9.0, "")
    most = (0.0, "")
    currents = {}
    cases = [(50e-6, 0, 0, 1), (350e-6, 0, 0, 1), (ictl, 0, 0, 1), (ictl, 1, 1, 0)]
    for current, rst_high, data_high, enable in cases:
        name = f"static_{corner}_{current * 1e6:.0f}_{rst_high}{data_high}{enable}"
        log = spice.run(static_deck(corner, current, rst_high, data_high, enable), RUNS / name)
        values = {}
        for line in log.splitlines():
            parts = line.replace("=", " ").split()
            if len(parts) == 2:
                try:
                    values[parts[0].lower()] = float(parts[1])
                except ValueError:
                    pass
        # count an HBT as conducting within 120 mV of the 0.5 mA reference Vbe
        threshold = values["vb"] - values["eref"] - 0.12

        # map block pins onto bench nets
        pins = {"xstage": dict(ckip="ckp", ckin="ckn", ckop="sop", ckon="son", rstp="rp", rstn="rn",
                               clr="0", vctl="vctl", vb="vb", vcc="vst", vdd="vdd", vss="0"),
                "xtoggle": dict(dp="dp", dn="dn", tp="tp", tn="tn", vb="vb", vcc="vtg", vss="0"),
                "xrxor": dict(ap="ckp", an="ckn", bp="ckp", bn="ckn", en="en", rstp="rstp", rstn="rstn",
                              vb="vb", vcc="vrx", vdd="vdx", vss="0"),
                "xbias": dict(ictl="ictl", vctl="vctl", vss="0")}
        for prefix, instance, *terminals in hbt_terminals():
            volts = []
            for node in terminals:
                mapped = pins[prefix].get(node, f"{prefix}.{node}")
                volts.append(0.0 if mapped == "0" else values.get(mapped.lower()))
            if None in volts:
                raise RuntimeError(f"no operating point for {prefix}.{instance}")
            vc, vb_, ve = volts
            conducting = vb_ - ve > threshold
            if conducting and vc - ve < least[0]:
                least = (vc - ve, f"{prefix}.{instance}")
            if conducting and vc - ve > most[0]:
                most = (vc - ve, f"{prefix}.{instance}")
        if current == ictl:
            for key, label in (("i(vsst)", "ring_stage vcc"), ("i(vstg)", "toggle vcc"), ("i(vsrx)", "rxor vcc"),
                               ("i(vsdd)", "rxor vdd")):
                currents.setdefault(label, []).append(values[key])
        currents.setdefault(f"ictl node at {current * 1e6:.0f} uA", []).append(values["ictl"] * 1e-3)
    for label, values in currents.items():
        unit = "V" if label.startswith("ictl") else "mA"
        print(f"  {label:22s} {max(values) * 1e3:.3f} {unit}", flush=True)
    print(f"  least Vce of a conducting HBT: {least[0]:.3f} V at {least[1]}", flush=True)
    print(f"  largest Vce of a conducting HBT: {most[0]:.3f} V at {most[1]}", flush=True)
    return least, most, currents


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ictl", type=float, default=None, help="ictl in A; found from the free run when omitted")
    parser.add_argument("--parts", default="a,b,c,d,e")
    parser.add_argument("--currents", default="50,125,200,275,350", help="free-run ictl points in uA")
    args = parser.parse_args()
    parts = args.parts.split(",")
    ictl = args.ictl

    if "a" in parts:
        rows = free_run(args.corner, [float(x) * 1e-6 for x in args.currents.split(",")])
        found = ictl_for(rows)
        freqs = [r[1] for r in rows]
        print(f"f from {min(freqs) / 1e9:.3f} to {max(freqs) / 1e9:.3f} GHz over the sweep", flush=True)
        if found is None:
            print("1 GHz is outside the ictl sweep", flush=True)
        else:
            print(f"ictl for 1 GHz: {found * 1e6:.1f} uA", flush=True)
            ictl = ictl or found
    if ictl is None:
        raise SystemExit("no ictl for 1 GHz; give --ictl")
    if "b" in parts:
        phase_reset(args.corner, ictl)
    if "c" in parts:
        hazard_sweep(args.corner, ictl)
    if "d" in parts:
        three_edge(args.corner, ictl)
    if "e" in parts:
        static_check(args.corner, ictl)


if __name__ == "__main__":
    main()
