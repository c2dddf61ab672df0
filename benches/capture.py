#!/usr/bin/env python3
"""CMOS capture testbench: cml2cmos, div4 and demux4"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import measure, rawfile, spice  # noqa: E402
from benchlib.prbs import prbs7  # noqa: E402
from benchlib.stimulus import nrz_pwl  # noqa: E402

RUNS = Path("/tmp/cmos")
TAP_SPACING = 250e-12
CLOCK_PERIOD = 1e-9
CML_EDGE = 20e-12
CMOS_EDGE = 40e-12
STEP = "4p"

BENCH_CELLS = """
* Unit-tail bias line, as the bias block holds it
.subckt bench_bias vb vcc vss
ib vcc vb 0.5m
xq vb vb e vss npn13G2 Nx=1
xr e vss vss rppd w=1u l=0.9u
.ends bench_bias

* CML gate of kit devices: 0.5 mA tail and 600 ohm loads give 0.3 V a side at the upper level
.subckt bench_cml ip in op on vb vcc vss
xq1 on ip t vss npn13G2 Nx=1
xq2 op in t vss npn13G2 Nx=1
xqt t vb te vss npn13G2 Nx=1
xrt te vss vss rppd w=1u l=0.9u
xrp vcc op vss rppd w=1u l=2.06u
xrn vcc on vss rppd w=1u l=2.06u
.ends bench_cml
"""


def levels(corner):
    values = spice.CORNERS[corner]
    return values["vdd"], values["vcc"]


def deck_start(corner, title):
    vdd, vcc = levels(corner)
    return (
        f"{title}\n"
        + spice.header(corner)
        + spice.include_cells("cml2cmos", "div4", "demux4", "demux4_load")
        + BENCH_CELLS
        + f"vcc vcc 0 {vcc}\nvdd vdd 0 {vdd}\nxbias vb vcc 0 bench_bias\n"
    )


def cml_source(name, bits, ui, corner, start=0.0):
    """A bench_cml gate driven by a differential NRZ pattern behind 50 ohm; outputs name_p, name_n."""
    _, vcc = levels(corner)
    high, low = vcc - 0.15 + 0.2, vcc - 0.15 - 0.2
    p_text, n_text = nrz_pwl(bits, ui=ui, edge=CML_EDGE, high=high, low=low, start=start)
    return (
        f"v{name}p {name}_sp 0 {p_text}\n"
        f"v{name}n {name}_sn 0 {n_text}\n"
        f"r{name}p {name}_sp {name}_ip 50\n"
        f"r{name}n {name}_sn {name}_in 50\n"
        f"x{name} {name}_ip {name}_in {name}_p {name}_n vb vcc 0 bench_cml\n"
    )


def clock_bits(periods):
    return np.tile([1, 0], periods)


def simulate(deck, folder, stop, step, vectors):
    """Run a transient and return (t, vectors) read back from its raw file."""
    names = " ".join(vectors)
    control = (
        ".control\n"
        f"tran {step} {stop}\n"
        f"write tran.raw {names}\n"
        ".endc\n.end\n"
    )
    spice.run(deck + control, folder)
    return rawfile.read(Path(folder) / "tran.raw", names=vectors)


def edges(t, v, level, direction, after=0.0):
    times = measure.crossings(t, v, level, direction)
    return times[times > after]


def delays(trigger, target):
    """Delay from every trigger time to the first target time after it."""
    result = []
    for time in trigger:
        later = target[target > time]
        if len(later):
            result.append(later[0] - time)
    if not result:
        raise RuntimeError("no target edge follows any trigger edge")
    return np.array(result)


# cml2cmos alone

def run_cml2cmos(corner):
    """Delay, duty cycle and supply current of cml2cmos on a 1 GHz clock and a 1 Gb/s PRBS7."""
    vdd, vcc = levels(corner)
    periods = 24
    stop = periods * CLOCK_PERIOD
    data = prbs7(periods)

    deck = deck_start(corner, "cml2cmos on clock and data")
    deck += cml_source("ck", clock_bits(periods), CLOCK_PERIOD / 2, corner)
    deck += cml_source("dt", data, CLOCK_PERIOD, corner, start=0.3e-9)

    # Separate supplies for the two converters so their currents can be read
    deck += f"vccm vcc vccm 0\nvddm vdd vddm 0\n"
    deck += "xck ck_p ck_n ck_out vccm vddm 0 cml2cmos\n"
    deck += "xdt dt_p dt_n dt_out vcc vdd 0 cml2cmos\n"

    # Loads: a demux4 input and 50 um of wire each
    deck += "xlck ck_out ck_free1 ck_free2 vdd 0 demux4_load\n"
    deck += "xldt dt_out dt_free1 dt_free2 vdd 0 demux4_load\n"
    deck += "cw_ck_out ck_out 0 10f\ncw_dt_out dt_out 0 10f\n"
    deck += "cfree1 ck_free1 0 1f\ncfree2 ck_free2 0 1f\ncfree3 dt_free1 0 1f\ncfree4 dt_free2 0 1f\n"

    vectors = ["ck_p", "ck_n", "ck_out", "dt_p", "dt_n", "dt_out", "i(vccm)", "i(vddm)"]
    t, v = simulate(deck, RUNS / corner / "cml2cmos", stop, STEP, vectors)

    # Skip the first 4 ns while the bias and the dividers settle
    settle = 4e-9
    half = vdd / 2
    clock_in = v["ck_p"] - v["ck_n"]
    clock_rise = delays(edges(t, clock_in, 0, "rise", settle), edges(t, v["ck_out"], half, "rise", settle))
    clock_fall = delays(edges(t, clock_in, 0, "fall", settle), edges(t, v["ck_out"], half, "fall", settle))
    out_rise = edges(t, v["ck_out"], half, "rise", settle)
    out_fall = edges(t, v["ck_out"], half, "fall", settle)
    high_time = delays(out_rise, out_fall)
    duty = 100 * np.mean(high_time) / CLOCK_PERIOD

    data_in = v["dt_p"] - v["dt_n"]
    data_rise = delays(edges(t, data_in, 0, "rise", settle), edges(t, v["dt_out"], half, "rise", settle))
    data_fall = delays(edges(t, data_in, 0, "fall", settle), edges(t, v["dt_out"], half, "fall", settle))
    data_all = np.concatenate([data_rise, data_fall])

    window = t > settle
    icc = np.trapezoid(v["i(vccm)"][window], t[window]) / (t[window][-1] - t[window][0])
    idd = np.trapezoid(v["i(vddm)"][window], t[window]) / (t[window][-1] - t[window][0])
    return {
        "c2c_clock_rise_ps": 1e12 * np.mean(clock_rise),
        "c2c_clock_fall_ps": 1e12 * np.mean(clock_fall),
        "c2c_duty_pct": duty,
        "c2c_data_delay_ps": 1e12 * np.mean(data_all),
        "c2c_data_spread_ps": 1e12 * (data_all.max() - data_all.min()),
        "c2c_icc_ua": 1e6 * icc,
        "c2c_idd_ua": 1e6 * idd,
    }


# div4 and demux4 together

def tap_deck(corner, periods, title, converters=True):
    """Two taps 250 ps apart through cml2cmos into div4, with every group loaded by four chains."""
    deck = deck_start(corner, title)
    if converters:
        deck += cml_source("ta", clock_bits(periods), CLOCK_PERIOD / 2, corner, start=0.2e-9)
        deck += cml_source("tb", clock_bits(periods), CLOCK_PERIOD / 2, corner, start=0.2e-9 + TAP_SPACING)
        deck += "xca ta_p ta_n cka vcc vdd 0 cml2cmos\n"
        deck += "xcb tb_p tb_n ckb vcc vdd 0 cml2cmos\n"
    else:
        # CMOS taps with the typical converter delay, to keep long sweeps short
        vdd, _ = levels(corner)
        for name, shift in (("cka", 0.0), ("ckb", TAP_SPACING)):
            text, _ = nrz_pwl(clock_bits(periods), ui=CLOCK_PERIOD / 2, edge=CMOS_EDGE, high=vdd, low=0.0,
                              start=0.2e-9 + C2C_DELAY + shift)
            deck += f"v{name} {name}_s 0 {text}\nr{name} {name}_s {name} 100\n"
    deck += "cw_cka cka 0 10f\ncw_ckb ckb 0 10f\n"

    # Divider, with separate vdd for its current
    deck += "vddv vdd vddv 0\n"
    deck += ("xdiv cka ckb rstb c500_0 c250_0 c500_1 c250_1 c500_2 c250_2 c500_3 c250_3 clk250 "
             "vddv 0 div4\n")

    # Clock wiring to four chains per group, 200 um each net
    for group in range(4):
        deck += f"cw_c500_{group} c500_{group} 0 40f\ncw_c250_{group} c250_{group} 0 40f\n"
    deck += "cw_clk250 clk250 0 20f\n"
    deck += "xlogic clk250 clk250_b vdd 0 bench_inv\n"
    deck += """
.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
.ends bench_inv
"""
    return deck


def rstb_source(release, corner):
    vdd, _ = levels(corner)
    return f"vrst rstb_s 0 pwl(0 0 {release:.4e} 0 {release + CMOS_EDGE:.4e} {vdd})\nrrst rstb_s rstb 1k\n"


def group_edges(t, v, vdd, after):
    """Rising and falling edges of every c500 and c250 output after a time."""
    result = {}
    for group in range(4):
        for rate in ("500", "250"):
            for direction in ("rise", "fall"):
                result[rate, group, direction] = edges(t, v[f"c{rate}_{group}"], vdd / 2, direction, after)
    return result


def tap_edges(t, v, vdd, after):
    """Group g's own tap edge: cka rise, ckb rise, cka fall, ckb fall."""
    return [
        edges(t, v["cka"], vdd / 2, "rise", after),
        edges(t, v["ckb"], vdd / 2, "rise", after),
        edges(t, v["cka"], vdd / 2, "fall", after),
        edges(t, v["ckb"], vdd / 2, "fall", after),
    ]


def check_frames(found):
    """Faults in the order of the four groups after a release; an empty list is a pass.

    Every group must start c500 and c250 rising on the same tap edge, and group g must follow
    group 0 by g x 250 ps, edge for edge, from the first rise on.
    """
    faults = []
    first = found["500", 0, "rise"]
    if len(first) < 3:
        return [f"group 0 c500 rose only {len(first)} times after the release"]
    for group in range(4):
        for rate, period in (("500", 2e-9), ("250", 4e-9)):
            for direction in ("rise", "fall"):
                reference = found[rate, 0, direction]
                own = found[rate, group, direction]
                count = min(len(reference), len(own))
                if count < 2:
                    faults.append(f"c{rate}_{group} has {len(own)} {direction} edges")
                    continue
                lag = own[:count] - reference[:count]
                if np.abs(lag - group * TAP_SPACING).max() > 0.4 * TAP_SPACING:
                    faults.append(f"c{rate}_{group} {direction} lags group 0 by "
                                  f"{1e12 * lag.min():.0f} to {1e12 * lag.max():.0f} ps")
                if np.abs(np.diff(own[:count]) - period).max() > 0.1 * period:
                    faults.append(f"c{rate}_{group} {direction} period is off")
        # c250 rises with a c500 rise of the same group
        c500 = found["500", group, "rise"]
        for time in found["250", group, "rise"]:
            if np.abs(c500 - time).min() > 50e-12:
                faults.append(f"c250_{group} rises at {1e9 * time:.3f} ns with no c500 rise")
                break
    return faults


def divider_delays(found, taps):
    """Mean delay from each group's tap edge to its c500 and c250 edges, in ps.

    Each output edge is paired with the last tap edge before it, so the delay must stay under 1 ns.
    """
    result = {}
    for group in range(4):
        for rate in ("500", "250"):
            outputs = np.sort(np.concatenate([found[rate, group, "rise"], found[rate, group, "fall"]]))
            outputs = outputs[outputs > taps[group][0]]
            cause = taps[group][np.searchsorted(taps[group], outputs) - 1]
            result[f"div4_{rate}_{group}_ps"] = 1e12 * np.mean(outputs - cause)
    return result


def demux_errors(t, v, vdd, after, clock="c500_0", frame_clock="c250_0", prefix=""):
    """(errors, bits, least |offset| of data edges from a capture edge) of one demux4.

    Every c500 edge should capture the level of d at that edge. After a c250 rise at edge j the
    outputs q0..q3 should hold the bits of edges j-6 to j-3.
    """
    half = vdd / 2
    capture = np.sort(np.concatenate([edges(t, v[clock], half, "rise", after),
                                      edges(t, v[clock], half, "fall", after)]))
    frames = edges(t, v[frame_clock], half, "rise", after)
    data_edges = np.sort(np.concatenate([edges(t, v[prefix + "d"], half, "rise"),
                                         edges(t, v[prefix + "d"], half, "fall")]))
    ideal = measure.decisions(t, v[prefix + "d"], capture, half)

    errors = bits = 0
    for frame in frames:
        j = np.argmin(np.abs(capture - frame))
        read = frame + 2e-9
        if abs(capture[j] - frame) > 100e-12 or j < 6 or read > t[-1]:
            continue
        received = [measure.decisions(t, v[f"{prefix}q{i}"], [read], half)[0] for i in range(4)]
        expected = ideal[j - 6:j - 2]
        errors += int(np.sum(np.array(received) != expected))
        bits += 4

    # Signed offset of the data edges from the nearest capture edge (positive: after it)
    near = capture[np.clip(np.searchsorted(capture, data_edges), 1, len(capture) - 1) - 1]
    later = capture[np.clip(np.searchsorted(capture, data_edges), 0, len(capture) - 1)]
    offsets = np.where(np.abs(data_edges - near) < np.abs(data_edges - later),
                       data_edges - near, data_edges - later)
    offsets = offsets[data_edges > after]
    return errors, bits, offsets


def run_divider(corner, release, data_bits, folder, converters=True):
    """div4 with a release of rstb at the given time, and the group 0 demux4 on a PRBS7."""
    vdd, _ = levels(corner)
    periods = int(np.ceil(release / CLOCK_PERIOD)) + data_bits + 2
    stop = periods * CLOCK_PERIOD

    deck = tap_deck(corner, periods, "div4 release and group 0 capture", converters)
    deck += rstb_source(release, corner)

    # Data from sampler 0, centred between the group 0 capture edges
    start = 0.2e-9 + CAPTURE_DELAY + CLOCK_PERIOD / 2
    if converters:
        deck += cml_source("dt", prbs7(periods), CLOCK_PERIOD, corner, start=start)
        deck += "xcd dt_p dt_n d vcc vdd 0 cml2cmos\ncw_d d 0 10f\n"
    else:
        text, _ = nrz_pwl(prbs7(periods), ui=CLOCK_PERIOD, edge=CMOS_EDGE, high=vdd, low=0.0,
                          start=start + C2C_DELAY)
        deck += f"vdt d_s 0 {text}\nrdt d_s d 100\ncw_d d 0 10f\n"
    deck += "vddx vdd vddx 0\n"
    deck += "xdemux d c500_0 c250_0 q0 q1 q2 q3 vddx 0 demux4\n"
    for index in range(4):
        deck += f"xlq{index} q{index} qb{index} vdd 0 bench_inv\n"
    for index in range(3):
        deck += f"xl0_{index} d{index} c500_0 c250_0 vdd 0 demux4_load\nvd{index} d{index} 0 0\n"
    for group in range(1, 4):
        for index in range(4):
            deck += f"xl{group}_{index} dd{group}{index} c500_{group} c250_{group} vdd 0 demux4_load\n"
            deck += f"vd{group}{index} dd{group}{index} 0 0\n"

    vectors = (["cka", "ckb", "rstb", "d", "q0", "q1", "q2", "q3", "clk250", "i(vddv)", "i(vddx)"]
               + [f"c{rate}_{group}" for group in range(4) for rate in ("500", "250")])
    t, v = simulate(deck, folder, stop, STEP, vectors)

    after = release + 0.1e-9
    found = group_edges(t, v, vdd, after)
    taps = tap_edges(t, v, vdd, after)
    faults = check_frames(found)

    # rstb low must hold every output still once the low level has gone through the synchroniser,
    # which takes up to four cycles because the reset is applied through the next-state gates
    for name in [f"c{rate}_{group}" for group in range(4) for rate in ("500", "250")]:
        held = t < release
        swing = np.ptp(v[name][held & (t > 4.5e-9)])
        if swing > vdd / 2:
            faults.append(f"{name} moves while rstb is low")
    result = {"faults": faults}
    if not faults:
        result.update(divider_delays(found, taps))
    errors, bits, offsets = demux_errors(t, v, vdd, release + 2e-9)
    window = t > release + 2e-9
    span = t[window][-1] - t[window][0]
    result.update({
        "demux_errors": errors,
        "demux_bits": bits,
        "demux_edge_offset_min_ps": 1e12 * np.min(np.abs(offsets)) if len(offsets) else float("nan"),
        "div4_idd_ua": 1e6 * np.trapezoid(v["i(vddv)"][window], t[window]) / span,
        "demux_idd_ua": 1e6 * np.trapezoid(v["i(vddx)"][window], t[window]) / span,
    })
    return result


# demux4 setup and hold

def run_window(corner, offsets, folder):
    """Sixteen demux4, four on each group, each on a PRBS7 whose edges sit at its own offset.

    offsets are in seconds from the group's c500 edge as measured at typical; the true offset
    is measured at the pins.
    """
    vdd, _ = levels(corner)
    periods = 18
    stop = periods * CLOCK_PERIOD
    release = 1.5e-9

    deck = tap_deck(corner, periods, "demux4 setup and hold", converters=False)
    deck += rstb_source(release, corner)
    for index, offset in enumerate(offsets):
        group = index % 4
        start = 0.2e-9 + group * TAP_SPACING + CAPTURE_DELAY + C2C_DELAY + offset
        p_text, _ = nrz_pwl(prbs7(periods, seed=0x7F - index), ui=CLOCK_PERIOD, edge=CMOS_EDGE,
                            high=vdd, low=0.0, start=start)
        deck += f"vs{index} s{index}_s 0 {p_text}\nrs{index} s{index}_s s{index}_d 100\n"
        deck += (f"xm{index} s{index}_d c500_{group} c250_{group} s{index}_q0 s{index}_q1 "
                 f"s{index}_q2 s{index}_q3 vdd 0 demux4\n")
        deck += f"cw_s{index} s{index}_d 0 10f\n"
        for bit in range(4):
            deck += f"xl{index}_{bit} s{index}_q{bit} s{index}_qb{bit} vdd 0 bench_inv\n"

    vectors = ([f"c{rate}_{group}" for group in range(4) for rate in ("500", "250")]
               + [f"s{index}_{name}" for index in range(len(offsets)) for name in ("d", "q0", "q1", "q2", "q3")])
    t, v = simulate(deck, folder, stop, STEP, vectors)

    results = []
    for index in range(len(offsets)):
        group = index % 4
        errors, bits, found = demux_errors(t, v, vdd, release + 3e-9, clock=f"c500_{group}",
                                           frame_clock=f"c250_{group}", prefix=f"s{index}_")
        if bits == 0 or len(found) == 0:
            raise RuntimeError(f"demux {index} compared no bits")
        results.append((float(np.median(found)), errors, bits))
    return results


# Typical delays of div4 from its tap pin and of cml2cmos, which place the data edges as the lane's tap choice would
CAPTURE_DELAY = 331e-12
C2C_DELAY = 160e-12


def window_limits(points):
    """(setup, hold) in ps from (offset, errors) points: the least clean distance on each side."""
    points = sorted(points)
    before = [(offset, errors) for offset, errors in points if offset < 0]
    after = [(offset, errors) for offset, errors in points if offset > 0]
    if not before or not after:
        raise RuntimeError("the sweep does not reach both sides of the capture edge")
    if before[0][1] or after[-1][1]:
        raise RuntimeError("the sweep does not reach clean capture on both sides")
    setup = hold = None
    for offset, errors in reversed(before):
        if errors == 0 and all(e == 0 for o, e in before if o <= offset):
            setup = -offset
            break
    for offset, errors in after:
        if errors == 0 and all(e == 0 for o, e in after if o >= offset):
            hold = offset
            break
    return 1e12 * setup, 1e12 * hold


def report(name, value):
    if isinstance(value, float):
        print(f"{name} = {value:.4g}", flush=True)
    else:
        print(f"{name} = {value}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(spice.CORNERS))
    parser.add_argument("--part", action="append", choices=["cml2cmos", "release", "window"])
    parser.add_argument("--releases", type=int, default=10)
    args = parser.parse_args()
    corners = args.corner or ["tt", "ss_cold", "ff_cold", "ss_hot"]
    parts = args.part or ["cml2cmos", "release", "window"]
    failed = False

    for corner in corners:
        print(f"corner {corner}", flush=True)

        if "cml2cmos" in parts:
            print("  running cml2cmos on clock and PRBS7", flush=True)
            for name, value in run_cml2cmos(corner).items():
                report(f"{corner}.{name}", value)

        if "release" in parts:
            for step in range(args.releases):
                release = 6e-9 + step * CLOCK_PERIOD / args.releases
                bits = 24 if step == 0 else 10
                source = "cml2cmos" if step == 0 else "bench CMOS"
                print(f"  running div4 with rstb released at {1e9 * release:.3f} ns, {source} taps", flush=True)
                result = run_divider(corner, release, bits, RUNS / corner / f"release{step}",
                                     converters=step == 0)
                for fault in result.pop("faults"):
                    print(f"    fault: {fault}", flush=True)
                    failed = True
                for name, value in result.items():
                    report(f"{corner}.release{step}.{name}", value)
                if result["demux_errors"] or not result["demux_bits"]:
                    failed = True

        if "window" in parts:
            sweep = np.arange(-150e-12, 151e-12, 12.5e-12)
            points = []
            for chunk in range(0, len(sweep), 16):
                offsets = sweep[chunk:chunk + 16]
                print(f"  running demux4 window, offsets {1e12 * offsets[0]:.0f} to "
                      f"{1e12 * offsets[-1]:.0f} ps", flush=True)
                for offset, errors, bits in run_window(corner, offsets, RUNS / corner / f"window{chunk}"):
                    print(f"    offset {1e12 * offset:7.1f} ps: {errors} errors in {bits} bits", flush=True)
                    points.append((offset, errors))
            setup, hold = window_limits(points)
            report(f"{corner}.demux_setup_ps", setup)
            report(f"{corner}.demux_hold_ps", hold)

    if failed:
        print("FAIL", flush=True)
        return 1
    print("PASS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
